"""Supply rule (issue 2, mission step 2) -> reports/supply.md.

A chain of depth 250 runs at 1 kHz when the FO4 inverter delay is (4+1)/(250 x 1 kHz) = 20 us.
FO4 bench: an identical inverter (itself loaded FO4: the DUT plus three copies) shapes the
input slope; the DUT drives four copies of itself; t_FO4 = (t_rise + t_fall)/2, 50 %-50 %.

The lowest VDD (1 mV resolution) with t_FO4 <= 20 us at a corner costs a few ngspice runs:
one coarse deck (one independent bench per VDD on a 25 mV grid, all in one transient), then
one fine deck on a 1 mV grid around the interpolated crossing (widened once more if needed).
Many inverters are batched into the same decks (the sizing engine feeds its candidates).

    python -m dulow supply --cell NETLIST[:SUBCKT] --corner ss
    python -m dulow.supply --report reports/supply.md
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells, kit, library, spice
from .kit import BUILD

TARGET = 20e-6            # s: (4 + 1) / (250 * 1 kHz)
DEPTH, FREQ = 250, 1e3
COARSE = tuple(round(0.15 + 0.025 * i, 3) for i in range(11))   # 0.15 .. 0.40 V
FINE_HALF = 3             # mV each side of the interpolated crossing
DULOW_INV = kit.REPO / "cells" / "dulow_inv_1" / "dulow_inv_1.cdl"
SPICE_SUFFIXES = (".spice", ".sp", ".cir", ".ckt")
FINE_HALF_T, FINE_TMAX = 150e-6, 0.2e-6   # fine decks: window per edge, max step
OPTIONS = ".option abstol=1e-15 chgtol=1e-19 gmin=1e-15"


class SupplyError(RuntimeError):
    pass


@dataclass
class Inverter:
    """A subcircuit with an input A and an output Y (plus VDD, VSS), as ngspice text."""
    name: str
    text: str            # .subckt ... .ends, ngspice syntax (kit devices as X instances)
    pins: tuple          # port order
    source: str = ""     # where it came from (for reports)

    def inst(self, tag: str, a: str, y: str, vdd: str, vss: str = "0") -> str:
        m = {"A": a, "Y": y, "VDD": vdd, "VSS": vss}
        return f"X{tag} " + " ".join(m[p] for p in self.pins) + f" {self.name}"


def _check_pins(pins, where):
    up = tuple(p.upper() for p in pins)
    if sorted(up) != ["A", "VDD", "VSS", "Y"]:
        raise SupplyError(f"{where}: an inverter needs exactly the pins A Y VDD VSS, has {' '.join(pins)}")
    return up


def from_cell(c: cells.Cell, source="") -> Inverter:
    """A parsed CDL cell -> ngspice subcircuit (M devices become X instances of the kit models)."""
    pins = _check_pins(c.pins, f"{c.cdl}: .SUBCKT {c.name}")
    lines = [f".subckt {c.name} {' '.join(pins)}"]
    for m in c.mos:
        nets = [n.upper() if n.upper() in pins else n for n in (m.d, m.g, m.s, m.b)]
        lines.append(f"X{m.name} {' '.join(nets)} {m.model} w={m.w:.4g}u l={m.l:.4g}u ng={m.ng} m={m.m}")
    lines.append(".ends")
    return Inverter(c.name, "\n".join(lines), pins, source or str(c.cdl))


def _spice_subckt(path: Path, name: str) -> Inverter:
    text = path.read_text().splitlines()
    out, pins, start = [], None, None
    for no, line in enumerate(text, 1):
        tok = line.split()
        if start is None and len(tok) >= 2 and tok[0].lower() == ".subckt" and (name is None or tok[1] == name):
            start, name, pins = no, tok[1], tok[2:]
        if start is not None:
            out.append(line)
            if tok and tok[0].lower() == ".ends":
                break
    if start is None:
        raise SupplyError(f"{path}: no .subckt {name or ''}".rstrip())
    if not out[-1].split() or out[-1].split()[0].lower() != ".ends":
        raise SupplyError(f"{path}:{start}: .subckt {name} never ends")
    pins = _check_pins(pins, f"{path}:{start}")
    out[0] = f".subckt {name} {' '.join(pins)}"
    return Inverter(name, "\n".join(out), pins, f"{path}")


def load(spec: str) -> Inverter:
    """`PATH[:SUBCKT]`: a CDL (parsed by dulow.cells) or a SPICE netlist (subcircuit copied)."""
    path, _, sub = str(spec).partition(":")
    p = Path(path)
    if not p.exists():
        raise SupplyError(f"{p}: no such netlist")
    if p.suffix.lower() in SPICE_SUFFIXES:
        return _spice_subckt(p, sub or None)
    subs = cells.parse_cdl(p)
    if sub:
        if sub not in subs:
            raise SupplyError(f"{p}: no .SUBCKT {sub}")
        return from_cell(subs[sub])
    if len(subs) != 1:
        raise SupplyError(f"{p}: {len(subs)} subcircuits; name one as {p}:SUBCKT")
    return from_cell(next(iter(subs.values())))


def kit_inv1() -> Inverter:
    return _spice_subckt(kit.stdcell("spice", "sg13g2_stdcell.spice"), "sg13g2_inv_1")


def dulow_inv1() -> Inverter:
    return load(DULOW_INV)


# ------------------------------------------------------------------ benches

def bench(inv: Inverter, k: int, vdd: float, t0: float, half: float, tedge: float) -> str:
    """Independent FO4 bench k at supply `vdd`: source -> shaper (FO4) -> DUT (FO4)."""
    s = [f"* bench {k}: {inv.name} at {vdd:.4f} V",
         f"vdd{k} s{k} 0 {vdd:.6g}",
         f"vin{k} src{k} 0 pwl(0 0 {t0:.6g} 0 {t0 + tedge:.6g} {vdd:.6g} {t0 + half:.6g} {vdd:.6g}"
         f" {t0 + half + tedge:.6g} 0)",
         inv.inst(f"sh{k}", f"src{k}", f"i{k}", f"s{k}")]
    s += [inv.inst(f"shl{k}_{j}", f"i{k}", f"ish{k}_{j}", f"s{k}") for j in range(3)]
    s.append(inv.inst(f"dut{k}", f"i{k}", f"o{k}", f"s{k}"))
    s += [inv.inst(f"ld{k}_{j}", f"o{k}", f"l{k}_{j}", f"s{k}") for j in range(4)]
    h = vdd / 2
    # source rises -> DUT input falls -> DUT output rises; then the opposite edge
    s.append(f".meas tran tr{k} trig v(i{k}) val={h:.6g} fall=1 targ v(o{k}) val={h:.6g} rise=1")
    s.append(f".meas tran tf{k} trig v(i{k}) val={h:.6g} rise=1 targ v(o{k}) val={h:.6g} fall=1")
    return "\n".join(s)


def delays(points, corner, workdir=None, name="fo4", half=None, tmax=None):
    """points: [(Inverter, vdd)] -> [(t_rise, t_fall)] (NaN where an edge never arrived)."""
    invs = {}
    for inv, _ in points:
        invs.setdefault(inv.name, inv)
    vmin = min(v for _, v in points)
    # slowest expected edge ~ 20 us * exp((0.2 - V)/0.04) capped; the window covers 10x of it
    if half is None:
        est = TARGET * math.exp((0.22 - vmin) / 0.035)
        half = min(max(10 * est, 100e-6), 4e-3)
    tmax = tmax or half / 500
    t0, tedge = 1e-6, 1e-6
    parts = [f"* Dulow FO4 benches, corner {corner}", spice.lib_lines(corner).rstrip(),
             f".temp {library.TEMP}", OPTIONS]
    parts += [i.text for i in invs.values()]
    parts += [bench(inv, k, v, t0, half, tedge) for k, (inv, v) in enumerate(points)]
    parts += [f".tran {tmax:.4g} {t0 + 2 * half:.6g} 0 {tmax:.4g}", ".end", ""]
    log = spice.run("\n".join(parts), workdir or BUILD / "supply" / corner, name=name)
    m = spice.measures(log)
    out = []
    for k in range(len(points)):
        tr, tf = m.get(f"tr{k}", float("nan")), m.get(f"tf{k}", float("nan"))
        out.append((tr, tf))
    return out


def tfo4(rf):
    tr, tf = rf
    return (tr + tf) / 2 if not (math.isnan(tr) or math.isnan(tf)) else float("inf")


def _crossing(vs, ds, target=TARGET):
    """Interpolate log(delay) over a VDD grid; -> estimated VDD where delay == target."""
    pts = sorted(zip(vs, ds))
    for (v0, d0), (v1, d1) in zip(pts, pts[1:]):
        if d0 > target >= d1 and math.isfinite(d1):
            if not math.isfinite(d0):
                return v1 - 0.004
            a = (math.log(d0) - math.log(target)) / (math.log(d0) - math.log(d1))
            return v0 + a * (v1 - v0)
    fin = [(v, d) for v, d in pts if math.isfinite(d) and d > 0]
    if len(fin) >= 2 and fin[0][1] <= target:            # all fast enough: extrapolate down
        (v0, d0), (v1, d1) = fin[0], fin[1]
    elif len(fin) >= 2 and fin[-1][1] > target:          # all too slow: extrapolate up
        (v0, d0), (v1, d1) = fin[-2], fin[-1]
    else:
        return None
    if d0 <= d1:
        return None
    return v0 + (math.log(d0) - math.log(target)) / (math.log(d0) - math.log(d1)) * (v1 - v0)


def min_vdd_many(invs, corner="ss", workdir=None, target=TARGET, coarse=COARSE, guess=None,
                 drop=False):
    """Lowest VDD (mV) with t_FO4 <= target for each inverter; few ngspice runs in all.
    -> {name: {"vdd": V, "t": t_FO4 at V, "t_below": t_FO4 at V - 1 mV, "grid": [(V, tr, tf)]}}"""
    wd = Path(workdir or BUILD / "supply" / corner)
    est = {}
    if guess:      # a known VDD (V) per inverter: skip the coarse deck
        est = {i.name: int(round(guess[i.name] * 1000)) for i in invs}
    pts = [(i, v) for i in invs for v in coarse] if not guess else []
    res = delays(pts, corner, wd, name="coarse") if pts else []
    for i in (invs if not guess else []):
        rows = [(v, tfo4(rf)) for (j, v), rf in zip(pts, res) if j is i]
        e = _crossing([r[0] for r in rows], [r[1] for r in rows], target)
        if e is None and drop:     # the search drops such candidates (reported as dropped)
            continue
        if e is None:
            raise SupplyError(f"{i.source}: {i.name} never reaches t_FO4 <= {target * 1e6:g} us "
                              f"at {corner} between {coarse[0]} and {coarse[-1]} V")
        est[i.name] = int(round(e * 1000))
    out = {}
    todo = {n: (e - FINE_HALF, e + FINE_HALF) for n, e in est.items()}
    byname = {i.name: i for i in invs}
    for attempt in range(4):
        pts = [(byname[n], mv / 1000) for n, (lo, hi) in todo.items() for mv in range(lo, hi + 1)]
        res = delays(pts, corner, wd, name=f"fine{attempt}", half=FINE_HALF_T, tmax=FINE_TMAX)
        nxt = {}
        for n, (lo, hi) in todo.items():
            grid = [(v, rf) for (j, v), rf in zip(pts, res) if j.name == n]
            ok = [(v, rf) for v, rf in grid if tfo4(rf) <= target]
            bad = [(v, rf) for v, rf in grid if tfo4(rf) > target]
            if ok and bad and max(v for v, _ in bad) < min(v for v, _ in ok):
                v, rf = min(ok, key=lambda x: x[0])
                below = max(bad, key=lambda x: x[0])
                if abs(below[0] - (v - 0.001)) > 1e-9:
                    raise SupplyError(f"{n}: FO4 delay not monotonic around {v} V at {corner}")
                out[n] = {"vdd": round(v, 3), "t": tfo4(rf), "rf": rf, "t_below": tfo4(below[1]),
                          "grid": [(round(x, 3), r) for x, r in grid]}
            elif not ok:          # crossing above the window
                nxt[n] = (hi, hi + 4 * FINE_HALF)
            elif not bad:         # crossing below the window
                nxt[n] = (lo - 4 * FINE_HALF, lo)
            else:
                raise SupplyError(f"{n}: FO4 delay not monotonic in VDD at {corner}: {grid}")
        if not nxt:
            return out
        todo = nxt
    if drop:
        return out
    raise SupplyError(f"no 1 mV crossing found for {sorted(todo)} at {corner}")


def min_vdd(inv, corner="ss", workdir=None):
    return min_vdd_many([inv], corner, workdir)[inv.name]


def at_corners(invs_vdds, corners=("tt", "ss", "ff"), workdir=None):
    """[(Inverter, vdd)] -> {corner: [(tr, tf)]}: one deck per corner."""
    base = Path(workdir or BUILD / "supply")
    return parallel({c: (lambda c=c: delays(invs_vdds, c, base / f"at_{c}", name="at",
                                            half=FINE_HALF_T, tmax=FINE_TMAX)) for c in corners})


def parallel(jobs: dict) -> dict:
    """Run independent ngspice decks (callables) on up to 2 threads (the CI machine has 2 cores)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ------------------------------------------------------------------ rule and report

def rule(invs, workdir=None):
    base = Path(workdir or BUILD / "supply")
    ss = min_vdd_many(invs, "ss", base / "ss")
    pts = [(i, ss[i.name]["vdd"]) for i in invs]
    lib = [(i, library.VDD) for i in invs]
    cor = at_corners(pts + lib, ("tt", "ss", "ff"), base)
    rows = []
    for k, i in enumerate(invs):
        rows.append({"inv": i, "vdd": ss[i.name]["vdd"], "ss": ss[i.name],
                     "at_min": {c: cor[c][k] for c in cor},
                     "at_lib": {c: cor[c][len(invs) + k] for c in cor}})
    return rows


def _us(x):
    return f"{x * 1e6:.3f}" if math.isfinite(x) else "n/a"


def report(rows) -> str:
    L = ["# Supply rule: lowest VDD for t_FO4 <= 20 us at ss", "",
         "Generated by `python -m dulow.supply --report` (make target `reports/supply.md`); do not edit.",
         f"Rule: a chain of depth {DEPTH} at {FREQ / 1e3:g} kHz needs t_FO4 <= (4+1)/({DEPTH} x "
         f"{FREQ / 1e3:g} kHz) = {TARGET * 1e6:g} us. FO4 bench: the inverter under test drives four "
         "copies of itself; its input comes from an identical inverter that itself drives FO4 (so "
         "the slope is realistic); t_FO4 = (t_rise + t_fall)/2, 50 %-50 %; ngspice, kit corner "
         f"libraries, {library.TEMP} C. The VDD is found on a 1 mV grid: one coarse deck (25 mV grid), "
         "one fine deck (1 mV grid around the interpolated crossing); rerun with "
         "`python -m dulow supply --cell NETLIST --corner ss`.", "",
         "## Lowest VDD per inverter", "",
         "| inverter | netlist | VDD_min ss [V] | t_FO4 ss at VDD_min [us] | t_FO4 ss at VDD_min - 1 mV [us] "
         "| t_rise / t_fall ss [us] | t_FO4 tt at VDD_min [us] | t_FO4 ff at VDD_min [us] |",
         "|---|---|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        i, s = r["inv"], r["ss"]
        src = Path(i.source)
        try:
            src = src.relative_to(kit.REPO)
        except ValueError:
            src = Path("$PDK_ROOT") / src.relative_to(kit.pdk_root().parent) \
                if str(src).startswith(str(kit.pdk_root().parent)) else src
        L.append(f"| {i.name} | `{src}` | {s['vdd']:.3f} | {_us(s['t'])} | {_us(s['t_below'])} | "
                 f"{_us(s['rf'][0])} / {_us(s['rf'][1])} | {_us(tfo4(r['at_min']['tt']))} | "
                 f"{_us(tfo4(r['at_min']['ff']))} |")
    L += ["", f"## At the library VDD = {library.VDD:.2f} V (`dulow/library.py`)", "",
          "| inverter | t_FO4 ss [us] | t_FO4 tt [us] | t_FO4 ff [us] | margin to 20 us at ss |",
          "|---|---:|---:|---:|---:|"]
    for r in rows:
        t = tfo4(r["at_lib"]["ss"])
        mg = f"{(1 - t / TARGET) * 100:.1f} %" if math.isfinite(t) else "n/a"
        L.append(f"| {r['inv'].name} | {_us(t)} | {_us(tfo4(r['at_lib']['tt']))} | "
                 f"{_us(tfo4(r['at_lib']['ff']))} | {mg} |")
    L += ["", "## Library VDD", "", LIB_VDD_NOTE.format(vdd=library.VDD), ""]
    return "\n".join(L) + "\n"


LIB_VDD_NOTE = ("The library VDD is {vdd:.2f} V. It is decided by the sizing stage "
                "(reports/sizing.md): the chosen Dulow inverter's VDD_min at ss rounded up to the "
                "next 10 mV (the library's voltage tag has 10 mV resolution), the rounding being the "
                "margin kept; ss at 25 C is already the worst corner of the rule.")


def write(path: Path, text: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def default_inverters():
    """The kit's sg13g2_inv_1 and the library's dulow_inv_1 (its CDL carries the sizes the
    sizing search chose, dulow/sizing_choice.toml; tests/test_sizing.py checks that)."""
    return [kit_inv1(), dulow_inv1()]


ROWS = BUILD / "supply" / "rows.pkl"


def save_rows(rows, path: Path = ROWS):
    """The build's rule results behind reports/supply.md (tests/test_supply.py asserts on
    them: the tests do not simulate the same FO4 benches a second time)."""
    kit.save_build_result(rows, path)


def load_rows(path: Path = ROWS):
    return kit.load_build_result(path, "reports/supply.md")


def cli(argv=None):
    ap = argparse.ArgumentParser(prog="dulow supply", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", action="append", help="inverter netlist PATH[:SUBCKT] (CDL or SPICE); repeatable")
    ap.add_argument("--corner", default="ss", choices=spice.CORNERS)
    ap.add_argument("--report", help="write the supply report (kit inv_1, Dulow inverters) here")
    ap.add_argument("--workdir", default=str(BUILD / "supply"))
    a = ap.parse_args(argv)
    try:
        if a.report:
            rows = rule(default_inverters(), a.workdir)
            save_rows(rows)
            write(a.report, report(rows))
            return 0
        invs = [load(c) for c in (a.cell or [])] or [kit_inv1()]
        res = min_vdd_many(invs, a.corner, Path(a.workdir) / f"cli_{a.corner}")
    except (SupplyError, cells.CellError, spice.SpiceError, kit.KitError) as e:
        print(f"dulow supply: {e}", file=sys.stderr)
        return 2
    for i in invs:
        r = res[i.name]
        print(f"{i.name}: VDD_min({a.corner}) = {r['vdd']:.3f} V  t_FO4 = {_us(r['t'])} us  "
              f"(at -1 mV: {_us(r['t_below'])} us)")
    return 0


main = cli

if __name__ == "__main__":
    # through the package: the pickled rows (save_rows) name dulow.supply classes
    from dulow import supply as _m
    sys.exit(_m.cli())
