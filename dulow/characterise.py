"""Our own ngspice characteriser: NLDM delay/transition/internal-energy tables, input pin
capacitance and state-dependent leakage for every Dulow cell, per corner.

Design
- Arcs come from the Boolean function in recipe.toml: for every output and input, every state
  of the other inputs that sensitises the input gives one arc (unate sense from the direction;
  a `when` condition whenever an input is sensitised in more than one state).
- Table axes are derived per corner from a probe deck (the library inverter driving FO1 and FO8
  loads of itself): loads are multiples of the inverter's input capacitance, input transitions
  span half the FO1 to twice the FO8 output transition. Rounded to two significant digits.
- Every (arc, transition, load) point is one independent instance in a big deck with its own
  supply source, input sources and load capacitor. The sensitised input rises at T1 and falls at
  T2; .meas gives delay (50 %), transition (20-80 %), supply charge and input charge per edge,
  and a settle check (the output must reach the rail before the next edge). Decks are grouped by
  input-transition index (instances with similar timing share a deck), corners run in parallel.
- Leakage: one instance per cell and input state, DC inputs, in the same decks.
- Nothing is cached: every run simulates everything.

Units in the result: time us, capacitance fF, energy fJ, leakage power pW.
"""
import argparse
import concurrent.futures as cf
import math
import os
import shutil
import sys
import tempfile
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells as cellsmod
from . import kit, library, spice
from .views import evaluate, parse, state_expr, states, variables

NSLEW = 5
NLOAD = 5
LOAD_MULT = (0.5, 1, 2, 4, 8)        # x inverter input capacitance
VTH_DELAY = 0.5
VTH_LO, VTH_HI = 0.2, 0.8


class CharError(RuntimeError):
    pass


# ---------------------------------------------------------------- arcs from the function

@dataclass
class Arc:
    cell: str
    inp: str
    out: str
    state: dict            # values of the other inputs
    sense: str             # positive_unate | negative_unate
    when: str = ""         # Liberty condition ('' if the input is sensitised in one state only)
    tables: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.cell} {self.inp}->{self.out}" + (f" when {self.when}" if self.when else "")


def arcs_of(cell) -> list:
    """Sensitising states per (input, output) from the Boolean function."""
    out = []
    if cell.kind != "logic":
        return out
    ins = cell.inputs
    for o in cell.outputs:
        ast = parse(cell.function[o])
        unknown = [v for v in variables(ast) if v not in ins]
        if unknown:
            where = cell.cdl.parent / "recipe.toml" if cell.cdl else cell.name
            raise CharError(f"{where}: function {o} uses {unknown}, "
                            f"not input pins of {cell.name} ({ins})")
        for i in ins:
            others = [x for x in ins if x != i]
            found = []
            for st in states(others):
                lo = evaluate(ast, {**st, i: 0})
                hi = evaluate(ast, {**st, i: 1})
                if lo != hi:
                    found.append((st, "positive_unate" if hi > lo else "negative_unate"))
            for st, sense in found:
                when = state_expr(st) if len(found) > 1 else ""
                out.append(Arc(cell.name, i, o, st, sense, when))
    return out


# ---------------------------------------------------------------- netlists

def netlist_source(name: str) -> tuple:
    """(kind, path): the extracted netlist when the layout exists, else the hand-written CDL."""
    pex = kit.BUILD / "pex" / name / f"{name}.pex.spice"
    if pex.exists():
        return "klayout-pex", pex
    return "cdl", cellsmod.CELLS / name / f"{name}.cdl"


def spice_subckt(cell) -> str:
    """The cell as an ngspice subcircuit: the kit devices are subcircuits (X), CDL says M."""
    kind, path = netlist_source(cell.name)
    if kind != "cdl":
        return path.read_text()
    lines = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    for m in cell.mos:
        lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={m.w:.4g}u l={m.l:.4g}u "
                     f"ng={m.ng} m={m.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def sig2(x: float) -> float:
    """Round to two significant digits."""
    if x <= 0:
        raise CharError(f"non-positive axis value {x}")
    e = math.floor(math.log10(x))
    return round(round(x / 10 ** e, 1) * 10 ** e, 12 - e)


# ---------------------------------------------------------------- decks

def _header(corner, title):
    return (f"* {title}\n{spice.lib_lines(corner)}.option temp={library.TEMP} "
            f"tnom={library.TEMP}\n")


def _ramp(t0, tr, v0, v1):
    """PWL points of a linear edge whose 20-80 % time is tr (us), starting at t0 (us)."""
    full = tr / (VTH_HI - VTH_LO)
    return f"{t0:.6g}u {v0} {t0 + full:.6g}u {v1}"


def probe(corner: str, inv, workdir: Path) -> dict:
    """Inverter FO1/FO8: input capacitance (fF) and output transitions (us)."""
    v = library.VDD
    a = inv.inputs[0]
    y = inv.outputs[0]
    pins = lambda inp, out, vdd: " ".join([{a: inp, y: out, "VDD": vdd, "VSS": "0"}[p]
                                           for p in inv.pins] + [inv.name])
    d = _header(corner, f"probe {inv.name} {corner}") + spice_subckt(inv)
    d += f"VDD vdd 0 {v}\n"
    meas = []
    for fo in (1, 8):
        # edge source -> shaping inverter -> meter -> DUT -> fo inverters
        d += f"Vs{fo} s{fo} 0 PWL(0 0 {_ramp(1, 0.01, 0, v)})\n"
        d += f"Xsh{fo} {pins(f's{fo}', f'a{fo}', 'vdd')}\n"
        d += f"Vm{fo} a{fo} b{fo} 0\n"
        d += f"Xd{fo} {pins(f'b{fo}', f'y{fo}', 'vdd')}\n"
        for k in range(fo):
            d += f"Xl{fo}_{k} {pins(f'y{fo}', f'z{fo}_{k}', 'vdd')}\n"
        meas.append(f".meas tran tr{fo} TRIG v(y{fo}) VAL={VTH_LO * v} RISE=1 "
                    f"TARG v(y{fo}) VAL={VTH_HI * v} RISE=1")
        # the DUT input falls (shaping inverter output) while the DUT output rises
        meas.append(f".meas tran q{fo} INTEG i(vm{fo}) FROM=0.5u TO=200u")
        meas.append(f".meas tran qz{fo} INTEG i(vm{fo}) FROM=200u TO=399.5u")
    d += "\n".join(meas) + "\n.tran 1u 400u\n.end\n"
    m = run_deck(d, workdir, f"probe_{corner}")
    try:
        # charge leaving the meter towards the shaping inverter while the DUT input falls;
        # subtract the steady (gate leakage) current measured over an equally long quiet window
        cin = abs(m["q1"] - m["qz1"]) / v * 1e15
        return {"cin": cin, "tr1": m["tr1"] * 1e6, "tr8": m["tr8"] * 1e6}
    except KeyError as e:
        raise CharError(f"probe {inv.name} at {corner}: measurement {e} failed "
                        f"(see {workdir}/probe_{corner}.log)") from None


def axes(pr: dict) -> tuple:
    lo, hi = pr["tr1"] / 2, pr["tr8"] * 4
    slews = [sig2(lo * (hi / lo) ** (k / (NSLEW - 1))) for k in range(NSLEW)]
    loads = [sig2(pr["cin"] * f) for f in LOAD_MULT]
    return slews, loads


@dataclass
class Inst:
    key: str               # unique instance name
    arc: Arc
    i: int                 # slew index
    j: int                 # load index


def _pins_line(cell, k, net):
    return " ".join([net(p) for p in cell.pins] + [cell.name])


def build_deck(corner, cells_by_name, insts, leak_insts, slews, loads, period, title,
               vdd=None, subckts=None):
    """One deck: the given timing instances and leakage instances. `subckts` replaces the
    cell subcircuits (e.g. an .include of the kit library)."""
    v = library.VDD if vdd is None else vdd
    t1, t2 = period * 0.1, period * 1.1
    tend = period * 2.2
    d = [_header(corner, title)]
    used = sorted({x.arc.cell for x in insts} | {c for c, _ in leak_insts})
    if subckts is not None:
        d.append(subckts)
    else:
        for name in used:
            d.append(spice_subckt(cells_by_name[name]))
    meas = []
    for x in insts:
        a, k = x.arc, x.key
        cell = cells_by_name[a.cell]
        tr = slews[x.i]

        def net(p):
            if p == "VSS":
                return "0"
            if p == "VDD":
                return f"vdd_{k}"
            return f"{p.lower()}_{k}"
        d.append(f"Vdd_{k} vdd_{k} 0 {v}")
        for p in cell.inputs:
            if p == a.inp:
                d.append(f"Vi_{k} {net(p)} 0 PWL(0 0 {_ramp(t1, tr, 0, v)} {_ramp(t2, tr, v, 0)})")
            else:
                d.append(f"V{p}_{k} {net(p)} 0 {v if a.state[p] else 0}")
        d.append(f"X_{k} {_pins_line(cell, k, net)}")
        o = net(a.out)
        d.append(f"Cl_{k} {o} 0 {loads[x.j]}f")
        i_ = net(a.inp)
        first = "RISE" if a.sense == "positive_unate" else "FALL"   # output edge at input rise
        second = "FALL" if first == "RISE" else "RISE"
        lo, hi, mid = VTH_LO * v, VTH_HI * v, VTH_DELAY * v
        for tag, iedge, oedge, t0 in (("a", "RISE", first, t1), ("b", "FALL", second, t2)):
            meas.append(f".meas tran d{tag}_{k} TRIG v({i_}) VAL={mid} {iedge}=1 "
                        f"TARG v({o}) VAL={mid} {oedge}=1")
            if oedge == "RISE":
                meas.append(f".meas tran t{tag}_{k} TRIG v({o}) VAL={lo} RISE=1 TARG v({o}) VAL={hi} RISE=1")
            else:
                meas.append(f".meas tran t{tag}_{k} TRIG v({o}) VAL={hi} FALL=1 TARG v({o}) VAL={lo} FALL=1")
            te = t0 + period
            meas.append(f".meas tran e{tag}_{k} INTEG i(vdd_{k}) FROM={t0:.6g}u TO={te - period * 0.05:.6g}u")
            meas.append(f".meas tran l{tag}_{k} AVG i(vdd_{k}) FROM={te - period * 0.05:.6g}u TO={te:.6g}u")
            meas.append(f".meas tran q{tag}_{k} INTEG i(vi_{k}) FROM={t0:.6g}u TO={te - period * 0.05:.6g}u")
            meas.append(f".meas tran g{tag}_{k} AVG i(vi_{k}) FROM={te - period * 0.05:.6g}u TO={te:.6g}u")
            meas.append(f".meas tran s{tag}_{k} FIND v({o}) AT={te:.6g}u")
    for cname, st in leak_insts:
        cell = cells_by_name[cname]
        k = f"lk_{cname}_{''.join(str(st[p]) for p in cell.inputs)}"

        def net(p):
            if p == "VSS":
                return "0"
            if p == "VDD":
                return f"vdd_{k}"
            return f"{p.lower()}_{k}"
        d.append(f"Vdd_{k} vdd_{k} 0 {v}")
        for p in cell.inputs:
            d.append(f"V{p}_{k} {net(p)} 0 {v if st[p] else 0}")
        d.append(f"X_{k} {_pins_line(cell, k, net)}")
        meas.append(f".meas tran {k} AVG i(vdd_{k}) FROM={tend * 0.9:.6g}u TO={tend:.6g}u")
    d += meas
    d.append(f".tran {period / 100:.6g}u {tend:.6g}u")
    d.append(".end")
    return "\n".join(d) + "\n"


def leak_key(cell, st):
    return f"lk_{cell.name}_{''.join(str(st[p]) for p in cell.inputs)}".lower()


# ---------------------------------------------------------------- a corner

_SLOTS = threading.BoundedSemaphore(2)


def set_jobs(n: int):
    """At most n ngspice processes at a time, over all corners."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(max(1, n))


def run_deck(deck, workdir, name):
    with _SLOTS:
        # one folder per deck: spice.run copies .spiceinit into it, parallel runs must not share
        return spice.measures(spice.run(deck, Path(workdir) / name, name))


def characterise_corner(corner: str, names=None, workdir=None, jobs=8, keep=False) -> dict:
    t_start = time.time()
    names = names or cellsmod.names()
    cells = {n: cellsmod.load(n) for n in names}
    tmp = Path(workdir or tempfile.mkdtemp(prefix=f"dulow_char_{corner}_"))
    tmp.mkdir(parents=True, exist_ok=True)
    inv = next((c for c in cells.values()
                if c.kind == "logic" and len(c.inputs) == 1 and len(c.outputs) == 1
                and evaluate(parse(c.function[c.outputs[0]]), {c.inputs[0]: 1}) == 0), None)
    if inv is None:
        raise CharError("no inverter among the cells: the table axes are set from the library inverter")
    pr = probe(corner, inv, tmp)
    slews, loads = axes(pr)
    # the slowest edge: the largest input transition into the largest load through a 3-stack;
    # the settle check below proves the window long enough for every instance
    period = sig2(10 * max(slews))
    arcs = [a for n in names for a in arcs_of(cells[n])]
    for n, a in enumerate(arcs):
        a.key = n
    leaks = [(n, st) for n in names for st in states(cells[n].inputs)
             if cells[n].kind in ("logic", "tie")]
    decks = []
    for i in range(NSLEW):
        insts = [Inst(f"a{a.key}_{i}_{j}", a, i, j) for a in arcs for j in range(NLOAD)]
        decks.append((insts, leaks if i == 0 else []))
    nsim = sum(len(x) for x, _ in decks) + len(leaks)

    def run_one(idx):
        insts, lk = decks[idx]
        deck = build_deck(corner, cells, insts, lk, slews, loads, period,
                          f"dulow characterisation {corner} slew index {idx}")
        return run_deck(deck, tmp, f"char_{corner}_{idx}")

    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        results = list(ex.map(run_one, range(len(decks))))
    m = {}
    for r in results:
        m.update(r)
    v = library.VDD

    def get(name, what):
        if name not in m:
            raise CharError(f"{corner}: measurement {name} ({what}) failed; logs in {tmp}")
        return m[name]

    for a in arcs:
        a.tables = {k: [[None] * NLOAD for _ in range(NSLEW)] for k in
                    ("delay_a", "tran_a", "energy_a", "delay_b", "tran_b", "energy_b", "cin_a", "cin_b")}
        for i in range(NSLEW):
            for j in range(NLOAD):
                k = f"a{a.key}_{i}_{j}"
                for tag in "ab":
                    out_high = (tag == "a") == (a.sense == "positive_unate")
                    s = get(f"s{tag}_{k}", f"{a.label} settle")
                    if abs(s - (v if out_high else 0)) > 0.02 * v:
                        raise CharError(f"{corner}: {a.label} slew {slews[i]} load {loads[j]}: output "
                                        f"did not settle ({s:.4g} V) within {period} us")
                    w = period * 0.95
                    e = -(get(f"e{tag}_{k}", a.label) - get(f"l{tag}_{k}", a.label) * w * 1e-6) * v
                    e = e * 1e15 - (loads[j] * v * v if out_high else 0.0)     # fJ
                    q = -(get(f"q{tag}_{k}", a.label) - get(f"g{tag}_{k}", a.label) * w * 1e-6)
                    a.tables[f"delay_{tag}"][i][j] = get(f"d{tag}_{k}", a.label) * 1e6
                    a.tables[f"tran_{tag}"][i][j] = get(f"t{tag}_{k}", a.label) * 1e6
                    a.tables[f"energy_{tag}"][i][j] = e
                    a.tables[f"cin_{tag}"][i][j] = abs(q) / v * 1e15
    out_cells = {}
    for n in names:
        c = cells[n]
        ca = [a for a in arcs if a.cell == n]
        caps = {}
        for p in c.inputs:
            pa = [a for a in ca if a.inp == p]
            # input charge at the smallest input transition and load (least Miller distortion)
            rise = [a.tables["cin_a"][0][0] for a in pa]
            fall = [a.tables["cin_b"][0][0] for a in pa]
            caps[p] = (max(rise), max(fall)) if pa else (None, None)
        lk = []
        if c.kind in ("logic", "tie"):
            for st in states(c.inputs):
                lk.append((state_expr(st), -get(leak_key(c, st), f"{n} leakage") * v * 1e12))
        out_cells[n] = {"cell": c, "arcs": ca, "caps": caps, "leakage": lk,
                        "netlist": netlist_source(n)[0]}
    if not keep and workdir is None:
        shutil.rmtree(tmp, ignore_errors=True)
    return {"corner": corner, "vdd": v, "temp": library.TEMP, "slews": slews, "loads": loads,
            "period": period, "probe": pr, "cells": out_cells, "nsim": nsim,
            "ndecks": len(decks) + 1, "seconds": time.time() - t_start}


def build(outdir: Path, jobs: int = 2, names=None, report: Path = None) -> dict:
    """`make lib`: all corners (in parallel, at most `jobs` ngspice processes), then the
    Liberty, CDL, Verilog, LEF and datasheet views under outdir."""
    from .views import cdl, liberty, verilog
    os.environ["OMP_NUM_THREADS"] = "1"      # deterministic and fair on shared cores
    set_jobs(jobs)
    outdir = Path(outdir)
    t0 = time.time()
    with cf.ThreadPoolExecutor(max_workers=len(library.CORNERS)) as ex:
        futs = {c: ex.submit(characterise_corner, c, names) for c in library.CORNERS}
        results = {c: f.result() for c, f in futs.items()}
    wall = time.time() - t0
    for c, r in results.items():
        liberty.write(r, outdir / "lib" / library.liberty_name(c))
    tt = outdir / "lib" / library.liberty_name("tt")
    cdl.write(outdir / "cdl" / f"{library.NAME}.cdl", names)
    verilog.write(outdir / "verilog" / f"{library.NAME}.v", tt, names)
    try:
        from .views import lef
    except ImportError:
        lef = None
    if lef:
        lef.write(outdir / "lef" / f"{library.NAME}.lef", names)
    try:
        from .views import datasheet
    except ImportError:
        datasheet = None
    if datasheet:
        datasheet.write_all(outdir / "doc", results["tt"], tt, jobs=jobs)
    if report:
        write_report(report, results, wall, jobs)
    return results


def write_report(path: Path, results: dict, wall: float, jobs: int):
    """reports/characterisation.md. Run times vary from run to run; this report is written by
    `make lib` but is not part of the byte-for-byte check."""
    r0 = next(iter(results.values()))
    L = ["# Characterisation run", "",
         f"Written by `make lib` (`python -m dulow.characterise --build lib`), {jobs} ngspice "
         f"processes at a time, corners in parallel; wall time {wall:.1f} s for all corners.", "",
         "| corner | VDD | simulations (instances) | ngspice decks | seconds (corner, wall, "
         "sharing the cores) | slews (us) | loads (fF) | window (us) |",
         "|---|---:|---:|---:|---:|---|---|---:|"]
    for c, r in results.items():
        L.append(f"| {c} | {r['vdd']:g} | {r['nsim']} | {r['ndecks']} | {r['seconds']:.1f} | "
                 f"{', '.join(f'{x:g}' for x in r['slews'])} | "
                 f"{', '.join(f'{x:g}' for x in r['loads'])} | {r['period']:g} |")
    L += ["", "Netlist characterised per cell:", ""]
    for n, c in r0["cells"].items():
        L.append(f"- {n}: {c['netlist']}, {len(c['arcs'])} arcs, {len(c['leakage'])} leakage states")
    L += ["", "One simulation = one independent cell instance in a deck (one arc at one table point, "
          "both input edges; or one leakage state). Decks are grouped by input-transition index.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="default: all library corners")
    ap.add_argument("--cell", action="append")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--workdir")
    ap.add_argument("--build", metavar="DIR", help="characterise all corners, write every view under DIR")
    ap.add_argument("--report", help="with --build: the run-time report to write")
    args = ap.parse_args(argv)
    if args.build:
        build(Path(args.build), args.jobs, args.cell, Path(args.report) if args.report else None)
        return 0
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    for corner in args.corner or library.CORNERS:
        r = characterise_corner(corner, args.cell, args.workdir, args.jobs)
        print(f"{corner}: {r['nsim']} simulations in {r['ndecks']} decks, {r['seconds']:.1f} s; "
              f"slews {r['slews']} us, loads {r['loads']} fF")
        for n, c in r["cells"].items():
            for a in c["arcs"]:
                print(f"  {a.label} {a.sense}: delay {a.tables['delay_a'][2][2]:.4g}/"
                      f"{a.tables['delay_b'][2][2]:.4g} us")
            print(f"  {n} caps {c['caps']} leakage {c['leakage']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
