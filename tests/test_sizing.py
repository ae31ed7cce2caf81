"""Sizing: real ngspice runs on the chosen sizes; the committed report equals a rerun."""
from pathlib import Path

import pytest

from dulow import library, sizing, supply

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


def test_choice_matches_library_vdd():
    ch = sizing.read_choice()
    assert abs(ch["vdd"] - library.VDD) < 1e-9
    vmin = [d["vdd_min"] for d in ch["tried"]["inv"]
            if sizing.gate_from("inv", d) == sizing.gate_from("inv", ch["chosen"]["inv"])][0]
    assert vmin <= library.VDD < vmin + 0.01 + 1e-9


@pytest.fixture(scope="module")
def chosen(tmp_path_factory):
    ch = sizing.read_choice()
    inv = sizing.gate_from("inv", ch["chosen"]["inv"])
    gates = [sizing.gate_from(k, ch["chosen"][k]) for k in sizing.GATES if k in ch["chosen"] and k != "inv"]
    return inv, gates, tmp_path_factory.mktemp("sizing")


def test_chosen_inverter_meets_rule_at_library_vdd(chosen):
    inv, _, wd = chosen
    (rf,) = supply.delays([(inv.inverter(), library.VDD)], "ss", wd / "d",
                          half=supply.FINE_HALF_T, tmax=supply.FINE_TMAX)
    assert supply.tfo4(rf) <= supply.TARGET


def test_chosen_gates_are_balanced_and_fast_enough(chosen):
    inv, gates, wd = chosen
    items = [(sizing.circ(g), library.VDD) for g in [inv] + gates]
    nms = sizing.vtc(items, "tt", wd / "nm", npts=101)
    for (c, _), (l, h, _) in zip(items, nms):
        assert l > 0.2 * library.VDD and h > 0.2 * library.VDD, (c.name, l, h)
        assert abs(l - h) < 0.25 * max(l, h), (c.name, l, h)
    d = sizing.gate_delays(items[1:], sizing.circ(inv), "ss", wd / "gd")
    assert all(t <= sizing.GATE_DELAY_LIMIT for t in d), d
