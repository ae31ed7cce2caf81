"""The committed Liberty against a fine-step reference of the same decks (dulow/reference.py),
on its stated sample of every cell and entry type at every corner; planted values just past
each bound, on either side, are caught and named while every other value passes."""
import copy

import pytest

from dulow import cells as cellsmod
from dulow import characterise as ch
from dulow import library
from dulow import reference as R

from .committed import committed
from . import rows


@pytest.fixture(scope="module")
def ref(tmp_path_factory):
    """{corner: [Entry]}: the sample re-simulated at the fine step (one ngspice at a time:
    this lane has one CPU)."""
    work = tmp_path_factory.mktemp("reference")
    ch.set_jobs(1)
    return {c: R.entries(c, work / c, jobs=1) for c in library.CORNERS}


def _all(ref):
    return [e for c in library.CORNERS for e in ref[c]]


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_liberty_within_bounds_of_fine_step_reference(ref):
    fails = R.judge(_all(ref))
    assert not fails, "outside the bound of the fine-step reference:\n" + "\n".join(fails)


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_sample_covers_every_cell_and_entry_type(ref):
    """Every library cell with timing (combinational arcs or a flip-flop) and every entry type
    at every corner."""
    timed = [n for n in cellsmod.names()
             if cellsmod.load(n).kind == "seq" or ch.arcs_of(cellsmod.load(n))]
    for c in library.CORNERS:
        kinds = {e.kind for e in ref[c]}
        assert kinds == set(R.BOUNDS), f"{c}: entry types {sorted(kinds)}, want {sorted(R.BOUNDS)}"
        names = {e.name.split()[0] for e in ref[c]}
        assert names == set(timed), f"{c}: cells sampled {sorted(names)}, want {sorted(timed)}"
        seq = [n for n in timed if cellsmod.load(n).kind == "seq"]
        for n in seq:
            cons = [e for e in ref[c] if e.kind == "constraint" and e.name.startswith(n + " ")]
            assert len(cons) == len(ch.FF_CONSTRAINTS), f"{c}: {n}: {len(cons)} constraints compared"


def test_report_equals_committed(ref, tmp_path):
    out = tmp_path / "characterisation-reference.md"
    R.write_report(out, ref)
    assert out.read_text() == committed("reports/characterisation-reference.md"), \
        "reports/characterisation-reference.md differs from the regenerated one " \
        "(python -m dulow.reference --report reports/characterisation-reference.md)"


def _moved(ref, kind, corner, factor):
    """All entries, with the first `kind` entry of `corner` moved to ref + factor x bound x
    scale (factor 1.1: just past the bound, 0.9: just inside; negative: the other side)."""
    es = copy.deepcopy(_all(ref))
    e = next(x for x in es if x.kind == kind and x.corner == corner)
    e.lib = e.ref + factor * R.BOUNDS[kind] * e.scale
    return es, e


@pytest.mark.parametrize("corner", library.CORNERS)
@pytest.mark.parametrize("kind", ["delay", "transition", "energy", "capacitance"])
@pytest.mark.parametrize("side", [1, -1])
def test_value_just_past_its_bound_is_caught(ref, kind, corner, side):
    """A delay or transition moved 1.1 % from the reference, an energy moved 2.2 % of its
    table's largest value, a pin capacitance 2.2 %: exactly that entry fails, named; moved
    0.9 of the bound it passes."""
    es, e = _moved(ref, kind, corner, 1.1 * side)
    fails = R.judge(es)
    assert len(fails) == 1 and fails[0].startswith(f"{corner}: {e.name}: "), fails
    assert f"over the {R.BOUNDS[kind] * 100:g} % bound for {kind}" in fails[0]
    es, e = _moved(ref, kind, corner, 0.9 * side)
    assert R.judge(es) == []


@pytest.fixture(scope="module")
def setup_threshold(ref, tmp_path_factory):
    """The fine-step reference threshold of one constraint (dulow_dfrbp_1's setup_f at tt),
    bisected inside its checked bracket down to a quarter of a bisection step."""
    corner, kind = "tt", "setup_f"
    work = tmp_path_factory.mktemp("threshold")
    r, lib_file = R._env(corner)
    from dulow.views import liberty
    cell = cellsmod.load("dulow_dfrbp_1")
    cellg = liberty.cell(liberty.read(lib_file), cell.name)
    L = R.liberty_constraints(cellg, cell)[kind][0]
    P = r["ff_period"]
    tol = R.constraint_tol(L, P)
    lo, hi = L - tol, L + tol              # fails, passes (the comparison proved it)
    k = 0
    while hi - lo > P / ch.FF_RES / 4:
        mid = 0.5 * (lo + hi)
        e = R.constraint_entries(corner, r, cellg, cell, work / f"b{k}", kinds=[kind],
                                 values={kind: mid}, bracket=False)[0]
        if e.hi_passes:
            hi = mid
        else:
            lo = mid
        k += 1
    return corner, kind, r, cellg, cell, lo, hi, P, work


@pytest.mark.parametrize("side", ["above", "below", "inside"])
def test_constraint_just_past_its_bound_is_caught(setup_threshold, side):
    """The setup constraint moved so that the reference threshold T sits just outside the
    checked bracket [L - tol, L + tol] (tol = 2 % of |L| + one bisection step), on either side,
    fails naming the entry and the side; moved so that T sits just inside, it passes."""
    corner, kind, r, cellg, cell, lo, hi, P, work = setup_threshold
    # T lies in (lo, hi]; L' with L' - tol(L') just above hi (the reference passes there), or
    # L' + tol(L') just below lo (it still fails there), or T well inside
    def solve(target, sign):
        x = target
        for _ in range(20):
            x = target + sign * R.constraint_tol(x, P)
        return x
    m = 0.1 * R.constraint_tol(hi, P)
    Lp = {"above": solve(hi + m, +1), "below": solve(lo - m, -1), "inside": hi}[side]
    es = R.constraint_entries(corner, r, cellg, cell, work / side, kinds=[kind], values={kind: Lp})
    fails = R.judge(es)
    if side == "inside":
        assert fails == []
    else:
        assert len(fails) == 1, fails
        want = "already passes at" if side == "above" else "still fails at"
        assert fails[0].startswith(f"{corner}: dulow_dfrbp_1 D related_pin CLK setup_rising fall_constraint: ") \
            and want in fails[0], fails
