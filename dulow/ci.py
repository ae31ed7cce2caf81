"""`make test`: every CI stage in order, each timed; a per-stage summary, then the unmet list.

Stages: the build (`make all`), the pytest suite (one summary row per test file), the work tree
(`git status --porcelain` after the build and the tests equals what it was before the build:
the build and the tests write only below build/). The run fails if any stage fails. At the end,
always (pass or fail): the per-stage time summary (also build/ci-times.md), then the ONE list of
unmet figures with its count (tests/unmet.toml, also build/unmet.md) and the check of the brief's
rows against this run's test outcomes (`python -m dulow.brief check`), which fails the run when a
row is neither proven nor listed.
"""
import os
import subprocess
import sys
import time

from . import brief
from .kit import REPO, BUILD

BUILD_STAGES = [("build (make all)", ["make", "--no-print-directory", f"-j{len(os.sched_getaffinity(0))}", "all"])]
TREE_BEFORE = BUILD / "git-status-before.txt"


def git_status() -> str:
    p = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=REPO,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"git status failed in {REPO}: {p.stderr.strip()}")
    return p.stdout


def main() -> int:
    BUILD.mkdir(exist_ok=True)
    before = git_status()
    TREE_BEFORE.write_text(before)
    rows, failed = [], []
    t0 = time.time()
    for name, cmd in BUILD_STAGES:
        t = time.time()
        rc = subprocess.call(cmd, cwd=REPO)
        rows.append((name, time.time() - t, "ok" if rc == 0 else f"FAILED ({rc})"))
        if rc:
            failed.append(name)
    build_ok = not failed
    brief.OUTCOMES.unlink(missing_ok=True)
    if not failed:
        times = BUILD / "pytest-times.tsv"
        times.unlink(missing_ok=True)
        t = time.time()
        rc = subprocess.call([sys.executable, "-m", "pytest", "-q", "tests", "-p", "tests.timing",
                              "--outcomes", str(brief.OUTCOMES)], cwd=REPO)
        if times.exists():
            for line in times.read_text().splitlines():
                f, secs, outcome = line.split("\t")
                rows.append((f"pytest {f}", float(secs), outcome))
        rows.append(("pytest (all)", time.time() - t, "ok" if rc == 0 else f"FAILED ({rc})"))
        if rc:
            failed.append("pytest")
    t = time.time()
    after = git_status()
    if after != before:
        changed = sorted(set(after.splitlines()) ^ set(before.splitlines()))
        rows.append(("work tree unchanged", time.time() - t, "FAILED: " + "; ".join(changed)))
        failed.append("work tree")
    else:
        rows.append(("work tree unchanged", time.time() - t, "ok"))
    total = time.time() - t0
    lines = ["| stage | seconds | result |", "|---|---:|---|"]
    lines += [f"| {n} | {s:.1f} | {r} |" for n, s, r in rows]
    lines.append(f"| total ({len(os.sched_getaffinity(0))} CPUs) | {total:.1f} | "
                 f"{'FAILED' if failed else 'ok'} |")
    text = "\n".join(lines)
    (BUILD / "ci-times.md").write_text("# CI stage times\n\n" + text + "\n")
    print("\n== per-stage time summary ==\n" + text, flush=True)
    # the unmet list, always, after the summary
    stages = [f"build={'ok' if build_ok else 'failed'}",
              f"time={'ok' if total <= brief.CI_BUDGET_S else 'failed'}"]
    rc = brief.main(["check"] + [a for s in stages for a in ("--stage", s)])
    if rc:
        failed.append("unmet list / brief map check")
        print("FAILED: the check of the brief's rows (above)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
