"""Fast unit tests of the klayout.db cell generator (dulow/layout/gen.py) and the kit-read rules.
Real generator runs on the committed cells and on cases written here; no kit DRC/LVS (that is
tests/test_checks.py)."""
import textwrap

import klayout.db as db
import pytest

from dulow import cells
from dulow.build import quick_check
from dulow.layout import gen
from dulow.layout.geom import geom, layer_numbers
from dulow.tech import rules as R

LOGIC = ["dulow_inv_1", "dulow_nand2_1", "dulow_nor2_1", "dulow_aoi21_1", "dulow_tiehi", "dulow_tielo",
         "dulow_inv_2", "dulow_inv_4", "dulow_buf_2", "dulow_nand3_1", "dulow_oai21_1", "dulow_xor2_1",
         "dulow_mux2_1", "dulow_fa_1"]


def _cell(tmp_path, name, body, recipe='kind = "logic"\n'):
    d = tmp_path / name
    d.mkdir()
    (d / f"{name}.cdl").write_text(textwrap.dedent(body))
    (d / "recipe.toml").write_text(recipe)
    c = cells.parse_cdl(d / f"{name}.cdl")[name]
    c.recipe = {"kind": "logic"}
    return c


def _layer(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*layer_numbers()[name])))


def test_rules_read_from_kit():
    r = R.rules()
    assert r["Cnt.f"].value == pytest.approx(0.11) and "GatPoly" in r["Cnt.f"].description
    assert r["Act.b"].value > 0 and r["M1.b"].value > 0 and r["pSD.c"].value > 0
    assert R.layer("Activ") == (1, 0) and R.layer("prBoundary.boundary") == (189, 4)
    assert R.lef()["SITE CoreSite"]["SIZE"] == (0.48, 3.78)
    with pytest.raises(R.TechError, match="no rule"):
        R.rule("Xyz.q")


@pytest.mark.parametrize("name", LOGIC + ["dulow_fill_1", "dulow_fill_8"])
def test_cell_builds_on_grid(name):
    g = geom()
    c = cells.load(name)
    ly, top, info = gen.generate(c)
    assert top.name == name
    b = _layer(ly, top, "prBoundary.boundary").bbox()
    assert b.left == 0 and b.bottom == 0 and b.height() == g.height
    assert b.width() % g.site == 0, "width on the 0.48 um site grid"
    assert quick_check(ly, top, c) == []
    # every signal pin holds a Metal2-track x / Metal1-track y point with room for a via
    pins = _layer(ly, top, "Metal1.pin")
    for port in c.inputs + c.outputs:
        hit = False
        for p in pins.each():
            bb = p.bbox()
            for x in range(0, b.width() + 1, g.m2_pitch):
                for y in range(0, g.height + 1, g.m1_pitch):
                    if bb.left + 105 <= x <= bb.right - 105 and bb.bottom + 145 <= y <= bb.top - 145:
                        hit = True
        assert hit, f"{name}: pin {port} off the routing grid"


def test_long_l_stacks_fingers(tmp_path):
    c = _cell(tmp_path, "t_mix", """\
        .SUBCKT t_mix A B Y VDD VSS
        MN0 n0 A VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
        MN1 Y B n0 VSS sg13_lv_nmos W=0.5u L=0.13u ng=1
        MP0 Y A VDD VDD sg13_lv_pmos W=0.72u L=0.4u ng=2
        MP1 Y B VDD VDD sg13_lv_pmos W=0.36u L=0.3u ng=1
        .ENDS
        """)
    ly, top, info = gen.generate(c)
    assert quick_check(ly, top, c) == []
    gates = _layer(ly, top, "GatPoly") & _layer(ly, top, "Activ")
    ls = sorted(p.bbox().width() for p in gates.merged().each())
    assert ls.count(400) == 2 and ls.count(300) == 1 and ls.count(130) == 2


def test_wide_device_is_folded(tmp_path):
    c = _cell(tmp_path, "t_wide", """\
        .SUBCKT t_wide A Y VDD VSS
        MN0 Y A VSS VSS sg13_lv_nmos W=2.0u L=0.13u
        MP0 Y A VDD VDD sg13_lv_pmos W=2.0u L=0.13u
        .ENDS
        """)
    ly, top, _ = gen.generate(c)
    gates = (_layer(ly, top, "GatPoly") & _layer(ly, top, "Activ")).merged()
    assert sum(p.bbox().height() for p in gates.each()) == 4000


def test_narrow_fingers_get_dog_bone_contacts(tmp_path):
    """W = 0.15 um is narrower than a contacted diffusion (Cont + 2 Cnt.c): the gate keeps its
    width, the Activ is widened only at contacts, and a stack's internal nodes get no contact."""
    g = geom()
    c = _cell(tmp_path, "t_narrow", """\
        .SUBCKT t_narrow A Y VDD VSS
        MN0 Y A n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN1 n0 A n1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN2 n1 A VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MP0 Y A VDD VDD sg13_lv_pmos W=0.15u L=1u ng=1
        .ENDS
        """)
    ly, top, _ = gen.generate(c)
    assert quick_check(ly, top, c) == []
    act, poly = _layer(ly, top, "Activ"), _layer(ly, top, "GatPoly")
    gates = (act & poly).merged()
    assert sorted((p.bbox().width(), p.bbox().height()) for p in gates.each()) == \
        [(130, 150)] * 3 + [(1000, 150)]
    conts = [p for p in (_layer(ly, top, "Cont") & act).each()      # not the rail ties
             if g.n_bot <= p.bbox().bottom and p.bbox().top <= g.p_top]
    assert len(conts) == 4                 # Y and VSS (N), Y and VDD (P): n0, n1 have none
    for ct in conts:                       # Cnt.c enclosure everywhere (widened Activ)
        assert (db.Region(ct.bbox().enlarged(g.cnt_c, g.cnt_c)) - act).is_empty()
    # the widened parts keep Gat.d from the gate poly: near a gate the Activ is the gate's width
    near = (act & poly.sized(g.gat_d - 1)).merged()
    assert {p.bbox().height() for p in near.each()} == {150}
    assert max(p.bbox().height() for p in act.merged().each()) >= g.cnt + 2 * g.cnt_c


def test_finger_below_act_a_is_refused(tmp_path):
    c = _cell(tmp_path, "t_thin", """\
        .SUBCKT t_thin A Y VDD VSS
        MN0 Y A VSS VSS sg13_lv_nmos W=0.1u L=0.13u
        MP0 Y A VDD VDD sg13_lv_pmos W=0.15u L=0.13u
        .ENDS
        """)
    with pytest.raises(gen.LayoutError, match="Act.a"):
        gen.generate(c)


@pytest.mark.parametrize("body,msg", [
    (".SUBCKT t_bad A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos W=0.3333u L=0.13u\n.ENDS\n", "5 nm grid"),
    (".SUBCKT t_bad A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.1u\n.ENDS\n", "Gat.a"),
    (".SUBCKT t_bad A Y VDD\nMN0 Y A VDD VDD sg13_lv_nmos W=0.36u L=0.13u\n.ENDS\n", "no VSS pin"),
    (".SUBCKT t_bad A B Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u\n.ENDS\n", "port B"),
])
def test_recipe_errors_name_the_file(tmp_path, body, msg):
    c = _cell(tmp_path, "t_bad", body)
    with pytest.raises(gen.LayoutError, match=msg) as e:
        gen.generate(c)
    assert "t_bad" in str(e.value)


def test_fill_needs_sites(tmp_path):
    c = _cell(tmp_path, "t_fill", ".SUBCKT t_fill VDD VSS\n.ENDS\n")
    c.recipe = {"kind": "fill"}
    with pytest.raises(gen.LayoutError, match="sites"):
        gen.generate(c)


def test_recipe_router_must_be_known(tmp_path):
    c = _cell(tmp_path, "t_rt", """\
        .SUBCKT t_rt A Y VDD VSS
        MN0 Y A VSS VSS sg13_lv_nmos W=0.36u L=0.13u
        MP0 Y A VDD VDD sg13_lv_pmos W=0.36u L=0.13u
        .ENDS
        """)
    c.recipe = {"kind": "logic", "layout": {"router": "maze"}}
    with pytest.raises(gen.LayoutError, match="t_rt.*router") as e:
        gen.generate(c)
    assert "recipe.toml" in str(e.value)


def test_stacks_sit_under_the_long_gate(tmp_path):
    """[layout] place = "stacks": a forced NMOS stack is one unit with the long-L PMOS of the same
    gate over its middle finger; the unit's fingers sit inside the PMOS pitch (the cell is no wider
    than the PMOS alone needs), their poly is one shape with one gate contact, and the layout
    passes the build check."""
    g = geom()
    body = """\
        .SUBCKT t_stk A B Y VDD VSS
        MN0 Y A a0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN1 a0 A a1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN2 a1 A n0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN3 n0 B b0 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN4 b0 B b1 VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MN5 b1 B VSS VSS sg13_lv_nmos W=0.15u L=0.13u ng=1
        MP0 Y A VDD VDD sg13_lv_pmos W=0.15u L=1.5u ng=1
        MP1 Y B VDD VDD sg13_lv_pmos W=0.15u L=1.5u ng=1
        .ENDS
        """
    c = _cell(tmp_path, "t_stk", body)
    c.recipe = {"kind": "logic", "layout": {"place": "stacks"}}
    devs = gen.expand(c)
    cols = gen.place_stacks(devs, gen.bare_nets(devs, ["A", "B", "Y"]), n=1)[0]
    units = {}
    for k, col in enumerate(cols):
        units.setdefault(col.unit, []).append((k, col))
    assert len(units) == 2
    for u in units.values():
        ks = [k for k, _ in u]
        assert ks == list(range(ks[0], ks[0] + 3))                       # contiguous
        assert [col.p is not None for _, col in u] == [False, True, False]   # PMOS over the middle
        assert len({col.n.g for _, col in u} | {u[1][1].p.g}) == 1
    ly, top, info = gen.generate(c)
    assert quick_check(ly, top, c) == []
    poly = _layer(ly, top, "GatPoly").merged()
    assert poly.count() == 2                               # one poly shape per gate net
    c.recipe = {"kind": "logic"}
    wide = gen.Gen(c).run()                                # the column placement, for comparison
    assert info["width_sites"] < wide.width // g.site
    c.recipe = {"kind": "logic", "layout": {"place": "tetris"}}
    with pytest.raises(gen.LayoutError, match="recipe.toml.*place"):
        gen.generate(c)


def test_recipe_status_error_names_file_and_line(tmp_path, monkeypatch):
    for n, st in (("t_ok", ""), ("t_st", 'status = "study"\n'), ("t_bad", 'status = "maybe"\n')):
        d = tmp_path / n
        d.mkdir()
        (d / "recipe.toml").write_text('kind = "logic"\n' + st)
    monkeypatch.setattr(cells, "CELLS", tmp_path)
    assert cells.status("t_ok") == "library" and cells.status("t_st") == "study"
    with pytest.raises(cells.CellError, match=r"t_bad/recipe.toml:2: status must be"):
        cells.names()
    (tmp_path / "t_bad" / "recipe.toml").write_text('kind = "logic"\nstatus = "candidate"\n')
    assert cells.names() == ["t_ok"] and cells.names(study=True) == ["t_ok", "t_st"]
    assert cells.names(candidates=True, study=True) == ["t_bad", "t_ok", "t_st"]


def test_merged_metal_fills_a_diagonal_neck():
    # same-net Metal1 pieces overlapping only in a 65 x 65 nm corner (a via pad, a notch fill
    # and a wire, as the negotiated router left them in dulow_dfrbp_tg): M1.a would fail
    g = geom()
    wires = [(0, "D", (14145, 695, 14355, 985)), (0, "D", (14145, 985, 14510, 1050)),
             (0, "D", (14290, 1050, 14510, 1470))]
    raw = db.Region()
    for _, _, b in wires:
        raw.insert(db.Box(*b))
    assert not raw.merged().width_check(g.m1_a).is_empty()
    m1 = gen._merged_metal(g, wires, "t")[0]
    assert m1.width_check(g.m1_a).is_empty() and m1.space_check(g.m1_b).is_empty()


def test_via_conflicts_keep_v1b():
    g = geom()
    v = g.v1 // 2
    via = lambda x, y: ("N", (x - v, y - v, x + v, y + v))
    # the same place twice is one via; 10 nm apart merges into an illegal shape; a V1.b gap is fine
    assert gen._via_conflicts(g, [via(0, 0), via(0, 0)]) == []
    assert gen._via_conflicts(g, [via(0, 0), via(10, 0)])
    assert gen._via_conflicts(g, [via(0, 0), via(g.v1 + g.v1_b - 5, 0)])
    assert gen._via_conflicts(g, [via(0, 0), via(g.v1 + g.v1_b, 0)]) == []
