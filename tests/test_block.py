"""The block (brief P3, K5): every Dulow row cell placed and routed with sg13g2_stdcell through
OpenROAD-flow-scripts, kit DRC (zero violations) and LVS (match) on the final GDS,
OpenSTA at tt and ss. Missing or inconsistent Dulow views make these tests fail (never
skip): block.run raises naming the cells/pins. KIT_ONLY = True is the plumbing check on
kit cells alone (used before the Dulow views existed).
"""
import os
from pathlib import Path

import pytest

from dulow import block
from dulow.kit import stdcell

from .committed import committed
from . import rows

KIT_ONLY = False


@pytest.fixture(scope="module")
def result():
    # the run `make block` makes (variant base): reports/block.md is written from it
    return block.run("base", kit_only=KIT_ONLY)


def test_report_equals_committed(result):
    """reports/block.md is this run's report (no run times, no machine paths; OpenROAD's
    placement and routing are deterministic): the committed one must equal it."""
    text = block.report_text(result)
    out = block.BUILD / "block" / "base" / "block.md"
    out.write_text(text)
    assert text == committed("reports/block.md"), \
        f"reports/block.md differs from this run's {out}: `make block` and commit"


@pytest.mark.brief(*rows.LIBRARY, "P3", "K5")
def test_drc_clean(result):
    assert result["drc"]["violations"] == 0, result["drc"]["by_rule"]


@pytest.mark.brief(*rows.LIBRARY, "P3", "K5")
def test_lvs_match(result):
    assert result["lvs"]["verdict"] == "match", result["lvs"]["log"]


def test_timing_reported_tt_ss(result):
    for corner in ("tt", "ss"):
        assert "wns_ns" in result["sta"][corner], corner


@pytest.mark.brief(*rows.LIBRARY, "P3", "K5")
def test_instances(result):
    per = result["stats"]["per_master"]
    assert sum(n for m, n in per.items() if m.startswith("sg13g2_")) > 200
    if not KIT_ONLY:
        assert not result["under_two"], result["under_two"]


def _move_pin(lef: Path, out: Path, cell: str, pin: str, dx: float) -> Path:
    """Copy `lef` with the first RECT of `cell`/`pin` moved by dx um."""
    lines = lef.read_text().splitlines()
    in_cell = in_pin = False
    for i, line in enumerate(lines):
        t = line.split()
        if t[:2] == ["MACRO", cell]:
            in_cell = True
        elif in_cell and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t and t[0] == "RECT":
            x1, y1, x2, y2 = map(float, t[1:5])
            lines[i] = line[:line.index("RECT")] + f"RECT {x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g} ;"
            out.write_text("\n".join(lines) + "\n")
            return out
    raise AssertionError(f"no RECT for {cell}/{pin} in {lef}")


@pytest.mark.brief("F6")
def test_moved_pin_is_caught(tmp_path):
    """A LEF copy with one pin rectangle moved off its layout shape fails the block,
    and the failure names the cell and pin."""
    if KIT_ONLY:
        lef = stdcell("lef", "sg13g2_stdcell.lef")
        gds = stdcell("gds", "sg13g2_stdcell.gds")
        cell, pin = "sg13g2_nand2_1", "B"
        assert block.check_lef_pins(lef, gds) == []
        bad = _move_pin(lef, tmp_path / "moved.lef", cell, pin, 0.7)
        errs = block.check_lef_pins(bad, gds)
        assert errs and all(f"{cell} pin {pin}" in e for e in errs), errs
        return
    views = block.dulow_views()
    assert block.check_lef_pins(views["lef"], views["gds"]) == []
    c = next(c for c in block.row_cells() if c.inputs)
    cell, pin = c.name, c.inputs[0]
    bad = _move_pin(views["lef"], tmp_path / "moved.lef", cell, pin, 0.7)
    with pytest.raises(block.BlockError) as e:
        block.run("moved", lef=bad)
    msg = str(e.value)
    assert f"{cell} pin {pin}:" in msg and "off the GDS" in msg, msg
    other = [l for l in msg.splitlines()[1:] if f"{cell} pin {pin}:" not in l]
    assert not other, other


def test_decaps_are_not_post_route_fill():
    """The stock FILL_CELLS' M1.b cause: decaps carry Metal1 straps besides the rails."""
    gds = stdcell("gds", "sg13g2_stdcell.gds")
    assert block.check_fill_metal(gds, block.KIT_FILL) == []
    errs = block.check_fill_metal(gds, ["sg13g2_decap_4", "sg13g2_decap_8"])
    assert len(errs) == 2 and "sg13g2_decap_4" in errs[0], errs


def test_pin_access_check(tmp_path):
    """The DRT-0073 cause caught before the flow: Metal2 OBS over a Metal1 pin leaves the
    router no Via1 onto it (the geometric estimate, then OpenROAD's pin_access). The library
    LEF and the kit LEF pass; a copy with a Metal2 OBS rectangle over one pin fails, naming
    that cell and pin."""
    views = block.dulow_views()
    assert block.check_pin_access(views["lef"]) == []
    assert block.check_pin_access(stdcell("lef", "sg13g2_stdcell.lef")) == []
    c = next(c for c in block.row_cells() if c.inputs)
    cell, pin = c.name, c.inputs[0]
    (layer, x1, y1, x2, y2) = block.parse_lef(views["lef"])[cell]["pins"][pin][0]
    lines = views["lef"].read_text().splitlines()
    end = lines.index(f"END {cell}")
    lines[end:end] = ["  OBS", "    LAYER Metal2 ;",
                      f"      RECT {x1:g} {y1:g} {x2:g} {y2:g} ;", "  END"]
    bad = tmp_path / "covered.lef"
    bad.write_text("\n".join(lines) + "\n")
    errs = block.check_pin_access(bad)
    assert any(e.startswith(f"{cell} pin {pin}:") for e in errs), errs
    assert all(e.startswith(f"{cell} pin ") for e in errs), errs
    # OpenROAD's own pin access (run on the library LEF by block.run before the flow) finds
    # no access point for that pin either, and for no other pin of the cell
    errs = block.drt_pin_access(bad, cells={cell}, workdir=tmp_path / "pa")
    assert any(e.startswith(f"{cell} pin {pin}: no access point") for e in errs), errs
    assert all(e.startswith(f"{cell} pin {pin}:") for e in errs), errs
