"""The unmet list in the test run (issue 15).

Every test is collected and run. A test that tests/unmet.toml lists for a row with status
"failing" must fail, and its failure message must match the entry's `match`: it is then reported
as an expected failure of that row (xfailed, reason naming the row). It is strict both ways: a
listed test that passes fails ("take the row off the list"), and one that fails for another reason
fails with that reason. No other test may be skipped or xfailed: such a test fails.

Each test's outcome is written to build/pytest-outcomes.json (`--outcomes`), which
`python -m dulow.brief check` reads to decide, row by row, what this run proved.
Options: --unmet-list FILE (default tests/unmet.toml), --outcomes FILE.
"""
import json
import re
from pathlib import Path

import pytest

from dulow import brief

_STATE = {"expect": [], "outcomes": {}, "path": None, "list": None}


def pytest_addoption(parser):
    parser.addoption("--unmet-list", default=str(brief.UNMET),
                     help="the unmet list whose 'failing' tests must fail for their listed reason")
    parser.addoption("--outcomes", default=str(brief.OUTCOMES),
                     help="where each test's outcome is written (JSON)")


def pytest_configure(config):
    path = Path(config.getoption("--unmet-list"))
    try:
        entries = brief.load_unmet(path)
    except brief.BriefError as e:
        raise pytest.UsageError(str(e)) from None
    _STATE.update(expect=[u for u in entries if u.status == "failing"], outcomes={},
                  path=Path(config.getoption("--outcomes")), list=path)


def _listed(nodeid):
    return next((u for u in _STATE["expect"] if u.expects(nodeid)), None)


def _text(report) -> str:
    return str(report.longrepr) if report.longrepr is not None else ""


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    u = _listed(item.nodeid)
    if hasattr(rep, "wasxfail") and not getattr(rep, "_dulow_unmet", False):
        # an xfail mark of pytest's own: not allowed here
        rep.outcome, rep.longrepr = "failed", (
            f"{item.nodeid}: xfail is not allowed in this project (reason: {rep.wasxfail}); "
            f"list the row in {_STATE['list']} instead")
        del rep.wasxfail
        return
    if rep.skipped:
        rep.outcome, rep.longrepr = "failed", (
            f"{item.nodeid}: skipped ({_text(rep)}); nothing may be skipped: "
            f"a row not yet met goes on {_STATE['list']}")
        return
    if u is None:
        return
    if rep.failed:
        if re.search(u.match, _text(rep)):
            rep.outcome = "skipped"
            rep.wasxfail = f"row {u.id} on the unmet list ({_STATE['list']} line {u.line}): {u.reason}"
            rep._dulow_unmet = True
        else:
            rep.longrepr = (f"{_text(rep)}\n\n{item.nodeid} is listed for row {u.id} "
                            f"({_STATE['list']} line {u.line}) as failing with /{u.match}/, "
                            "but it failed for another reason (above)")
    elif rep.when == "call" and rep.passed:
        rep.outcome, rep._dulow_listed_pass = "failed", True
        rep.longrepr = (f"{item.nodeid} passed, but row {u.id} lists it as failing "
                        f"({_STATE['list']} line {u.line}): take {u.id} off the unmet list")


_RANK = {"passed": 0, "unmet": 1, "failed": 2, "error": 2}


def pytest_runtest_logreport(report):
    if getattr(report, "_dulow_unmet", False):
        now = "unmet"
    elif getattr(report, "_dulow_listed_pass", False):
        now = "passed"          # the test's own result; pytest reports it failed (strict)
    elif report.failed:
        now = "failed" if report.when == "call" else "error"
    elif report.passed and report.when == "call":
        now = "passed"
    else:
        return
    o = _STATE["outcomes"]
    # the worst phase decides: a failure or error anywhere, then a listed failure, then a pass
    if report.nodeid not in o or _RANK[now] > _RANK[o[report.nodeid]]:
        o[report.nodeid] = now


def pytest_collectreport(report):
    if report.failed:
        _STATE["outcomes"][report.nodeid or "collection"] = "error"


def pytest_sessionfinish(session, exitstatus):
    p = _STATE["path"]
    if p is None:
        return
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(_STATE["outcomes"], indent=1, sort_keys=True) + "\n")
    tmp.replace(p)
