"""`make test`: every CI stage in order, each timed; a per-stage summary at the end.

Stages are make targets (the build) followed by the pytest suite, one stage per test
file. The run fails if any stage fails; the summary is printed either way and written to
build/ci-times.md.
"""
import os
import subprocess
import sys
import time
from pathlib import Path

from .kit import REPO, BUILD

BUILD_STAGES = [("build (make all)", ["make", "--no-print-directory", f"-j{len(os.sched_getaffinity(0))}", "all"])]


def main() -> int:
    BUILD.mkdir(exist_ok=True)
    rows, failed = [], []
    t0 = time.time()
    for name, cmd in BUILD_STAGES:
        t = time.time()
        rc = subprocess.call(cmd, cwd=REPO)
        rows.append((name, time.time() - t, "ok" if rc == 0 else f"FAILED ({rc})"))
        if rc:
            failed.append(name)
    if not failed:
        times = BUILD / "pytest-times.tsv"
        times.unlink(missing_ok=True)
        t = time.time()
        rc = subprocess.call([sys.executable, "-m", "pytest", "-q", "tests",
                              "-p", "tests.timing"], cwd=REPO)
        if times.exists():
            for line in times.read_text().splitlines():
                f, secs, outcome = line.split("\t")
                rows.append((f"pytest {f}", float(secs), outcome))
        rows.append(("pytest (all)", time.time() - t, "ok" if rc == 0 else f"FAILED ({rc})"))
        if rc:
            failed.append("pytest")
    total = time.time() - t0
    lines = ["| stage | seconds | result |", "|---|---:|---|"]
    lines += [f"| {n} | {s:.1f} | {r} |" for n, s, r in rows]
    lines.append(f"| total | {total:.1f} | {'FAILED' if failed else 'ok'} |")
    text = "\n".join(lines)
    (BUILD / "ci-times.md").write_text("# CI stage times\n\n" + text + "\n")
    print("\n== per-stage time summary ==\n" + text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
