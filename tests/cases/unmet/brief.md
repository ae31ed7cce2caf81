# A small brief for the unmet-list tests (tests/test_brief.py)

| id | item | proof |
|---|---|---|
| X1 | a figure whose planted test fails | the density case |
| X2 | a figure whose test passes | the clean case |
| X3 | a row with no test yet | none |
