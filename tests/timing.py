"""pytest plug-in: seconds and outcome per test file, for the CI time summary."""
import collections
import time
from pathlib import Path

_t = collections.defaultdict(float)
_bad = set()
_unmet = collections.Counter()


def pytest_addoption(parser):
    parser.addoption("--times", default=None,
                     help="where the per-file seconds go (default build/pytest-times.tsv)")


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::")[0]
    _t[f] += report.duration
    if report.failed:
        _bad.add(f)
    elif getattr(report, "_dulow_unmet", False):
        _unmet[f] += 1


def pytest_sessionfinish(session, exitstatus):
    out = Path(session.config.getoption("--times") or
               Path(session.config.rootpath) / "build" / "pytest-times.tsv")
    out.parent.mkdir(parents=True, exist_ok=True)
    def verdict(f):
        if f in _bad:
            return "FAILED"
        return f"ok ({_unmet[f]} on the unmet list)" if _unmet[f] else "ok"
    out.write_text("".join(f"{f}\t{s:.1f}\t{verdict(f)}\n" for f, s in _t.items()))
