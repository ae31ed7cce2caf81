"""Rows C17 (dulow_tiehi) and C18 (dulow_tielo): the tie cells' stated test (dulow/ties.py,
benches/tie_dc.sp, tie_kick.sp, tie_loads.sp), on extracted netlists at the library VDD.

The stated test: driving the inputs of 16 extracted Dulow cells, each tie output stays within
1 % of its rail (tiehi V >= 0.99 VDD, tielo V <= 0.01 VDD) at tt, ss, ff, sf, fs and -40, 25,
85 C (DC operating point); at ss, 25 C a full-swing aggressor edge (0 -> VDD and VDD -> 0)
coupled through 1 fF moves it less than VDD/4, and it is back within 1 % of its rail within
100 us after the edge.

The stated results come from the build (build/postlayout/results.pkl, written by
`python -m dulow.postlayout` for reports/postlayout.md); the just-past cases run their own
benches (the same templates) and assert the planted reason: which limit, which cell, which
corner (and edge). Their values were measured (see each constant) and are checked to stay just
past / just inside the limit, so a changed cell shows up as a case to recalibrate, not as a
silently easier test.
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from .committed import committed
from dulow import cells, extract, kit, library, postlayout, spice, ties

CASES = kit.BUILD / "tie_cases"
TIES = ("dulow_tiehi", "dulow_tielo")

# 1 % band: an extra DC load at the cell's worst DC point (A, just past; A, just inside).
# Measured (VDD 0.30 V, band 3 mV): tiehi ss -40 C 275 fA -> 296.957 mV (3.043 mV = 1.014 % of
# VDD below it), 270 fA -> 297.006 mV (0.998 %); tielo sf -40 C 14.5 pA -> 3.065 mV (1.022 %),
# 14 pA -> 2.961 mV (0.987 %).
BAND_CASES = {"dulow_tiehi": ("ss", -40, 275e-15, 270e-15),
              "dulow_tielo": ("sf", -40, 14.5e-12, 14e-12)}
# VDD/4 bump: the coupling capacitor at ss, 25 C (F, just past; F, just inside). Measured:
# tiehi 17.5 fF moves it 75.80 / 75.42 mV (VDD -> 0 / 0 -> VDD edge), 17 fF 74.17 / 73.81 mV;
# tielo 16.5 fF 74.30 / 75.60 mV, 16 fF 72.65 / 73.87 mV (limit 75 mV).
BUMP_CASES = {"dulow_tiehi": (17.5e-15, 17e-15), "dulow_tielo": (16.5e-15, 16e-15)}
# 100 us recovery: the tie's driving device made k times weaker (m = 1/k), 1 fF, ss, 25 C
# (k just past, k just inside; the edge that fails). Measured: tiehi k = 55 back after 101.2 us
# on the VDD -> 0 edge, k = 52 after 94.0 us; tielo k = 35 after 105.5 us on the 0 -> VDD edge,
# k = 33 after 97.3 us. (k = 10, the brief's example, passes: tiehi back after 13.3 us, tielo
# after 22.6 us.)
RECOVERY_CASES = {"dulow_tiehi": (55, 52, "f"), "dulow_tielo": (35, 33, "r")}
JUST = 0.05         # a just-past case lies within 5 % past its limit, a just-inside one within 5 % inside
JUST_T = 0.10       # recovery: within 10 %


@pytest.fixture(scope="module")
def results():
    for n in cells.names():
        p = extract.PEX / f"{n}.spice"
        assert p.exists(), f"{p} missing: the build did not extract {n}"
    # this run's build simulated the benches for reports/postlayout.md and kept the results
    return postlayout.load_results()["ties"]


def _pair(f, a, b):
    with ThreadPoolExecutor(2) as ex:
        return list(ex.map(f, (a, b)))


@pytest.mark.brief("C17", "C18", "K4")
def test_dc_every_corner_and_temperature(results):
    """Both tie cells, every corner x temperature (30 points): the level driving 16 cell inputs
    is within 1 % of the rail, and the 16 inputs were there (their leakage current was drawn)."""
    assert tuple(results["corners"]) == spice.CORNERS and tuple(results["temps"]) == (-40, 25, 85)
    assert results["vdd"] == library.VDD
    want = {(n, c, t) for n in TIES for c in spice.CORNERS for t in (-40, 25, 85)}
    assert set(results["dc"]) == want
    assert set(results["loads"]) == set(TIES) and all(len(v) == 16 for v in results["loads"].values())
    bad = [d.reason() for d in results["dc"].values() if not d.ok]
    assert not bad, "\n".join(bad)
    for d in results["dc"].values():
        assert d.iextra == 0 and d.vdd == library.VDD
        assert d.deviation <= ties.BAND * library.VDD
        assert abs(d.i_load) > 0, d          # the loads draw (tielo: push) a leakage current


@pytest.mark.brief("C17", "C18", "K4")
def test_kick_at_ss_25c(results):
    """At ss, 25 C, 1 fF: both edges move each tie output less than VDD/4, and it is back within
    1 % of its rail within 100 us."""
    assert set(results["kick"]) == {(n, e) for n in TIES for e in ("r", "f")}
    for k in results["kick"].values():
        assert (k.corner, k.temp, k.cc, k.vdd) == ("ss", 25, 1e-15, library.VDD)
        assert k.bump > 0 and k.recovery is not None
        assert k.ok, k.reasons()


def test_report_states_the_results(results):
    """The committed reports/postlayout.md has the tie section these build results render (the
    whole report: tests/test_reports.py): the test, the loads, a row per cell, corner and
    temperature, and the kick rows."""
    tie = "\n".join(postlayout.tie_report(results))
    assert tie in committed("reports/postlayout.md")
    for n in TIES:
        for c in spice.CORNERS:
            for t in (-40, 25, 85):
                assert f"| {n} | {c} | {t} |" in tie
        for e in ties.EDGES.values():
            assert f"| {n} | {e} |" in tie


@pytest.mark.brief("C17", "C18")
def test_band_just_past(results):
    """An extra DC load just past the 1 % band fails naming the band, the cell and the corner;
    just inside it passes. Each at the cell's worst point of the stated DC test."""
    jobs = []
    for name, (corner, temp, i_out, i_in) in BAND_CASES.items():
        worst = max((d for (n, _, _), d in results["dc"].items() if n == name), key=lambda d: d.deviation)
        assert (worst.corner, worst.temp) == (corner, temp), "the worst DC point moved: recalibrate"
        jobs += [(name, corner, temp, i_out), (name, corner, temp, i_in)]
    with ThreadPoolExecutor(2) as ex:
        got = dict(zip(jobs, ex.map(lambda j: ties.dc_one(j[1], j[2], iextra={j[0]: j[3]},
                                                          wd=CASES / f"band_{j[0]}_{j[3]:g}"), jobs)))
    band = ties.BAND * library.VDD
    for name, (corner, temp, i_out, i_in) in BAND_CASES.items():
        out, inn = got[(name, corner, temp, i_out)], got[(name, corner, temp, i_in)]
        d = out[name]
        assert [x.reason() for x in out.values() if not x.ok] == [d.reason()]
        assert d.reason().startswith(f"{name} {corner} {temp} C: 1 % band: ")
        assert band < d.deviation <= (1 + JUST) * band, d
        d = inn[name]
        assert all(x.ok for x in inn.values()), [x.reason() for x in inn.values()]
        assert (1 - JUST) * band <= d.deviation <= band, d


@pytest.mark.brief("C17", "C18")
def test_bump_just_past():
    """A coupling capacitor just large enough that the bump exceeds VDD/4 fails naming that
    limit, the cell, ss 25 C and the edge (not the recovery); one just smaller passes."""
    out, inn = _pair(lambda k: ties.kick(cc={n: BUMP_CASES[n][k] for n in TIES},
                                         wd=CASES / f"bump_{k}"), 0, 1)
    lim = ties.BUMP * library.VDD
    for name in TIES:
        ks = [k for (n, _), k in out.items() if n == name]
        reasons = [r for k in ks for r in k.reasons()]
        assert reasons and all(f"{name} ss 25 C, " in r and ": VDD/4 bump: " in r for r in reasons), reasons
        assert max(k.bump for k in ks) >= lim and max(k.bump for k in ks) <= (1 + JUST) * lim
        assert all(k.recovery_ok for k in ks)
        ks = [k for (n, _), k in inn.items() if n == name]
        assert all(k.ok for k in ks), [r for k in ks for r in k.reasons()]
        assert (1 - JUST) * lim <= max(k.bump for k in ks) < lim


@pytest.mark.brief("C17", "C18")
def test_recovery_just_past():
    """A tie whose driving device is made k times weaker (a damaged copy of its extracted
    netlist) recovers later than 100 us: it fails naming the recovery limit, the cell, ss 25 C
    and the edge, its level before the edges inside the band and its bump far below VDD/4; a
    slightly stronger one passes."""
    def run(which):
        wd = CASES / f"recovery_{which}"
        nl = {n: ties.weaken(n, RECOVERY_CASES[n][which], wd / f"{n}_weak.spice") for n in TIES}
        return ties.kick(netlists=nl, wd=wd)
    out, inn = _pair(run, 0, 1)
    band = ties.BAND * library.VDD
    for name in TIES:
        edge = RECOVERY_CASES[name][2]
        k = out[(name, edge)]
        assert k.reasons() == [f"{name} ss 25 C, {ties.EDGES[edge]} edge through 1 fF: 100 us "
                               f"recovery: back after {k.recovery * 1e6:.1f} us (limit 100 us, 1 % band)"]
        assert ties.RECOVERY < k.recovery <= (1 + JUST_T) * ties.RECOVERY
        assert abs(out[(name, "r")].pre - ties.rail(name) * library.VDD) <= band
        other = [x for (n, e), x in out.items() if n == name and e != edge]
        assert all(x.ok for x in other), [r for x in other for r in x.reasons()]
        assert all(x.bump < ties.BUMP * library.VDD / 10 for (n, _), x in out.items() if n == name)
        ks = [x for (n, _), x in inn.items() if n == name]
        assert all(x.ok for x in ks), [r for x in ks for r in x.reasons()]
        assert (1 - JUST_T) * ties.RECOVERY <= inn[(name, edge)].recovery <= ties.RECOVERY


def test_weaken_scales_only_the_driver(tmp_path):
    """The damaged copy differs from the extracted netlist in one line: the driving device's m."""
    for name in TIES:
        src = (extract.PEX / f"{name}.spice").read_text().splitlines()
        got = ties.weaken(name, 10, tmp_path / f"{name}.spice").read_text().splitlines()[1:]
        diff = [(a, b) for a, b in zip(src, got) if a != b]
        assert len(got) == len(src) and len(diff) == 1
        a, b = diff[0]
        assert b == a + " m=0.1"
        assert ("sg13_lv_pmos" if ties.rail(name) else "sg13_lv_nmos") in a


def test_bench_errors_name_file_and_line(tmp_path):
    """A bench with an unknown placeholder, or a pin list that does not match the extracted
    netlist, is an error naming the template file and line; nothing is written."""
    pex = extract.PEX / "dulow_inv_1.spice"
    t = tmp_path / "bad.sp"
    out = tmp_path / "out" / "bad.sp"
    t.write_text(f"* ok {{NOPE}} in a comment\n.include {pex}\nX1 {{PINS A=a Y=y VDD=vdd}} dulow_inv_1\n")
    with pytest.raises(ties.TieError, match=rf"{re.escape(str(t))}:3: dulow_inv_1 has ports .* the bench connects A Y VDD"):
        ties.render(t, {}, out)
    assert not out.exists() and not out.parent.exists()
    t.write_text(f".include {{PEX}}/dulow_inv_1.spice\n.temp {{TEMPERATURE}}\n")
    with pytest.raises(ties.TieError, match=rf"{re.escape(str(t))}:2: unknown placeholder {{TEMPERATURE}}"):
        ties.render(t, {"PEX": extract.PEX}, out)
    assert not out.exists()
