"""Sizing (brief S3): real ngspice runs of the chosen cells from their CDLs; the committed report
equals a rebuild; the CDLs carry the chosen sizes; every sized cell's CDL computes its Boolean
function at tt and ss over all input combinations."""
import math
from collections import Counter
from pathlib import Path

import pytest

from dulow import cells, library, postlayout, sizing, sizing_post, supply

from .committed import committed

REPO = Path(__file__).resolve().parent.parent


def test_gate_netlists_follow_topology():
    n, p = sizing.Net(1, 0.15, 0.13, 2), sizing.Net(3, 0.15, 0.5, 1)
    nand2 = sizing.Gate("nand2", n, p)
    devs = nand2.devices()
    assert sum(d[5].endswith("nmos") for d in devs) == 2          # series pair
    assert sum(d[5].endswith("pmos") for d in devs) == 2 * 3      # two parallel stacks of 3
    assert all(d[6] == 0.3 and d[8] == 2 for d in devs if d[5].endswith("nmos"))
    aoi = sizing.Gate("aoi21", n, sizing.Net(1, 0.15, 0.13, 1))
    c = sizing.circ(aoi)
    assert [aoi.logic(dict(zip(c.inputs, v))) for v in ((1, 1, 0), (0, 1, 0), (0, 0, 1))] == [0, 1, 0]


@pytest.mark.brief("S3")
def test_choice_matches_library_vdd():
    ch = sizing.read_choice()
    assert abs(ch["vdd"] - library.VDD) < 1e-9
    inv = sizing.gate_from("inv", ch["chosen"]["inv"])
    # the chosen inverter is the lowest-energy candidate of the post-layout ranking (brief S3:
    # the choice follows it where it differs from the schematic one), and the library VDD is its
    # post-layout VDD_min(ss) rounded up to 10 mV (brief S2, reports/supply.md)
    post = sizing_post.stored(ch)
    (row,) = [r for r in post if r["gate"] == inv]
    assert row["etot"] == min(r["etot"] for r in post)
    assert row["vdd"] <= library.VDD < row["vdd"] + 0.01 + 1e-9
    assert sizing.post_choice(post) == (inv, library.VDD)
    # each chosen gate the lowest-energy stored candidate within the delay limit
    for k in list(sizing.GATES)[1:]:
        rows = [r for r in sizing.stored_rows(ch, k) if r["t_ss"] <= sizing.GATE_DELAY_LIMIT]
        best = min(rows, key=lambda r: r["etot"])
        assert best["gate"] == sizing.gate_from(k, ch["chosen"][k]), k
    # the full adder: every stack rule tried, the chosen one the lowest energy within its limits
    rows, rule = sizing.stored_fa(ch)
    assert {r["rule"] for r in rows} == set(sizing.FA_RULES)
    assert rule == min((r for r in rows if sizing.fa_ok(r)), key=lambda r: r["etot"])["rule"]
    assert sizing.fa_rule(ch) == rule
    (row,) = [r for r in rows if r["rule"] == rule]
    assert row["vmin"] <= library.VDD          # the supply rule holds for the adder at the library VDD


def _devs(text_or_cell):
    return Counter((m.model, round(m.w, 4), round(m.l, 4), m.ng, m.m) for m in text_or_cell.mos)


@pytest.mark.brief("S3")
@pytest.mark.parametrize("name", sorted(sizing.LOGICAL))
def test_cdl_carries_chosen_sizes(name, tmp_path):
    committed = cells.load(name)
    p = tmp_path / f"{name}.cdl"
    p.write_text(sizing.cell_cdl(name))
    want = cells.parse_cdl(p)[name]
    assert committed.pins == want.pins
    assert _devs(committed) == _devs(want)
    kind = sizing.LOGICAL[name][0]
    if sizing.CELL_OF.get(kind) == name:            # the gate itself: the same devices the search sized
        g = sizing.gate_from(kind, sizing.read_choice()["chosen"][kind])
        assert _devs(committed) == Counter((d[5], round(d[6], 4), round(d[7], 4), d[8], 1)
                                           for d in g.devices())


@pytest.fixture(scope="module")
def ev():
    """This run's build: `make` re-simulated the chosen cells for reports/sizing.md and kept the
    numbers (build/sizing/report/eval.pkl); the tests check them rather than simulate again."""
    return sizing.load_eval()


@pytest.mark.brief("S3")
def test_committed_report_equals_build(ev):
    assert sizing.report(ev) == committed("reports/sizing.md")


def test_cells_agree_with_the_search(ev):
    """The stored search numbers of the chosen gates are what their CDLs simulate to."""
    for k in list(sizing.GATES)[1:]:
        (st,) = [r for r in ev["stored"][k] if r["gate"] == ev["chosen"][k]]
        got = ev["rows"][(k, "dulow")]
        for key in ("t_ss", "edyn", "eleak"):
            assert got[key] == pytest.approx(st[key], rel=0.03), (k, key)
        assert got["nm"]["tt"][0] == pytest.approx(st["nml"], abs=3e-3), k
        assert got["nm"]["tt"][1] == pytest.approx(st["nmh"], abs=3e-3), k
    inv = [r for r in ev["stored"]["inv"] if r["gate"] == ev["chosen"]["inv"]][0]
    assert ev["vmin"]["vdd"] == pytest.approx(inv["vdd"], abs=1e-6)
    rows, rule = ev["stored_fa"]
    (st,) = [r for r in rows if r["rule"] == rule]
    for key in ("t_co", "t_s", "edyn", "eleak"):
        assert ev["fa"][key] == pytest.approx(st[key], rel=0.03), ("fa", key)
    assert ev["fa"]["nm"]["tt"][0] == pytest.approx(st["nml"], abs=3e-3)
    assert ev["fa"]["nm"]["tt"][1] == pytest.approx(st["nmh"], abs=3e-3)


@pytest.mark.brief("S3")
def test_rule_balance_and_leakage(ev):
    vdd = library.VDD
    mi, ki = ev["rows"][("inv", "dulow")], ev["rows"][("inv", "kit")]
    assert mi["t_ss"] <= supply.TARGET                        # the supply rule at the library VDD
    assert mi["eleak"] < ki["eleak"] and mi["etot"] < ki["etot"]
    for k in sizing.GATES:
        r = ev["rows"][(k, "dulow")]
        l, h = r["nm"]["tt"]
        assert l > 0.2 * vdd and h > 0.2 * vdd, (k, l, h)
        assert abs(l - h) < 0.25 * max(l, h), (k, l, h)
        assert all(min(r["nm"][c]) > 0 for c in sizing.CORNERS5), (k, r["nm"])
        if k != "inv":
            assert r["t_ss"] <= sizing.GATE_DELAY_LIMIT, (k, r["t_ss"])
            assert math.isfinite(r["etot"])
    fa = ev["fa"]
    assert fa["t_co"] <= sizing.FA_DELAY_LIMIT["CO"] and fa["t_s"] <= sizing.FA_DELAY_LIMIT["S"], fa
    assert all(min(fa["nm"][c]) > 0 for c in sizing.CORNERS5), fa["nm"]
    assert fa["nm"]["tt"][0] > 0.2 * vdd and fa["nm"]["tt"][1] > 0.2 * vdd, fa["nm"]


def _temps(root: Path) -> list:
    """The ngspice decks under root without a `.temp` line at library.TEMP."""
    decks = sorted(Path(root).rglob("*.cir"))
    assert decks, root
    return [d for d in decks if f".temp {library.TEMP}" not in d.read_text().splitlines()]


@pytest.mark.brief("S3")
def test_postlayout_table(ev):
    """The post-layout ranking stored by the search covers the best POST_N schematic inverter
    candidates, each kit-DRC clean and LVS-matched, sorted by post-layout E_tot; the build
    re-simulated the chosen inverter from the library's extraction (build/pex/dulow_inv_1.spice):
    the same netlist as the search's layout of the chosen sizes, the same numbers to the stored
    digits, every deck at 25 C, NM > 0 at every corner."""
    ch = sizing.read_choice()
    rows = sizing_post.stored(ch)
    cand = sizing_post.candidates(ch)
    assert len(rows) == len(cand) >= 5
    assert {r["gate"]: r["rank_sch"] for r in rows} == {r["gate"]: k for k, r in cand}
    assert [r["etot"] for r in rows] == sorted(r["etot"] for r in rows)
    bad = [(r["gate"].name, r["drc"], r["lvs"]) for r in rows if r["drc"] != 0 or r["lvs"] != "match"]
    assert not bad, bad
    post = ev["post"]
    assert post["rows"] == rows
    (st,) = [r for r in rows if r["gate"] == ev["chosen"]["inv"]]
    assert post["sha"] == st["sha"], "the library's extraction differs from the search's layout of the chosen sizes"
    assert post["differs"] == [], post["differs"]
    assert all(min(nm) > 0 for nm in post["chosen"]["nm"].values()), post["chosen"]["nm"]
    assert set(post["chosen"]["nm"]) == set(sizing.CORNERS5)
    assert not _temps(sizing.EVAL.parent / "post")


@pytest.mark.brief("S3")
def test_postlayout_runner_up_rechecked(tmp_path):
    """A stored runner-up re-checked from scratch: the best post-layout candidate other than the
    chosen inverter laid out again from its stored sizes, kit DRC and LVS, extracted (the same
    netlist hash) and re-simulated at its stored VDD_min: every stored number reproduced."""
    ch = sizing.read_choice()
    chosen = sizing.gate_from("inv", ch["chosen"]["inv"])
    ru = next(r for r in sizing_post.stored(ch) if r["gate"] != chosen)
    it = sizing_post.layout(ru["gate"], tmp_path)
    ck = sizing_post.kit_checks([it], tmp_path)[it["name"]]
    assert (sum(ck["drc"].values()), ck["lvs"]) == (ru["drc"], ru["lvs"]) == (0, "match"), ck
    p = sizing_post.extracted(it)
    assert sizing_post.netlist_sha(p, it["name"]) == ru["sha"]
    got = sizing_post.final(sizing_post.named(p, it["name"]), ru["vdd"], tmp_path / "sim", ru["area"])
    assert sizing_post.compare(ru, got, it["name"]) == []
    assert not _temps(tmp_path / "sim")


@pytest.mark.brief("S3")
@pytest.mark.parametrize("key", sizing_post.STORED)
def test_postlayout_compare_planted(key):
    """The stored-row check (sizing_post.compare) on planted re-simulations: just inside half a
    unit of the stored digit on either side passes, just outside on either side fails naming
    the number."""
    st = {"vdd": 0.308, "t_ss": 19.646e-6, "edyn": 83.149e-18, "eleak": 107.783e-18,
          "nml": 133.25e-3, "nmh": 140.99e-3}
    name, f, nd = sizing_post.UNITS[key]
    half = 0.5 * 10 ** -nd / f
    for sign in (1, -1):
        assert sizing_post.compare(st, dict(st, **{key: st[key] + sign * 0.98 * half}), "planted") == []
        bad = sizing_post.compare(st, dict(st, **{key: st[key] + sign * 1.02 * half}), "planted")
        assert len(bad) == 1 and bad[0].startswith(f"planted: {name} stored "), bad


def boolean(expr: str, vals: dict) -> int:
    """A recipe function (Liberty syntax: ! & | ^ and parentheses) on 0/1 inputs."""
    py = expr.replace("!", "~")
    return eval(py, {"__builtins__": {}}, dict(vals)) & 1


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_cdl_function_all_inputs(corner):
    """Every combinational logic cell's CDL in ngspice, all input combinations, library VDD,
    against the Boolean function of its recipe."""
    names = sorted(n for n in cells.names() if cells.load(n).kind == "logic")
    assert set(sizing.LOGICAL) <= set(names)
    # the build's schematic benches (postlayout.run_all for reports/postlayout.md: every logic
    # cell's CDL, every input combination, tt and ss)
    res = postlayout.load_results()["sims"][(corner, "cdl")]
    bad = []
    for n in names:
        c = cells.load(n)
        vecs = postlayout.vectors(c)
        assert len(vecs) == 2 ** len(c.inputs) == len(res[n].spice)
        for v, got in zip(vecs, res[n].spice):
            for o in c.outputs:
                want = boolean(c.function[o], v)
                if got[o] != want:
                    bad.append(f"{n} {corner} inputs {v}: {o} = {got[o]}, function {c.function[o]} = {want}")
    assert not bad, "\n".join(bad)
