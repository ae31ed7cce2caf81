"""Sign-off (brief P4): `make signoff` on the macro (kit fill, full kit DRC with density, kit antenna
deck, placement grid), one run shared by the verdict tests; plus planted faults for the grid check.

The layout is build/macro/dulow_acc16.gds + macro/dulow_acc16.lef (make's defaults); SIGNOFF_GDS /
SIGNOFF_LEF in the environment point make at another layout of the same macro.
"""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dulow import signoff
from dulow.kit import REPO, BUILD

from .committed import committed

TOP = "dulow_acc16"
OUT = BUILD / "signoff"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    rep = tmp_path_factory.mktemp("signoff") / "signoff.md"
    shutil.rmtree(OUT, ignore_errors=True)
    p = subprocess.run(["make", "--no-print-directory", "signoff", f"SIGNOFF_REPORT={rep}"],
                       cwd=REPO, capture_output=True, text=True, timeout=600)
    js = OUT / "verdicts.json"
    assert js.exists(), f"make signoff gave no verdicts (exit {p.returncode}):\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    v = json.loads(js.read_text())
    assert rep.exists()
    assert p.returncode == (0 if not any(v["verdicts"].values()) else 2), p.stderr[-2000:]
    v["report"] = rep
    return v


def test_report_equals_committed(run):
    """`make signoff`'s report (no run times, no machine paths) on this build equals the
    committed reports/signoff.md."""
    text = run["report"].read_text()
    (OUT / "signoff.md").write_text(text)
    assert text == committed("reports/signoff.md"), \
        f"reports/signoff.md differs from this run's {OUT / 'signoff.md'}: `make signoff` and commit"


def _gds_lef(v):
    return REPO / v["gds"], REPO / v["lef"]


@pytest.mark.brief("P4")
def test_fill_inserted_and_design_unchanged(run):
    """The kit filler added fill, and the filled layout equals the macro on every drawn layer."""
    import klayout.db as db
    assert sum(run["fill_areas"].values()) > 0, "the kit filler inserted nothing"
    gds, _ = _gds_lef(run)
    a, b = db.Layout(), db.Layout()
    a.read(str(gds))
    b.read(str(REPO / run["filled"]))
    ca, cb = a.cell(TOP), b.cell(TOP)
    for li in a.layer_indexes():
        info = a.get_info(li)
        lb = b.find_layer(info.layer, info.datatype)
        ra = db.Region(ca.begin_shapes_rec(li))
        rb = db.Region(cb.begin_shapes_rec(lb)) if lb is not None else db.Region()
        assert (ra ^ rb).is_empty(), f"layer {info} differs after fill"
    es = b.find_layer(39, 0)
    assert es is None or db.Region(cb.begin_shapes_rec(es)).is_empty(), "temporary EdgeSeal frame left in"


@pytest.mark.brief("P4")
def test_kit_drc_main_deck_clean(run):
    assert run["main_rules"] > 100
    bad = {k: n for k, (d, n) in run["violations"].items() if not k.startswith("Ant.") and "density" not in d.lower()}
    assert run["verdicts"]["drc"] == 0, f"kit DRC violations on the filled macro: {bad}"


@pytest.mark.brief("P4")
def test_kit_antenna_clean(run):
    assert run["antenna_rules"] > 10, "antenna deck did not run"
    assert run["verdicts"]["antenna"] == 0, {k: v for k, v in run["violations"].items() if k.startswith("Ant.")}


@pytest.mark.brief("M1", "P4")
def test_grid(run):
    assert run["verdicts"]["grid"] == 0, "\n".join(run["grid"])


# ------------------------------------------------------------------------- planted faults
def _lef_with(run, tmp_path, old, new):
    _, lef = _gds_lef(run)
    text = lef.read_text()
    assert old in text
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace(old, new, 1))
    return bad


@pytest.mark.brief("M1", "P4")
def test_grid_catches_an_off_track_pin(run, tmp_path):
    gds, lef = _gds_lef(run)
    m = re.search(r"PIN (x\[3\]).*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", lef.read_text(), re.S)
    x1, y1, x2, y2 = m.groups()[1:]
    old = f"RECT {x1} {y1} {x2} {y2} ;"
    new = f"RECT {x1} {float(y1) + 0.1:.3f} {x2} {float(y2) + 0.1:.3f} ;"
    probs = signoff.grid_check(gds, _lef_with(run, tmp_path, old, new), TOP)
    assert any("pin x[3]" in p and "track grid" in p for p in probs), probs
    assert any("pin x[3]" in p and "not covered" in p for p in probs), probs


@pytest.mark.brief("M1", "P4")
def test_grid_catches_an_off_grid_size(run, tmp_path):
    gds, lef = _gds_lef(run)
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef.read_text())
    new = f"SIZE {float(m.group(1)) + 0.24:.3f} BY {m.group(2)} ;"
    probs = signoff.grid_check(gds, _lef_with(run, tmp_path, m.group(0), new), TOP)
    assert any("LEF SIZE" in p and "grid" in p for p in probs), probs


def test_bad_lef_names_file_and_line(run, tmp_path):
    gds, lef = _gds_lef(run)
    lines = lef.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.strip().startswith("RECT"))
    lines[k] = "        RECT 1.0 zz 2.0 3.0 ;"
    bad = tmp_path / "bad.lef"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(signoff.SignoffError, match=re.escape(f"{bad}:{k + 1}:")):
        signoff.grid_check(gds, bad, TOP)


def test_missing_layout_is_named_and_nothing_written(tmp_path):
    r = subprocess.run([str(REPO / ".venv" / "bin" / "python"), "-m", "dulow.signoff",
                        "--gds", str(tmp_path / "none.gds"), "--lef", str(tmp_path / "none.lef"),
                        "--out-dir", str(tmp_path / "out"), "--report", str(tmp_path / "r.md")],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and str(tmp_path / "none.gds") in r.stderr, r.stderr
    assert not (tmp_path / "r.md").exists()


# ------------------------------------------------------------------------- Liberty abstract
def test_macro_liberty_per_corner(tmp_path):
    """The abstract builds at every corner from the cells' Liberty and OpenSTA reads it cleanly
    (MACRO_LIB_EXTRA in the environment: further CORNER=FILE libraries, as for make)."""
    import os
    from dulow import library, macro_lib
    extra = os.environ.get("MACRO_LIB_EXTRA", "").split()
    r = subprocess.run([str(REPO / ".venv" / "bin" / "python"), "-m", "dulow.macro_lib",
                        "--out-dir", str(tmp_path)] + (["--extra-lib", *extra] if extra else []),
                       cwd=REPO, capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stderr[-3000:]
    for c in library.CORNERS:
        f = tmp_path / f"{macro_lib.lib_name(c)}.lib"
        text = f.read_text()
        assert 'bus("x")' in text and 'bus("sum")' in text
        assert re.search(r"cell_leakage_power : [1-9]", text)
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "/dev/stdin"], input=f"read_liberty {f}\n",
                           capture_output=True, text=True)
        assert p.returncode == 0 and "Warning" not in p.stdout + p.stderr, p.stdout + p.stderr
        # setup of x[0] covers the carry chain: larger than that of the top bit
        def setup(i):
            m = re.search(rf'pin\("x\[{i}\]"\).*?setup_rising.*?values\("([-\d.]+)"\)', text, re.S)
            return float(m.group(1))
        assert setup(0) > setup(15), (c, setup(0), setup(15))
    if not extra:
        # the committed macro Liberty is what this build regenerates (as for the library views)
        bad = [f"macro/{macro_lib.lib_name(c)}.lib" for c in library.CORNERS
               if (tmp_path / f"{macro_lib.lib_name(c)}.lib").read_text()
               != committed(f"macro/{macro_lib.lib_name(c)}.lib")]
        assert not bad, f"regenerated macro Liberty differs from the committed one: {bad} " \
                        f"(new ones in {tmp_path}; `make macro-lib` and commit)"


def test_macro_liberty_missing_cell_is_named(tmp_path):
    from dulow import macro_lib
    lib = tmp_path / "only_buf.lib"
    lib.write_text("library (x) {\n  cell (dulow_buf_2) {\n  }\n}\n")
    with pytest.raises(macro_lib.MacroLibError, match=r"dulow_fa_1 \(line \d+\)"):
        macro_lib.build("tt", [lib], REPO / "macro" / f"{TOP}_gl.v", tmp_path / "wd")
