"""Cell checks (brief K2, K3, K8), run for real with the kit's tools on the cells `make cells` built:
kit DRC (no density) on all Dulow cells in one GDS and on the abutment array, kit LVS of
every cell against cells/<c>/<c>.cdl, and the XOR against every sg13g2_stdcell cell."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from dulow import abut, cells, checks
from dulow.kit import BUILD

from .committed import committed
from . import rows

GDS = BUILD / "gds"
OUT = BUILD / "checks"          # where `make check-cells` runs: the same invocations, the same report
NAMES = cells.names(study=True)      # library cells and the flip-flop study cells
JOBS = max(1, len(os.sched_getaffinity(0)))


def _gds(n):
    return GDS / f"{n}.gds"


# Cells whose GDS exists; a missing one fails test_every_cell_is_built and its own LVS case,
# while the shared DRC/abutment/XOR runs still check all the others.
BUILT = [n for n in NAMES if _gds(n).exists()]


@pytest.fixture(scope="module")
def runs():
    """Both DRC runs and every LVS run, all at once on the available cores."""
    assert BUILT, f"no cell GDS in {GDS}: the test session runs after `make all` (make cells)"
    srcs = [(_gds(n), n) for n in BUILT]
    packed = OUT / "cells_all.gds"
    where = checks.pack_cells(srcs, packed)
    placed = abut.build(GDS, OUT / "abut.gds", BUILT)
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        d_cells = ex.submit(checks.run_drc, packed, "dulow_drc_all", OUT / "drc_cells")
        d_abut = ex.submit(checks.run_drc, OUT / "abut.gds", abut.TOP, OUT / "drc_abut")
        lvs = {n: ex.submit(checks.run_lvs, _gds(n), cells.CELLS / n / f"{n}.cdl", n,
                            OUT / "lvs" / n) for n in BUILT}
        return {"where": where, "placed": placed, "drc_cells": d_cells.result(),
                "drc_abut": d_abut.result(), "lvs": {n: f.result() for n, f in lvs.items()}}


@pytest.fixture(scope="module")
def xor():
    ours = {}
    for n in BUILT:
        ours.update(checks._regions_of(_gds(n), [n]))
    return checks.xor_against_kit(ours)


def test_report_equals_committed(runs, xor):
    """reports/checks.md is what `make check-cells` writes from these runs (no date, no run
    times, no machine paths): the committed one must equal it."""
    missing = [n for n in NAMES if n not in BUILT]
    s = checks.summarise(missing, runs["drc_cells"], runs["drc_abut"],
                         [runs["lvs"][n] for n in BUILT], xor, runs["where"])
    s["fill"] = checks.fill_checks(s["lvs"], GDS)
    text = checks.report_text(s)
    (OUT / "checks.md").write_text(text)
    assert text == committed("reports/checks.md"), \
        f"reports/checks.md differs from this run's {OUT / 'checks.md'}: `make check-cells` and commit"


def test_cell_list_is_the_library():
    assert "dulow_inv_1" in NAMES and len(NAMES) >= 10, NAMES


@pytest.mark.brief("K2")
def test_every_cell_is_built():
    missing = [str(_gds(n)) for n in NAMES if n not in BUILT]
    assert not missing, f"cells/<name>/recipe.toml without a built GDS: {missing}"


@pytest.mark.brief(*rows.LIBRARY, *rows.STUDY, "K2")
def test_drc_cells_alone(runs):
    r = runs["drc_cells"]
    assert r.rules_checked > 500, f"the kit deck ran only {r.rules_checked} rules: {r.command}"
    per = checks.locate(r, runs["where"])
    assert set(runs["where"]) == set(BUILT)
    assert r.clean, f"{r.command}\n" + "\n".join(f"{c}: {v}" for c, v in per.items() if v)


@pytest.mark.brief(*rows.LIBRARY, *rows.STUDY, "K2")
def test_drc_abutment_array(runs):
    r, placed = runs["drc_abut"], runs["placed"]
    n = len(BUILT) + len(abut.KIT_CELLS)
    assert len(placed) == 2 * (n * n + 1)
    # every ordered pair (a, b) appears abutted in row 0
    row0 = [c for c, row, _, _ in placed if row == 0]
    pairs = set(zip(row0, row0[1:]))
    everything = BUILT + list(abut.KIT_CELLS)
    missing = {(a, b) for a in everything for b in everything} - pairs
    assert not missing, missing
    assert r.rules_checked > 500
    assert r.clean, f"{r.command}: {r.counts} first at " + str(
        {k: [str(b) for _, b in v[:3]] for k, v in r.violations.items()})


FILLS = [n for n in NAMES if cells.load(n).kind == "fill"]


@pytest.mark.parametrize("name", rows.cell_params([n for n in NAMES if n not in FILLS], "K3"))
def test_lvs_matches_cdl(runs, name):
    assert name in runs["lvs"], f"{_gds(name)} missing: not built, so not LVS-checked"
    r = runs["lvs"][name]
    assert r.match, f"{name}: {r.summary()}\n{r.command}\nrun dir {r.run_dir}"


@pytest.mark.brief(*rows.WITH_VIEWS, *rows.STUDY, "K8")
def test_no_cell_equals_a_kit_cell(xor):
    res = xor
    assert res.pairs >= len(BUILT) * 80
    assert not res.equal, f"Dulow cells equal to kit cells (Activ, GatPoly, Metal1): {res.equal}"


@pytest.mark.parametrize("name", rows.cell_params(FILLS, "K3"))
def test_fill_cells_connectivity(runs, name):
    """Fillers hold no device, and the kit deck extracts no circuit from such a layout (its
    own sg13g2_fill_1 fails LVS the same way): assert exactly that, then check what LVS would
    have proven: no transistor, VDD and VSS each labelled on a net, not shorted."""
    assert name in runs["lvs"], f"{_gds(name)} missing: not built"
    r = runs["lvs"][name]
    assert not r.match and "no layout circuit extracted" in r.summary(), r.summary()
    f = checks.run_fill_check(_gds(name), name)
    assert f.ok, f.problems


@pytest.mark.brief("C19")
def test_fill_check_catches_a_short(tmp_path):
    import klayout.db as db
    from dulow.tech import rules
    name = FILLS[0]
    ly = db.Layout()
    ly.read(str(_gds(name)))
    top = ly.cell(name)
    bb = top.bbox()
    w = ly.dbu and int(0.2 / ly.dbu)
    top.shapes(ly.layer(*rules.layer("Metal1"))).insert(
        db.Box(bb.center().x - w // 2, bb.bottom, bb.center().x + w // 2, bb.top))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    f = checks.run_fill_check(out, name)
    assert f.shorted and any("VDD and VSS are shorted" in p for p in f.problems), f.problems
