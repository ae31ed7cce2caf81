"""The landing check judges K1 and K9 on the whole run (dulow/ci.py), and .ci/run pins make test
to two CPUs when the machine has more.

K9's gate: at most 3600 s (3600.0 passes, 3600.5 fails), on at most two CPUs (two pass, three
are 'not proven'), built from a clean tree in this run (K1), in a CI run (CI=true; elsewhere
'unjudged'). K1's gate: make all passed, no build/ when make test started, and every cell's GDS
and extraction and every corner's Liberty written in this run: one file older than the run's
start or missing is named while the others pass."""
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from dulow import brief, cells, ci, library
from dulow.kit import REPO


def test_time_gate_each_side():
    assert ci.judge_time(3600.0, 2, "ok", True)[0] == "ok"
    state, why = ci.judge_time(3600.5, 2, "ok", True)
    assert state == "failed" and why == "3600.5 s on 2 CPU(s): over the 3600 s budget", why
    state, why = ci.judge_time(100.0, 3, "ok", True)
    assert state == "not proven" and "judged on at most 2 CPUs" in why and "3 CPU(s)" in why, why
    assert ci.judge_time(100.0, 1, "ok", True)[0] == "ok"
    state, why = ci.judge_time(100.0, 2, "not proven", True)
    assert state == "not proven" and "not rebuilt from a clean tree" in why, why
    state, why = ci.judge_time(100.0, 2, "ok", False)
    assert state == "unjudged" and why == "100.0 s on 2 CPU(s)", why


def test_build_gate_each_term():
    assert ci.judge_build(True, True, True, [])[0] == "ok"
    assert ci.judge_build(False, True, True, []) == ("failed", "make all failed")
    state, why = ci.judge_build(True, False, True, [])
    assert state == "not proven" and "build/ existed when make test started" in why, why
    state, why = ci.judge_build(True, True, True, ["build/gds/dulow_inv_1.gds not written in this run"])
    assert state == "failed" and "build/gds/dulow_inv_1.gds not written in this run" in why, why
    assert ci.judge_build(True, False, False, [])[0] == "unjudged"


def _planted_build(root: Path) -> list:
    """A build folder with every file K1 looks for, each holding what it must."""
    files = []
    for name in cells.names(study=True):
        for sub, ext in (("gds", "gds"), ("pex", "spice")):
            p = root / sub / f"{name}.{ext}"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("planted\n")
            files.append(p)
    for corner, temp in [(c, t) for t in library.BUILD_TEMPS for c in library.CORNERS]:
        p = root / "dulow-lib" / "lib" / library.liberty_name(corner, temp)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("library (x) {\n" + "".join(f"  cell ({n}) {{\n  }}\n" for n in cells.names()) + "}\n")
        files.append(p)
    return files


def test_rebuilt_names_the_one_file_not_written_in_this_run(tmp_path):
    t0 = time.time() - 10
    files = _planted_build(tmp_path)
    assert ci.rebuilt_since(t0, tmp_path) == []
    old = tmp_path / "pex" / "dulow_nand2_1.spice"
    os.utime(old, (t0 - 1, t0 - 1))
    assert ci.rebuilt_since(t0, tmp_path) == [f"{brief.rel(old)} not written in this run"]
    os.utime(old, (t0, t0))                      # written at the run's start: counts
    assert ci.rebuilt_since(t0, tmp_path) == []
    gone = tmp_path / "gds" / "dulow_dfrbp_saff.gds"
    gone.unlink()
    assert ci.rebuilt_since(t0, tmp_path) == [f"{brief.rel(gone)} missing"]
    gone.write_text("planted\n")
    lib = tmp_path / "dulow-lib" / "lib" / library.liberty_name("ss")
    lib.write_text(lib.read_text().replace("cell (dulow_tielo)", "cell (dulow_tielo_x)"))
    assert ci.rebuilt_since(t0, tmp_path) == [f"{brief.rel(lib)} has no cell dulow_tielo"]
    lib.write_text(lib.read_text().replace("cell (dulow_tielo_x)", "cell (dulow_tielo)"))
    assert ci.rebuilt_since(t0, tmp_path) == []
    # the corners `make` builds (library.BUILD_TEMPS: the 25 C set); the always-on set is make aon's
    tt = tmp_path / "dulow-lib" / "lib" / library.liberty_name("tt")
    os.utime(tt, (t0 - 1, t0 - 1))
    assert ci.rebuilt_since(t0, tmp_path) == [f"{brief.rel(tt)} not written in this run"]
    tt.unlink()
    assert ci.rebuilt_since(t0, tmp_path) == [f"{brief.rel(tt)} missing"]
    ff = tmp_path / "dulow-lib" / "lib" / library.liberty_name("ff")
    ff.write_text(ff.read_text().replace("cell (dulow_fa_1)", "cell (dulow_fa_x)"))
    assert ci.rebuilt_since(t0, tmp_path) == [f"{brief.rel(tt)} missing",
                                              f"{brief.rel(ff)} has no cell dulow_fa_1"]
    assert len(files) == 2 * len(cells.names(study=True)) + 3 * len(library.BUILD_TEMPS)


def test_cpu_list_reads_as_the_kernel_writes_it():
    assert ci.cpu_list([0, 1]) == "0-1" and ci.cpu_list([0, 2]) == "0,2" and ci.cpu_list([0, 1, 2, 5]) == "0-2,5" and ci.cpu_list([3]) == "3"


def _ci_run(tmp_path, cpus):
    """.ci/run in a copy of the checkout's .ci with a `make` that reports its CPUs."""
    root = tmp_path / "repo"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "run", root / ".ci" / "run")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "make").write_text("#!/bin/sh\necho \"make $*\"\ngrep Cpus_allowed_list /proc/self/status\n")
    (fake / "make").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}")
    r = subprocess.run(["taskset", "-c", ci.cpu_list(cpus), "bash", str(root / ".ci" / "run")],
                       env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout


def test_ci_run_pins_make_test_to_two_cpus(tmp_path):
    mine = ci.cpus()
    out = _ci_run(tmp_path, mine)
    assert out.splitlines()[0] == "make test", out
    want = ci.cpu_list(mine[:2])
    assert out.split()[-1] == want, f"make test ran on CPUs {out.split()[-1]}, want {want} (of {ci.cpu_list(mine)})"


@pytest.mark.parametrize("k", [1, 2, 3])
def test_ci_run_pins_the_first_two_of_any_set(tmp_path, k):
    """Given 1, 2 or 3 CPUs (as many as the machine has), make test runs on the first two."""
    mine = ci.cpus()
    given = mine[-k:] if len(mine) >= k else mine
    out = _ci_run(tmp_path, given)
    assert out.split()[-1] == ci.cpu_list(given[:2]), (given, out)


def test_lanes_hold_every_test_file_once():
    files = sorted(f"tests/{p.name}" for p in (REPO / "tests").glob("test_*.py"))
    two = ci.lanes(2)
    assert len(two) == 2 and sorted(f for g in two for f in g) == files
    assert "tests/test_block.py" in two[0] and "tests/test_tree.py" in two[0]   # both run make
    one = ci.lanes(1)
    assert len(one) == 1 and sorted(one[0]) == files


def test_lanes_name_a_file_missing_twice_or_unknown(tmp_path):
    for n in ("a", "b", "c"):
        (tmp_path / f"test_{n}.py").write_text("")
    lanes = tmp_path / "lanes.toml"
    lanes.write_text('lane1 = ["tests/test_a.py"]\nlane2 = ["tests/test_b.py", "tests/test_c.py"]\n')
    assert ci.lanes(2, lanes, tmp_path) == [["tests/test_a.py"], ["tests/test_b.py", "tests/test_c.py"]]
    assert ci.lanes(1, lanes, tmp_path) == [["tests/test_a.py", "tests/test_b.py", "tests/test_c.py"]]
    for text, msg in [('lane1 = ["tests/test_a.py"]\nlane2 = ["tests/test_b.py"]\n',
                       "tests/test_c.py is in no lane"),
                      ('lane1 = ["tests/test_a.py", "tests/test_c.py"]\nlane2 = ["tests/test_b.py", "tests/test_c.py"]\n',
                       "tests/test_c.py is in lane1 and in lane2"),
                      ('lane1 = ["tests/test_a.py", "tests/test_d.py"]\nlane2 = ["tests/test_b.py", "tests/test_c.py"]\n',
                       "tests/test_d.py is listed but there is no such test file")]:
        lanes.write_text(text)
        with pytest.raises(ci.LaneError, match=re.escape(msg)):
            ci.lanes(2, lanes, tmp_path)


def test_merged_lanes_name_a_test_run_twice(tmp_path):
    a, b = tmp_path / "a.json", tmp_path / "b.json"
    a.write_text(json.dumps({"tests": {"tests/test_a.py::t": {"outcome": "passed", "rows": []}},
                             "deselected": [], "collection_errors": {}}))
    b.write_text(json.dumps({"tests": {"tests/test_b.py::t": {"outcome": "failed", "rows": ["K4"]}},
                             "deselected": ["tests/test_b.py::u"], "collection_errors": {}}))
    run = ci.merge_runs([a, b, tmp_path / "missing.json"])
    assert run["tests"] == {"tests/test_a.py::t": {"outcome": "passed", "rows": []},
                            "tests/test_b.py::t": {"outcome": "failed", "rows": ["K4"]}}
    assert run["deselected"] == ["tests/test_b.py::u"]
    with pytest.raises(ci.LaneError, match=r"ran in two lanes: tests/test_a\.py::t"):
        ci.merge_runs([a, a])
