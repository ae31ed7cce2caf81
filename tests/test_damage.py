"""Planted faults (brief F2, F4, F5; the XOR of K8): damaged copies under build/damage/ must be
caught by the check that should catch them, for the planted reason."""
import klayout.db as db
import pytest

from dulow import cells, checks, extract, library
from dulow import flipflops as ff
from dulow.kit import BUILD

DAMAGE = BUILD / "damage"
CELL = "dulow_nand2_1"          # a logic cell: two inputs, each one gate-poly contact


def _src(cell=CELL):
    p = BUILD / "gds" / f"{cell}.gds"
    assert p.exists(), f"{p} missing: the test session runs after `make all` (make cells)"
    return p


def spacing_case(src, cell, out_dir):
    """One Metal1 gap cut 0.02 um below M1.b: the kit DRC flags M1.b there."""
    bad = out_dir / f"{cell}_m1space.gds"
    box = checks.damage_spacing(src, cell, bad, rule="M1_b", cut_um=0.02)
    r = checks.run_drc(bad, cell, out_dir / f"drc_{cell}_m1space")
    assert "M1.b" in r.counts, f"{r.command}: {r.counts}"
    hits = [b for _, b in r.violations["M1.b"] if b.overlaps(box.enlarged(0.2)) or b.touches(box)]
    assert hits, f"M1.b found, but not at the cut {box}: {r.violations['M1.b']}"
    return r


def contact_case(src, cell, netlist, out_dir):
    """The only contact of a gate node removed: the kit LVS reports a mismatch naming it."""
    bad = out_dir / f"{cell}_nocont.gds"
    label, box = checks.damage_contact(src, cell, bad)
    r = checks.run_lvs(bad, netlist, cell, out_dir / f"lvs_{cell}_nocont")
    assert not r.match, f"{r.command}: matched although the contact at {box} is gone"
    assert label in r.names, f"mismatch does not name {label}: {r.summary()}"
    return r


def xor_case(kit_cell, out_dir):
    """A kit cell renamed and moved is found equal to itself: the XOR check can fail."""
    ly = db.Layout()
    ly.read(str(checks.kit_gds()))
    out = db.Layout()
    out.dbu = ly.dbu
    top = out.create_cell("dulow_copy_of_kit")
    src = ly.cell(kit_cell)
    tmp = out.create_cell("tmp")
    tmp.copy_tree(src)
    top.insert(db.CellInstArray(tmp.cell_index(), db.Trans(12345, -6780)))
    top.flatten(True)
    p = out_dir / "kit_copy.gds"
    checks._write(out, p)
    res = checks.xor_against_kit(p, ["dulow_copy_of_kit"])
    assert ("dulow_copy_of_kit", kit_cell) in res.equal, res.nearest
    return res


@pytest.mark.brief("F4")
def test_damage_spacing_fails_drc():
    DAMAGE.mkdir(parents=True, exist_ok=True)
    spacing_case(_src(), CELL, DAMAGE)


@pytest.mark.brief("F5")
def test_damage_contact_fails_lvs():
    DAMAGE.mkdir(parents=True, exist_ok=True)
    contact_case(_src(), CELL, cells.CELLS / CELL / f"{CELL}.cdl", DAMAGE)


@pytest.mark.brief("K8")
def test_xor_flags_kit_cell_against_itself():
    DAMAGE.mkdir(parents=True, exist_ok=True)
    res = xor_case("sg13g2_nand2_1", DAMAGE)
    # and a one-shape change is no longer equal
    changed = DAMAGE / "kit_nand2_m1space.gds"
    checks.damage_spacing(checks.kit_gds(), "sg13g2_nand2_1", changed)
    # damage_spacing keeps the cell name; compare under a new one
    ly = db.Layout()
    ly.read(str(changed))
    ly.rename_cell(ly.cell("sg13g2_nand2_1").cell_index(), "dulow_changed")
    ly.write(str(changed))
    res2 = checks.xor_against_kit(changed, ["dulow_changed"])
    assert not res2.equal and res2.nearest["dulow_changed"][0] == "sg13g2_nand2_1", res2.nearest


@pytest.fixture(scope="module")
def saff_cut():
    """The SAFF layout (good LVS match) and its copy with the latch node QI cut."""
    cell = "dulow_dfrbp_saff"
    DAMAGE.mkdir(parents=True, exist_ok=True)
    cdl = cells.CELLS / cell / f"{cell}.cdl"
    good = checks.run_lvs(_src(cell), cdl, cell, DAMAGE / f"lvs_{cell}_good")
    assert good.match, f"{good.command}: {good.summary()}"
    bad = DAMAGE / f"{cell}_qi_cut.gds"
    box = checks.damage_net_cut(_src(cell), cell, good.run_dir / f"{cell}.lvsdb", "QI", bad)
    return dict(cell=cell, cdl=cdl, good=good, bad=bad, box=box)


@pytest.mark.brief("C13", "F2")
def test_damage_saff_latch_node_cut_fails_lvs(saff_cut):
    """Brief F2: a copy of the SAFF layout with its output-latch node QI cut (one gate-poly
    contact of QI removed: MPB1/MNB2 lose the node, as in the schematic fault of
    tests/test_flipflops.py) fails the kit LVS, and the report names QI. The undamaged layout
    matches first (its cross reference locates the unlabelled internal net)."""
    c = saff_cut
    r = checks.run_lvs(c["bad"], c["cdl"], c["cell"], DAMAGE / f"lvs_{c['cell']}_qi_cut")
    assert not r.match, f"{r.command}: matched although the QI contact at {c['box']} is gone"
    assert "QI" in r.names, f"mismatch does not name QI: {r.summary()}"


@pytest.mark.brief("C13", "F2")
def test_damage_saff_latch_node_cut_fails_extracted_capture(saff_cut):
    """Brief F2: the same damaged SAFF copy, extracted with kpex like the good cell, fails the
    capture bench at ss for the planted reason (a captured 1 is lost once CLK falls: the QNI gate's
    feedback from QI is cut), while the good layout's extraction passes the same bench."""
    c, cell = saff_cut, saff_cut["cell"]
    pex = DAMAGE / "pex"
    good = extract.extract(cell, out=pex / f"{cell}.spice")
    bad = extract.extract(cell, gds=c["bad"], out=pex / f"{cell}_qi_cut.spice")
    assert good.read_text() != bad.read_text()
    ok = ff.capture(good, "ss", library.VDD, workdir=DAMAGE / "cap_saff_good", subckt=cell)
    assert ok.ok, "extracted SAFF fails capture: " + "; ".join(ok.fails)
    r = ff.capture(bad, "ss", library.VDD, workdir=DAMAGE / "cap_saff_qi_cut", subckt=cell)
    assert not r.ok, f"the SAFF layout with QI cut at {c['box']} captured at ss"
    # the output latch's loop is broken (a held 1 lost, or Q and Q_N no longer complementary)
    assert r.output_latch_broken(library.VDD), r.fails
