"""The project's pytest plug-in (dulow/pytest_brief.py): the one list of unmet figures in the test
run (a listed test must fail with its listed exception type and message), the brief marks
(`@pytest.mark.brief("K4")`: the rows a test proves), no skip or xfail anywhere, and each test's
outcome and marks written to build/pytest-outcomes.json for `python -m dulow.brief check`."""
from dulow.pytest_brief import *   # noqa: F401,F403  (the plug-in's hooks)
