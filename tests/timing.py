"""pytest plug-in: seconds and outcome per test file, for the CI time summary."""
import collections
import time
from pathlib import Path

_t = collections.defaultdict(float)
_bad = set()


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::")[0]
    _t[f] += report.duration
    if report.failed:
        _bad.add(f)


def pytest_sessionfinish(session, exitstatus):
    out = Path(session.config.rootpath) / "build" / "pytest-times.tsv"
    out.parent.mkdir(exist_ok=True)
    out.write_text("".join(f"{f}\t{s:.1f}\t{'FAILED' if f in _bad else 'ok'}\n" for f, s in _t.items()))
