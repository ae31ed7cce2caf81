"""Committed files are what a fresh clone's `make` writes (brief K6, for every committed file).

`make all` (a second time: `make test` ran it before the tests) leaves `git status --porcelain`
as it was, and as it was before `make test` started its build (build/git-status-before.txt, written
by dulow/ci.py): on a fresh clone, empty. The build writes only below build/ (ignored), or
committed files with the same text."""
import os
import subprocess

from dulow import ci
from dulow.kit import REPO


def test_make_all_leaves_the_tree_as_it_was():
    now = ci.git_status()
    r = subprocess.run(["make", "--no-print-directory", f"-j{len(os.sched_getaffinity(0))}", "all"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    after = ci.git_status()
    assert after == now, f"`make all` changed the work tree:\nbefore:\n{now}\nafter:\n{after}"
    if ci.TREE_BEFORE.exists():       # written by `make test` (dulow.ci) before its build
        before = ci.TREE_BEFORE.read_text()
        assert after == before, (f"the build changed the work tree since `make test` started:\n"
                                 f"before:\n{before}\nnow:\n{after}")


def test_gitignore_hides_routed_and_log_files():
    r = subprocess.run(["git", "check-ignore", "--no-index", "x.spef", "flow/x.def", "build.log",
                        "reports/a.log"], cwd=REPO, capture_output=True, text=True)
    assert r.stdout.split() == ["x.spef", "flow/x.def", "build.log", "reports/a.log"], r.stdout
