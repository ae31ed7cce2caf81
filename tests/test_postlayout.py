"""Post-layout proof (brief K4, F1): every extracted cell works like its Verilog model at tt
and ss; fill/tie DC tests; a layout copy of dulow_aoi21_1 with A1 and B1 swapped fails both
this test and LVS."""
import pytest

from dulow import cells, checks, extract, kit, postlayout
from . import rows

DAMAGE = kit.BUILD / "damage" / "aoi21_swap"


@pytest.fixture(scope="module")
def results():
    for n in cells.names():     # extraction is part of the build (make all); must be there
        p = extract.PEX / f"{n}.spice"
        assert p.exists(), f"{p} missing: the build did not extract {n}"
    # this run's build simulated them for reports/postlayout.md and kept the results
    return postlayout.load_results()


@pytest.mark.brief(*rows.LOGIC, "K4")
def test_every_logic_cell_matches_its_verilog_model(results):
    names = postlayout.logic_cells()
    assert {"dulow_inv_1", "dulow_nand2_1", "dulow_aoi21_1", "dulow_fa_1", "dulow_dfrbp_1"} <= set(names)
    # every logic cell's extracted netlist was compared with its model at tt and at ss
    judged = set(results["verdict"])
    missing = [f"{n} {c}" for n in names for c in ("tt", "ss") if (n, c) not in judged]
    assert not missing, f"not compared with the Verilog model: {missing}"
    for c in ("tt", "ss"):
        assert set(names) <= set(results["sims"][(c, "pex")]), c
    bad = [m for v in results["verdict"].values() for m in v]
    assert not bad, "\n".join(bad)
    # every vector of every cell gave a settled logic level at both corners
    for (c, src), sims in results["sims"].items():
        for n, r in sims.items():
            assert all(v is not None for step in r.spice for v in step.values()), (n, c, src)


@pytest.mark.brief("C19", "K4")
def test_fill_dc(results):
    dc = results["dc"]
    fills = {n for n in cells.names() if cells.load(n).kind == "fill"}
    assert fills and fills <= {n for n, _ in dc}
    bad = [f"{n} {c}: {t}" for (n, c), (_, ok, t) in dc.items() if n in fills and not ok]
    assert not bad, "\n".join(bad)


@pytest.mark.brief("C08", "F1")
def test_aoi21_with_a1_b1_swapped_fails_simulation_and_lvs():
    name = "dulow_aoi21_1"
    gds = postlayout.swap_labels(kit.BUILD / "gds" / f"{name}.gds", DAMAGE / f"{name}.gds", "A1", "B1")
    cdl = cells.CELLS / name / f"{name}.cdl"
    lvs = checks.run_lvs(gds, cdl, name, DAMAGE / "lvs")
    assert lvs.verdict == "mismatch"
    pex = extract.extract(name, gds=gds, out=DAMAGE / "pex" / f"{name}.spice")
    saved = extract.PEX
    try:
        extract.PEX = pex.parent
        r = postlayout.simulate([name], "ss", "pex")[name]
    finally:
        extract.PEX = saved
    c = cells.load(name)
    bad = postlayout.compare(r, postlayout.verilog_outputs(c, postlayout.vectors(c)))
    assert bad, "swapped A1/B1 layout passed the functional test"
    # exactly the vectors where A1*A2 + B1 and B1*A2 + A1 differ fail
    want = ("{'A1': 1, 'A2': 0, 'B1': 0}", "{'A1': 0, 'A2': 0, 'B1': 1}")
    assert all(any(w in m for w in want) for m in bad), bad
    assert all(any(w in m for m in bad) for w in want), bad
