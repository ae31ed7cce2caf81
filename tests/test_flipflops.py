"""Flip-flops (brief C13-C16, F2): real ngspice runs of the capture / reset sequence.

The same bench takes the schematic CDL and the extracted netlist (build/pex/, made by the
build's pex rule) of dulow_dfrbp_1."""
import json
from pathlib import Path

import pytest

from dulow import flipflops as ff
from dulow import library

from .committed import committed
from . import rows

REPO = Path(__file__).resolve().parent.parent
WIN = REPO / "cells" / ff.WINNER_NAME / f"{ff.WINNER_NAME}.cdl"
SAFF = REPO / "cells" / "dulow_dfrbp_saff" / "dulow_dfrbp_saff.cdl"
WORK = REPO / "build" / "test_flipflops"


def _check(r):
    assert r.ok, "capture sequence failed: " + "; ".join(r.fails)


def _captures_0_1_and_resets_at_ss(netlist, workdir):
    r = ff.capture(netlist, "ss", library.VDD, workdir=workdir)
    _check(r)
    # the sequence really contains both captures and both reset cases
    names = {n for n, _, _ in ff.SEQ_SAMPLES}
    assert {"cap1_lo", "cap0_lo", "rst_clk0", "rst_clk1", "rst_rel1", "rec1_lo"} <= names
    assert all(t and 0 < t < 0.4 * ff.PERIOD for t in r.tcq)


@pytest.mark.brief("C16")
def test_winner_schematic_captures_0_1_and_resets_at_ss():
    _captures_0_1_and_resets_at_ss(WIN, WORK / "winner_ss")


@pytest.mark.brief("C16")
def test_winner_extracted_captures_0_1_and_resets_at_ss():
    """The library flip-flop's extracted netlist (klayout-pex of build/gds/dulow_dfrbp_1.gds)
    at ss, library VDD: reset with CLK low and high, capture 1, 0, 1, recovery, Q and Q_N."""
    pex = ff.extracted(ff.WINNER_NAME)
    assert "Cext_" in pex.read_text()       # the extraction (its parasitics), not the CDL
    _captures_0_1_and_resets_at_ss(pex, WORK / "winner_pex_ss")


@pytest.mark.brief("F2")
def test_planted_fault_saff_latch_node_cut_fails_capture():
    """Split the SAFF output-latch node QI: the NOR keeps driving QI (and Q_N's inverter),
    the feedback gates of the QNI gate move to a floating QI_CUT. The intact cell passes."""
    _check(ff.capture(SAFF, "ss", library.VDD, workdir=WORK / "saff_ok"))
    bad = ff.cut_net(SAFF, WORK / "fault" / "dulow_dfrbp_saff.cdl", "QI", ["MPB1", "MNB2"])
    assert "QI_CUT" in bad.read_text()
    r = ff.capture(bad, "ss", library.VDD, workdir=WORK / "saff_cut")
    assert not r.ok
    # the output latch's loop is broken (a held 1 lost, or Q and Q_N no longer complementary)
    assert r.output_latch_broken(library.VDD), r.fails


def test_bad_netlist_named_with_line(tmp_path):
    p = tmp_path / "x.cdl"
    p.write_text("* no flip-flop\n.SUBCKT x D CLK Q VDD VSS\nMN0 Q D VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ENDS\n")
    with pytest.raises(ff.BenchError, match=r"x\.cdl:2: .*lacks pins"):
        ff.prepare_netlist(p, tmp_path / "w")
    p.write_text(".SUBCKT x D CLK RESET_B Q Q_N VDD VSS\nMN0 Q D VSS\n.ENDS\n")
    with pytest.raises(ff.BenchError, match=r"x\.cdl:2: MOS line"):
        ff.prepare_netlist(p, tmp_path / "w")


def test_monte_carlo_step_matches_fine_step():
    """The Monte Carlo loop's coarse max step gives the same samples as a 20x finer one
    (same seed, so the same mismatch draws), and the draws differ between samples."""
    a = ff.monte_carlo(WIN, n=4, workdir=WORK / "mc_coarse")
    b = ff.monte_carlo(WIN, n=4, workdir=WORK / "mc_fine", tmax_frac=ff.MC_TMAX_FRAC / 20)
    assert a[0] == b[0] == 0
    qa, qb = _mc_values(WORK / "mc_coarse" / "mc.log"), _mc_values(WORK / "mc_fine" / "mc.log")
    assert qa.keys() == qb.keys() == set(range(4))
    assert all(len(v) == 2 * len(ff.SHORT.samples) for v in qa.values())
    assert max(abs(x - y) for k in qa for x, y in zip(qa[k], qb[k])) < 0.02 * library.VDD
    # different draws: the settled low levels (pV-precise leakage balances) differ per sample
    assert len({v for v in qa.values()}) == 4
    deck = (WORK / "mc_coarse" / "mc.cir").read_text()
    assert "mos_tt_mismatch" in deck and "mc_source" in deck and ".option seed" not in deck


def _mc_values(log):
    out = {}
    for line in Path(log).read_text().splitlines():
        tok = line.split()
        if tok and tok[0] == "MCSAMPLE":
            out[int(tok[1])] = tuple(float(x) for x in tok[2:])
    return out


def test_capture_step_matches_fine_step():
    """The capture deck's max step P/20 gives the Q / Q_N samples of a P/400 deck."""
    a = ff.capture(WIN, "ss", library.VDD, workdir=WORK / "cap_coarse")
    b = ff.capture(WIN, "ss", library.VDD, workdir=WORK / "cap_fine", tmax_frac=ff.CAPTURE_TMAX_FRAC / 20)
    _check(a)
    _check(b)
    qa, qb = _q_values(WORK / "cap_coarse" / "capture.log"), _q_values(WORK / "cap_fine" / "capture.log")
    assert qa.keys() == qb.keys() and len(qa) == 2 * len(ff.SEQ_SAMPLES)
    assert max(abs(qa[k] - qb[k]) for k in qa) < 0.02 * library.VDD


def _q_values(log):
    from dulow import spice
    return {k: v for k, v in spice.measures(Path(log).read_text()).items() if k.startswith(("q_", "qn_"))}


@pytest.mark.brief(*rows.STUDY)
def test_committed_report_equals_build():
    """`make all` ran the benches (build/flipflops/results.json) and rendered the report from
    them; the committed reports/flipflops.md is that report, and it renders from the numbers."""
    assert ff.RESULTS.exists(), f"{ff.RESULTS} missing: the test session runs after `make all`"
    data = json.loads(ff.RESULTS.read_text())
    assert set(data["results"]) == set(ff.FLOPS)
    built = ff.BUILT_REPORT.read_text()
    assert ff.render(data) == built
    assert built == committed("reports/flipflops.md"), \
        "reports/flipflops.md differs from the rebuilt build/flipflops/flipflops.md: commit the rebuild"
    for r in data["results"].values():
        assert r["mc"]["n"] == ff.MC_SAMPLES and r["mc"]["fails"] is not None
        assert set(r["capture"]) == {"tt", "ss", "ff", "sf", "fs"}
        assert r["timing"] and r["timing"]["rise"]["tdq"] > 0 and r["energy"]["e_leak"] > 0
