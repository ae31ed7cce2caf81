"""Our own ngspice characteriser: NLDM delay/transition/internal-energy tables, input pin
capacitance and state-dependent leakage for every Dulow cell, per corner.

Design
- Arcs come from the Boolean function in recipe.toml: for every output and input, every state
  of the other inputs that sensitises the input gives one arc (unate sense from the direction;
  a `when` condition whenever an input is sensitised in more than one state).
- Table axes are derived per corner from a probe deck (the library inverter driving FO1 and FO8
  loads of itself; its window and step scale with the corner, see probe): loads are multiples of the inverter's input capacitance, input transitions
  span half the FO1 to twice the FO8 output transition. Rounded to two significant digits.
- Every (arc, transition, load) point is an independent instance in a deck with its own
  supply source, input sources and load capacitor (arcs of different outputs with the same
  input and state, dulow_fa_1's S and CO, share one instance). The sensitised input rises at T1
  and falls at T2. One ngspice run per instance group (its four loads switch together), its
  four input transitions one transient after the other (see plan_decks), corners in parallel. ngspice's error control picks the time steps (tran_lines); the deck writes the
  waveforms, and delay (50 %), transition (20-80 %, output crossings on a cubic through the
  nearest samples), supply and input charge per edge and the settle check (the output must
  reach the rail before the next edge) come from them (wave_measures).
- Leakage: one instance per cell and input state, DC inputs, all in one operating-point deck.
- Nothing is cached: every run simulates everything. The cost (ngspice CPU seconds, decks,
  simulations, timepoints) per corner and entry type goes to build/dulow-lib/cost.json.

Units in the result: time us, capacitance fF, energy fJ, leakage power pW.
"""
import argparse
import contextvars
import functools
import concurrent.futures as cf
import math
import os
import re
import shutil
import sys
import tempfile
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellsmod
from . import kit, library, spice
from .views import evaluate, parse, state_expr, states, variables

NSLEW = 4
NLOAD = 4
LOAD_MULT = (0.5, 1, 3, 8)           # x inverter input capacitance (4x4 tables: CI time)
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
    """(kind, path): the extracted netlist dulow.extract wrote (build/pex/<cell>.spice, the
    same file the post-layout proof uses) when it exists, else the hand-written CDL."""
    from . import extract
    pex = extract.PEX / f"{name}.spice"
    if pex.exists():
        return "klayout-pex", pex
    return "cdl", cellsmod.CELLS / name / f"{name}.cdl"


def spice_subckt(cell) -> str:
    """The cell as an ngspice subcircuit with the ports in CDL order. The kit devices are
    subcircuits (X), CDL says M. An extracted netlist keeps its own port order: it is renamed
    <cell>__pex and wrapped in a subcircuit with the CDL port order."""
    kind, path = netlist_source(cell.name)
    if kind != "cdl":
        from . import extract
        import re
        ports = extract.subckt_ports(path, cell.name)
        if sorted(ports) != sorted(cell.pins):
            raise CharError(f"{path}: ports {ports} of .SUBCKT {cell.name} differ from the CDL "
                            f"pins {cell.pins} ({cell.cdl})")
        inner = f"{cell.name}__pex"
        text = re.sub(rf"^(\.SUBCKT\s+){re.escape(cell.name)}\b", rf"\g<1>{inner}",
                      path.read_text(), count=1, flags=re.M | re.I)
        text = re.sub(rf"^(\.ENDS)\s+{re.escape(cell.name)}\b", r"\1", text, flags=re.M | re.I)
        return (text + f"\n.subckt {cell.name} {' '.join(cell.pins)}\n"
                f"Xpex {' '.join(ports)} {inner}\n.ends\n")
    lines = [f".subckt {cell.name} {' '.join(cell.pins)}"]
    for m in cell.mos:
        lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={m.w:.4g}u l={m.l:.4g}u "
                     f"ng={m.ng} m={m.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def internal_nodes(cell) -> list:
    """The internal nets of spice_subckt(cell), named from an instance of it (`xpex.n_3` in an
    extracted netlist's wrapper, the CDL net name otherwise), lower case as ngspice names them:
    what a .nodeset or a saved vector can name."""
    kind, path = netlist_source(cell.name)
    if kind == "cdl":
        nets = [n for m in cell.mos for n in (m.d, m.g, m.s, m.b)]
        prefix = ""
    else:
        nets, inside, prefix = [], False, "xpex."
        for line in path.read_text().replace("\n+", " ").splitlines():
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            head = tok[0].upper()
            if head == ".SUBCKT":
                inside = tok[1] == cell.name
            elif head.startswith(".ENDS"):
                inside = False
            elif inside and head[0] == "X":
                nets += [t for t in tok[1:] if "=" not in t][:-1]
            elif inside and head[0] in "CRL":
                nets += tok[1:3]
        from . import extract
        ports = {p.upper() for p in extract.subckt_ports(path, cell.name)}
        nets = [n for n in nets if n.upper() not in ports]
    pins = {p.upper() for p in cell.pins} | {"0"}
    return [prefix + n.lower() for n in dict.fromkeys(nets) if n.upper() not in pins]


def sig2(x: float) -> float:
    """Round to two significant digits."""
    if x <= 0:
        raise CharError(f"non-positive axis value {x}")
    e = math.floor(math.log10(x))
    return round(round(x / 10 ** e, 1) * 10 ** e, 12 - e)


# ---------------------------------------------------------------- decks

def _header(corner, title):
    t = temp()
    return f"* {title}\n{spice.lib_lines(corner)}.option temp={t} tnom={t}\n"


TEMP = None                 # deg C of every deck; None: the library's (library.TEMP)
# The temperature of the (corner, temperature) point being characterised: build() runs every
# point in one pass, each in a thread of its own, so the temperature travels with the point's
# threads (a context variable, copied into every pool task by _Pool), not in a module global.
_POINT_TEMP = contextvars.ContextVar("dulow_characterise_temp", default=None)


def temp():
    t = _POINT_TEMP.get()
    if t is not None:
        return t
    return library.TEMP if TEMP is None else TEMP


class _Pool(cf.ThreadPoolExecutor):
    """A thread pool whose tasks run in a copy of the submitting thread's context: the decks of
    a (corner, temperature) point are written at that point's temperature, whichever worker
    thread writes them."""
    def submit(self, fn, /, *args, **kwargs):
        return super().submit(contextvars.copy_context().run, fn, *args, **kwargs)


def point_label(corner: str, t=None) -> str:
    """'ss -40 C': a (corner, temperature) point, as cost.json and the report name it."""
    return f"{corner} {temp() if t is None else t:g} C"


def result_name(corner: str, t=None) -> str:
    """The build's pickled result of a point (build/dulow-lib/): results_<corner>.pkl at the
    library's temperature (read by dulow/reference.py and tests/test_lib.py), else
    results_<corner>_<temperature tag>.pkl (results_ss_m40C.pkl)."""
    t = library.TEMP if t is None else t
    return f"results_{corner}.pkl" if t == library.TEMP else f"results_{corner}_{library.ttag(t)}.pkl"


def _ramp(t0, tr, v0, v1):
    """PWL points of a linear edge whose 20-80 % time is tr (us), starting at t0 (us)."""
    full = tr / (VTH_HI - VTH_LO)
    return f"{t0:.6g}u {v0} {t0 + full:.6g}u {v1}"


PROBE_WINDOW = 50           # probe window: 50 FO8 output transitions (charge, then as long quiet)
PROBE_STEPS = 10            # probe maximum step: a tenth of the FO1 output transition
PROBE_PASSES = 6            # at most this many probe runs (a limit by count)


def probe_deck(corner, inv, window, step, title=None):
    """The probe's deck: the inverter driving FO1 and FO8 loads of itself, its input edge at
    window / 400 from a shaping inverter; the input charge over the first half of the window,
    the gate leakage over the second (equally long) half. Time step: the decks' error control
    (tran_lines) bounded by `step` (us)."""
    v = library.VDD
    a = inv.inputs[0]
    y = inv.outputs[0]
    pins = lambda inp, out, vdd: " ".join([{a: inp, y: out, "VDD": vdd, "VSS": "0"}[p]
                                           for p in inv.pins] + [inv.name])
    d = _header(corner, title or f"probe {inv.name} {corner}") + spice_subckt(inv)
    d += f"VDD vdd 0 {v}\n"
    meas = []
    t_e, half = window / 400, window / 2
    for fo in (1, 8):
        # edge source -> shaping inverter -> meter -> DUT -> fo inverters
        d += f"Vs{fo} s{fo} 0 PWL(0 0 {_ramp(t_e, t_e / 100, 0, v)})\n"
        d += f"Xsh{fo} {pins(f's{fo}', f'a{fo}', 'vdd')}\n"
        d += f"Vm{fo} a{fo} b{fo} 0\n"
        d += f"Xd{fo} {pins(f'b{fo}', f'y{fo}', 'vdd')}\n"
        for k in range(fo):
            d += f"Xl{fo}_{k} {pins(f'y{fo}', f'z{fo}_{k}', 'vdd')}\n"
        meas.append(f".meas tran tr{fo} TRIG v(y{fo}) VAL={VTH_LO * v} RISE=1 "
                    f"TARG v(y{fo}) VAL={VTH_HI * v} RISE=1")
        # the shaping inverter's output falls into one inverter (the DUT): the FO1 fall
        meas.append(f".meas tran tf{fo} TRIG v(a{fo}) VAL={VTH_HI * v} FALL=1 "
                    f"TARG v(a{fo}) VAL={VTH_LO * v} FALL=1")
        # the DUT input falls (shaping inverter output) while the DUT output rises
        meas.append(f".meas tran q{fo} INTEG i(vm{fo}) FROM={t_e / 2:.6g}u TO={half:.6g}u")
        meas.append(f".meas tran qz{fo} INTEG i(vm{fo}) FROM={half:.6g}u TO={window - t_e / 2:.6g}u")
    ticks = [t_e / 2, half, window - t_e / 2]
    d += "Vtick tick 0 PWL(0 0 " + " ".join(f"{t:.6g}u 0" for t in ticks) + f" {window:.6g}u 0)\n"
    return d + "\n".join(meas + tran_lines(window, step)) + "\n.end\n"


def probe(corner: str, inv, workdir: Path, book=None) -> dict:
    """Inverter FO1/FO8: input capacitance (fF) and output transitions (us), on a window and a
    step that scale with the corner: the first run on a 400 us window with 1 us steps; a run
    whose edges did not complete is rerun on a ten times longer window and step; then the
    window is set to PROBE_WINDOW FO8 transitions and the step to the FO1 transition /
    PROBE_STEPS, and the probe reruns until its last run was at least that long and that fine
    (within 20 %), at most PROBE_PASSES runs."""
    v = library.VDD
    window, step = 400.0, 1.0
    for k in range(PROBE_PASSES):
        name = f"probe_{corner}_{k}"
        m = run_deck(probe_deck(corner, inv, window, step), workdir, name,
                     cost=book.adder("probe", sims=1) if book else None)
        if "tr1" not in m or "tr8" not in m:
            window, step = window * 10, step * 10
            continue
        # charge leaving the meter towards the shaping inverter while the DUT input falls;
        # subtract the steady (gate leakage) current measured over an equally long quiet window
        pr = {"cin": abs(m["q1"] - m["qz1"]) / v * 1e15, "tr1": m["tr1"] * 1e6,
              "tr8": m["tr8"] * 1e6, "window": window, "step": step, "runs": k + 1}
        if "tf1" in m:
            pr["tf1"] = m["tf1"] * 1e6
        want_w, want_s = sig2(PROBE_WINDOW * pr["tr8"]), sig2(pr["tr1"] / PROBE_STEPS)
        if window >= want_w / 1.2 and step <= want_s * 1.2:
            return pr
        window, step = want_w, want_s
    raise CharError(f"probe {inv.name} at {corner}: no settled window and step in {PROBE_PASSES} "
                    f"runs (last: window {window:g} us, step {step:g} us; logs in {workdir}/probe_{corner}_*)")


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
    also: list = field(default_factory=list)   # [(arc, key)]: arcs of other outputs with the
                                               # same input and state, measured on this instance

    def measured(self):
        """[(arc, measurement key)] of every arc this instance measures."""
        return [(self.arc, self.key)] + self.also


def _pins_line(cell, k, net):
    return " ".join([net(p) for p in cell.pins] + [cell.name])


def _inst_net(p, k):
    """Net of pin `p` in instance `k`: VSS is ground, VDD the instance's own supply."""
    if p == "VSS":
        return "0"
    if p == "VDD":
        return f"vdd_{k}"
    return f"{p.lower()}_{k}"


def build_deck(corner, cells_by_name, insts, leak_insts, slews, loads, period, title,
               vdd=None, subckts=None, step=None, raw=None, more=(), dense=None):
    """One deck: the given timing instances and leakage instances. `subckts` replaces the
    cell subcircuits (e.g. an .include of the kit library). `step` is the maximum time step
    (the simulator's error control takes smaller ones, see tran_lines). raw: a file name; the
    deck then writes the waveforms of every timing instance to it instead of measuring them
    (wave_measures gives the same results from the file); leakage stays a .meas.
    more: [(instances, period, step, raw)] further transients of the same circuit in the same
    ngspice run, one per other input transition: the same instances in the same order (the
    circuit keeps the names of `insts`, see wave_measures' `keys`), the input sources and the
    breakpoints altered (`alter @vi_<key>[pwl]`), then `tran` and `write`. One netlist
    expansion for them all (the kit's models and an extracted cell's subcircuits take a
    second or more of every run: measured 1.3 s of dulow_fa_1's 4.8 s deck at tt); each
    transient gives the timepoints a deck of its own would (checked: the same waveforms)."""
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

        net = functools.partial(_inst_net, k=k)
        d.append(f"Vdd_{k} vdd_{k} 0 {v}")
        for p in cell.inputs:
            if p == a.inp:
                d.append(f"Vi_{k} {net(p)} 0 PWL(" + " ".join(f"{t:.6g}u {y:g}" for t, y in _edge_pair(t1, t2, tr, v)) + ")")
            else:
                d.append(f"V{p}_{k} {net(p)} 0 {v if a.state[p] else 0}")
        d.append(f"X_{k} {_pins_line(cell, k, net)}")
        o = net(a.out)
        d.append(f"Cl_{k} {o} 0 {loads[x.j]}f")
        for b, _ in x.also:         # every output measured here carries the same load
            if not raw:
                raise CharError(f"{x.key}: shared instances need raw waveforms")
            d.append(f"Cl_{k}_{b.out.lower()} {net(b.out)} 0 {loads[x.j]}f")
        i_ = net(a.inp)
        first = "RISE" if a.sense == "positive_unate" else "FALL"   # output edge at input rise
        second = "FALL" if first == "RISE" else "RISE"
        lo, hi, mid = VTH_LO * v, VTH_HI * v, VTH_DELAY * v
        for tag, iedge, oedge, t0 in (("a", "RISE", first, t1), ("b", "FALL", second, t2)):
            if raw:
                continue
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
        k = leak_key(cell, st)

        net = functools.partial(_inst_net, k=k)
        d.append(f"Vdd_{k} vdd_{k} 0 {v}")
        for p in cell.inputs:
            d.append(f"V{p}_{k} {net(p)} 0 {v if st[p] else 0}")
        d.append(f"X_{k} {_pins_line(cell, k, net)}")
        meas.append(f".meas tran {k} AVG i(vdd_{k}) FROM={tend * 0.9:.6g}u TO={tend:.6g}u")
    if not insts and leak_insts and raw is None and step == "op":
        # leakage only: the DC operating point (what the flat transient would average)
        d += [".control", "op"]
        for cname, st in leak_insts:
            k = leak_key(cells_by_name[cname], st)
            d += [f"let {k} = i(vdd_{k})", f"print {k}"]
        d += [".endc", ".end"]
        return "\n".join(d) + "\n"
    d += meas
    # the maximum step is tied to the fastest edge of the deck (see deck_timing)
    if dense is not None and not raw:
        raise CharError(f"{title}: dense edge regions need raw waveforms")
    d += tran_lines(tend, step or period / 100, tail_step(period, step, dense))
    if raw:
        # breakpoints (a timepoint exactly on every bound of wave_measures' integrals and
        # samples): with steps chosen by the error control the few samples of a quiet stretch
        # then still give exact charges (trapezoid sums of a trapezoidal integration)
        ticks = deck_ticks(period, step, dense)
        d.append("Vtick tick 0 PWL(0 0 " + " ".join(f"{t:.6g}u 0" for t in ticks) + ")")
        again = []
        for insts_k, period_k, step_k, raw_k, *dense_k in more:
            dense_k = dense_k[0] if dense_k else None
            if len(insts_k) != len(insts) or any(
                    (x.arc.key, x.j) != (y.arc.key, y.j) for x, y in zip(insts, insts_k)):
                raise CharError(f"{title}: a further run must hold the same instances in the same order")
            for x0, x in zip(insts, insts_k):
                pts = _edge_pair(period_k * 0.1, period_k * 1.1, slews[x.i], v)
                again.append(f"alter @vi_{x0.key}[pwl] = [ " + " ".join(f"{t:.6g}e-6 {y:g}" for t, y in pts) + " ]")
            again.append("alter @vtick[pwl] = [ 0 0 " + " ".join(
                f"{t:.6g}e-6 0" for t in deck_ticks(period_k, step_k, dense_k)) + " ]")
            again += [tran_lines(period_k * 2.2, step_k, tail_step(period_k, step_k, dense_k))[1]
                      .replace(".tran", "tran", 1), f"write {raw_k}"]
        vecs = []
        for x in insts:
            vecs += [f"v({_inst_net(x.arc.inp, x.key)})", f"i(vdd_{x.key})", f"i(vi_{x.key})"]
            vecs += [f"v({_inst_net(b.out, x.key)})" for b, _ in x.measured()]
        vecs += [f"i(vdd_lk_{c}_{''.join(str(st[p]) for p in cells_by_name[c].inputs)})"
                 for c, st in leak_insts]
        d += save_lines(vecs, raw, again)
    elif more:
        raise CharError(f"{title}: further runs need raw waveforms")
    d.append(".end")
    return "\n".join(d) + "\n"


TICKS = (0.1, 1.05, 1.1, 2.05, 2.1)     # breakpoints, in windows: the edges and wave_measures' bounds

# Dense edge regions (rows S2/K9: the characterisation cost). The window of a timing deck is
# the input ramp plus 8 FO8 output transitions (window_factor times that for stacks), but the
# outputs switch early in it: measured at tt, ss and ff on every combinational cell, the last
# 20/50/80 % output crossing comes at most 7.3 and the supply current falls below a tenth of
# its peak at most 9.1 inverter FO8 transitions (the slower of rise and fall, see edge_unit)
# after the input ramp's end (dulow_nand3_1 at ss), dulow_fa_1 at most 4.7, while its window
# is about 70 of them long. The maximum step `step` (max_step) is therefore kept only in a dense
# region after each input edge's start, DENSE_K units past the ramp's end, forced by
# breakpoints (a PWL source's corners, Vtick) every DENSE_SPACING x step; the rest of the
# transient (the quiet tail: the settle check, the leakage averages, the rest of the energy
# integral) is stepped by the error control under the maximum step window / TAIL_DIV. The
# error control alone does not bound the tail's share of the smallest energies: dulow_nand3_1's
# output-fall energies at tt (4e-3 fJ, about 1e-17 C of supply charge, near chgtol) were 3.3 %
# of their table's largest value off the fine-step reference at window / 40, 1.7 % at / 80,
# 0.9 % at / 160 (the former single step: 0.6 %); dulow_fa_1's 0.20, 0.05 and 0.02 %.
# ngspice restarts at most at a tenth of the interval after every breakpoint and at most
# doubles its step, so no step inside the region exceeds (1 + 0.1) / 2 x DENSE_SPACING x step,
# 0.99 step (checked on every transient, with the crossings and the current, by check_dense;
# at 2.5 x step a 1.28 step gap was seen on dulow_xor2_1 at ss). A transient where the region
# would not save timepoints (fast cells' short windows) keeps the one maximum step throughout.
DENSE_K = 12
DENSE_SPACING = 1.8
TAIL_DIV = 160
DENSE_CURRENT = 0.1      # "significant": a supply current over its leakage above this fraction of its peak


def edge_unit(pr) -> float:
    """The library inverter's FO8 output transition (us), the slower of rise and fall: the
    probe measures the FO8 rise (tr8) and both FO1 edges (tr1, tf1); the fall is taken as
    tr8 x tf1 / tr1 (at ss the fall is 2.0x slower than the rise, at tt 1.05x)."""
    if "tf1" not in pr:
        raise CharError("probe result without the FO1 fall transition (tf1): rerun the probe")
    return pr["tr8"] * max(1.0, pr["tf1"] / pr["tr1"])


def deck_dense(slews, i, pr, cell=None):
    """The dense region (us from each input edge's start) of a timing transient whose input
    transition is slews[i]: the full ramp plus DENSE_K edge units (edge_unit); None (the
    maximum step throughout) where it would not save timepoints: estimated from the steps the
    bounds force, 4 per DENSE_SPACING x step inside the region (the restart after each
    breakpoint), one per tail step outside, against one per step over the whole transient."""
    w, step = deck_timing(slews, i, pr, cell)
    d = slews[i] / (VTH_HI - VTH_LO) + DENSE_K * edge_unit(pr)
    tend = 2.2 * w
    dense_pts = 2 * d * 4 / (DENSE_SPACING * step) + (tend - 2 * d) / max(step, w / TAIL_DIV)
    if d >= 0.9 * w or dense_pts >= tend / step:
        return None
    return d


def deck_ticks(period, step, dense):
    """Breakpoints (us) of a timing transient of window `period`: TICKS and, with a dense
    region (`dense` us), one every DENSE_SPACING x step (or closer) over it after each input
    edge's start."""
    ticks = {float(f"{t * period:.6g}") for t in TICKS}
    if dense is not None:
        n = max(1, math.ceil(dense / (DENSE_SPACING * step)))
        for t0 in (0.1 * period, 1.1 * period):
            ticks |= {float(f"{t0 + dense * m / n:.6g}") for m in range(1, n + 1)}
    return sorted(ticks)


def tail_step(period, step, dense):
    """The .tran maximum step of a timing transient: `step` without a dense region, else the
    tail's (window / TAIL_DIV, never below `step`)."""
    if dense is None:
        return step or period / 100
    return max(step, period / TAIL_DIV)


def dense_ratios(t, t0, te, dense, step, outs, idd, lk, v) -> dict:
    """What check_dense judges, for one input edge whose dense region is [t0, t0 + dense] (us)
    and whose window ends at te (us): "crossing": (the latest 20/50/80 % crossing of an output
    in `outs` ([(name, waveform)]) up to te, in s, its output and threshold), "current": the
    largest excess of the supply current `idd` over the leakage `lk` (A) after the region,
    relative to its peak inside it, "gap": the longest time step inside it / `step`. t in s."""
    us = 1e-6
    a, b, e = t0 * us, (t0 + dense) * us, te * us
    inside = (t >= a) & (t <= b)
    gaps = np.diff(t[inside])
    last = (a, "", 0.0)
    for name, y in outs:
        for th in (VTH_LO, VTH_DELAY, VTH_HI):
            s = y - th * v
            hit = np.flatnonzero(((s[:-1] < 0) & (s[1:] >= 0)) | ((s[:-1] > 0) & (s[1:] <= 0)))
            hit = hit[(t[hit + 1] > a) & (t[hit] < e)]
            if len(hit) and float(t[hit[-1] + 1]) > last[0]:
                last = (float(t[hit[-1] + 1]), name, th)
    ex = np.abs(idd - lk)
    tail = (t > b) & (t <= e)
    peak = float(ex[inside].max()) if inside.any() else 0.0
    after = float(ex[tail].max()) if tail.any() else 0.0
    return {"crossing": last, "current": after / peak if peak > 0 else 0.0,
            "gap": float(gaps.max()) / (step * us) if len(gaps) else 0.0}


def check_dense(where, t, t0, te, dense, step, outs, idd, lk, v, stats=None):
    """The dense region [t0, t0 + dense] (us) of one input edge (its window ends at te) must
    hold its switching (dense_ratios): every 20/50/80 % crossing of every output up to te, the
    supply current above DENSE_CURRENT of its peak excess over the leakage, and no time step
    longer than `step` inside it. Raises CharError naming what falls outside; `stats` (a dict)
    keeps the largest ratios seen (latest crossing's time from t0 / dense span, current after /
    peak, longest step / step)."""
    r = dense_ratios(t, t0, te, dense, step, outs, idd, lk, v)
    tc, name, th = r["crossing"]
    if r["gap"] > 1 + 1e-6:
        raise CharError(f"{where}: a time step of {r['gap'] * step:.4g} us inside the dense region "
                        f"({t0:.6g} to {t0 + dense:.6g} us; maximum step {step:.4g} us)")
    if tc > (t0 + dense) * 1e-6:
        raise CharError(f"{where}: output {name} crosses {th * 100:g} % of VDD at {tc * 1e6:.6g} us, "
                        f"after the dense region ({t0:.6g} to {t0 + dense:.6g} us): DENSE_K too small")
    if r["current"] > DENSE_CURRENT:
        raise CharError(f"{where}: the supply current over its leakage is {r['current'] * 100:.3g} % "
                        f"of its peak after the dense region ({t0:.6g} to {t0 + dense:.6g} us), "
                        f"above {DENSE_CURRENT * 100:g} %: DENSE_K too small")
    if stats is not None:
        for key, x in (("crossing", (tc - t0 * 1e-6) / (dense * 1e-6)), ("current", r["current"]),
                       ("gap", r["gap"])):
            stats[key] = max(stats.get(key, 0.0), x)


def _edge_pair(t1, t2, tr, v):
    """[(t us, V)]: the sensitised input's PWL, a rise at t1 and a fall at t2 (20-80 % time tr)."""
    full = tr / (VTH_HI - VTH_LO)
    return [(0, 0), (t1, 0), (t1 + full, v), (t2, v), (t2 + full, 0)]


# Time stepping. ngspice's local truncation error control decides the step; its default
# charge tolerance (chgtol 1e-14 C) is above every charge of a subthreshold cell (~1e-16 C), so
# it is set below them, and trtol (default 7) tightened to 0.3; `step` is only the upper bound.
# abstol (default 1e-12 A) is also the current floor of that control: at ss the capacitor
# currents are ~1e-11 A, and transitions were off by up to 5 % against the fine reference;
# at 1e-14 A within 1 % (inv_1, inv_2, nand2_1, xor2_1, oai21_1 at ss).
# With edge times read from the waveforms by cubic interpolation (edge_times), this measured
# (reports/characterisation.md, "Accuracy") within ~1 % of a fine fixed-step reference at about
# a quarter of the time points of the former fixed step min(slew, FO1 transition)/10.
TRTOL = 0.3
CHGTOL = 1e-18
ABSTOL = 1e-14


def tran_lines(tend, tmax, tail=None):
    """The options and .tran line: initial step tmax / 10, maximum step `tail` (default tmax)."""
    tail = tmax if tail is None else tail
    return [f".option trtol={TRTOL:g} chgtol={CHGTOL:g} abstol={ABSTOL:g}",
            f".tran {tmax / 10:.6g}u {tend:.6g}u 0 {tail:.6g}u"]


def save_lines(vecs, raw, then=()):
    """Save only `vecs` and write them to `raw` after the run (.meas still works: ngspice
    refuses .meas in batch mode with -r, not with a control-block write); `then`: further
    control lines after the write."""
    out = []
    for k in range(0, len(vecs), 8):
        out.append(".save " + " ".join(vecs[k:k + 8]))
    return out + [".control", "set filetype=binary", "run", f"write {raw}", *then, ".endc"]


def crossing(t, y, val, rising, cubic=True, after=None):
    """First time y crosses val in the given direction (the .meas RISE=1/FALL=1 crossing; with
    `after`, the first one after that time, like TD=), on the cubic through the two samples
    either side of it (linear at the ends of the record, or with cubic=False: exact for the
    piecewise-linear input sources). None if it never crosses."""
    s = y - val
    hit = (s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)
    if after is not None:
        hit &= t[1:] > after
    for k in np.flatnonzero(hit):
        tc = _cross_at(t, s, int(k), cubic)
        if after is None or tc >= after:
            return tc
    return None


def _cross_at(t, s, k, cubic):
    """Zero of s between samples k and k + 1 (s[k], s[k + 1] of opposite signs)."""
    t0, t1_, s0, s1 = float(t[k]), float(t[k + 1]), float(s[k]), float(s[k + 1])
    if not cubic or k < 1 or k + 2 >= len(t):
        return t0 + (t1_ - t0) * (-s0) / (s1 - s0)
    xs = (float(t[k - 1]) - t0, 0.0, t1_ - t0, float(t[k + 2]) - t0)
    if not xs[0] < 0 < xs[2] < xs[3]:       # repeated time points: no cubic through them
        return t0 + (t1_ - t0) * (-s0) / (s1 - s0)
    c0, c1, c2, c3 = float(s[k - 1]), s0, s1, float(s[k + 2])
    # Newton divided differences of the cubic through the four samples
    d01, d12, d23 = (c1 - c0) / (xs[1] - xs[0]), (c2 - c1) / (xs[2] - xs[1]), (c3 - c2) / (xs[3] - xs[2])
    d012, d123 = (d12 - d01) / (xs[2] - xs[0]), (d23 - d12) / (xs[3] - xs[1])
    d0123 = (d123 - d012) / (xs[3] - xs[0])

    def p(x):
        return c0 + (x - xs[0]) * (d01 + (x - xs[1]) * (d012 + (x - xs[2]) * d0123))
    lo, hi, plo = 0.0, xs[2], s0            # p(0) = s0, p(xs[2]) = s1: a sign change
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        pm = p(mid)
        if (pm < 0) == (plo < 0) and pm != 0:
            lo, plo = mid, pm
        else:
            hi = mid
    return t0 + 0.5 * (lo + hi)


def _integ(t, y, a, b):
    """Trapezoidal integral of samples y(t) from a to b (linear at the bounds), like .meas INTEG."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    ys = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) * 0.5))


def wave_measures(raw_path, insts, v, period, keys=None, dense=None, step=None, stats=None) -> dict:
    """The measurements of every timing instance of a build_deck(raw=...) deck from its
    waveforms, under the names and in the units (s, C, A, V) of the .meas lines they replace:
    d/t = 50 % delay and 20-80 % transition (output crossings on a cubic through four samples,
    see crossing), e/q = supply/input charge over the edge's window, l/g = their average
    current over its last 5 %, s = output voltage at its end; a = input rise, b = input fall.
    keys: {instance key: its name in the circuit} for a further run of a circuit built for
    other instances (build_deck's `more`); the results keep the instances' own keys.
    dense, step: the transient's dense region (us, see deck_dense) and maximum step: every
    edge of every instance is checked to switch inside it (check_dense, its ratios kept in
    `stats`)."""
    R = spice.read_raw(raw_path)
    t = R["time"]
    _covers(raw_path, t, 2.2 * period)
    out = {}
    lo, hi, mid = VTH_LO * v, VTH_HI * v, VTH_DELAY * v
    us = 1e-6
    for x in insts:
        k = (keys or {}).get(x.key, x.key)
        try:
            vi = R[f"v({_inst_net(x.arc.inp, k)})"]
            idd, iin = R[f"i(vdd_{k})"], R[f"i(vi_{k})"]
        except KeyError as e:
            raise CharError(f"{raw_path}: waveform {e} of instance {k} ({x.arc.label}) missing") from None
        for tag, in_up, t0 in (("a", True, 0.1 * period), ("b", False, 1.1 * period)):
            ti = crossing(t, vi, mid, in_up, cubic=False)
            # the bounds as the deck's breakpoints (Vtick) were written: on timepoints
            t0_, te, tq = (float(f"{x_:.6g}") for x_ in (t0, t0 + period, t0 + 0.95 * period))
            e = _integ(t, idd, t0_ * us, tq * us)
            ll = _integ(t, idd, tq * us, te * us) / ((te - tq) * us)
            q = _integ(t, iin, t0_ * us, tq * us)
            g = _integ(t, iin, tq * us, te * us) / ((te - tq) * us)
            for a, mk in x.measured():
                vo = R.get(f"v({_inst_net(a.out, k)})")
                if vo is None:
                    raise CharError(f"{raw_path}: output waveform of {a.label} ({k}) missing")
                out_up = (a.sense == "positive_unate") == in_up
                to = crossing(t, vo, mid, out_up)
                if ti is not None and to is not None:
                    out[f"d{tag}_{mk}"] = to - ti
                ta = crossing(t, vo, lo if out_up else hi, out_up)
                tb = crossing(t, vo, hi if out_up else lo, out_up)
                if ta is not None and tb is not None:
                    out[f"t{tag}_{mk}"] = tb - ta
                out[f"e{tag}_{mk}"], out[f"l{tag}_{mk}"] = e, ll
                out[f"q{tag}_{mk}"], out[f"g{tag}_{mk}"] = q, g
                out[f"s{tag}_{mk}"] = float(np.interp(te * us, t, vo))
            if dense is not None:
                outs = [(a.out, R[f"v({_inst_net(a.out, k)})"]) for a, _ in x.measured()]
                check_dense(f"{raw_path}: {x.arc.label} ({x.key}) input {'rise' if in_up else 'fall'}",
                            t, t0_, te, dense, step, outs, idd, ll, v, stats)
    return out


def _covers(raw_path, t, tend_us):
    """A raw file must hold the whole transient: one that stopped early (ngspice aborts a
    transient inside a .control block with exit code 0) is an error, never a short record."""
    if len(t) == 0 or t[-1] < tend_us * 1e-6 * (1 - 1e-6):
        raise CharError(f"{raw_path}: the transient stops at {t[-1] * 1e6 if len(t) else 0:.6g} us "
                        f"of {tend_us:.6g} us (see the log beside it)")


STEP_DIV = 1
FAST_MULT = 2             # see max_step
REF_STEP_DIV = 20


def step_text():
    """The maximum time step of the timing decks, in words (the Liberty header states it)."""
    f = f" / {STEP_DIV:g}" if STEP_DIV != 1 else ""
    return (f"{FAST_MULT:g} x min(input transition, FO1 output transition){f} for input transitions "
            f"up to the FO8 output transition, the FO1 output transition{f} beyond, inside a dense "
            f"region after each input edge (its ramp plus {DENSE_K:g} FO8 output transitions of the "
            f"library inverter, the slower of rise and fall; a breakpoint every {DENSE_SPACING:g} "
            f"maximum steps; every output crossing and the supply current above "
            f"{DENSE_CURRENT * 100:g} % of its peak checked to fall inside it), the window / "
            f"{TAIL_DIV:g} outside it (combinational decks, where that saves timepoints; "
            f"flip-flop clock-to-Q decks: the first bound throughout)")


def stack_depth(cell) -> int:
    """Most transistors in series between a rail and a cell pin (through internal nodes)."""
    rails = {"VDD", "VSS"}
    pins = set(cell.pins)
    best = 1
    for p_type in (True, False):
        devs = [m for m in cell.mos if m.is_p == p_type]

        def walk(node, seen):
            d = 0
            for m in devs:
                for a, b in ((m.s, m.d), (m.d, m.s)):
                    if a == node and b not in seen and b not in rails:
                        d = max(d, 1 + (0 if b in pins else walk(b, seen | {b})))
            return d
        for r in rails:
            best = max(best, walk(r, {r}))
    return best


def window_factor(cells) -> float:
    """Cells with stacks of three or more settle slower than the inverter-based window allows
    (measured: dulow_nand3_1 at ss, slowest slew, largest load, 3.8 % of VDD off the rail after
    8 FO8 transitions): their decks get a longer window. The settle check still proves it."""
    if cells is None:
        return 1.0
    cells = cells if isinstance(cells, (list, tuple)) else [cells]
    # deeper stacks settle slower in proportion (the sized gates stack 3 devices per logical
    # transistor: dulow_nand3_1 has 9 in series and at ss, slowest slew, largest load was 9 % of
    # VDD off the rail at the end of a twice-as-long window): 2 x depth / 3 from depth 3 on
    depth = max((stack_depth(c) for c in cells), default=1)
    return 2.0 * depth / 3 if depth >= 3 else 1.0


def deck_timing(slews, i, pr, cell=None):
    """(window, maximum step) in us of a deck whose input transition is slews[i].
    Window: the full input ramp plus 8 FO8 output transitions, twice that for cells with
    3-stacks (window_factor); the settle check at the end of every window proves it for every
    point. Step: the faster of the input transition and the FO1 output transition, divided by
    STEP_DIV; an upper bound only, the error control (tran_lines) takes the steps."""
    wf = window_factor(cell)
    w = sig2((slews[i] / (VTH_HI - VTH_LO) + 8 * pr["tr8"]) * wf)
    return w, max_step(slews[i], pr)


def max_step(slew, pr):
    """The maximum time step (us) of a timing deck whose input transition is `slew`: twice the
    faster of the input transition and the FO1 output transition for input transitions up to
    the FO8 output transition; the FO1 output transition for slower ones (their output edges
    are slow and smooth, the error control takes long steps through them, and the crossings
    read between the samples: measured at ss, the slowest slew, dulow_inv_1's fall transition
    1.03 % off the fine-step reference at twice that step, 0.7 % at it). Divided by STEP_DIV.
    The fine-step reference (dulow/reference.py) takes min(slew, FO1) / REF_STEP_DIV."""
    fast = slew <= pr["tr8"]
    return (FAST_MULT * min(slew, pr["tr1"]) if fast else pr["tr1"]) / STEP_DIV


SHARE = True


def instances(arcs, i, j) -> list:
    """The instances of these arcs at table point (i, j): arcs of different outputs driven by
    the same input in the same state of the other inputs (dulow_fa_1: A->S and A->CO when
    B != CI) share one instance, every output loaded."""
    out, by = [], {}
    for a in arcs:
        key = f"a{a.key}_{i}_{j}"
        stim = (a.cell, a.inp, tuple(sorted(a.state.items())))
        if SHARE and stim in by:
            by[stim].also.append((a, key))
            continue
        x = Inst(key, a, i, j)
        by[stim] = x
        out.append(x)
    return out


def plan_decks(names, cells, arcs, leaks) -> list:
    """[(timing instances per input transition, leakage instances)] per ngspice deck: one deck
    per instance group (an input in one state of the others, all its outputs) with its four
    loads, one transient per input transition (build_deck's `more`: the circuit is expanded
    once); the leakage states of each cell in one more deck. Groups of the cells with the most
    devices first (the longest decks start first when the cores are shared). A deck is stepped through the edges
    of all its instances: small decks whose instances switch together cost the least (measured
    on dulow_fa_1, tt, fastest slew: 12 such decks 18.4 s CPU, one deck with the 48 instances
    30.2 s, 48 one-instance decks 22.6 s).
    Leakage is one operating point per cell, not one for the library: ngspice's Newton
    convergence is global, so in a deck of every cell's states the hardest cells (dulow_fa_1,
    dulow_nand3_1: gmin then source stepping) decide where the iteration stops, and the tie
    cell's ~4 fA (its NMOS gate held by a diode-connected PMOS 0.2 mV below VDD) moved by up to
    1.4e-3 of itself with the instances' order or abstol/reltol/vntol (measured at tt; a fresh
    clone printed another 4th digit). Alone, dulow_tielo converges without stepping to the same
    current in either order and at abstol 1e-16 or reltol 1e-5 (within 1e-4 at vntol 1e-9);
    the other cells move by at most 1.1e-5 of their current either way."""
    decks = []
    for n in sorted(names, key=lambda n: -len(cells[n].mos)):
        by = {}
        for i in range(NSLEW):
            for j in range(NLOAD):
                for x in instances([a for a in arcs if a.cell == n], i, j):
                    by.setdefault(x.arc.key, [[] for _ in range(NSLEW)])[i].append(x)
        decks += [(v, []) for v in by.values()]
    for n in names:
        lk = [x for x in leaks if x[0] == n]
        if lk:
            decks.append(([], lk))
    return decks


def leak_key(cell, st):
    return f"lk_{cell.name}_{''.join(str(st[p]) for p in cell.inputs)}".lower()


# ---------------------------------------------------------------- flip-flops (kind "seq")
#
# Pins from recipe.toml: clock (rising edge), next_state (the data pin), clear ("!PIN": active
# low). Event times are in units of the window P (the combinational `period`); every edge is a
# linear ramp whose 50 % point sits at the event time.
#   clock-to-Q instance (CLK slew i, load j on Q and on Q_N): reset released at 1P with D=1;
#     CLK rises at 2P (Q rises: edge a), D falls at 3.5P, CLK rises at 4P (Q falls: edge b),
#     D rises at 5.5P, CLK rises at 6P (Q rises), RESET falls at 8P with slew i (clear: edge c);
#     CLK falls at 3P, 5P, 7P. End 9P.
#   constraint instances (all edges at the middle slew, Q loaded with the middle load): one
#     instance per offset of a sweep; pass = Q reaches the expected value and, where Q moves,
#     CLK->Q grows by at most 10 % over the unconstrained value (the sweep's last point).
#     A coarse sweep of NSWEEP points brackets the threshold, bisection narrows the bracket to
#     P / FF_RES; every point is a deck of its own (see characterise_ff).
#   leakage: one instance per state (D, CLK, RESET_B, stored Q), reached by FF_LEAK_SEQUENCE
#     (shared with the transient bench of tests/test_lib.py), then the DC operating point at the
#     state's inputs, seeded (.nodeset) with every node's voltage at the end of the sequence
#     (see characterise_ff).

FF_TEND = 9.0
FF_TEND_LEAK = 5.0          # leakage sequence: last event at 4P, one P of hold
FF_CONS_DIV = 10            # leakage and constraint decks: maximum step P / 10 (clock-to-Q
                            # decks: that of the combinational deck of their CLK slew)
FF_TEND_CONS = 6.0          # constraint instances: the last event is at 4P + P/2
FF_P_DIV = 3                # the flip-flop window P is the combinational window / 3
NSWEEP = 5                  # points of the coarse constraint sweep (ends included)
FF_RES = 256                # constraints: bisection down to P / FF_RES
PUSHOUT = 1.10


def ff_pins(cell):
    r = cell.recipe
    clear = r.get("clear", "")
    rb = clear.lstrip("!").strip()
    if not clear.startswith("!") or rb not in cell.inputs:
        raise CharError(f"{cell.cdl.parent / 'recipe.toml'}: clear must be '!<input pin>' "
                        f"(active-low asynchronous clear), got {clear!r}")
    ck, d = r.get("clock"), r.get("next_state")
    if ck not in cell.inputs or d not in cell.inputs:
        raise CharError(f"{cell.cdl.parent / 'recipe.toml'}: clock {ck!r} and next_state {d!r} "
                        f"must be input pins of {cell.name} ({cell.inputs})")
    q = next(o for o in cell.outputs if cell.function[o].strip() == "IQ")
    qn = next((o for o in cell.outputs if cell.function[o].replace(" ", "") == "!IQ"), None)
    return ck, d, rb, q, qn


# How each flip-flop leakage state (D, CLK, RESET_B, stored Q) is reached, in time units u
# (the characteriser's window P; the bench in tests/test_lib.py uses a unit of its own):
#   0: RESET_B low (clear), D at the Q to store, CLK low
#   1u: RESET_B rises; 2u: CLK rises (stores D = Q); 3u: CLK falls (CLK=0 states only);
#   3.5u: D moves to the state's D (if it differs from Q); 4u: RESET_B falls (RESET_B=0 states,
#   which store Q=0); then every input is held.
# The level after it is unique per state: from the end of this sequence, .op runs seeded with
# each internal node of dulow_dfrbp_1 set to 0 or VDD instead (tt and ff, every state) either
# return the same leakage (within 0.1 %) or land in the other stored value (Q flipped: the
# latch's two stable points, the other state's leakage) or on the latch's unstable middle
# point; no node held only by leakage (e.g. the stack nodes NF, NH) has a second level. Only the
# settling takes time: after RESET_B falls the clear path's stack nodes settle over hundreds of
# us (ff: 37.0 pW 1P after the edge, 32.1 pW settled), hence the operating point.
def ff_leak_sequence(cell, st) -> dict:
    """{pin: (initial level, [(time in units u, new level)])} of FF_LEAK_SEQUENCE (above)."""
    ck, d, rb, q, qn = ff_pins(cell)
    if not st[rb] and st["Q"]:
        raise CharError(f"{cell.name}: leakage state {st} stores Q=1 under an active clear")
    return {rb: (0, [(1, 1)] + ([] if st[rb] else [(4, 0)])),
            ck: (0, [(2, 1)] + ([] if st[ck] else [(3, 0)])),
            d: (st["Q"], [(3.5, st[d])] if st[d] != st["Q"] else [])}


def _pwl(init, events, P, v):
    """events: [(t in units of P, new level 0/1, slew us)] -> PWL text."""
    pts = [f"0 {init * v}"]
    lvl = init
    for t, new, s in sorted(events):
        full = s / (VTH_HI - VTH_LO)
        t50 = t * P
        pts.append(f"{t50 - full / 2:.6g}u {lvl * v}")
        pts.append(f"{t50 + full / 2:.6g}u {new * v}")
        lvl = new
    return "PWL(" + " ".join(pts) + ")"


@dataclass
class FFInst:
    key: str
    cell: str
    kind: str              # clkq | setup_r | setup_f | hold_r | hold_f | recovery | removal |
                           # mpwh | mpwl | mpwr | leak
    x: float = 0.0         # offset / width (us)
    i: int = 0
    j: int = 0
    state: dict = None     # leakage: {pin: 0/1, 'Q': 0/1}


def ff_instance(cell, x: FFInst, slews, loads, P, v, tend_p=FF_TEND):
    """Deck lines and measurements of one flip-flop instance."""
    ck, d, rb, q, qn = ff_pins(cell)
    k = x.key
    net = lambda p: "0" if p == "VSS" else (f"vdd_{k}" if p == "VDD" else f"{p.lower()}_{k}")
    s0 = slews[0]
    # constraint decks run their clock, data and reset edges at the fastest table slew: with the
    # middle slew (a 50 us clock ramp at ss) the routed dulow_dfrbp_1 does not capture a 0 after
    # a slow falling clock edge (measured at ss: a 10 us falling ramp captures, 50 us does not);
    # the Liberty then limits the clock pin's transition to that slew (max_transition)
    sm = slews[len(slews) // 2] if x.kind in ("clkq", "leak") else s0
    load = loads[len(loads) // 2]
    X = x.x / P                     # offset in units of P
    # default schedule: reset released at 1P, CLK rises at 2P and 4P (falls 3P, 5P)
    clk = [(2, 1, sm), (3, 0, sm), (4, 1, sm), (5, 0, sm)]
    rst = [(1, 1, sm)]
    dat, dinit = [], 1
    meas, m_edge = [], None         # m_edge: (output rising?, clock event time) to time CLK->Q
    expect = None                   # expected final Q
    if x.kind == "clkq":
        s = slews[x.i]
        load = loads[x.j]
        clk = [(2, 1, s), (3, 0, s), (4, 1, s), (5, 0, s), (6, 1, s), (7, 0, s)]
        rst = [(1, 1, s0), (8, 0, s)]
        dat = [(3.5, 0, s0), (5.5, 1, s0)]
    elif x.kind in ("setup_r", "setup_f", "hold_r", "hold_f"):
        new = 1 if x.kind.endswith("_r") else 0
        if x.kind.startswith("setup"):
            # edge 1 captures !new; D moves to new X before edge 2
            dinit = 1 - new
            dat = [(4 - X, new, sm)]
            expect, m_edge = new, (new == 1, 4)
        else:
            # hold, D rising (new=1): edge 1 captures 1, D falls at 3.2P, edge 2 must capture 0;
            # D rises again X after edge 2
            dinit = new
            dat = [(3.2, 1 - new, sm), (4 + X, new, sm)]
            expect, m_edge = 1 - new, (new == 0, 4)
    elif x.kind == "recovery":
        rst = [(4 - X, 1, sm)]
        expect, m_edge = 1, (True, 4)
    elif x.kind == "removal":
        rst = [(4 + X, 1, sm)]
        expect = 0
    elif x.kind == "mpwh":
        # pulses use the fastest slew: the 50 %-to-50 % width must exceed the full ramp
        clk = [(2, 1, sm), (3, 0, sm), (4, 1, s0), (4 + X, 0, s0)]
        dinit = 0
        dat = [(3.2, 1, sm)]
        expect = 1
    elif x.kind == "mpwl":
        clk = [(2, 1, sm), (4 - X, 0, s0), (4, 1, s0), (5, 0, sm)]
        dinit = 0
        dat = [(2.5, 1, sm)]
        expect = 1
    elif x.kind == "mpwr":
        clk = [(2, 1, sm), (3, 0, sm)]
        rst = [(1, 1, sm), (4, 0, s0), (4 + X, 1, s0)]
        expect = 0
    elif x.kind == "leak":
        seq = ff_leak_sequence(cell, x.state)
        clk = [(t, lv, s0) for t, lv in seq[ck][1]]
        dinit, dat = seq[d][0], [(t, lv, s0) for t, lv in seq[d][1]]
        rst = [(t, lv, s0) for t, lv in seq[rb][1]]
    else:
        raise CharError(f"unknown flip-flop instance kind {x.kind}")
    lines = [f"Vdd_{k} {net('VDD')} 0 {v}",
             f"Vck_{k} {net(ck)} 0 {_pwl(0, clk, P, v)}",
             f"Vd_{k} {net(d)} 0 {_pwl(dinit, dat, P, v)}",
             f"Vrb_{k} {net(rb)} 0 {_pwl(0, rst, P, v)}",
             f"X_{k} {_pins_line(cell, k, net)}"]
    for o in (q, qn):
        if o:
            lines.append(f"Cl_{k}_{o.lower()} {net(o)} 0 {load}f")
    mid, lo, hi = VTH_DELAY * v, VTH_LO * v, VTH_HI * v
    tend = tend_p * P
    # measurements as specs (see wave_specs), times in us
    if x.kind == "clkq":
        # edge a: CLK 2P rise -> Q rise; b: 4P -> Q fall; c: RESET 8P fall -> Q fall
        for o, pol in ((q, 1), (qn, 0)):
            if not o:
                continue
            on = f"v({net(o)})"
            tag = o.lower()
            for e, (src, t, srcup, up) in {"a": (ck, 2, True, pol == 1),
                                           "b": (ck, 4, True, pol == 0),
                                           "c": (rb, 8, False, pol == 0)}.items():
                t0, t1 = (t - 0.5) * P, (t + 0.9) * P
                a_, b_ = (lo, hi) if up else (hi, lo)
                meas += [("delay", f"d{e}{tag}_{k}", f"v({net(src)})", mid, srcup, on, mid, up, t0),
                         ("delay", f"t{e}{tag}_{k}", on, a_, up, on, b_, up, t0),
                         ("find", f"s{e}{tag}_{k}", on, t1)]
        # input charge of CLK (rise at 2P), D (fall 3.5P, rise 5.5P), RESET (rise 1P, fall 8P)
        for tag, src, t in (("ckr", "ck", 2), ("ckf", "ck", 3), ("df", "d", 3.5), ("dr", "d", 5.5),
                            ("rr", "rb", 1), ("rf", "rb", 8)):
            a_, b_ = (t - 0.2) * P, (t + 0.3) * P
            meas += [("integ", f"q{tag}_{k}", f"i(v{src}_{k})", a_, b_),
                     ("avg", f"g{tag}_{k}", f"i(v{src}_{k})", b_, b_ + 0.1 * P)]
    elif x.kind == "leak":
        # every node at the end of the sequence: the .nodeset of the operating point
        for nd in [net(o) for o in (q, qn) if o] + [f"x_{k}.{n_}" for n_ in internal_nodes(cell)]:
            meas.append(("find", f"{nd}", f"v({nd})", tend))
    else:
        meas.append(("find", f"f_{k}", f"v({net(q)})", tend))
        if x.kind == "removal":
            meas.append(("max", f"mx_{k}", f"v({net(q)})", 3 * P, tend))
        if m_edge:
            up, t = m_edge
            meas.append(("delay", f"d_{k}", f"v({net(ck)})", mid, True, f"v({net(q)})", mid, up,
                         (t - 0.5) * P))
    x.expect = expect
    return lines, meas


def ff_leak_states(cell):
    ck, d, rb, q, qn = ff_pins(cell)
    out = []
    for st in states([d, ck, rb]):
        for qv in (0, 1):
            if not st[rb] and qv:
                continue
            out.append({**st, "Q": qv})
    return out


def ff_when(cell, st):
    ck, d, rb, q, qn = ff_pins(cell)
    s = {p: st[p] for p in cell.inputs}
    s[q] = st["Q"]
    return state_expr(s)


def ff_leak_op_deck(corner, cell, insts, finals, title):
    """The DC operating point of the leakage instances at their states' inputs, every node
    seeded (.nodeset) with its voltage at the end of FF_LEAK_SEQUENCE (`finals`, volts by node
    name): the settled level of the state the sequence reached. Prints <key> (supply current)
    and <key>_q (Q voltage) per instance."""
    v = library.VDD
    ck, d, rb, q, qn = ff_pins(cell)
    lines, ns, ctl = [_header(corner, title), spice_subckt(cell)], [], []
    for x in insts:
        k = x.key
        net = functools.partial(_inst_net, k=k)
        lines.append(f"Vdd_{k} {net('VDD')} 0 {v}")
        lines += [f"V{r}_{k} {net(p)} 0 {v if x.state[p] else 0}" for r, p in (("ck", ck), ("d", d), ("rb", rb))]
        lines.append(f"X_{k} {_pins_line(cell, k, net)}")
        nodes = [net(o) for o in (q, qn) if o] + [f"x_{k}.{n_}" for n_ in internal_nodes(cell)]
        ns += [f"v({nd})={finals[nd]:.6g}" for nd in nodes]
        ctl += [f"let {k} = i(vdd_{k})", f"print {k}", f"let {k}_q = v({net(q)})", f"print {k}_q"]
    lines += [".nodeset " + " ".join(ns[i:i + 6]) for i in range(0, len(ns), 6)]
    lines += [".control", "op"] + ctl + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ff_deck(corner, cell, insts, slews, loads, P, title, tend=FF_TEND, step=None, raw="ff.raw",
            more=()):
    """(deck text, measurement specs): the deck writes the waveforms the specs need to `raw`,
    with a breakpoint on every integration bound and sampling time (exact charges).
    more: [(instance, raw)] further transients of the one-instance circuit of `insts` in the
    same ngspice run (one netlist expansion), each another point of the same sweep (same kind,
    another offset or width): its sources altered (`alter @vck_<key>[pwl]`, ...), then `tran`
    and `write`. Their specs (their own names, the circuit's vectors) follow in the third
    element: (text, specs, [specs of each further run])."""
    v = library.VDD
    d = [_header(corner, title), spice_subckt(cell)]
    specs = []
    for x in insts:
        lines, m = ff_instance(cell, x, slews, loads, P, v, tend)
        d += lines
        specs += m
    vecs, ticks = [], set()
    for sp in specs:
        if sp[0] == "delay":
            vecs += [sp[2], sp[5]]
        else:
            vecs.append(sp[2])
            ticks.update(float(f"{x:.6g}") for x in sp[3:])
    d.append("Vtick tick 0 PWL(0 0 " + " ".join(f"{t:.6g}u 0" for t in sorted(ticks) if 0 < t < tend * P)
             + f" {tend * P:.6g}u 0)")
    tran = tran_lines(tend * P, step or P / FF_CONS_DIV)
    d += tran
    again, more_specs = [], []
    if more and (len(insts) != 1 or any(x.kind != insts[0].kind for x, _ in more)):
        raise CharError(f"{title}: further runs need one instance and the same kind")
    for x, raw_k in more:
        x0 = insts[0]
        lines, m = ff_instance(cell, x, slews, loads, P, v, tend)
        for ln in lines:
            src, rest = ln.split(" ", 1)
            if "PWL(" in rest:
                pts = rest[rest.index("PWL(") + 4:rest.rindex(")")].split()
                pts = [t[:-1] + "e-6" if t.endswith("u") else t for t in pts]
                again.append(f"alter @{src.lower().replace(x.key.lower(), x0.key.lower())}[pwl] = "
                             f"[ {' '.join(pts)} ]")
        ren = lambda vec: vec.replace(f"_{x.key})", f"_{x0.key})").replace(f"x_{x.key}.", f"x_{x0.key}.")
        more_specs.append([(sp[0], sp[1], ren(sp[2]), *sp[3:5], ren(sp[5]), *sp[6:])
                           if sp[0] == "delay" else (sp[0], sp[1], ren(sp[2]), *sp[3:]) for sp in m])
        again += [tran[1].replace(".tran", "tran", 1), f"write {raw_k}"]
    d += save_lines(list(dict.fromkeys(vecs)), raw, again)
    d.append(".end")
    if more:
        return "\n".join(d) + "\n", specs, more_specs
    return "\n".join(d) + "\n", specs


def wave_specs(raw_path, specs) -> dict:
    """Measurements from a raw file, in seconds/volts/coulombs/amperes like .meas. Specs
    (times in us): ("delay", name, trig vector, value, rising, targ vector, value, rising, td):
    first crossings after td (trigger on a source: linear, target: cubic unless it is the same
    vector); ("find", name, vector, t); ("integ" | "avg" | "max", name, vector, from, to)."""
    R = spice.read_raw(raw_path)
    t = R["time"]
    ends = [sp[3] for sp in specs if sp[0] == "find"] + [sp[4] for sp in specs if sp[0] in ("integ", "avg", "max")]
    if ends:
        _covers(raw_path, t, max(ends))
    us = 1e-6
    out = {}
    for sp in specs:
        kind, name = sp[0], sp[1]
        try:
            if kind == "delay":
                v1, val1, up1, v2, val2, up2, td = sp[2:]
                same = v1 == v2
                a = crossing(t, R[v1], val1, up1, cubic=same, after=td * us)
                b = crossing(t, R[v2], val2, up2, after=td * us)
                if a is not None and b is not None:
                    out[name] = b - a
            elif kind == "find":
                out[name] = float(np.interp(float(f"{sp[3]:.6g}") * us, t, R[sp[2]]))
            else:
                a, b = (float(f"{x:.6g}") * us for x in sp[3:5])
                y = R[sp[2]]
                if kind == "integ":
                    out[name] = _integ(t, y, a, b)
                elif kind == "avg":
                    out[name] = _integ(t, y, a, b) / (b - a)
                else:
                    inside = y[(t > a) & (t < b)]
                    out[name] = float(max(np.interp(a, t, y), np.interp(b, t, y),
                                          inside.max() if len(inside) else -np.inf))
        except KeyError as e:
            raise CharError(f"{raw_path}: waveform {e} for {name} missing") from None
    return out


FF_CONSTRAINTS = ("setup_r", "setup_f", "hold_r", "hold_f", "recovery", "removal",
                  "mpwh", "mpwl", "mpwr")


def _passes(x, m, v, nominal):
    f = m.get(f"f_{x.key}")
    if f is None or abs(f - x.expect * v) > 0.1 * v:
        return False
    if x.kind == "removal":
        return m.get(f"mx_{x.key}", v) < 0.5 * v
    if x.kind in ("setup_r", "setup_f", "hold_r", "hold_f", "recovery"):
        dl = m.get(f"d_{x.key}")
        return dl is not None and nominal is not None and dl <= PUSHOUT * nominal
    return True


FF_KIND = {"clkq": "flip-flop clock-to-Q", "leak": "flip-flop leakage"}


def characterise_ff(corner, cell, slews, loads, P, tmp, run, timing, book=None):
    """Clock-to-Q and clear tables, constraints (setup, hold, recovery, removal, minimum pulse
    widths), pin capacitances and leakage per state of one flip-flop. `run(deck, name, kind,
    sims)` runs a deck and returns its measurements; `book` (a CostBook) counts the
    timepoints."""
    book = book or CostBook()
    v = library.VDD
    ck, d, rb, q, qn = ff_pins(cell)
    n = cell.name
    nsim = 0
    # timing tables + leakage: one deck per CLK-slew index pair (small matrices)
    lk = [FFInst(f"lk{s}", n, "leak", state=st) for s, st in enumerate(ff_leak_states(cell))]
    # clock-to-Q decks: the window and step of the combinational deck of the same CLK slew
    # (timing(i) -> (P_i, step_i)); leakage and constraints: window P, step P/50
    tdecks = []
    for i in range(NSLEW):
        tdecks.append([FFInst(f"c{i}_{j}", n, "clkq", i=i, j=j) for j in range(NLOAD)])
    # constraints: a coarse sweep of NSWEEP points (offsets over [-P/2, P/2], widths over
    # [P/8, P]) brackets each, then bisection down to P / FF_RES. Every point is a deck of its
    # own: its events happen at times of its own, and in a shared deck every instance would be
    # stepped through the events of all the others
    coarse = {}
    for kind in FF_CONSTRAINTS:
        a, b = (P / 8, P) if kind.startswith("mpw") else (-P / 2, P / 2)
        coarse[kind] = [FFInst(f"{kind}_a{s}", n, kind, x=a + (b - a) * s / (NSWEEP - 1))
                        for s in range(NSWEEP)]
    decks = [(f"ff_{corner}_{n}_t{i}", insts) for i, insts in enumerate(tdecks)]
    decks = [(nm, x, FF_TEND, *timing(i)) for i, (nm, x) in enumerate(decks)]
    # leakage: FF_LEAK_SEQUENCE in a transient (every node's voltage at its end), then the
    # operating point from there (see go). Not a long hold: after RESET_B falls the clear
    # path's stack nodes settle over hundreds of us (ff: 37.0 pW 1P after the edge, 32.1 pW
    # settled; the 2 ms hold this replaces read the same 32.1 pW)
    decks.append((f"ff_{corner}_{n}_lk", lk, FF_TEND_LEAK, P, None))
    # each constraint's coarse sweep: one ngspice run, one transient per point (ff_deck's `more`)
    decks += [(f"ff_{corner}_{n}_{kind}_a", coarse[kind], FF_TEND_CONS, P, None)
              for kind in FF_CONSTRAINTS]

    def go(name, insts, tend, P_, step):
        kind = FF_KIND.get(insts[0].kind, "flip-flop constraints")
        if kind == "flip-flop constraints" and len(insts) > 1:       # a sweep: one run
            raws = [f"{name}_{k}.raw" for k in range(len(insts))]
            text, specs, more = ff_deck(corner, cell, insts[:1], slews, loads, P_, name, tend, step,
                                        raws[0], more=list(zip(insts[1:], raws[1:])))
            runs = list(zip(raws, [specs] + more))
        else:
            text, specs = ff_deck(corner, cell, insts, slews, loads, P_, name, tend, step, f"{name}.raw")
            runs = [(f"{name}.raw", specs)]
        m_ = run(text, name, kind, len(insts))
        for raw_k, sp in runs:
            raw = Path(tmp) / name / raw_k
            m_.update(wave_specs(raw, sp))
            book.add(kind, points=spice.raw_points(raw))
            raw.unlink()
        if insts[0].kind == "leak":
            m_.update(run(ff_leak_op_deck(corner, cell, insts, m_, f"{name}_op"), f"{name}_op",
                          kind, len(insts)))
        return m_

    with _Pool(max_workers=len(decks)) as ex:
        res = list(ex.map(lambda dk: go(*dk), decks))
    m = {}
    for r in res:
        m.update(r)
    nsim += sum(len(dk[1]) for dk in decks)

    def get(name, what):
        if name not in m:
            raise CharError(f"{corner}: {n}: measurement {name} ({what}) failed; logs in {tmp}")
        return m[name]

    # tables: rising_edge (CLK->Q, CLK->Q_N) and clear (RESET->Q fall, RESET->Q_N rise)
    tabs = {}
    for o, pol in ((q, 1), (qn, 0)):
        if not o:
            continue
        tag = o.lower()
        t = {kk: [[None] * NLOAD for _ in range(NSLEW)] for kk in
             ("ck_rise", "ck_rise_tr", "ck_fall", "ck_fall_tr", "clr", "clr_tr")}
        for i in range(NSLEW):
            for j in range(NLOAD):
                k = f"c{i}_{j}"
                # settle: within 2 % of the rail. A static 0 of a restoring output in
                # subthreshold sits at about Vt*Ioff/Ion above VSS; measured on dulow_dfrbp_tg
                # (tt, 0.28 V, Q after its falling clock edge, every load and slew): 0.07 mV,
                # 0.025 % of VDD, so the 7.35 mV seen with the old 16 us window and 0.32 us step
                # was an unsettled edge, not a static level; the rail criterion stays
                for e, final in (("a", pol), ("b", 1 - pol), ("c", 1 - pol)):
                    s = get(f"s{e}{tag}_{k}", f"{o} settle")
                    if abs(s - final * v) > 0.02 * v:
                        raise CharError(f"{corner}: {n} {o} event {e} slew {slews[i]} load {loads[j]}: "
                                        f"output did not settle ({s:.4g} V) within {timing(i)[0]} us")
                up_e, dn_e = ("a", "b") if pol == 1 else ("b", "a")
                t["ck_rise"][i][j] = get(f"d{up_e}{tag}_{k}", f"{n} CLK->{o}") * 1e6
                t["ck_rise_tr"][i][j] = get(f"t{up_e}{tag}_{k}", f"{n} CLK->{o}") * 1e6
                t["ck_fall"][i][j] = get(f"d{dn_e}{tag}_{k}", f"{n} CLK->{o}") * 1e6
                t["ck_fall_tr"][i][j] = get(f"t{dn_e}{tag}_{k}", f"{n} CLK->{o}") * 1e6
                t["clr"][i][j] = get(f"dc{tag}_{k}", f"{n} {rb}->{o}") * 1e6
                t["clr_tr"][i][j] = get(f"tc{tag}_{k}", f"{n} {rb}->{o}") * 1e6
        tabs[o] = (pol, t)
    # pin capacitances from the smallest-slew, smallest-load instance
    w = 0.5 * timing(0)[0] * 1e-6
    cap = lambda tag: abs(get(f"q{tag}_c0_0", "input charge") - get(f"g{tag}_c0_0", "input charge") * w) / v * 1e15
    caps = {ck: (cap("ckr"), cap("ckf")), d: (cap("dr"), cap("df")), rb: (cap("rr"), cap("rf"))}
    for x in lk:
        vq = get(f"{x.key}_q", f"{n} leakage state Q")
        if abs(vq - x.state["Q"] * v) > 0.1 * v:
            raise CharError(f"{corner}: {n}: the leakage sequence did not reach "
                            f"{ff_when(cell, x.state)}: Q at {vq:.4g} V (logs in {tmp})")
    leak = [(ff_when(cell, x.state), -get(x.key, f"{n} leakage") * v * 1e12) for x in lk]

    # constraints: the coarse bracket (a, b]: a fails, b passes; then bisection
    def bracket(kind):
        insts = coarse[kind]
        nom = m.get(f"d_{insts[-1].key}")      # CLK->Q at the largest offset: unconstrained
        ok = [_passes(x, m, v, nom) for x in insts]
        if not ok[-1]:
            raise CharError(f"{corner}: {n} {kind}: fails even at {insts[-1].x:.4g} us "
                            f"(logs in {tmp})")
        k = len(ok) - 1
        while k > 0 and ok[k - 1]:
            k -= 1
        if k > 0:
            a, b = insts[k - 1].x, insts[k].x
        elif kind.startswith("mpw"):
            # narrower pulses than one full ramp of the fastest slew cannot be described
            a, b = slews[0] / (VTH_HI - VTH_LO), insts[0].x
        else:
            raise CharError(f"{corner}: {n} {kind}: passes at the whole sweep down to "
                            f"{insts[0].x:.4g} us; widen the sweep")
        sims = 0
        while b - a > P / FF_RES:
            x = FFInst(f"{kind}_b{sims}", n, kind, x=0.5 * (a + b))
            r = go(f"ff_{corner}_{n}_{x.key}", [x], FF_TEND_CONS, P, None)
            sims += 1
            if _passes(x, r, v, nom):
                b = x.x
            else:
                a = x.x
        return b, sims

    with _Pool(max_workers=len(FF_CONSTRAINTS)) as ex:
        found = dict(zip(FF_CONSTRAINTS, ex.map(bracket, FF_CONSTRAINTS)))
    ndecks = len(decks) + 1 + sum(k for _, k in found.values())      # + 1: the leakage .op
    nsim += sum(k for _, k in found.values())
    cons = {kind: b for kind, (b, _) in found.items()}     # the smallest passing value found
    return {"tables": tabs, "caps": caps, "leakage": leak, "constraints": cons, "nsim": nsim,
            "ndecks": ndecks, "pins": (ck, d, rb, q, qn), "cons_slew": slews[0]}


# ---------------------------------------------------------------- a corner

_SLOTS = threading.BoundedSemaphore(2)


def set_jobs(n: int):
    """At most n ngspice processes at a time, over all corners."""
    global _SLOTS
    _SLOTS = threading.BoundedSemaphore(max(1, n))


# ngspice now and then stops with "Timestep too small" on an extracted flip-flop (pA currents,
# aF nodes, measured on dulow_dfrbp_1's setup decks at tt); such a deck is rerun with Gear, then
# backward Euler (solver settings only: the circuit, step bound and tolerances stay), in the same folder (the
# waveforms are read from it). The decks
# that needed it are listed in the report (RETRIED).
RETRY_METHODS = ("method=gear", "method=gear maxord=1")
RETRIED = []
# An operating-point deck (`op` in its .control block: leakage) whose Newton iteration, gmin
# stepping and source stepping all fail ends in ngspice's "Transient op" fallback, whose values
# are a short transient's, not a DC solution (its log still says "finished successfully"):
# run_deck raises OpFallback for it. Seen on dulow_fa_1's eight leakage states in one deck at
# ss, -40 C (4.4 pW read for A&!B&!CI against 0.0090 pW at the DC solution, found by gmin
# stepping when the state has a deck of its own): the leakage deck of such a cell is rerun one
# state a deck (LEAK_SPLIT lists them in the report); a state that still has no DC solution
# stops the build.
LEAK_SPLIT = []


class OpFallback(CharError):
    pass


class CostBook:
    """ngspice cost per entry type of one corner: CPU seconds of the ngspice processes (their
    own, from wait4), decks (ngspice runs), simulations (instances x transients or operating
    points) and timepoints (accepted, as written to the raw files)."""
    FIELDS = ("ngspice CPU s", "decks", "simulations", "timepoints")

    def __init__(self):
        self.lock = threading.Lock()
        self.rows = {}
        self.cells = {}         # {cell: the same fields}: where the CPU goes

    def add(self, kind, cpu=0.0, decks=0, sims=0, points=0, cell=None):
        with self.lock:
            for book, key in ((self.rows, kind), (self.cells, cell)):
                if key is None:
                    continue
                r = book.setdefault(key, dict.fromkeys(self.FIELDS, 0))
                for f_, x in zip(self.FIELDS, (cpu, decks, sims, points)):
                    r[f_] += x

    def adder(self, kind, sims=0, cell=None):
        """cost callable for one run: its CPU seconds, one deck, `sims` simulations."""
        return lambda cpu: self.add(kind, cpu=cpu, decks=1, sims=sims, cell=cell)

    @classmethod
    def total(cls, rows: dict) -> dict:
        """The fields summed over the entry types of `rows` (a CostBook's rows)."""
        return {f_: sum(r[f_] for r in rows.values()) for f_ in cls.FIELDS}


def _dc(log: str, deck: str, where) -> str:
    """The log of an operating-point deck that found a DC solution; OpFallback otherwise."""
    if re.search(r"^op$", deck, re.M) and "Transient op" in log:
        raise OpFallback(f"{where}: ngspice found no DC operating point (gmin and source stepping "
                         "failed; its 'Transient op' fallback is not a DC solution)")
    return log


def run_deck(deck, workdir, name, cost=None):
    with _SLOTS:
        # one folder per deck: spice.run copies .spiceinit into it, parallel runs must not share
        # one thread per ngspice: the parallelism is in the number of decks run at a time
        try:
            return spice.measures(_dc(spice.check_complete(
                spice.run(deck, Path(workdir) / name, name, threads=1, cost=cost), Path(workdir) / name),
                deck, Path(workdir) / name))
        except spice.SpiceError as e:
            err = e
        for k, m in enumerate(RETRY_METHODS):
            if "Timestep too small" not in str(err) or f".option trtol=" not in deck:
                raise err
            try:
                out = spice.measures(_dc(spice.check_complete(spice.run(
                    deck.replace(".option trtol=", f".option {m} trtol=", 1),
                    Path(workdir) / name, name, threads=1, cost=cost), Path(workdir) / name),
                    deck, Path(workdir) / name))
                RETRIED.append((f"{name} at {temp():g} C", m))
                return out
            except spice.SpiceError as e2:
                err = e2
        raise err


def point_values(get, a, k, tag, win, load, rose, where) -> dict:
    """One table point of arc `a` from the measurements of its instance `k` (tag a: input
    rise, b: input fall): delay, 20-80 % transition (us), internal energy (fJ: supply energy
    over the window less its leakage and the load energy CV^2 of each of the instance's `rose`
    outputs that rose) and input capacitance (fF: input charge less the gate leakage). The
    output must have settled (within 2 % of VDD of its rail) at the end of the window `win`
    (us). get(name, what) returns a measurement."""
    v = library.VDD
    out_high = (tag == "a") == (a.sense == "positive_unate")
    s = get(f"s{tag}_{k}", f"{a.label} settle")
    if abs(s - (v if out_high else 0)) > 0.02 * v:
        raise CharError(f"{where}: output did not settle ({s:.4g} V) within {win} us")
    w = win * 0.95
    e = -(get(f"e{tag}_{k}", a.label) - get(f"l{tag}_{k}", a.label) * w * 1e-6) * v
    q = -(get(f"q{tag}_{k}", a.label) - get(f"g{tag}_{k}", a.label) * w * 1e-6)
    return {"delay": get(f"d{tag}_{k}", a.label) * 1e6, "tran": get(f"t{tag}_{k}", a.label) * 1e6,
            "energy": e * 1e15 - load * v * v * rose, "cin": abs(q) / v * 1e15}


def characterise_corner(corner: str, names=None, workdir=None, jobs=8, keep=False, temp_=None) -> dict:
    """Every cell at one (corner, temperature) point: temp_ in deg C (None: temp(), the
    library's unless the caller's context or TEMP says otherwise). Its decks, probe and axes
    are its own: nothing is shared with another point but the ngspice job slots."""
    if temp_ is None:
        return _characterise_corner(corner, names, workdir, jobs, keep)
    tok = _POINT_TEMP.set(temp_)
    try:
        return _characterise_corner(corner, names, workdir, jobs, keep)
    except CharError as e:
        raise CharError(f"{point_label(corner)}: {e}") from None
    finally:
        _POINT_TEMP.reset(tok)


def _characterise_corner(corner, names, workdir, jobs, keep) -> dict:
    t_start = time.time()
    book = CostBook()
    names = names or cellsmod.names()
    cells = {n: cellsmod.load(n) for n in names}
    tmp = Path(workdir or tempfile.mkdtemp(prefix=f"dulow_char_{corner}_{library.ttag(temp())}_"))
    tmp.mkdir(parents=True, exist_ok=True)
    inv = next((c for c in cells.values()
                if c.kind == "logic" and len(c.inputs) == 1 and len(c.outputs) == 1
                and evaluate(parse(c.function[c.outputs[0]]), {c.inputs[0]: 1}) == 0), None)
    if inv is None:
        raise CharError("no inverter among the cells: the table axes are set from the library inverter")
    pr = probe(corner, inv, tmp, book)
    slews, loads = axes(pr)
    # the slowest edge: the largest input transition into the largest load through a 3-stack;
    # the settle check below proves the window long enough for every instance
    period = sig2(10 * max(slews))       # the flip-flop windows are derived from it
    arcs = [a for n in names for a in arcs_of(cells[n])]
    for n, a in enumerate(arcs):
        a.key = n
    leaks = [(n, st) for n in names for st in states(cells[n].inputs)
             if cells[n].kind in ("logic", "tie")]
    decks = plan_decks(names, cells, arcs, leaks)
    nsim = sum(len(x) for g, _ in decks for x in g) + len(leaks)
    # (window, maximum step) per deck and input transition
    timing = [[deck_timing(slews, insts[0].i, pr, [cells[x.arc.cell] for x in insts]) for insts in g]
              for g, _ in decks]
    # the dense region per deck and input transition (None: the maximum step throughout)
    dense = [[deck_dense(slews, insts[0].i, pr, [cells[x.arc.cell] for x in insts]) for insts in g]
             for g, _ in decks]
    dense_stats = {}
    stats_lock = threading.Lock()
    windows = {(a.key, x.i, x.j): timing[k][i][0] for k, (g, _) in enumerate(decks)
               for i, insts in enumerate(g) for x in insts for a, _ in x.measured()}
    # the outputs loaded on the instance that measures each arc (their load energy is taken
    # out of the supply energy of every arc the instance measures)
    shared = {(a.key, x.i, x.j): [b for b, _ in x.measured()] for g, _ in decks
              for insts in g for x in insts for a, _ in x.measured()}

    def run_one(idx):
        g, lk = decks[idx]
        name = f"char_{corner}_{idx}"
        if not g:               # leakage only: DC inputs, the operating point
            deck = build_deck(corner, cells, [], lk, slews, loads, period,
                              f"dulow characterisation {corner} deck {idx}", step="op")
            try:
                return run_deck(deck, tmp, name, cost=book.adder("leakage", sims=len(lk), cell=lk[0][0]))
            except OpFallback:
                pass
            # no DC solution for the states together: one deck a state (see LEAK_SPLIT)
            LEAK_SPLIT.append((f"{name} at {temp():g} C", lk[0][0]))
            m = {}
            for s_, one in enumerate(lk):
                deck = build_deck(corner, cells, [], [one], slews, loads, period,
                                  f"dulow characterisation {corner} deck {idx} state {s_}", step="op")
                m.update(run_deck(deck, tmp, f"{name}_s{s_}",
                                  cost=book.adder("leakage", sims=1, cell=lk[0][0])))
            return m
        raws = [f"{name}_s{i}.raw" for i in range(len(g))]
        more = [(g[i], *timing[idx][i], raws[i], dense[idx][i]) for i in range(1, len(g))]
        deck = build_deck(corner, cells, g[0], [], slews, loads, timing[idx][0][0],
                          f"dulow characterisation {corner} deck {idx}", step=timing[idx][0][1],
                          raw=raws[0], more=more, dense=dense[idx][0])
        cell_ = g[0][0].arc.cell
        m = run_deck(deck, tmp, name, cost=book.adder("combinational timing",
                                                      sims=sum(len(x) for x in g), cell=cell_))
        for i, insts in enumerate(g):
            # every timing measurement from the waveforms (cubic edge interpolation)
            raw = Path(tmp) / name / raws[i]
            keys = {x.key: x0.key for x, x0 in zip(insts, g[0])}
            w, step = timing[idx][i]
            st = {}
            m.update(wave_measures(raw, insts, library.VDD, w, keys=keys, dense=dense[idx][i],
                                   step=step, stats=st))
            with stats_lock:
                for key_, x_ in st.items():
                    dense_stats[key_] = max(dense_stats.get(key_, 0.0), x_)
            book.add("combinational timing", points=spice.raw_points(raw), cell=cell_)
            if not keep:
                raw.unlink()
        return m

    seqs = [n for n in names if cells[n].kind == "seq"]

    def run_ff(n):
        # the flip-flop's own window: clock-to-Q is ~1/10 of the combinational window (tt,
        # slowest slew and load); the settle check on every clock-to-Q point proves it long enough
        return characterise_ff(corner, cells[n], slews, loads, sig2(period / FF_P_DIV), tmp,
                               lambda deck, name, kind, sims: run_deck(
                                   deck, tmp, name, cost=book.adder(kind, sims=sims, cell=n)),
                               lambda i: deck_timing(slews, i, pr), book)

    with _Pool(max_workers=max(1, jobs) + len(seqs)) as ex:
        ffs = {n: ex.submit(run_ff, n) for n in seqs}
        results = list(ex.map(run_one, range(len(decks))))
        ffs = {n: f.result() for n, f in ffs.items()}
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
                    rose = sum(1 for b in shared[(a.key, i, j)]
                               if (tag == "a") == (b.sense == "positive_unate"))
                    pv = point_values(get, a, k, tag, windows[(a.key, i, j)], loads[j], rose,
                                      f"{corner}: {a.label} slew {slews[i]} load {loads[j]}")
                    for q_, x_ in pv.items():
                        a.tables[f"{q_}_{tag}"][i][j] = x_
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
        ff = ffs.get(n)
        if ff:
            caps, lk = ff["caps"], ff["leakage"]
        out_cells[n] = {"cell": c, "arcs": ca, "caps": caps, "leakage": lk, "ff": ff,
                        "netlist": netlist_source(n)[0]}
    if not keep and workdir is None:
        shutil.rmtree(tmp, ignore_errors=True)
    nsim += sum(f["nsim"] for f in ffs.values())
    return {"corner": corner, "vdd": v, "temp": temp(), "slews": slews, "loads": loads,
            "period": period, "windows": [deck_timing(slews, i, pr) for i in range(NSLEW)],
            "ff_period": sig2(period / FF_P_DIV), "probe": pr, "cells": out_cells, "nsim": nsim,
            "dense": [deck_dense(slews, i, pr) for i in range(NSLEW)], "dense_stats": dense_stats,
            "ndecks": len(decks) + 1 + sum(f["ndecks"] for f in ffs.values()), "seconds": time.time() - t_start,
            "cost": book.rows, "cost_cells": book.cells}


def build_points(temps=None) -> list:
    """The (corner, temperature) points of the build: every library corner at every
    temperature of `temps` (default library.TEMPS: the 25 C set and the always-on set of
    brief M6), temperatures in the given order."""
    temps = list(library.TEMPS if temps is None else temps)
    if not temps or any(t not in library.TEMPS for t in temps):
        raise CharError(f"the build's temperatures {temps}: each one of the library's {list(library.TEMPS)}")
    if len(set(temps)) != len(temps):
        raise CharError(f"the build's temperatures {temps} repeat one")
    return [(c, t) for t in temps for c in library.CORNERS]


def build(outdir: Path, jobs: int = 2, names=None, report: Path = None, temps=None) -> dict:
    """`make lib` (and `make aon`): every (corner, temperature) point of build_points(temps)
    in one pass, each point in a thread of its own, at most `jobs` ngspice processes over all
    of them; then one Liberty per point and the CDL, Verilog, LEF and datasheet views (from tt
    at the library's temperature) under outdir. Results keyed by (corner, temperature)."""
    from .views import cdl, liberty, verilog
    os.environ["OMP_NUM_THREADS"] = "1"      # deterministic and fair on shared cores
    set_jobs(jobs)
    outdir = Path(outdir)
    points = build_points(temps)
    t0, c0 = time.time(), _cpu()
    with _Pool(max_workers=len(points)) as ex:
        futs = {(c, t): ex.submit(characterise_corner, c, names, temp_=t) for c, t in points}
        results = {k: f.result() for k, f in futs.items()}
    wall, cpu = time.time() - t0, _cpu() - c0
    for (c, t), r in results.items():
        liberty.write(r, outdir / "lib" / library.liberty_name(c, t))
        # the numbers behind the Liberty, for tests that check them (tests/test_lib.py)
        kit.save_build_result(r, outdir / result_name(c, t))
    if library.TEMP not in {t for _, t in points}:
        # the always-on set alone (make aon): the Liberty files; the other views come from tt
        # at the library's temperature (make lib)
        write_cost(outdir / "cost.json", results)
        kit.write_times(outdir / "times.json", {
            "ngspice processes at a time": jobs, "wall s (all points)": round(wall, 1),
            "ngspice CPU s": round(cpu, 1)})
        if report:
            write_report(report, results)
        return results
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
        datasheet.write_all(outdir / "doc", results[("tt", library.TEMP)], tt, jobs=jobs)
    # run times vary with the machine and its load: kept here, not in the report
    write_cost(outdir / "cost.json", results)
    kit.write_times(outdir / "times.json", {
        "ngspice processes at a time": jobs, "wall s (all points)": round(wall, 1),
        "ngspice CPU s": round(cpu, 1),
        "wall s per point (sharing the cores)": {point_label(c, r["temp"]): round(r["seconds"], 1)
                                                  for (c, _), r in results.items()}})
    if report:
        write_report(report, results)
    return results


def write_cost(path: Path, results: dict):
    """build/dulow-lib/cost.json: per (corner, temperature) point ("ss -40 C", point_label) and
    entry type, ngspice CPU seconds, decks, simulations and timepoints (CostBook), with each
    point's total. CPU seconds vary with the machine: kept in build/, quoted by hand in the
    README with the machine named."""
    import json
    def rounded(row):
        return {f: round(x, 1) if isinstance(x, float) else x for f, x in row.items()}
    out = {}
    for r in results.values():
        c = point_label(r["corner"], r["temp"])
        rows = {k: rounded(v) for k, v in sorted(r["cost"].items())}
        rows["total"] = rounded(CostBook.total(r["cost"]))
        rows["by cell"] = {n: rounded(v) for n, v in sorted(r.get("cost_cells", {}).items())}
        out[c] = rows
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(out, indent=1) + "\n")


def write_report(path: Path, results: dict):
    """reports/characterisation.md, compared byte for byte with the committed one
    (tests/test_lib.py): no run times (build/dulow-lib/times.json keeps them) and no core
    count. The accuracy against a fine-step reference is reports/characterisation-reference.md
    (dulow/reference.py, tests/test_reference.py)."""
    order = lambda r: (library.CORNERS.index(r["corner"]) if r["corner"] in library.CORNERS
                       else len(library.CORNERS), r["corner"], r["temp"])
    rs = sorted(results.values(), key=order)
    r0 = rs[0]
    temps = sorted({r["temp"] for r in rs})
    aon = library.TEMP not in temps
    L = ["# Characterisation run" + (": the always-on set" if aon else ""), "",
         ("Written by `make aon` (`python -m dulow.characterise --build ... --temp "
          + " --temp ".join(f"{t:g}" for t in temps) + "`; run times: build/dulow-lib-aon/times.json)"
          if aon else
          "Written by `make lib` (`python -m dulow.characterise --build ... --temp "
          f"{library.TEMP:g}`; run times: build/dulow-lib/times.json)")
         + ", every (corner, temperature) point in one pass, each point's probe, axes and decks its "
         "own, at most `-j` ngspice processes over all of them. Temperatures: "
         + ", ".join(f"{t:g} C" for t in temps)
         + (" (the always-on set of brief M6)" if aon else f" (the {library.TEMP} C set)")
         + "; one Liberty per point, `" + library.liberty_name("ss", temps[0]) + "` and so on.", "",
         "| corner | T (C) | VDD | simulations (instances) | ngspice decks | slews (us) | loads (fF) | "
         "windows / max steps per slew (us) | flip-flop window P (us) |",
         "|---|---:|---:|---:|---:|---|---|---|---:|"]
    for r in rs:
        c = r["corner"]
        ws = ", ".join(f"{w:g}/{st:.3g}" for w, st in r["windows"])
        L.append(f"| {c} | {r['temp']:g} | {r['vdd']:g} | {r['nsim']} | {r['ndecks']} | "
                 f"{', '.join(f'{x:g}' for x in r['slews'])} | "
                 f"{', '.join(f'{x:g}' for x in r['loads'])} | {ws} | {r['ff_period']:g} |")
    L += ["", "Netlist characterised per cell:", ""]
    for n, c in r0["cells"].items():
        L.append(f"- {n}: {c['netlist']}, {len(c['arcs'])} arcs, {len(c['leakage'])} leakage states")
    L += ["", "One simulation = one independent cell instance in a deck (one input edge pair at one "
          "table point, measuring every arc of that input and state: dulow_fa_1's S and CO arcs "
          "of one input share an instance, both outputs loaded; or one leakage state). One deck per "
          "instance group (an input in one state of the others) and input transition, holding "
          "its four loads; the leakage states of each cell share one DC operating-point deck "
          "(one per cell: see `plan_decks`). A timing deck runs the four input transitions of its "
          "group one after the other in one ngspice run (the netlist expanded once, the sources "
          "altered between transients); a flip-flop constraint's coarse sweep is one ngspice run "
          "likewise, its bisection one run a point.", "",
          "Flip-flop leakage: every state (D, CLK, RESET_B, stored Q) is reached by one documented "
          "sequence (`ff_leak_sequence`: clear, release, a CLK edge storing Q, then CLK, D and "
          "RESET_B moved to the state), shared with the transient bench of tests/test_lib.py; "
          "its level is the DC operating point at the state's inputs, seeded (.nodeset) with every "
          "node's voltage at the end of the sequence (a short transient of 5 P, then one .op "
          "deck). A long hold was not enough: a stack node held only by leakage (NJ, between the "
          "slave feedback's two off NMOS in CLK=1, Q=0 states) settles with a time constant of "
          "~1.5 ms at ss (the former 9 P = 3 ms hold read 0.4252 pW for !D&CLK&RESET_B&!Q, the "
          "settled level is 0.4373 pW). The level is unique per state: operating points seeded "
          "with each internal node at 0 or VDD instead (tt, ff, ss) give the same leakage or "
          "flip the stored Q; the characteriser fails if Q at the operating point is not the "
          "state's. The former 16 % disagreement at ff (!D&!CLK&RESET_B&Q: 50.2 pW in the Liberty, "
          "43.1 pW in the bench) was the bench's: with ngspice's default charge tolerance (1e-14 C, "
          "above every node charge of the cell) its 5 us steps lost the stored 1 when D fell, and "
          "it measured the !Q state (43.09 pW in the Liberty).", "",
          f"Time step: ngspice's error control (trtol {TRTOL:g}, chgtol {CHGTOL:g} C: the default "
          f"1e-14 C is above every charge of these cells, so the default control did not act; "
          f"abstol {ABSTOL:g} A, below the capacitor currents at ss), "
          f"bounded by {step_text()} (flip-flop constraint and leakage decks: P / {FF_CONS_DIV}); "
          "breakpoints on every integration bound. Delays and transitions come from the "
          "waveforms: output crossings on the cubic through the four nearest samples (linear "
          "interpolation as in .meas needs about twice the samples for the same error). The "
          "window is the input ramp plus 8 FO8 output transitions (twice that for 3-stacks; "
          "settle check on every point).", ""]
    if LEAK_SPLIT:
        L += ["Leakage decks rerun one input state a deck after ngspice found no DC operating point "
              "for the states together (gmin and source stepping failed; its 'Transient op' fallback "
              "is no DC solution): " + ", ".join(f"{n} ({c})" for n, c in sorted(LEAK_SPLIT)) + ".", ""]
    if RETRIED:
        L += ["Decks rerun with another integration method after ngspice's \"Timestep too small\" "
              "(solver setting only): " + ", ".join(f"{n} ({m})" for n, m in sorted(RETRIED)) + ".", ""]
    L += ["Probe (the library inverter, FO1 and FO8): " + "; ".join(
              f"{point_label(r['corner'], r['temp'])} window {r['probe']['window']:g} us, maximum step "
              f"{r['probe']['step']:g} us ({r['probe']['runs']} runs)"
              for r in rs) + " (`probe`: the window and step scale with the corner and temperature).", "",
          "## Accuracy", "",
          "Against a fine-step reference of the same decks on a stated sample of every cell and "
          f"entry type at every corner at {library.TEMP} C: reports/characterisation-reference.md "
          "(`python -m dulow.reference`, checked by tests/test_reference.py). The always-on set "
          "(tt, ss, ff at the other temperatures) against benches of its own: one delay table "
          "entry and one leakage state of every cell at each of those points, re-simulated "
          "within 10 % (tests/test_aon.py, brief M6).", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L))


def _cpu():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def compare(r, ref) -> dict:
    """Largest deviations of result r from reference ref, per cell: {cell: {quantity: (rel,
    where)}}. Delays, transitions: relative to the reference value; internal energy: relative
    to the largest |value| of the reference table (it crosses zero); input capacitance: the
    entry the pin capacitance is taken from ([0][0])."""
    out = {}
    for n, c in ref["cells"].items():
        worst = {}
        arcs = {(a.inp, a.out, a.when): a for a in r["cells"][n]["arcs"]}
        for a0 in c["arcs"]:
            a = arcs[(a0.inp, a0.out, a0.when)]
            for key, t0 in a0.tables.items():
                q = key.rsplit("_", 1)[0]
                scale = max(abs(x) for row in t0 for x in row) if q == "energy" else None
                pts = [(0, 0)] if q == "cin" else [(i, j) for i in range(NSLEW) for j in range(NLOAD)]
                for i, j in pts:
                    x0, x = t0[i][j], a.tables[key][i][j]
                    e = abs(x - x0) / (scale if scale else abs(x0))
                    if e >= worst.get(q, (-1,))[0]:
                        worst[q] = (e, f"{a0.inp}->{a0.out}{' ' + a0.when if a0.when else ''} "
                                       f"{key}[{i}][{j}]")
        out[n] = worst
    return out


def accuracy(names, corners, jobs, path: Path):
    """Characterise `names` at `corners` as `make lib` does and again with the fine reference
    (fixed maximum step min(slew, FO1 transition) / REF_STEP_DIV, every arc on an instance of
    its own); write the largest deviations to `path` (markdown), the CPU times to
    build/accuracy/<path stem>.times.json."""
    global STEP_DIV, SHARE, FAST_MULT
    set_jobs(jobs)
    rows = []
    for corner in corners:
        c0 = _cpu()
        r = characterise_corner(corner, names, jobs=jobs)
        c1 = _cpu()
        saved = STEP_DIV, SHARE, FAST_MULT
        STEP_DIV, SHARE, FAST_MULT = REF_STEP_DIV, False, 1
        try:
            ref = characterise_corner(corner, names, jobs=jobs)
        finally:
            STEP_DIV, SHARE, FAST_MULT = saved
        c2 = _cpu()
        for n, w in compare(r, ref).items():
            if w:
                rows.append((corner, n, w, c1 - c0, c2 - c1))
    cmd = " ".join([f"python -m dulow.characterise --accuracy {kit.portable(str(path))}"]
                   + [f"--corner {c}" for c in corners] + [f"--cell {n}" for n in names])
    # the CPU times (make lib settings / reference) stay in build/, not in the report
    kit.write_times(kit.BUILD / "accuracy" / f"{Path(path).stem}.times.json",
                    {"command": cmd, "ngspice CPU s (make lib settings / reference, all listed cells)":
                     {corner: [round(ca), round(cb)] for corner, _, _, ca, cb in rows}})
    L = [f"`{cmd}`: the characterisation of `make lib` against a fine reference (fixed maximum step "
         f"min(input transition, FO1 transition) / {REF_STEP_DIV}, error control as in make lib, "
         "each arc on an instance of its own with only its output loaded). Largest deviation per "
         "cell over all arcs and table points; delay and 20-80 % transition relative to the "
         "reference value, internal energy relative to the largest value of its table (it "
         "crosses zero), input capacitance at the entry the pin capacitance comes from.", "",
         "| corner | cell | delay | transition | internal energy | input cap |",
         "|---|---|---|---|---|---|"]
    for corner, n, w, ca, cb in rows:
        f = lambda q: f"{w[q][0] * 100:.2f} % ({w[q][1]})" if q in w else "-"
        L.append(f"| {corner} | {n} | {f('delay')} | {f('tran')} | {f('energy')} | {f('cin')} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", help="default: all library corners")
    ap.add_argument("--cell", action="append")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--workdir")
    ap.add_argument("--build", metavar="DIR", help="characterise every corner at every --temp (default: "
                    "the library's temperatures, library.TEMPS) in one pass, write every view under DIR")
    ap.add_argument("--report", help="with --build: the run-time report to write")
    ap.add_argument("--accuracy", metavar="MD", help="compare with the fine reference, write MD")
    ap.add_argument("--temp", type=float, action="append", help="deg C, repeatable: the points are every "
                    "--corner at every --temp (default: the library's temperature; with --build the "
                    "library's temperatures, which must include the library's own)")
    ap.add_argument("--cost", metavar="JSON", help="without --build: write the cost per corner and entry type")
    args = ap.parse_args(argv)
    temps = [int(t) if float(t).is_integer() else t for t in args.temp] if args.temp else None
    if args.accuracy:
        if temps:
            ap.error("--temp with --accuracy: the fine-step reference is at the library's temperature")
        os.environ["OMP_NUM_THREADS"] = "1"
        accuracy(args.cell or cellsmod.names(), args.corner or list(library.CORNERS), args.jobs,
                 Path(args.accuracy))
        return 0
    if args.build:
        if args.corner:
            ap.error("--corner with --build: the build characterises every library corner")
        try:
            build(Path(args.build), args.jobs, args.cell, Path(args.report) if args.report else None, temps)
        except CharError as e:
            print(f"dulow characterise: error: {e}", file=sys.stderr)
            return 1
        return 0
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    set_jobs(args.jobs)         # at most -j ngspice processes at a time on this path too
    results = {}
    for t, corner in [(t, c) for t in temps or [None] for c in args.corner or library.CORNERS]:
        wd = args.workdir and (Path(args.workdir) / f"{corner}_{library.ttag(t)}" if temps and len(temps) > 1
                               else args.workdir)
        r = characterise_corner(corner, args.cell, wd, args.jobs, temp_=t)
        results[(corner, r["temp"])] = r
        corner = point_label(corner, r["temp"])
        for kind, row in sorted(r["cost"].items()) + [("total", CostBook.total(r["cost"]))] + sorted(
                (f"cell {n}", x) for n, x in r.get("cost_cells", {}).items()):
            print(f"{corner} cost {kind}: " + ", ".join(f"{f} {x:.1f}" if isinstance(x, float) else f"{f} {x}"
                                                       for f, x in row.items()))
        print(f"{corner}: dense regions: largest crossing time / span, current after / peak, "
              f"gap / maximum step: " + ", ".join(f"{k} {x:.3g}" for k, x in sorted(r["dense_stats"].items())))
        print(f"{corner}: {r['nsim']} simulations in {r['ndecks']} decks, {r['seconds']:.1f} s; "
              f"slews {r['slews']} us, loads {r['loads']} fF")
        for n, c in r["cells"].items():
            for a in c["arcs"]:
                print(f"  {a.label} {a.sense}: delay {a.tables['delay_a'][2][2]:.4g}/"
                      f"{a.tables['delay_b'][2][2]:.4g} us")
            print(f"  {n} caps {c['caps']} leakage {c['leakage']}")
    if args.cost:
        write_cost(Path(args.cost), results)
    return 0


if __name__ == "__main__":
    # through the package: the pickled results (build) name dulow.characterise classes
    from dulow import characterise as _m
    sys.exit(_m.main())
