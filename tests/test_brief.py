"""Issue 15: the brief copied into the project, its rows mapped to tests, ONE list of unmet
figures, strict for the rows it lists.

The machinery is run for real: pytest (a subprocess, with the project's plug-in in
tests/conftest.py) on the sample tests of tests/cases/unmet/ under a small brief, map and list,
then `python -m dulow.brief check` on the outcomes that run wrote, as `make test` does."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dulow import brief
from dulow.kit import REPO

from .committed import committed

CASES = REPO / "tests" / "cases" / "unmet"


# ----------------------------------------------------------------------- the project's files
def test_docs_brief_equals_shared_brief():
    shared = brief.SHARED_BRIEF
    assert shared.exists(), (
        f"{shared} not found: the brief is taken from ../shared/brief.md beside the checkout; "
        "without it docs/brief.md cannot be checked")
    assert committed("docs/brief.md") == shared.read_text(), (
        f"docs/brief.md (committed) differs from {shared}: run `make docs/brief.md` and commit it")


def test_map_and_list_name_every_row_and_only_brief_rows():
    b = brief.brief_ids()
    assert len(b) == 52 and {"S1", "C20", "M6", "P5", "F7", "K9", "W2"} <= set(b)
    errs = brief.validate(b, brief.load_map(), brief.load_unmet())
    assert errs == [], "\n".join(errs)


def test_listed_failing_rows_name_tests_that_exist():
    """A 'failing' entry's tests are collected by the suite (a typo would never run)."""
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "tests"],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    ids = [l.strip() for l in r.stdout.splitlines() if "::" in l]
    for u in brief.load_unmet():
        for t in u.tests:
            assert any(brief.covers(t, n) for n in ids), f"{u.id}: {t} is not a collected test"
    for rid, tests in brief.load_map().items():
        for t in tests:
            assert t.startswith("ci:") or any(brief.covers(t, n) for n in ids), \
                f"tests/brief_map.toml: {rid}: {t} is not a collected test"


# ----------------------------------------------------------------------- the machinery, run
def _run(tmp, unmet_text=None, map_text=None, files=("cases.py",), deselect=("test_other_reason",)):
    """pytest on the sample cases with the small brief and the given list and map, then the
    check; returns (pytest result, outcomes, check exit code, check output)."""
    ul = tmp / "unmet.toml"
    ul.write_text(unmet_text if unmet_text is not None else (CASES / "unmet.toml").read_text())
    mp = tmp / "map.toml"
    mp.write_text(map_text if map_text is not None else (CASES / "map.toml").read_text())
    out = tmp / "outcomes.json"
    args = [sys.executable, "-m", "pytest", "-q", "-rx", "-p", "no:cacheprovider",
            *[str(CASES.relative_to(REPO) / f) for f in files],
            "--unmet-list", str(ul), "--outcomes", str(out)]
    for d in deselect:
        args += ["--deselect", f"{CASES.relative_to(REPO)}/cases.py::{d}"]
    p = subprocess.run(args, cwd=REPO, capture_output=True, text=True)
    outcomes = json.loads(out.read_text()) if out.exists() else {}
    c = subprocess.run([sys.executable, "-m", "dulow.brief", "check", "--brief", str(CASES / "brief.md"),
                        "--map", str(mp), "--unmet", str(ul), "--outcomes", str(out),
                        "--out", str(tmp / "unmet.md")], cwd=REPO, capture_output=True, text=True)
    return p, outcomes, c.returncode, c.stdout + c.stderr


def _node(name, f="cases.py"):
    return f"tests/cases/unmet/{f}::{name}"


def test_listed_row_fails_for_its_reason_and_the_list_is_printed(tmp_path):
    p, outcomes, rc, out = _run(tmp_path)
    assert p.returncode == 0, p.stdout[-3000:]
    assert outcomes == {_node("test_density"): "unmet", _node("test_clean"): "passed"}
    assert "1 passed, 1 deselected, 1 xfailed" in p.stdout, p.stdout
    assert re.search(r"XFAIL .*test_density - row X1 on the unmet list", p.stdout), p.stdout
    assert rc == 0, out
    md = (tmp_path / "unmet.md").read_text()
    assert "Unmet figures: 2 row(s)" in md
    assert re.search(r"^\| X1 \| failing \| Metal1 density after fill \| 12\.0 % \|", md, re.M), md
    assert re.search(r"^\| X3 \| not built \|", md, re.M), md
    assert md in out     # printed as written


def test_unlisting_a_row_whose_test_still_fails_names_the_row(tmp_path):
    text = (CASES / "unmet.toml").read_text()
    without_x1 = text[text.index("[[unmet]]\nid = \"X3\""):]
    p, outcomes, rc, out = _run(tmp_path, unmet_text=without_x1)
    assert p.returncode == 1 and outcomes[_node("test_density")] == "failed"
    assert rc == 1
    assert re.search(r"row X1: tests/cases/unmet/cases\.py::test_density failed, and X1 is not on", out), out


def test_a_bogus_id_is_named(tmp_path):
    bogus = (CASES / "unmet.toml").read_text() + (
        '\n[[unmet]]\nid = "X9"\nstatus = "not built"\nfigure = "f"\nmeasured = "-"\nreason = "r"\n')
    p, _, rc, out = _run(tmp_path, unmet_text=bogus)
    assert rc == 1 and re.search(r"unmet\.toml:\d+: X9 is not a row of the brief", out), out
    bad_map = (CASES / "map.toml").read_text() + 'Q7 = ["tests/cases/unmet/cases.py::test_clean"]\n'
    p, _, rc, out = _run(tmp_path, map_text=bad_map)
    assert rc == 1 and re.search(r"map\.toml:\d+: Q7 is not a row of the brief", out), out


def test_a_listed_row_whose_test_passes_says_to_unlist_it(tmp_path):
    text = (CASES / "unmet.toml").read_text() + (
        '\n[[unmet]]\nid = "X2"\nstatus = "failing"\ntests = ["tests/cases/unmet/cases.py::test_clean"]\n'
        'match = "anything"\nfigure = "f"\nmeasured = "-"\nreason = "r"\n')
    p, outcomes, rc, out = _run(tmp_path, unmet_text=text)
    assert p.returncode == 1
    assert "take X2 off the unmet list" in p.stdout, p.stdout[-3000:]
    assert rc == 1 and "row X2: tests/cases/unmet/cases.py::test_clean passed: take X2 off" in out, out


def test_a_listed_test_failing_for_another_reason_fails(tmp_path):
    text = (CASES / "unmet.toml").read_text().replace(
        'tests = ["tests/cases/unmet/cases.py::test_density"]',
        'tests = ["tests/cases/unmet/cases.py::test_density", "tests/cases/unmet/cases.py::test_other_reason"]')
    mp = (CASES / "map.toml").read_text().replace(
        'X1 = ["tests/cases/unmet/cases.py::test_density"]',
        'X1 = ["tests/cases/unmet/cases.py::test_density", "tests/cases/unmet/cases.py::test_other_reason"]')
    p, outcomes, rc, out = _run(tmp_path, unmet_text=text, map_text=mp, deselect=())
    assert p.returncode == 1 and outcomes[_node("test_other_reason")] == "failed"
    assert "failed for another reason" in p.stdout, p.stdout[-3000:]
    assert outcomes[_node("test_density")] == "unmet"
    assert rc == 1 and "row X1: tests/cases/unmet/cases.py::test_other_reason failed, not for the listed reason" in out, out


def test_a_row_neither_proven_nor_listed_is_named(tmp_path):
    text = (CASES / "unmet.toml").read_text()
    only_x1 = text[:text.index("[[unmet]]\nid = \"X3\"")]
    p, _, rc, out = _run(tmp_path, unmet_text=only_x1)
    assert p.returncode == 0
    assert rc == 1 and "row X3: no test proves it and it is not on" in out, out


def test_skip_and_xfail_are_failures(tmp_path):
    p, outcomes, rc, out = _run(tmp_path, files=("cases_skip.py",), deselect=())
    assert p.returncode == 1
    assert outcomes == {_node("test_skipped", "cases_skip.py"): "failed",
                        _node("test_xfailed", "cases_skip.py"): "failed"}, outcomes
    assert "nothing may be skipped" in p.stdout and "xfail is not allowed" in p.stdout, p.stdout[-3000:]


def test_bad_list_is_named_with_file_and_line(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[[unmet]]\nid = "X1"\nstatus = "failing"\nfigure = "f"\nmeasured = "-"\nreason = "r"\n')
    with pytest.raises(brief.BriefError, match=re.escape(f"{bad}:2: X1: a failing row names its `tests`")):
        brief.load_unmet(bad)
    bad.write_text('[[unmet]]\nid = "X1"\nstatus = "done"\nfigure = "f"\nmeasured = "-"\nreason = "r"\n')
    with pytest.raises(brief.BriefError, match=re.escape(f"{bad}:2: X1: status must be")):
        brief.load_unmet(bad)
    bad.write_text('[[unmet]]\nid = "X1"\nstatus = "not built\n')
    with pytest.raises(brief.BriefError, match=re.escape(f"{bad}: ") + r".*line 3"):
        brief.load_unmet(bad)
    # the plug-in refuses to start on it, naming the file
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "tests/cases/unmet/cases.py", "--unmet-list", str(bad),
                        "--outcomes", str(tmp_path / "o.json")], cwd=REPO, capture_output=True, text=True)
    assert p.returncode != 0 and str(bad) in p.stdout + p.stderr
    assert not (tmp_path / "o.json").exists()


def test_make_release_refuses_naming_the_rows():
    rows = [u.id for u in brief.load_unmet()]
    assert rows, "the unmet list is empty: this test then shows nothing (release allowed)"
    r = subprocess.run(["make", "--no-print-directory", "release", "VERSION=0.0"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode != 0
    msg = r.stdout + r.stderr
    assert "refused" in msg and all(re.search(rf"\b{i}\b", msg) for i in rows), msg
    tags = subprocess.run(["git", "tag", "--list", "v0.0"], cwd=REPO, capture_output=True, text=True)
    assert tags.stdout.strip() == "", "a tag was made although the list holds rows"
