"""pytest plug-in: the one list of unmet figures in the test run, and what each test proves.

Loaded by tests/conftest.py (`from dulow.pytest_brief import *`). It

- registers the mark `@pytest.mark.brief("K4", ...)`: the brief rows (docs/brief.md) a test
  proves, written where the test is written. `python -m dulow.brief map` generates
  tests/brief_map.toml and tests/collected.txt from these marks;
- makes a test that tests/unmet.toml lists for a row with status "failing" an expected failure
  of that row only when it fails with the listed exception type (`exception`, AssertionError
  when not given) and its failure MESSAGE matches the entry's `match`. The message is the
  exception's own text: for an assert, the message written after the comma (pytest's
  explanation of the expression, the traceback and the source are not read). Strict both ways:
  a listed test that passes fails ("take the row off the list"), one that fails otherwise fails
  naming the type and message it failed with;
- turns every skip, xfail and module-level skip (`pytest.skip(allow_module_level=True)`,
  `importorskip`) into a failure: nothing is left out of the run but by the unmet list;
- writes the run to --outcomes (JSON): each test's outcome and brief marks, the deselected
  tests and the collection errors, which `python -m dulow.brief check` reads (with
  tests/collected.txt) to decide, row by row, what this run proved.

Options: --unmet-list FILE (default tests/unmet.toml), --outcomes FILE (default
build/pytest-outcomes.json), both under pytest's rootdir.
"""
import json
import re
from pathlib import Path

import pytest

from . import brief

__all__ = ["pytest_addoption", "pytest_configure", "pytest_make_collect_report",
           "pytest_collection_finish", "pytest_deselected", "pytest_runtest_makereport",
           "pytest_runtest_logreport", "pytest_collectreport", "pytest_sessionfinish"]

_STATE = {"expect": [], "tests": {}, "rows": {}, "deselected": [], "collection": {},
          "path": None, "list": None}


def pytest_addoption(parser):
    parser.addoption("--unmet-list", default=None,
                     help="the unmet list whose 'failing' tests must fail for their listed reason "
                          "(default: tests/unmet.toml under the rootdir)")
    parser.addoption("--outcomes", default=None,
                     help="where each test's outcome and brief marks are written (JSON; default: "
                          "build/pytest-outcomes.json under the rootdir)")


def pytest_configure(config):
    config.addinivalue_line("markers", "brief(*ids): the brief rows (docs/brief.md) this test proves")
    root = Path(config.rootpath)
    path = Path(config.getoption("--unmet-list") or root / "tests" / "unmet.toml")
    outcomes = Path(config.getoption("--outcomes") or root / "build" / "pytest-outcomes.json")
    try:
        entries = brief.load_unmet(path, root)
    except brief.BriefError as e:
        raise pytest.UsageError(str(e)) from None
    _STATE.update(expect=[u for u in entries if u.status == "failing"], tests={}, rows={},
                  deselected=[], collection={}, path=outcomes, list=brief.rel(path, root))


# ------------------------------------------------------------------ collection
@pytest.hookimpl(hookwrapper=True)
def pytest_make_collect_report(collector):
    """A module that skips itself at collection (pytest.skip(allow_module_level=True),
    pytest.importorskip) is a collection error naming the file, not a silent '1 skipped'."""
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped:
        why = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = (f"{rep.nodeid or collector.nodeid}: skipped at collection ({why}); nothing may "
                        f"be skipped: a row not yet met goes on {_STATE['list']}")


def _marks(item) -> list:
    ids = []
    for m in item.iter_markers("brief"):
        if not m.args or m.kwargs:
            raise pytest.UsageError(f"{item.nodeid}: @pytest.mark.brief takes one or more row ids "
                                    f"(e.g. \"K4\"), not {m.args!r} {m.kwargs!r}")
        for a in m.args:
            if not isinstance(a, str) or not brief.ROW_ID.fullmatch(a):
                raise pytest.UsageError(f"{item.nodeid}: @pytest.mark.brief({a!r}): a row id is "
                                        "a capital letter and a number, as in docs/brief.md")
            if a not in ids:
                ids.append(a)
    return sorted(ids, key=brief.row_key)


def pytest_collection_finish(session):
    _STATE["rows"] = {it.nodeid: _marks(it) for it in session.items}


def pytest_deselected(items):
    _STATE["deselected"] += [it.nodeid for it in items]


def pytest_collectreport(report):
    if report.failed:
        _STATE["collection"][report.nodeid or "."] = str(report.longrepr)[-2000:]


# ------------------------------------------------------------------ the run
def failure(excinfo) -> tuple:
    """(exception type name, message) of a failed phase: the message alone, as the test wrote
    it. pytest's rewritten assert appends '\\nassert <explanation>' to the written message (and
    indents its further lines by two spaces); that part is not the message. A bare assert has
    an empty message."""
    if excinfo is None:
        return "", ""
    name = excinfo.type.__name__
    text = str(excinfo.value)
    if issubclass(excinfo.type, AssertionError):
        text = "" if text.startswith("assert ") else text.split("\nassert ", 1)[0]
        text = text.replace("\n  ", "\n")
    return name, text


def _listed(nodeid):
    return next((u for u in _STATE["expect"] if nodeid in u.tests), None)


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
        kind, msg = failure(call.excinfo)
        if kind == u.exception and re.search(u.match, msg):
            rep.outcome = "skipped"
            rep.wasxfail = f"row {u.id} on the unmet list ({_STATE['list']} line {u.line}): {u.reason}"
            rep._dulow_unmet = True
        else:
            got = f"{kind}: {msg}" if kind else "a failure with no exception"
            rep.longrepr = (f"{_text(rep)}\n\n{item.nodeid} is listed for row {u.id} "
                            f"({_STATE['list']} line {u.line}) as failing with {u.exception} "
                            f"/{u.match}/, but it failed with {got[:500]}")
            rep._dulow_other = f"{got[:300]}"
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
    t = _STATE["tests"].setdefault(report.nodeid, {"outcome": now})
    # the worst phase decides: a failure or error anywhere, then a listed failure, then a pass
    if _RANK[now] > _RANK[t["outcome"]]:
        t["outcome"] = now
    other = getattr(report, "_dulow_other", None)
    if other:
        t["failed_with"] = other


def pytest_sessionfinish(session, exitstatus):
    p = _STATE["path"]
    if p is None:
        return
    tests = {n: dict(_STATE["tests"].get(n, {"outcome": "not run"}), rows=r)
             for n, r in _STATE["rows"].items()}
    for n, t in _STATE["tests"].items():          # a node pytest ran that collection did not list
        tests.setdefault(n, dict(t, rows=[]))
    data = {"collect_only": bool(session.config.option.collectonly), "tests": tests,
            "deselected": sorted(_STATE["deselected"]), "collection_errors": _STATE["collection"]}
    brief.write_text(p, json.dumps(data, indent=1, sort_keys=True) + "\n")
