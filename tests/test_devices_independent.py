"""Brief S1: the device study's figures re-simulated independently.

benches/device_iv.sp (hand-written; an operating point per case, where dulow/devices.py sweeps
VDD with a DC analysis of its own generated deck) is rendered for a sample of the report's table
entries: the VDD sweep ends and middle at tt, ss and ff, L (NMOS 0.5 um, PMOS 1 um), width
0.15 um and four fingers, each on and off, NMOS and PMOS. Every sampled figure of the committed
reports/devices.md (Ion, Ioff, Ion(P)/Ion(N)) must agree within 1 %: that catches a factor of
2, N and P swapped, on and off swapped, a wrong corner (ss/tt differ 5-20x) and a wrong row.
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from dulow import spice
from dulow.kit import REPO, BUILD

BENCH = REPO / "benches" / "device_iv.sp"
REPORT = REPO / "reports" / "devices.md"
WORK = BUILD / "test_devices_independent"
TOL = 0.01


def tables(text: str) -> dict:
    """{section number: [row dict by column header]} of the report's Markdown tables."""
    out, sec, head = {}, None, None
    for line in text.splitlines():
        m = re.match(r"## (\d+)\.", line)
        if m:
            sec, head = int(m.group(1)), None
            continue
        if not line.startswith("|") or sec is None:
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if head is None:
            head = cols
        elif not set(cols[0]) <= set("-:"):
            out.setdefault(sec, []).append(dict(zip(head, cols)))
    return out


def render(corner, vdd, w=1.0, l=0.13, ng=1) -> str:
    text = BENCH.read_text()
    subs = {r"^\.lib cornerMOSlv\.lib mos_\w+$": f".lib cornerMOSlv.lib mos_{corner}",
            r"^\.param wu=.*$": f".param wu={w:g} lu={l:g} ngf={ng}",
            r"^\.param vdd=.*$": f".param vdd={vdd:g}"}
    for pat, new in subs.items():
        text, n = re.subn(pat, new, text, count=1, flags=re.M)
        assert n == 1, f"{BENCH}: no line {pat}"
    return text


def simulate(case) -> dict:
    corner, vdd, w, l, ng = case
    tag = f"{corner}_{vdd:g}_{w:g}_{l:g}_{ng}"
    log = spice.run(render(corner, vdd, w, l, ng), WORK / tag, name="device_iv")
    vals = dict(re.findall(r"^i\((\w+)\)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert set(vals) == {"van1", "van0", "vap1", "vap0"}, log[-2000:]
    return {"N on": abs(float(vals["van1"])), "N off": abs(float(vals["van0"])),
            "P on": abs(float(vals["vap1"])), "P off": abs(float(vals["vap0"]))}


@pytest.fixture(scope="module")
def report():
    return tables(REPORT.read_text())


def _checks(report):
    """(case, report figure name, reported value, function of the simulated currents)."""
    out = []
    s1 = {r["VDD [V]"]: r for r in report[1]}
    for vdd in ("0.15", "0.30", "0.60"):
        r = s1[vdd]
        for c in ("tt", "ss", "ff"):
            case = (c, float(vdd), 1.0, 0.13, 1)
            out += [(case, f"sec. 1 VDD {vdd} Ion N {c}", r[f"Ion N {c}"], lambda s: s["N on"]),
                    (case, f"sec. 1 VDD {vdd} Ion P {c}", r[f"Ion P {c}"], lambda s: s["P on"]),
                    (case, f"sec. 1 VDD {vdd} P/N {c}", r[f"P/N {c}"], lambda s: s["P on"] / s["N on"])]
            if f"Ioff N {c}" in r:
                out += [(case, f"sec. 1 VDD {vdd} Ioff N {c}", r[f"Ioff N {c}"], lambda s: s["N off"]),
                        (case, f"sec. 1 VDD {vdd} Ioff P {c}", r[f"Ioff P {c}"], lambda s: s["P off"])]
    for sec, key, picks in ((2, "L [um]", (("N", "0.5"), ("P", "1"))), (3, "W [um]", (("N", "0.15"), ("P", "0.15"))),
                            (4, "ng", (("N", "4"), ("P", "4")))):
        rows = {(r["type"], r[key]): r for r in report[sec]}
        for typ, val in picks:
            r = rows[(typ, val)]
            size = dict(w=1.0, l=0.13, ng=1)
            size[{"L [um]": "l", "W [um]": "w", "ng": "ng"}[key]] = float(val) if key != "ng" else int(val)
            for c in ("tt", "ss", "ff"):
                case = (c, 0.30, size["w"], size["l"], size["ng"])
                where = f"sec. {sec} {typ} {key} {val}"
                if f"Ion {c}" in r:
                    out.append((case, f"{where} Ion {c}", r[f"Ion {c}"], lambda s, t=typ: s[f"{t} on"]))
                out.append((case, f"{where} Ioff {c}", r[f"Ioff {c}"], lambda s, t=typ: s[f"{t} off"]))
    return out


def compare(report) -> list:
    checks = _checks(report)
    assert len(checks) >= 60
    cases = sorted({c for c, *_ in checks})
    with ThreadPoolExecutor(max(1, min(4, len(cases)))) as ex:
        sims = dict(zip(cases, ex.map(simulate, cases)))
    bad = []
    for case, what, reported, f in checks:
        got, want = f(sims[case]), float(reported)
        if abs(got - want) > TOL * abs(want):
            bad.append(f"reports/devices.md {what}: {want:.4g}, re-simulated {got:.4g} "
                       f"({(got / want - 1) * 100:+.1f} %)")
    return bad


@pytest.mark.brief("S1")
def test_device_figures_resimulated_independently(report):
    bad = compare(report)
    assert not bad, "\n".join(bad)


@pytest.mark.brief("S1")
@pytest.mark.parametrize("factor", [2.0, 1.015, 0.985])
def test_a_scaled_figure_is_caught(factor):
    """A copy of the report with one figure (sec. 2, PMOS L = 1 um, Ioff tt) scaled just past
    the 1 % limit on either side, or doubled, fails naming that entry and only that one."""
    text = REPORT.read_text()
    sec2 = text[text.index("## 2."):text.index("## 3.")]
    row = next(l for l in sec2.splitlines() if l.startswith("| P | 1 |"))
    cols = row.split("|")      # '', type, L, Ion tt, Ion ss, Ioff tt, ...
    cols[5] = f" {float(cols[5]) * factor:.4e} "
    bad = compare(tables(text.replace(row, "|".join(cols), 1)))
    assert len(bad) == 1 and bad[0].startswith("reports/devices.md sec. 2 P L [um] 1 Ioff tt:"), bad
