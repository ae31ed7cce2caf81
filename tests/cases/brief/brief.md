# A small brief for the unmet-list tests (tests/test_brief.py)

| id | item | proof |
|---|---|---|
| X1 | a figure whose planted test fails | the density case |
| X2 | a figure whose tests pass | the clean cases |
| X3 | a row with no test yet | none |
| X4 | a row proven by two tests | both pass |

## Landing check

| id | item | proof |
|---|---|---|
| K1 | every cell rebuilt from source | the build stage |
| K9 | the whole landing check within 60 minutes on 2 cores | the CI time |
