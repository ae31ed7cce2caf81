"""lclayout path: real lclayout runs (in .venv-lclayout) on an inverter and on bad inputs."""
import json
import re
from pathlib import Path

import klayout.db as db

import pytest

from dulow import cells
from dulow.layout import lclayout_driver as drv
from dulow.tech import sg13g2 as tech

CASES = Path(__file__).resolve().parent / "cases" / "lclayout"



@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    out = tmp_path_factory.mktemp("lcl")
    return drv.generate(cells.parse_cdl(CASES / "inv_short_l.cdl")["dulow_inv_lcl"], out)


def test_sized_inverter_is_refused(tmp_path):
    """The library inverter's long PMOS (L_P from the sizing, 1 um) does not fit lclayout's gate
    pitch: a clear error naming the CDL and the device, and no layout written."""
    c = cells.load("dulow_inv_1")
    (mp,) = [m for m in c.mos if m.name == "MP0"]
    assert mp.l > 0.34
    with pytest.raises(drv.LclayoutError, match=rf"dulow_inv_1\.cdl: MP0: L={re.escape(f'{mp.l:.1f}')} um"):
        drv.generate(c, tmp_path)
    assert not list(tmp_path.glob("*.gds"))


def _region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def test_inv_layout(inv):
    ly = db.Layout()
    ly.read(str(inv))
    assert inv.name == "dulow_inv_lcl.gds"
    top = ly.cell("dulow_inv_lcl")
    assert top is not None and [c.name for c in ly.top_cells()] == ["dulow_inv_lcl"]
    # Transistors: gate = GatPoly over Activ; PMOS = gate inside NWell.
    act = _region(top, tech.output_map[tech.l_ndiffusion])
    poly = _region(top, tech.output_map[tech.l_poly])
    nwell = _region(top, tech.output_map[tech.l_nwell])
    gates = (act & poly).merged()
    p = gates.inside(nwell)
    n = gates.outside(nwell)
    assert (n.count(), p.count()) == (1, 1)
    # Outline on the site grid, row height, rails centred on the row edges.
    bnd = _region(top, tech.output_map[tech.l_abutment_box]).bbox()
    assert (bnd.left, bnd.bottom, bnd.height()) == (0, 0, 3780)
    assert bnd.width() % 480 == 0
    m1 = _region(top, tech.output_map[tech.l_metal1])
    for y in (0, 3780):
        rail = db.Region(db.Box(0, y - 220, bnd.width(), y + 220))
        assert (rail - m1).is_empty(), f"rail at y={y} not fully drawn on Metal1"
    # Pins on the LEF grid, labelled on Metal1.text, on Metal1.pin.
    pins = _region(top, tech.output_map[tech.l_metal1_pin])
    labels = {t.string: t for t in (s.text for s in top.shapes(ly.layer(*tech.output_map[tech.l_metal1_label])).each())}
    assert set(labels) == {"A", "Y", "VDD", "VSS"}
    for name in ("A", "Y"):
        x, y = labels[name].x, labels[name].y
        assert x % 480 == 0 and y % 420 == 0, (name, x, y)
        assert not pins.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()
    # Only kit layers, no lclayout debug texts outside Metal1.text.
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) != tech.output_map[tech.l_metal1_label]:
            assert not any(s.is_text() for s in top.shapes(li).each()), info
    meta = json.loads(inv.with_name("dulow_inv_lcl.lclayout.json").read_text())
    assert meta["models"] == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
    assert meta["devices"] == {"MN0": "MN0", "MP0": "MP0"}


def test_netlist_mapping_and_fingers():
    c = cells.parse_cdl(CASES / "unused_pin.cdl")["dulow_unused_pin"]
    c.mos[0].ng, c.mos[0].w = 2, 0.72
    text, names = drv.lclayout_netlist(c, tech)
    assert "sg13_lv" not in text and " nmos W=0.36u" in text and " pmos W=0.36u" in text
    assert names == {"MN0_F0": "MN0", "MN0_F1": "MN0", "MP0": "MP0"}


def test_malformed_netlist_is_named(tmp_path):
    with pytest.raises(drv.LclayoutError) as e:
        drv.run_lclayout("dulow_bad", CASES / "malformed.sp", tmp_path, tmp_path / "log")
    msg = str(e.value)
    assert "malformed.sp" in msg and "line 4" in msg, msg
    assert not (tmp_path / "dulow_bad.gds").exists()


def test_failure_leaves_nothing(tmp_path):
    c = cells.parse_cdl(CASES / "unused_pin.cdl")["dulow_unused_pin"]
    c.recipe = {"function": {"Y": "!A"}}
    with pytest.raises(drv.LclayoutError, match="pin B"):
        drv.generate(c, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_thick_oxide_refused(tmp_path):
    c = cells.parse_cdl(CASES / "thick_oxide.cdl")["dulow_hv_inv"]
    with pytest.raises(drv.LclayoutError, match=r"thick_oxide\.cdl.*sg13_hv_nmos"):
        drv.generate(c, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_too_wide_finger_refused(tmp_path):
    c = cells.parse_cdl(CASES / "unused_pin.cdl")["dulow_unused_pin"]
    c.mos[0].w = 2.0
    with pytest.raises(drv.LclayoutError, match=r"unused_pin\.cdl: MN0: finger W=2\.000"):
        drv.generate(c, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_layer_names_match_lclayout():
    """The tech module's fallback layer names (project venv) are lclayout's own."""
    import subprocess
    names = ("l_ndiffusion l_pdiffusion l_nwell l_pwell l_nplus l_pplus l_poly l_pdiff_contact "
             "l_ndiff_contact l_poly_contact l_metal1 l_metal1_label l_metal1_pin l_via1 l_metal2 "
             "l_metal2_label l_metal2_pin l_abutment_box l_border_horizontal l_border_vertical").split()
    out = subprocess.run([str(drv.LCL_PYTHON), "-c",
                          f"import lclayout.layout.layers as L; print(' '.join(getattr(L, n) for n in {names!r}))"],
                         capture_output=True, text=True, check=True).stdout.split()
    assert out == [getattr(tech, n) for n in names]
