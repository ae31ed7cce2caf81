"""Supply rule (brief S2) -> reports/supply.md.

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
COARSE_WIDE = tuple(round(0.10 + 0.025 * i, 3) for i in range(21))  # 0.10 .. 0.60 V: -40 .. 85 C
FINE_HALF = 3             # mV each side of the interpolated crossing
DULOW_INV = kit.REPO / "cells" / "dulow_inv_1" / "dulow_inv_1.cdl"
SPICE_SUFFIXES = (".spice", ".sp", ".cir", ".ckt")
FINE_HALF_T, FINE_TMAX = 150e-6, 0.2e-6   # fine decks: window per edge, max step
COARSE_HALF_T = 10 * TARGET              # coarse decks: window per edge
COARSE_STEPS = 100                       # coarse decks: maximum step = window / 100 (an estimate)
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
    cell: str = ""       # the cell it is (default: name)
    view: str = "schematic"     # or "extracted"

    def __post_init__(self):
        self.cell = self.cell or self.name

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
    # the logic state at t = 0 as a node set: without it the operating point fails at -40 C
    # (gmin and source stepping fail; the pseudo-transient stops with the nodes mid-rail and
    # the first edges measured come from that start, not from the input)
    hi = f"{vdd:.6g}"
    s.append(f".nodeset v(i{k})={hi} v(o{k})=0 " + " ".join(
        [f"v(ish{k}_{j})=0" for j in range(3)] + [f"v(l{k}_{j})={hi}" for j in range(4)]))
    h = vdd / 2
    # source rises -> DUT input falls -> DUT output rises; then the opposite edge
    s.append(f".meas tran tr{k} trig v(i{k}) val={h:.6g} fall=1 targ v(o{k}) val={h:.6g} rise=1")
    s.append(f".meas tran tf{k} trig v(i{k}) val={h:.6g} rise=1 targ v(o{k}) val={h:.6g} fall=1")
    return "\n".join(s)


def delays(points, corner, workdir=None, name="fo4", half=None, tmax=None, temp=None):
    """points: [(Inverter, vdd)] -> [(t_rise, t_fall)] (NaN where an edge never arrived), at
    `temp` deg C (default: the library's nominal temperature)."""
    invs = {}
    for inv, _ in points:
        invs.setdefault(inv.name, inv)
    # default window: an edge ten times slower than the target still arrives; slower points
    # read as "never arrived" (too slow), which is all the crossing search needs of them
    half = half or COARSE_HALF_T
    tmax = tmax or half / COARSE_STEPS
    t0, tedge = 1e-6, 1e-6
    temp = library.TEMP if temp is None else temp
    parts = [f"* Dulow FO4 benches, corner {corner}, {temp:g} C", spice.lib_lines(corner).rstrip(),
             f".temp {temp:g}", OPTIONS]
    parts += [i.text for i in invs.values()]
    parts += [bench(inv, k, v, t0, half, tedge) for k, (inv, v) in enumerate(points)]
    parts += [f".tran {tmax:.4g} {t0 + 2 * half:.6g} 0 {tmax:.4g}", ".end", ""]
    wd = Path(workdir or BUILD / "supply" / corner)
    log = spice.run("\n".join(parts), wd, name=name)
    m = spice.measures(log)
    out = []
    for k in range(len(points)):
        tr, tf = m.get(f"tr{k}", float("nan")), m.get(f"tf{k}", float("nan"))
        if tr <= 0 or tf <= 0:
            raise SupplyError(f"{wd / name}.cir: bench {k} ({points[k][0].name} at {points[k][1]:g} V): the "
                              f"output crossed before its input (t_rise {tr:g} s, t_fall {tf:g} s)")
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


ESTIMATE_PASSES = 8        # at most this many estimate decks (a limit by count)
ESTIMATE_SPAN = 0.010      # V: each pass simulates the guess -/+ 10 mV
ESTIMATE_JUMP = 0.050      # V: the step up (all too slow) or down (all fast) of a pass
VDD_RANGE = (0.10, 0.70)   # V: where a VDD_min is looked for


def estimate(invs, corner="ss", workdir=None, temp=None, start=0.30, target=TARGET):
    """VDD (V) near which each inverter's t_FO4 crosses `target`, to a few mV, from a few small
    decks (two VDDs per inverter a pass, around the current guess; the next guess interpolates
    log t_FO4 over every point so far). Cheaper than one wide grid: the points far from the
    crossing (very slow: they never finish; very fast: their edges force tiny steps) are not
    simulated. min_vdd_many(guess=...) then settles it on the 1 mV grid.
    -> {name: V}"""
    wd = Path(workdir or BUILD / "supply" / corner)
    seen = {i.name: [] for i in invs}
    guess = {i.name: start for i in invs}
    done = {}
    for k in range(ESTIMATE_PASSES):
        todo = [i for i in invs if i.name not in done]
        if not todo:
            break
        pts = [(i, round(min(max(guess[i.name] + d, VDD_RANGE[0]), VDD_RANGE[1]), 3))
               for i in todo for d in (-ESTIMATE_SPAN, ESTIMATE_SPAN)]
        res = delays(pts, corner, wd, name=f"estimate{k}", temp=temp)
        for (i, v), rf in zip(pts, res):
            seen[i.name].append((v, tfo4(rf)))
        for i in todo:
            pv = sorted(seen[i.name])
            fast = [v for v, t in pv if t <= target]
            slow = [v for v, t in pv if t > target]
            if fast and slow and min(fast) - max(slow) <= 2 * ESTIMATE_SPAN + 1e-9 \
                    and max(slow) < min(fast):
                done[i.name] = _crossing([v for v, _ in pv], [t for _, t in pv], target)
                continue
            if pv[0][0] <= VDD_RANGE[0] and pv[0][1] <= target:
                done[i.name] = None        # meets the target at the floor of the range
                continue
            e = _crossing([v for v, _ in pv], [t for _, t in pv], target)
            if e is None or not (VDD_RANGE[0] <= e <= VDD_RANGE[1]):
                e = guess[i.name] + (ESTIMATE_JUMP if not fast else -ESTIMATE_JUMP)
            e = min(max(e, VDD_RANGE[0] + ESTIMATE_SPAN), VDD_RANGE[1] + ESTIMATE_SPAN)
            if e > VDD_RANGE[1]:
                raise SupplyError(f"{i.source}: {i.name} never reaches t_FO4 <= {target * 1e6:g} us "
                                  f"at {corner}, {library.TEMP if temp is None else temp:g} C within "
                                  f"{VDD_RANGE[0]}..{VDD_RANGE[1]} V (simulated: "
                                  + ", ".join(f"{v:g} V {_us(t)} us" for v, t in pv) + ")")
            guess[i.name] = e
    left = [i.name for i in invs if i.name not in done]
    if left:
        raise SupplyError(f"no estimate of VDD_min for {left} at {corner} within "
                          f"{ESTIMATE_PASSES} passes: {[seen[n] for n in left]}")
    return done


def min_vdd_many(invs, corner="ss", workdir=None, target=TARGET, coarse=COARSE, guess=None,
                 drop=False, temp=None, fine_half=FINE_HALF):
    """Lowest VDD (mV) with t_FO4 <= target for each inverter at `temp` deg C (default: the
    library's nominal); few ngspice runs in all. The 1 mV grid spans `fine_half` mV each side
    of the estimate, and moves when the crossing lies outside it.
    -> {name: {"vdd": V, "t": t_FO4 at V, "t_below": t_FO4 at V - 1 mV, "grid": [(V, tr, tf)]}}"""
    wd = Path(workdir or BUILD / "supply" / corner)
    est = {}
    if guess:      # a known VDD (V) per inverter: skip the coarse deck
        est = {i.name: int(round(guess[i.name] * 1000)) for i in invs}
    pts = [(i, v) for i in invs for v in coarse] if not guess else []
    res = delays(pts, corner, wd, name="coarse", temp=temp) if pts else []
    for i in (invs if not guess else []):
        rows = [(v, tfo4(rf)) for (j, v), rf in zip(pts, res) if j is i]
        e = _crossing([r[0] for r in rows], [r[1] for r in rows], target)
        if e is None and drop:     # the search drops such candidates (reported as dropped)
            continue
        if e is None:
            raise SupplyError(f"{i.source}: {i.name} never reaches t_FO4 <= {target * 1e6:g} us "
                              f"at {corner}, {library.TEMP if temp is None else temp:g} C between "
                              f"{coarse[0]} and {coarse[-1]} V")
        est[i.name] = int(round(e * 1000))
    out = {}
    todo = {n: (e - fine_half, e + fine_half) for n, e in est.items()}
    byname = {i.name: i for i in invs}
    for attempt in range(4):
        pts = [(byname[n], mv / 1000) for n, (lo, hi) in todo.items() for mv in range(lo, hi + 1)]
        res = delays(pts, corner, wd, name=f"fine{attempt}", half=FINE_HALF_T, tmax=FINE_TMAX,
                     temp=temp)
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
                nxt[n] = (hi, hi + 4 * fine_half)
            elif not bad:         # crossing below the window
                nxt[n] = (lo - 4 * fine_half, lo)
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

TEMPS = (-40, 0, 25, 85)        # deg C of the VDD_min table (reports/supply.md)
HOLD_RANGE = (-40, 125)         # deg C searched for the temperature from which 1 kHz holds
KIT_PEX = kit.BUILD / "pex" / "kit" / "sg13g2_inv_1.spice"
DULOW_PEX = kit.BUILD / "pex" / "dulow_inv_1.spice"
RULE_INV = ("dulow_inv_1", "extracted")    # the inverter and view that set the library VDD


def extracted(path: Path, cell: str) -> Inverter:
    """An inverter's klayout-pex netlist as a bench subcircuit, renamed <cell>_pex so that it
    sits beside the schematic in one deck."""
    path = Path(path)
    if not path.exists():
        raise SupplyError(f"{path}: extracted netlist missing (make {brief_rel(path)})")
    inv = _spice_subckt(path, cell)
    name = f"{cell}_pex"
    text = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", inv.text, flags=re.I | re.M)
    text = re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{name}", text, flags=re.I | re.M)
    return Inverter(name, text, inv.pins, str(path), cell=cell, view="extracted")


def brief_rel(p: Path) -> str:
    try:
        return str(Path(p).relative_to(kit.REPO))
    except ValueError:
        return str(p)


def rule_inverters():
    """sg13g2_inv_1 and dulow_inv_1, each as schematic and as its klayout-pex extraction (the
    kit cell from the kit GDS, ours from build/gds), in that order."""
    return [kit_inv1(), dulow_inv1(), extracted(KIT_PEX, "sg13g2_inv_1"),
            extracted(DULOW_PEX, "dulow_inv_1")]


def vmin_at(invs, temp, workdir, fine_half=2):
    """{name: min_vdd_many row, or None when VDD_min lies below VDD_RANGE} at ss, `temp`."""
    est = estimate(invs, "ss", workdir, temp=temp)
    live = [i for i in invs if est[i.name] is not None]
    res = min_vdd_many(live, "ss", workdir, guess=est, temp=temp, fine_half=fine_half) if live else {}
    return {i.name: res.get(i.name) for i in invs}


def meets(inv, vdd, temp, workdir, name):
    """t_FO4 at ss, `vdd`, `temp` (the fine bench) -> (t_FO4, passes)."""
    (rf,) = delays([(inv, vdd)], "ss", workdir, name=name, half=FINE_HALF_T, tmax=FINE_TMAX, temp=temp)
    t = tfo4(rf)
    return t, t <= TARGET


def hold_from(inv, vdd, vmins, workdir):
    """The lowest whole deg C in HOLD_RANGE from which t_FO4(ss, vdd) <= TARGET (the delay falls
    as the temperature rises, in subthreshold), bracketed by the VDD_min table and bisected.
    -> {"temp": T or None (fails across HOLD_RANGE), "t": t_FO4 at T, "t_below": at T - 1,
        "below_range": True when it holds at HOLD_RANGE[0] already}"""
    lo, hi = HOLD_RANGE
    ok_t = [t for t in TEMPS if vmins[t] is None or vmins[t]["vdd"] <= vdd + 1e-9]
    bad_t = [t for t in TEMPS if t not in ok_t]
    if bad_t and ok_t and max(bad_t) > min(ok_t):
        raise SupplyError(f"{inv.name}: VDD_min not falling with temperature at ss: "
                          f"{ {t: (vmins[t] or {}).get('vdd') for t in TEMPS} }")
    if bad_t:
        lo = max(bad_t)
    if ok_t:
        hi = min(ok_t)
    seen = {}

    def at(t):
        if t not in seen:
            seen[t] = meets(inv, vdd, t, workdir, f"hold_{inv.name}_{library.ttag(t)}")
        return seen[t]
    if not bad_t and at(lo)[1]:                       # holds at the bottom of the range
        return {"temp": lo, "t": at(lo)[0], "t_below": None, "below_range": True}
    if not ok_t and not at(hi)[1]:
        return {"temp": None, "t": at(hi)[0], "t_below": None, "below_range": False}
    # fails at lo, holds at hi (from the table or from the simulations above)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if at(mid)[1]:
            hi = mid
        else:
            lo = mid
    return {"temp": hi, "t": at(hi)[0], "t_below": at(lo)[0], "below_range": False}


def library_vdd(vmin_rule: float) -> float:
    """The library VDD: the rule inverter's VDD_min at ss, 25 C rounded up to the 10 mV of the
    library's voltage tag."""
    return math.ceil(round(vmin_rule * 100, 6)) / 100


def rule(workdir=None, invs=None):
    """The supply rule on both inverters, schematic and extracted: VDD_min at ss at every TEMPS
    (one estimate and one 1 mV deck set per temperature), the library VDD from the extracted
    dulow_inv_1 at 25 C, t_FO4 at tt/ss/ff at 25 C, and at the library VDD the temperature from
    which 1 kHz holds at ss. -> the rows of reports/supply.md."""
    base = Path(workdir or BUILD / "supply")
    invs = invs or rule_inverters()
    vm = parallel({t: (lambda t=t: vmin_at(invs, t, base / f"ss_{library.ttag(t)}")) for t in TEMPS})
    by = {(i.cell, i.view): i for i in invs}
    ri = by[RULE_INV]
    if vm[library.TEMP][ri.name] is None:
        raise SupplyError(f"{ri.source}: VDD_min of {ri.name} at ss below {VDD_RANGE[0]} V")
    vdd = library_vdd(vm[library.TEMP][ri.name]["vdd"])
    at25 = [(i, vm[library.TEMP][i.name]["vdd"]) for i in invs if vm[library.TEMP][i.name]]
    cor = at_corners(at25 + [(i, vdd) for i in invs], ("tt", "ss", "ff"), base)
    hold = parallel({i.name: (lambda i=i: hold_from(i, vdd, {t: vm[t][i.name] for t in TEMPS},
                                                       base / "hold")) for i in invs})
    n = len(at25)
    return {"invs": invs, "vdd": vdd, "vmin": vm,
            "at_min": {i.name: {c: cor[c][k] for c in cor} for k, (i, _) in enumerate(at25)},
            "at_lib": {i.name: {c: cor[c][n + k] for c in cor} for k, i in enumerate(invs)},
            "hold": hold}


def _us(x):
    return f"{x * 1e6:.3f}" if x is not None and math.isfinite(x) else "n/a"


def _v(r):
    return f"{r['vdd']:.3f}" if r else f"< {VDD_RANGE[0]:.2f}"


def _src(i) -> str:
    src = Path(i.source)
    try:
        return str(src.relative_to(kit.REPO))
    except ValueError:
        pass
    if str(src).startswith(str(kit.pdk_root().parent)):
        return str(Path("$PDK_ROOT") / src.relative_to(kit.pdk_root().parent))
    return str(src)


def hold_text(h) -> str:
    if h["temp"] is None:
        return f"never in {HOLD_RANGE[0]}..{HOLD_RANGE[1]} C"
    if h["below_range"]:
        return f"{HOLD_RANGE[0]} C and below"
    return f"{h['temp']} C"


def report(rows) -> str:
    invs, vdd, vm = rows["invs"], rows["vdd"], rows["vmin"]
    ri = [i for i in invs if (i.cell, i.view) == RULE_INV][0]
    L = ["# Supply rule: lowest VDD for t_FO4 <= 20 us at ss", "",
         "Generated by `python -m dulow.supply --report` (make target `reports/supply.md`); do not edit.",
         f"Rule (brief S2): a chain of depth {DEPTH} at {FREQ / 1e3:g} kHz needs t_FO4 <= (4+1)/({DEPTH} x "
         f"{FREQ / 1e3:g} kHz) = {TARGET * 1e6:g} us at ss. FO4 bench: the inverter under test drives four "
         "copies of itself; its input comes from an identical inverter that itself drives FO4 (so "
         "the slope is realistic); t_FO4 = (t_rise + t_fall)/2, 50 %-50 %; ngspice, kit corner "
         "libraries, `.temp` set in every deck. Each inverter is simulated as its schematic and as its "
         "klayout-pex 2.5D extraction (`kpex --pdk ihp-sg13g2 --2.5D`; the kit's sg13g2_inv_1 extracted "
         "from the kit GDS, dulow_inv_1 from its generated layout); in the extracted bench the driver, "
         "the cell under test and its four loads are all extractions. The VDD is found on a 1 mV grid: "
         "a few small estimate decks (two VDDs an inverter, interpolating log t_FO4), then one deck on "
         "the 1 mV grid around the estimate; rerun with `python -m dulow supply --cell NETLIST --corner ss "
         "--temp T`.", "",
         "## VDD_min at ss per temperature [V]", "",
         "| inverter | view | netlist | " + " | ".join(f"{t} C" for t in TEMPS) + " |",
         "|---|---|---|" + "---:|" * len(TEMPS)]
    for i in invs:
        L.append(f"| {i.cell} | {i.view} | `{_src(i)}` | " + " | ".join(_v(vm[t][i.name]) for t in TEMPS) + " |")
    L += ["", f"`< {VDD_RANGE[0]:.2f}`: meets 20 us at the floor of the range searched ({VDD_RANGE[0]:.2f} .. "
          f"{VDD_RANGE[1]:.2f} V). In subthreshold the cold corner is the slow one.", "",
          f"## At VDD_min, {library.TEMP} C", "",
          "| inverter | view | VDD_min ss [V] | t_FO4 ss at VDD_min [us] | t_FO4 ss at VDD_min - 1 mV [us] "
          "| t_rise / t_fall ss [us] | t_FO4 tt at VDD_min [us] | t_FO4 ff at VDD_min [us] |",
          "|---|---|---:|---:|---:|---:|---:|---:|"]
    for i in invs:
        s = vm[library.TEMP][i.name]
        if not s:
            L.append(f"| {i.cell} | {i.view} | {_v(s)} | n/a | n/a | n/a | n/a | n/a |")
            continue
        am = rows["at_min"][i.name]
        L.append(f"| {i.cell} | {i.view} | {s['vdd']:.3f} | {_us(s['t'])} | {_us(s['t_below'])} | "
                 f"{_us(s['rf'][0])} / {_us(s['rf'][1])} | {_us(tfo4(am['tt']))} | {_us(tfo4(am['ff']))} |")
    L += ["", f"## At the library VDD = {vdd:.2f} V", "",
          f"| inverter | view | t_FO4 ss [us] | t_FO4 tt [us] | t_FO4 ff [us] | margin to 20 us at ss, "
          f"{library.TEMP} C | 1 kHz at ss holds from |",
          "|---|---|---:|---:|---:|---:|---|"]
    for i in invs:
        al = rows["at_lib"][i.name]
        t = tfo4(al["ss"])
        mg = f"{(1 - t / TARGET) * 100:.1f} %" if math.isfinite(t) else "n/a"
        L.append(f"| {i.cell} | {i.view} | {_us(t)} | {_us(tfo4(al['tt']))} | {_us(tfo4(al['ff']))} | "
                 f"{mg} | {hold_text(rows['hold'][i.name])} |")
    L += ["", f"t_FO4 at {library.TEMP} C. \"1 kHz at ss holds from\": the lowest whole degree C in "
          f"{HOLD_RANGE[0]}..{HOLD_RANGE[1]} C at which t_FO4 at ss, {vdd:.2f} V is within 20 us (one "
          "degree colder it is not); the delay falls as the temperature rises.", "",
          "## Library VDD", "",
          LIB_VDD_NOTE.format(vdd=vdd, vmin=vm[library.TEMP][ri.name]["vdd"], t=library.TEMP,
                              hold=hold_text(rows["hold"][ri.name])), ""]
    return "\n".join(L) + "\n"


LIB_VDD_NOTE = ("The library VDD is **{vdd:.2f} V**: the extracted dulow_inv_1's VDD_min at ss, {t} C "
                "({vmin:.3f} V, above) rounded up to the next 10 mV (the library's voltage tag has 10 mV "
                "resolution), the rounding being the margin kept. The supply stage writes it to "
                "`dulow/operating_point.toml`; every later stage (Liberty names and tables, views, "
                "macro, reports) reads it from there. At ss and this VDD, 1 kHz holds from {hold}; "
                "the datasheets state that range.")


def write(path: Path, text: str):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def operating_point_text(rows) -> str:
    ri = [i for i in rows["invs"] if (i.cell, i.view) == RULE_INV][0]
    h = rows["hold"][ri.name]
    return (library.OPERATING_POINT.read_text().split("\nvdd =")[0].rstrip("\n") + "\n"
            f"vdd = {rows['vdd']:.2f}\n"
            f"# the lowest temperature (deg C) at which 1 kHz holds at ss at this VDD\n"
            f"temp_1khz_ss = {h['temp'] if h['temp'] is not None else 'nan'}\n")


ROWS = BUILD / "supply" / "rows.pkl"


def save_rows(rows, path: Path = ROWS):
    """The build's rule results behind reports/supply.md (tests/test_supply.py asserts on
    them: the tests do not simulate the same FO4 benches a second time)."""
    kit.save_build_result(rows, path)


def load_rows(path: Path = ROWS):
    return kit.load_build_result(path, "reports/supply.md")


def extract_kit(out: Path = KIT_PEX) -> Path:
    """klayout-pex of the kit's sg13g2_inv_1 from the kit GDS, against the kit's CDL."""
    from . import extract
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    return extract.extract("sg13g2_inv_1", gds=kit.stdcell("gds", "sg13g2_stdcell.gds"),
                           cdl=kit.stdcell("cdl", "sg13g2_stdcell.cdl"), out=out)


def cli(argv=None):
    ap = argparse.ArgumentParser(prog="dulow supply", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", action="append", help="inverter netlist PATH[:SUBCKT] (CDL or SPICE); repeatable")
    ap.add_argument("--corner", default="ss", choices=spice.CORNERS)
    ap.add_argument("--temp", type=float, default=library.TEMP, help="deg C (default %(default)s)")
    ap.add_argument("--report", help="apply the rule (kit and Dulow inverters, schematic and extracted), "
                    "write the report here and the library VDD to dulow/operating_point.toml")
    ap.add_argument("--extract-kit", action="store_true",
                    help=f"extract the kit's sg13g2_inv_1 to {brief_rel(KIT_PEX)}")
    ap.add_argument("--workdir", default=str(BUILD / "supply"))
    a = ap.parse_args(argv)
    from . import extract
    try:
        if a.extract_kit:
            print(extract_kit())
            return 0
        if a.report:
            rows = rule(a.workdir)
            save_rows(rows)
            write(a.report, report(rows))
            write(library.OPERATING_POINT, operating_point_text(rows))
            return 0
        invs = [load(c) for c in (a.cell or [])] or [kit_inv1()]
        t = int(a.temp) if float(a.temp).is_integer() else a.temp
        wd = Path(a.workdir) / f"cli_{a.corner}_{library.ttag(t)}"
        est = estimate(invs, a.corner, wd, temp=t)
        live = [i for i in invs if est[i.name] is not None]
        res = min_vdd_many(live, a.corner, wd, guess=est, temp=t) if live else {}
    except (SupplyError, cells.CellError, spice.SpiceError, kit.KitError, extract.ExtractError) as e:
        print(f"dulow supply: {e}", file=sys.stderr)
        return 2
    for i in invs:
        r = res.get(i.name)
        if r is None:
            print(f"{i.name}: VDD_min({a.corner}, {t:g} C) below {VDD_RANGE[0]} V")
            continue
        print(f"{i.name}: VDD_min({a.corner}, {t:g} C) = {r['vdd']:.3f} V  t_FO4 = {_us(r['t'])} us  "
              f"(at -1 mV: {_us(r['t_below'])} us)")
    return 0


main = cli

if __name__ == "__main__":
    # through the package: the pickled rows (save_rows) name dulow.supply classes
    from dulow import supply as _m
    sys.exit(_m.cli())
