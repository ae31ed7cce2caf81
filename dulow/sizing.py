"""Sizing engine (brief S3) -> dulow/sizing_choice.toml, the logic cells' CDLs, reports/sizing.md.

Design space (as in the first reference, without body bias, which the kit cells cannot use):
forced stack depth per network (each logical transistor -> 1, 2 or 3 series devices), L per
device type, finger width W per type (0.15 um minimum, narrower than a contacted diffusion: the
generator draws dog-bone contacts; or 0.3 um) and the finger count of the weak network.

Per candidate topology the weak network's fingers are chosen to balance NM_L = NM_H (VTC
unity-gain points, worst input, tt); the inverter's VDD is its own supply-rule VDD (lowest VDD
with t_FO4 <= 20 us at ss); energy at 1 kHz = E_dyn (activity 0.2) + E_leak (1 ms), at tt.
The best schematic candidates are laid out, extracted and ranked again (dulow/sizing_post.py);
the choice follows the post-layout ranking, whose first fixes the library VDD (its post-layout
VDD_min(ss) rounded up to 10 mV); gates and the full adder are then sized at that VDD.

  python -m dulow.sizing --search          full search (make sizing, about an hour on 2 cores)
                                           -> dulow/sizing_choice.toml (choice + every candidate's numbers)
  python -m dulow.sizing --search-fa       only the full adder's stack rules (a few minutes)
  python -m dulow.sizing --search-post     only the post-layout ranking of the best inverter
                                           candidates (brief S3, dulow/sizing_post.py; part of --search)
  python -m dulow.sizing --search-gates    the end of --search from the stored inverter rows and
                                           post-layout ranking: choose, size the gates and the adder
  python -m dulow.sizing --cdls            the chosen sizes -> cells/*/ CDLs of the logic cells
  python -m dulow.sizing --report PATH     the build: re-simulate the chosen cells from their CDLs
                                           and the kit's nearest cells -> report (a few CPU-minutes)
"""
import argparse
import itertools
import json
import math
import sys
import tomllib
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from . import kit, library, spice, supply
from .kit import BUILD, REPO

ALPHA = 0.2
FCLK = 1e3
CHOICE = REPO / "dulow" / "sizing_choice.toml"
ENERGY_HALF_T = supply.FINE_HALF_T     # s per edge of the energy decks (40 us would be 2.5x faster but
                                       # misses ~1.5 % of E_dyn: slow settling of the stack nodes)
GATE_DELAY_LIMIT = 2 * supply.TARGET   # s, complex gates at ss at the library VDD (see report)
VREF = 0.25                            # V, first balancing pass of the search

# Pull-down expressions ("S": series, "P": parallel); the pull-up network is the dual.
GATES = {
    "inv": ("A",),
    "nand2": ("S", "A", "B"),
    "nor2": ("P", "A", "B"),
    "nand3": ("S", "A", "B", "C"),
    "aoi21": ("P", ("S", "A1", "A2"), "B1"),
    "oai21": ("S", ("P", "A1", "A2"), "B1"),
}
KIT_REF = {"inv": "sg13g2_inv_1", "nand2": "sg13g2_nand2_1", "nor2": "sg13g2_nor2_1",
           "nand3": "sg13g2_nand3_1", "aoi21": "sg13g2_a21oi_1", "oai21": "sg13g2_o21ai_1"}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Net:
    stack: int     # forced series devices per logical transistor
    w: float       # um per finger
    l: float       # um
    ng: int        # fingers per device

    def tag(self):
        return f"s{self.stack}ng{self.ng}w{self.w:g}l{self.l:g}".replace(".", "p")


@dataclass(frozen=True)
class Gate:
    kind: str
    n: Net
    p: Net

    @property
    def name(self):
        return f"z_{self.kind}_n{self.n.tag()}_p{self.p.tag()}"

    @property
    def expr(self):
        e = GATES[self.kind]
        return e[0] if len(e) == 1 else e

    @property
    def inputs(self):
        out = []

        def walk(e):
            if isinstance(e, str):
                out.append(e)
            else:
                for c in e[1:]:
                    walk(c)
        walk(self.expr)
        return out

    @property
    def pins(self):
        return tuple(self.inputs) + ("Y", "VDD", "VSS")

    def devices(self):
        """[(name, d, g, s, b, model, w_total, l, ng)]"""
        devs, cnt = [], itertools.count()

        def leaf(inp, top, bot, typ, net):
            nodes = [top] + [f"{typ}{next(cnt)}" for _ in range(net.stack - 1)] + [bot]
            for a, b in zip(nodes, nodes[1:]):
                model = f"sg13_lv_{typ}mos"
                body = "VSS" if typ == "n" else "VDD"
                devs.append((f"M{typ.upper()}{len(devs)}", a, inp, b, body, model,
                             round(net.w * net.ng, 4), net.l, net.ng))

        def build(e, top, bot, typ, net, dual):
            if isinstance(e, str):
                return leaf(e, top, bot, typ, net)
            op = e[0] if not dual else ("P" if e[0] == "S" else "S")
            if op == "P":
                for c in e[1:]:
                    build(c, top, bot, typ, net, dual)
            else:
                nodes = [top] + [f"{typ}{next(cnt)}" for _ in range(len(e) - 2)] + [bot]
                for c, a, b in zip(e[1:], nodes, nodes[1:]):
                    build(c, a, b, typ, net, dual)

        build(self.expr, "Y", "VSS", "n", self.n, False)
        build(self.expr, "Y", "VDD", "p", self.p, True)
        return devs

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.pins)}"]
        for nm, d, g, s, b, model, w, l, ng in self.devices():
            lines.append(f"X{nm} {d} {g} {s} {b} {model} w={w:g}u l={l:g}u ng={ng}")
        return "\n".join(lines + [".ends"])

    def cdl(self, cell):
        lines = [f".SUBCKT {cell} {' '.join(self.pins)}"]
        for nm, d, g, s, b, model, w, l, ng in self.devices():
            lines.append(f"{nm} {d} {g} {s} {b} {model} W={w:g}u L={l:g}u ng={ng} m=1")
        return "\n".join(lines + [".ENDS"])

    def area(self):
        """Gate area sum(W x L) over all devices, um^2."""
        return sum(w * l for *_, w, l, ng in self.devices())

    def inverter(self):
        if self.kind != "inv":
            raise SizingError(f"{self.name} is not an inverter")
        return supply.Inverter(self.name, self.text(), self.pins, f"dulow.sizing candidate {self.name}")

    def logic(self, vals: dict) -> int:
        def ev(e):
            if isinstance(e, str):
                return vals[e]
            r = [ev(c) for c in e[1:]]
            return int(all(r)) if e[0] == "S" else int(any(r))
        return 1 - ev(self.expr)


@dataclass
class Circ:
    """Anything with a subcircuit text: a Gate candidate or a kit cell."""
    name: str
    text: str
    pins: tuple
    inputs: list
    logic: object          # callable(dict) -> 0/1
    area: float = float("nan")
    all_sides: bool = False  # every sensitising state of the other inputs (the full adder), not the first

    def inst(self, tag, conn: dict):
        return f"X{tag} " + " ".join(conn[p] for p in self.pins) + f" {self.name}"


def circ(g: Gate) -> Circ:
    return Circ(g.name, g.text(), g.pins, g.inputs, g.logic, g.area())


def kit_circ(kind: str) -> Circ:
    name = KIT_REF[kind]
    text = _kit_subckt(name)
    pins = tuple(text.splitlines()[0].split()[2:])
    proto = Gate(kind, Net(1, 1, 1, 1), Net(1, 1, 1, 1))
    mapping = dict(zip(proto.inputs, [p for p in pins if p not in ("Y", "VDD", "VSS")]))
    if set(mapping) != set(mapping.values()):
        raise SizingError(f"{name}: kit pins {pins} differ from {proto.inputs}")
    area = 0.0
    for line in text.splitlines()[1:-1]:
        kv = dict(t.split("=", 1) for t in line.split() if "=" in t)
        if "w" in kv:
            area += _len(kv["w"]) * _len(kv["l"])
    return Circ(name, text, pins, proto.inputs, proto.logic, area)


def _len(t):
    t = t.lower()
    mult = {"u": 1, "n": 1e-3}
    return float(t[:-1]) * mult[t[-1]] if t[-1] in mult else float(t) * 1e6


def _kit_subckt(name):
    path = kit.stdcell("spice", "sg13g2_stdcell.spice")
    out, on = [], False
    for line in path.read_text().splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", name]:
            on = True
        if on:
            out.append(line)
            if tok and tok[0].lower() == ".ends":
                return "\n".join(out)
    raise SizingError(f"{path}: no .subckt {name}")


# ------------------------------------------------------------------ sensitisation

def sensitise(c: Circ):
    """For each input: an assignment of the others that makes the output follow it."""
    out = {}
    for i, v in sides(c):
        out.setdefault(i, v)
    return out


def sides(c: Circ):
    """[(input, assignment of the others)] that make the output follow the input: per input the
    first one, or every one when c.all_sides."""
    out = []
    for i in c.inputs:
        others = [x for x in c.inputs if x != i]
        for vals in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, vals))
            if c.logic({**v, i: 0}) != c.logic({**v, i: 1}):
                out.append((i, v))
                if not getattr(c, "all_sides", False):
                    break
    return out


def inverting(c: Circ, i, side) -> bool:
    return c.logic({**side, i: 1}) < c.logic({**side, i: 0})


# ------------------------------------------------------------------ VTC / noise margins

def vtc(items, corner, workdir, name="vtc", npts=201):
    """items: [(Circ, vdd)] -> [(nm_l, nm_h, worst input)] (worst over inputs)."""
    parts = [f"* Dulow VTC, corner {corner}", spice.lib_lines(corner).rstrip(),
             f".temp {library.TEMP}", supply.OPTIONS, "vx x 0 0"]
    seen = set()
    for c, _ in items:
        if c.name not in seen:
            seen.add(c.name)
            parts.append(c.text)
    outs, meta = [], []
    for k, (c, v) in enumerate(items):
        parts.append(f"vs{k} s{k} 0 {v:.6g}")
        parts.append(f"e{k} in{k} 0 x 0 {v:.6g}")
        for i, side in sides(c):
            j = len(outs)
            conn = {"Y": f"o{j}", "VDD": f"s{k}", "VSS": "0", i: f"in{k}"}
            conn.update({x: (f"s{k}" if b else "0") for x, b in side.items()})
            parts.append(c.inst(f"v{j}", conn))
            outs.append(f"v(o{j})")
            meta.append((k, i, v, inverting(c, i, side)))
    step = 1.0 / (npts - 1)
    parts += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vx 0 {1 + step / 10:.6g} {step:.6g}"]
    files = []
    for b in range(0, len(outs), 200):
        f = f"{name}_{b // 200}.txt"
        files.append(f)
        parts.append(f"wrdata {f} " + " ".join(outs[b:b + 200]))
    parts += [".endc", ".end", ""]
    wd = spice.prepare_dir(workdir)
    spice.run("\n".join(parts), wd, name=name)
    cols = []
    x = None
    for f in files:
        d = np.loadtxt(wd / f, skiprows=1)
        x = d[:, 0]
        cols += [d[:, j] for j in range(1, d.shape[1])]
    res = [[] for _ in items]
    for (k, i, v, inv), y in zip(meta, cols):
        res[k].append((nm(x * v, y, v, inv), i))
    out = []
    for r in res:
        nml = min(a[0][0] for a in r)
        nmh = min(a[0][1] for a in r)
        worst = min(r, key=lambda a: min(a[0]))[1]
        out.append((nml, nmh, worst))
    return out


def nm(vin, vout, vdd, inverting=True):
    """Noise margins from the unity-gain points: NM_L = VIL - VOL, NM_H = VOH - VIH with
    VOH = Vout(Vin = 0), VOL = Vout(Vin = VDD) (inverting; a non-inverting output: the slope
    +1 points, VOL = Vout(Vin = 0), VOH = Vout(Vin = VDD))."""
    sg = -1 if inverting else 1
    g = np.gradient(vout, vin) * sg
    steep = np.where(g > 1)[0]
    if len(steep) == 0:
        return (0.0, 0.0)

    def cross(a, b):      # linear interpolation of |g| == 1 between samples a, b
        return vin[a] + (1 - g[a]) * (vin[b] - vin[a]) / (g[b] - g[a])
    i0, i1 = steep[0], steep[-1]
    vil = cross(i0 - 1, i0) if i0 > 0 else vin[0]
    vih = cross(i1, i1 + 1) if i1 + 1 < len(vin) else vin[-1]
    vol, voh = (vout[-1], vout[0]) if inverting else (vout[0], vout[-1])
    return (max(vil - vol, 0.0), max(voh - vih, 0.0))


# ------------------------------------------------------------------ delay (gates) and energy

def gate_delays(items, inv: Circ, corner, workdir, name="gdel"):
    """items: [(Circ, vdd)] -> [t_FO4] = (max rise + max fall)/2 over inputs; the input is driven
    by `inv` (itself loaded FO4 by the gate input and three inverters), the output drives 4 x inv."""
    half, t0, te = supply.FINE_HALF_T, 1e-6, 1e-6     # 150 us per edge: > 3 x GATE_DELAY_LIMIT
    parts = [f"* Dulow gate FO4, corner {corner}", spice.lib_lines(corner).rstrip(),
             f".temp {library.TEMP}", supply.OPTIONS]
    done = set()
    for c in [inv] + [c for c, _ in items]:
        if c.name not in done:
            done.add(c.name)
            parts.append(c.text)
    meta = []
    for k, (c, v) in enumerate(items):
        for i, side in sides(c):
            j = len(meta)
            s = f"s{j}"
            parts += [f"vdd{j} {s} 0 {v:.6g}",
                      f"vin{j} src{j} 0 pwl(0 0 {t0:.6g} 0 {t0 + te:.6g} {v:.6g} {t0 + half:.6g} {v:.6g}"
                      f" {t0 + half + te:.6g} 0)",
                      inv.inst(f"dr{j}", {"A": f"src{j}", "Y": f"i{j}", "VDD": s, "VSS": "0"})]
            parts += [inv.inst(f"drl{j}_{q}", {"A": f"i{j}", "Y": f"x{j}_{q}", "VDD": s, "VSS": "0"})
                      for q in range(3)]
            conn = {"Y": f"o{j}", "VDD": s, "VSS": "0", i: f"i{j}"}
            conn.update({x: (s if b else "0") for x, b in side.items()})
            parts.append(c.inst(f"g{j}", conn))
            parts += [inv.inst(f"ld{j}_{q}", {"A": f"o{j}", "Y": f"y{j}_{q}", "VDD": s, "VSS": "0"})
                      for q in range(4)]
            h = v / 2
            a, b = ("fall", "rise") if inverting(c, i, side) else ("rise", "fall")
            parts.append(f".meas tran tr{j} trig v(i{j}) val={h:.6g} {a}=1 targ v(o{j}) val={h:.6g} rise=1")
            parts.append(f".meas tran tf{j} trig v(i{j}) val={h:.6g} {b}=1 targ v(o{j}) val={h:.6g} fall=1")
            meta.append(k)
    tmax = supply.FINE_TMAX * 2
    parts += [f".tran {tmax:.4g} {t0 + 2 * half:.6g} 0 {tmax:.4g}", ".end", ""]
    m = spice.measures(spice.run("\n".join(parts), workdir, name=name))
    out = []
    for k in range(len(items)):
        js = [j for j, kk in enumerate(meta) if kk == k]
        tr = max(m.get(f"tr{j}", math.inf) for j in js)
        tf = max(m.get(f"tf{j}", math.inf) for j in js)
        out.append((tr + tf) / 2)
    return out


def energy(items, corner, workdir, load: Circ = None, name="energy"):
    """items: [(Circ, vdd)] -> [(E_dyn, E_leak)] in J at 1 kHz, activity ALPHA.
    E_dyn: supply energy of the gate per full output cycle (rise + fall, input driven by `load`,
    output loaded by one `load`; load None: the item itself, i.e. a chain of identical inverters),
    leakage removed, averaged over inputs, times ALPHA.
    E_leak: leakage current averaged over all input states (DC operating point) x VDD / 1 kHz."""
    half, t0, te = ENERGY_HALF_T, 1e-6, 1e-6
    parts = [f"* Dulow energy, corner {corner}", spice.lib_lines(corner).rstrip(),
             f".temp {library.TEMP}", supply.OPTIONS]
    done = set()
    for c in ([load] if load else []) + [c for c, _ in items]:
        if c.name not in done:
            done.add(c.name)
            parts.append(c.text)
    tog, stat = [], []
    for k, (c, v) in enumerate(items):
        ld = load or c
        # static copies, every input state: leakage
        for st in itertools.product((0, 1), repeat=len(c.inputs)):
            j = len(stat)
            conn = {"Y": f"so{j}", "VDD": f"ls{j}", "VSS": "0"}
            conn.update({x: (f"ls{j}" if b else "0") for x, b in zip(c.inputs, st)})
            parts += [f"vls{j} ls{j} 0 {v:.6g}", c.inst(f"st{j}", conn)]
            stat.append(k)
        # toggling copies, one per input (others sensitising)
        for i, side in sides(c):
            j = len(tog)
            s, g = f"ts{j}", f"tg{j}"
            parts += [f"vts{j} {s} 0 {v:.6g}", f"vtg{j} {g} 0 {v:.6g}",
                      f"vin{j} src{j} 0 pwl(0 0 {t0:.6g} 0 {t0 + te:.6g} {v:.6g} {t0 + half:.6g} {v:.6g}"
                      f" {t0 + half + te:.6g} 0)",
                      ld.inst(f"dr{j}", {"A": f"src{j}", "Y": f"ti{j}", "VDD": s, "VSS": "0"})]
            conn = {"Y": f"to{j}", "VDD": g, "VSS": "0", i: f"ti{j}"}
            conn.update({x: (g if b else "0") for x, b in side.items()})
            parts.append(c.inst(f"tg{j}", conn))
            parts.append(ld.inst(f"tl{j}", {"A": f"to{j}", "Y": f"tx{j}", "VDD": s, "VSS": "0"}))
            # the same gate, held in each of the two states, to remove leakage from the charge
            for q, b in enumerate((1, 0)):      # driver input 0 -> gate input 1; then input 0
                conn2 = dict(conn, **{"Y": f"hq{j}_{q}", "VDD": f"hs{j}_{q}", i: (f"hs{j}_{q}" if b else "0")})
                conn2.update({x: (f"hs{j}_{q}" if bb else "0") for x, bb in side.items()})
                parts += [f"vhs{j}_{q} hs{j}_{q} 0 {v:.6g}", c.inst(f"hq{j}_{q}", conn2)]
            parts.append(f".meas tran q{j} integ i(vtg{j}) from={t0:.6g} to={t0 + 2 * half:.6g}")
            for q in range(2):
                parts.append(f".meas tran h{j}_{q} find i(vhs{j}_{q}) at={t0 / 2:.6g}")
            tog.append((k, v))
    for j in range(len(stat)):
        parts.append(f".meas tran il{j} find i(vls{j}) at={t0 / 2:.6g}")
    tmax = supply.FINE_TMAX
    parts += [f".tran {tmax:.4g} {t0 + 2 * half:.6g} 0 {tmax:.4g}", ".end", ""]
    m = spice.measures(spice.run("\n".join(parts), workdir, name=name))
    out = []
    for k, (c, v) in enumerate(items):
        leak = [-m[f"il{j}"] for j, kk in enumerate(stat) if kk == k]
        edyn = []
        for j, (kk, vv) in enumerate(tog):
            if kk != k:
                continue
            # first half: gate input low (driver input high) -> state q=1 (input 0); then q=0
            q = -m[f"q{j}"] - (-m[f"h{j}_1"]) * half - (-m[f"h{j}_0"]) * half
            edyn.append(q * v)
        out.append((ALPHA * float(np.mean(edyn)), float(np.mean(leak)) * v / FCLK))
    return out


# ------------------------------------------------------------------ search

INV_LN = (0.13,)
INV_LP = (0.5, 1.0, 1.25, 1.5, 1.75, 2.0)
INV_W = (0.15, 0.3)


def inv_space():
    """Inverter topologies (PUN stack, PDN stack, L_P, L_N, W_N, W_P). Pruned to keep `make sizing`
    within the hour, by the device study and an earlier full search: PUN stack 1..2 (3 never ranked),
    L_N 0.13 um (NMOS Ioff rises with L; L_N = 0.3 um never ranked among the best 12 of the earlier
    search over L_N in {0.13, 0.3}), L_P 0.5..2 um (a longer L lowers PMOS Ioff at nearly flat Ion
    until the PMOS needs fingers to balance; 0.13 um never ranked; the earlier grid stopped at
    1 um, which was its own edge and its optimum), finger W 0.15 um (minimum; narrow-channel
    Ioff is lowest per Ion) or 0.3 um (the narrowest contacted diffusion)."""
    for sp, sn, lp, ln, wn, wp in itertools.product((1, 2), (1, 2, 3), INV_LP, INV_LN, INV_W, INV_W):
        yield (sp, sn, lp, ln, wn, wp)


NG_MAX = 5


def finger_options(kind, sp, sn, lp, ln, wn, wp=None):
    """Weak-network fingers: either NMOS fingers 1..NG_MAX with one PMOS finger, or the reverse."""
    wp = wn if wp is None else wp
    opts = [Gate(kind, Net(sn, wn, ln, g), Net(sp, wp, lp, 1)) for g in range(1, NG_MAX + 1)]
    opts += [Gate(kind, Net(sn, wn, ln, 1), Net(sp, wp, lp, g)) for g in range(2, NG_MAX + 1)]
    return opts


def balance(groups, vdds, corner, workdir, name):
    """groups: {key: [Gate options]}; vdds: {key: V} -> {key: (Gate, nm_l, nm_h)} with the
    smallest |NM_L - NM_H| (ties: fewer fingers)."""
    items, keys = [], []
    for key, opts in groups.items():
        for g in opts:
            items.append((circ(g), vdds[key]))
            keys.append((key, g))
    res = vtc(items, corner, workdir, name, npts=101)
    best = {}
    for (key, g), (l, h, _) in zip(keys, res):
        # |NM_L - NM_H| to 0.1 mV; ties: fewer fingers (less capacitance)
        score = (round(abs(l - h) * 1e4), g.n.ng + g.p.ng)
        if min(l, h) <= 0:
            continue
        if key not in best or score < best[key][0]:
            best[key] = (score, g, l, h)
    return {k: v[1:] for k, v in best.items()}


def _split(lst, n=2):
    return [lst[i::n] for i in range(n)]


CHUNK = 6      # gates per transient deck: ngspice slows down far more than linearly with deck size


def chunked(fn, items, workdir, size=CHUNK, **kw):
    """fn(items, workdir=..., **kw) -> list, run on decks of at most `size` items, 2 threads."""
    parts = [items[i:i + size] for i in range(0, len(items), size)]
    r = supply.parallel({k: (lambda k=k: fn(parts[k], workdir=Path(workdir) / f"c{k}", **kw))
                         for k in range(len(parts))})
    return [x for k in range(len(parts)) for x in r[k]]


def search_inverters(workdir=None, log=print):
    """The inverter part of the full search (`make sizing`): every topology balanced, its
    VDD_min(ss) and energy on the schematic. -> rows, best schematic E_tot first."""
    wd = Path(workdir or BUILD / "sizing")
    topo = list(inv_space())
    groups = {t: finger_options("inv", *t) for t in topo}
    log(f"inverter search: {len(topo)} topologies, {sum(map(len, groups.values()))} finger options")
    # pass 1: balance at VREF
    halves = _split(topo)
    r = supply.parallel({h: (lambda h=h: balance({t: groups[t] for t in halves[h]}, {t: VREF for t in topo},
                                                 "tt", wd / f"bal1_{h}", "vtc"))
                         for h in range(2)})
    bal = {**r[0], **r[1]}
    log(f"balanced at {VREF} V: {len(bal)}")
    # supply rule at ss for every balanced candidate
    cand = {t: bal[t][0] for t in bal}
    vmin = _vmin({t: g for t, g in cand.items()}, wd / "vmin1")
    log(f"supply rule: {len(vmin)} of {len(cand)} reach 20 us between "
        f"{COARSE_SEARCH[0] - 0.04:.2f} and {COARSE_SEARCH[-1] + 0.04:.2f} V (others dropped)")
    cand = {t: g for t, g in cand.items() if t in vmin}
    # pass 2: re-balance at the candidate's own VDD; rerun the rule where fingers changed
    bal2 = {}
    for part in supply.parallel({h: (lambda h=h: balance({t: groups[t] for t in list(cand)[h::2]},
                                                          {t: vmin[t] for t in cand}, "tt",
                                                          wd / f"bal2_{h}", "vtc")) for h in range(2)}).values():
        bal2.update(part)
    changed = {t: bal2[t][0] for t in bal2 if bal2[t][0] != cand[t]}
    bal2.update({t: (cand[t],) for t in cand if t not in bal2})
    log(f"re-balanced at own VDD: {len(changed)} changed fingers")
    if changed:
        v2 = _vmin(changed, wd / "vmin2")
        vmin.update(v2)
        for t in changed:
            if t not in v2:
                bal2[t] = (cand[t],)     # keep the first-pass fingers if the new ones fail
    cand = {t: bal2[t][0] for t in bal2}
    rows = evaluate_inverters(list(cand.values()), {cand[t].name: vmin[t] for t in cand}, wd)
    log(f"inverters evaluated: {len(rows)}; best {rows[0]['gate'].name} at {rows[0]['vdd']} V")
    return rows


def post_choice(post):
    """The inverter the library takes and the library VDD: the post-layout ranking's first
    (brief S3: where the post-layout ranking differs from the schematic one, the choice follows
    the post-layout one), and its post-layout VDD_min(ss) rounded up to 10 mV (brief S2)."""
    if not post:
        raise SizingError(f"{CHOICE}: no post-layout ranking ([postlayout]); run `make sizing`")
    best = min(post, key=lambda r: r["etot"])
    return best["gate"], math.ceil(round(best["vdd"] * 100, 6)) / 100


def search_from_post(inv_rows, post, wd, log=print):
    """The gates and the full adder for the post-layout choice: gates sized with the chosen
    inverter's finger W and L at the library VDD, the full adder's stack rule at it; writes the
    choice file and the cells' CDLs."""
    from . import sizing_post
    inv, vlib = post_choice(post)
    log(f"chosen inverter (post-layout first): {inv.name}; library VDD {vlib:.2f} V")
    gate_rows, chosen = search_gates(inv, vlib, Path(wd), log)
    write_choice(inv_rows, vlib, gate_rows, chosen, post=post, chosen_inv=inv)
    write_cdls()         # the full adder's search drives and loads it with dulow_inv_1's CDL
    ch = read_choice()
    fa = search_fa(vlib, Path(wd) / "fa", ch)
    write_choice(inv_rows, vlib, gate_rows, chosen, fa=fa, post=sizing_post.stored(ch), chosen_inv=inv)
    write_cdls()


def search_gates(inv: Gate, vlib, wd, log=print):
    """Every gate: stack depth 1..3 per network, the inverter's finger W and L per device type,
    the weak network's fingers balancing NM_L = NM_H at the library VDD (tt); each balanced
    candidate simulated (t_FO4 ss, energy tt); the lowest energy within GATE_DELAY_LIMIT wins."""
    wd = Path(wd)

    def one(kind):
        gg = {(sp, sn): finger_options(kind, sp, sn, inv.p.l, inv.n.l, inv.n.w, inv.p.w)
              for sp, sn in itertools.product((1, 2, 3), (1, 2, 3))}
        b = balance(gg, {k: vlib for k in gg}, "tt", wd / f"bal_{kind}", "vtc")
        return [b[k] for k in sorted(b)]
    bal = supply.parallel({k: (lambda k=k: one(k)) for k in GATES if k != "inv"})
    log("gates balanced: " + ", ".join(f"{k} {len(v)}" for k, v in bal.items()))
    allg = [(k, g, l, h) for k, v in bal.items() for g, l, h in v]
    items = [(circ(g), vlib) for _, g, _, _ in allg]
    ic = circ(inv)
    d = chunked(gate_delays, items, wd / "g_d", inv=ic, corner="ss")
    e = chunked(energy, items, wd / "g_e", corner="tt", load=ic)
    rows = {}
    for (k, g, l, h), (c, _), t, (ed, el) in zip(allg, items, d, e):
        rows.setdefault(k, []).append({"gate": g, "nml": l, "nmh": h, "t_ss": t, "edyn": ed,
                                       "eleak": el, "etot": ed + el, "area": c.area})
    chosen = {}
    for k, rr in rows.items():
        rr.sort(key=lambda x: x["etot"])
        ok = [x for x in rr if x["t_ss"] <= GATE_DELAY_LIMIT]
        if not ok:
            raise SizingError(f"{k}: no candidate meets t_FO4(ss) <= {GATE_DELAY_LIMIT * 1e6:g} us")
        chosen[k] = ok[0]["gate"]
    log("gates chosen: " + ", ".join(f"{k} {g.name}" for k, g in chosen.items()))
    return rows, chosen


def _vmin(cands: dict, wd):
    """{key: Gate} -> {key: VDD_min at ss}, split over 2 threads."""
    keys = list(cands)
    parts = supply.parallel({h: (lambda h=h: supply.min_vdd_many([cands[k].inverter() for k in keys[h::2]],
                                                                   "ss", Path(wd) / f"p{h}", coarse=COARSE_SEARCH,
                                                                   drop=True))
                             for h in range(2) if keys[h::2]})
    res = {}
    for p in parts.values():
        res.update(p)
    return {k: res[cands[k].name]["vdd"] for k in keys if cands[k].name in res}


COARSE_SEARCH = (0.21, 0.29)


def evaluate_inverters(gates, vdds: dict, wd):
    """Energy (tt, own VDD) and NM (tt, own VDD) for inverters at their VDDs."""
    wd = Path(wd)
    cs = [circ(g) for g in gates]
    items = [(c, vdds[c.name]) for c in cs]
    en = chunked(energy, items, wd / "en", size=3 * CHUNK, corner="tt")
    nms = vtc(items, "tt", wd / "nm_tt", "vtc")
    rows = []
    for g, (c, v), (ed, el), (nml, nmh, _) in zip(gates, items, en, nms):
        rows.append({"gate": g, "vdd": v, "edyn": ed, "eleak": el, "etot": ed + el,
                     "nml": nml, "nmh": nmh, "area": c.area})
    rows.sort(key=lambda x: x["etot"])
    return rows


# ------------------------------------------------------------------ choice file

N_KEEP = 16      # inverter candidates kept in the choice file (best energies)


def _net_toml(n: Net):
    return f"{{ stack = {n.stack}, w = {n.w:g}, l = {n.l:g}, ng = {n.ng} }}"


def _nums(r, keys):
    conv = {"vdd": ("vdd", 1, 3), "edyn": ("edyn_aj", 1e18, 3), "eleak": ("eleak_aj", 1e18, 3),
            "nml": ("nml_mv", 1e3, 2), "nmh": ("nmh_mv", 1e3, 2), "t_ss": ("t_ss_us", 1e6, 3),
            "t_co": ("t_co_us", 1e6, 3), "t_s": ("t_s_us", 1e6, 3), "vmin": ("vmin", 1, 3)}
    out = []
    for k in keys:
        name, f, nd = conv[k]
        v = r[k] * f
        out.append(f"{name} = {v:.{nd}f}" if math.isfinite(v) else f"{name} = inf")
    return ", ".join(out)


INV_KEYS = ("vdd", "edyn", "eleak", "nml", "nmh")
FA_KEYS = ("t_co", "t_s", "vmin", "edyn", "eleak", "nml", "nmh")
GATE_KEYS = ("t_ss", "edyn", "eleak", "nml", "nmh")


def write_choice(inv_rows, vlib, gate_rows, chosen_gates, path=CHOICE, fa=None, post=None,
                 chosen_inv=None):
    """The search's result: the chosen sizes and every candidate with its measured numbers
    (post: the post-layout rows of dulow/sizing_post.py, brief S3)."""
    L = ["# Written by `python -m dulow.sizing --search` (make sizing); do not edit. Per network:",
         "# stack = series devices per logical transistor, w = um per finger, l = um, ng = fingers.",
         "# [chosen.*]: the sizes in the cell CDLs (tests/test_sizing.py checks them).",
         "# [tried.*]: the candidates with the numbers the search measured (inverters at their own",
         "# VDD_min(ss), gates at the library VDD): E in aJ at 1 kHz (tt), NM in mV (tt), t_ss = t_FO4",
         "# at ss in us. reports/sizing.md lists them and re-simulates the chosen cells.",
         "# [chosen.fa] / tried.fa: the full adder's stack rule (FA_RULES; `--search-fa` reruns only",
         "# this part): t_co/t_s = t_FO4 at ss per output, vmin = interpolated VDD_min(ss) in V.",
         f"vdd = {vlib:.2f}", ""]
    kinds = ["inv"] + [k for k in GATES if k != "inv"]
    for k in kinds:
        g = (chosen_inv or inv_rows[0]["gate"]) if k == "inv" else chosen_gates[k]
        L += [f"[chosen.{k}]", f"n = {_net_toml(g.n)}", f"p = {_net_toml(g.p)}", ""]
    if fa:
        L += ["[chosen.fa]", f'rule = "{fa[1]}"', ""]
    L.append("[tried]")
    L.append("inv = [")
    L += [f"  {{ n = {_net_toml(r['gate'].n)}, p = {_net_toml(r['gate'].p)}, {_nums(r, INV_KEYS)} }},"
          for r in inv_rows[:N_KEEP]]
    L.append("]")
    for k in kinds[1:]:
        L.append(f"{k} = [")
        L += [f"  {{ n = {_net_toml(r['gate'].n)}, p = {_net_toml(r['gate'].p)}, {_nums(r, GATE_KEYS)} }},"
              for r in gate_rows[k]]
        L.append("]")
    if fa:
        L.append("fa = [")
        L += [f'  {{ rule = "{r["rule"]}", {_nums(r, FA_KEYS)} }},' for r in fa[0]]
        L.append("]")
    if post:
        from . import sizing_post
        L += [""] + sizing_post.toml_lines(post)[:-1]
    tmp = Path(path).with_suffix(".tmp")
    tmp.write_text("\n".join(L) + "\n")
    tmp.replace(path)


def read_choice(path=CHOICE):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    try:
        d = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"{path}: {e}") from None
    for key in ("vdd", "chosen", "tried"):
        if key not in d:
            raise SizingError(f"{path}: missing {key!r}")
    for k in GATES:
        if k not in d["chosen"] or k not in d["tried"]:
            raise SizingError(f"{path}: missing [chosen.{k}] or tried.{k}")
    return d


def gate_from(kind, d, where="sizing_choice.toml"):
    try:
        return Gate(kind, Net(**d["n"]), Net(**d["p"]))
    except (KeyError, TypeError) as e:
        raise SizingError(f"{where}: bad {kind} entry {d}: {e}") from None


def stored_fa(choice):
    """tried.fa with its stored numbers (SI units) and the chosen rule (None: not searched)."""
    back = {"t_co_us": 1e-6, "t_s_us": 1e-6, "vmin": 1, "edyn_aj": 1e-18, "eleak_aj": 1e-18,
            "nml_mv": 1e-3, "nmh_mv": 1e-3}
    rows = []
    for d in choice["tried"].get("fa", []):
        if d.get("rule") not in FA_RULES:
            raise SizingError(f"{CHOICE}: tried.fa entry {d}: unknown rule")
        r = {"rule": d["rule"]}
        for key, f in back.items():
            r[key.rsplit("_", 1)[0] if key.endswith(("_us", "_aj", "_mv")) else key] = float(d[key]) * f
        r["etot"] = r["edyn"] + r["eleak"]
        rows.append(r)
    return rows, choice["chosen"].get("fa", {}).get("rule")


def stored_rows(choice, kind):
    """The [tried.kind] candidates with their stored numbers (SI units), as the search's rows."""
    back = {"vdd": 1, "edyn_aj": 1e-18, "eleak_aj": 1e-18, "nml_mv": 1e-3, "nmh_mv": 1e-3, "t_ss_us": 1e-6}
    rows = []
    for d in choice["tried"][kind]:
        g = gate_from(kind, d)
        r = {"gate": g, "area": g.area()}
        for key, f in back.items():
            if key in d:
                r[key.split("_")[0] if key != "t_ss_us" else "t_ss"] = float(d[key]) * f
        r["etot"] = r["edyn"] + r["eleak"]
        rows.append(r)
    return rows


# ------------------------------------------------------------------ the cells

CELL_OF = {"inv": "dulow_inv_1", "nand2": "dulow_nand2_1", "nor2": "dulow_nor2_1",
           "nand3": "dulow_nand3_1", "aoi21": "dulow_aoi21_1", "oai21": "dulow_oai21_1"}


def cell_circ(kind: str) -> Circ:
    """The library cell of a gate kind, from its committed CDL (cells/<name>/<name>.cdl)."""
    from . import cells
    c = cells.load(CELL_OF[kind])
    proto = Gate(kind, Net(1, 1, 1, 1), Net(1, 1, 1, 1))
    if set(c.inputs) != set(proto.inputs) or c.outputs != ["Y"]:
        raise SizingError(f"{c.cdl}: pins {c.pins} are not those of a {kind} ({proto.pins})")
    lines = [f".subckt {c.name} {' '.join(c.pins)}"]
    for m in c.mos:
        lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={m.w:.4g}u l={m.l:.4g}u ng={m.ng} m={m.m}")
    lines.append(".ends")
    area = sum(m.w * m.l * m.m for m in c.mos)
    return Circ(c.name, "\n".join(lines), tuple(c.pins), proto.inputs, proto.logic, area)


FA = "dulow_fa_1"
FA_OUT = {"CO": lambda v: int(v["A"] + v["B"] + v["CI"] >= 2), "S": lambda v: (v["A"] + v["B"] + v["CI"]) & 1}


def fa_circs(cdl=None) -> dict:
    """dulow_fa_1 (from its committed CDL, or the CDL file `cdl`) as one Circ per output: a
    wrapper subcircuit whose Y is that output (the other output unloaded), every sensitising
    state of the other inputs (all_sides). -> {"CO": Circ, "S": Circ}"""
    from . import cells
    c = cells.parse_cdl(cdl)[FA] if cdl else cells.load(FA)
    if sorted(c.pins) != sorted(["A", "B", "CI", "CO", "S", "VDD", "VSS"]):
        raise SizingError(f"{c.cdl}: pins {c.pins} are not those of a full adder (A B CI CO S)")
    tag = "" if cdl is None else "_" + "".join(ch if ch.isalnum() else "_" for ch in Path(cdl).stem)
    core = f"{FA}{tag}"
    lines = [f".subckt {core} {' '.join(c.pins)}"]
    for m in c.mos:
        lines.append(f"X{m.name} {m.d} {m.g} {m.s} {m.b} {m.model} w={m.w:.4g}u l={m.l:.4g}u ng={m.ng} m={m.m}")
    lines.append(".ends")
    area = sum(m.w * m.l * m.m for m in c.mos)
    out = {}
    for o in ("CO", "S"):
        other = "S" if o == "CO" else "CO"
        conn = {"A": "A", "B": "B", "CI": "CI", o: "Y", other: "nc", "VDD": "VDD", "VSS": "VSS"}
        # the core is nested in the wrapper (ngspice scopes it): decks holding both views
        # define it once per view
        text = "\n".join([f".subckt {core}__{o} A B CI Y VDD VSS"] + lines +
                          [f"X0 {' '.join(conn[p] for p in c.pins)} {core}", ".ends"])
        out[o] = Circ(f"{core}__{o}", text, ("A", "B", "CI", "Y", "VDD", "VSS"), ["A", "B", "CI"],
                      FA_OUT[o], area, all_sides=True)
    return out


# The full adder's delay limits at ss, library VDD: the supply rule's 20 us per FO4 stage, a
# complex gate counting as two stages (GATE_DELAY_LIMIT), along each output's path through the
# mirror adder: CO = inverter(con), con a complex gate: 2 + 1 stages; S = inverter(sn), sn a
# complex gate fed by con: 2 + 2 + 1 stages.
FA_STAGES = {"CO": 3, "S": 5}
FA_DELAY_LIMIT = {o: k * supply.TARGET for o, k in FA_STAGES.items()}
FA_DV = 0.02       # V: delays also at VDD -/+ this, for the interpolated VDD_min(ss)


def fa_measure(views: dict, vlib, inv: Circ, wd, corners_nm=("tt",), vmin=False):
    """One full adder (fa_circs views) at the library VDD: t_FO4(ss) per output, energy (tt; the
    S view toggles every input in every sensitising state), NM per output at corners_nm (worst of
    the two outputs); vmin: also the delays at vlib -/+ FA_DV and the VDD where the slower output
    reaches its limit (log-linear interpolation of t(VDD), the subthreshold law)."""
    jobs, collect = fa_jobs(views, vlib, inv, wd, corners_nm, vmin)
    return collect(supply.parallel(jobs))


def fa_jobs(views: dict, vlib, inv: Circ, wd, corners_nm=("tt",), vmin=False):
    """fa_measure's decks as jobs for supply.parallel (keys ("fa", ...)) and the function that
    turns parallel()'s result into fa_measure's dict."""
    wd = Path(wd)
    vs = [vlib] + ([round(vlib - FA_DV, 3), round(vlib + FA_DV, 3)] if vmin else [])
    jobs = {("fa", "d", v): (lambda v=v: gate_delays([(views["CO"], v), (views["S"], v)], inv, "ss",
                                                     wd / f"d{int(round(v * 1000))}"))
            for v in vs}
    jobs[("fa", "e")] = lambda: energy([(views["S"], vlib)], "tt", wd / "e", load=inv)
    for c in corners_nm:
        jobs[("fa", "nm", c)] = lambda c=c: vtc([(views["CO"], vlib), (views["S"], vlib)], c,
                                                wd / f"nm_{c}", "vtc")
    return jobs, lambda res: _fa_collect({k[1:]: v for k, v in res.items() if k[0] == "fa"},
                                         views, vlib, vs, corners_nm, vmin)


def _fa_collect(r, views, vlib, vs, corners_nm, vmin):
    (ed, el), = r[("e",)]
    t = dict(zip(("CO", "S"), r[("d", vlib)]))
    out = {"t_co": t["CO"], "t_s": t["S"], "edyn": ed, "eleak": el, "etot": ed + el,
           "area": views["S"].area,
           "nm": {c: (min(x[0] for x in r[("nm", c)]), min(x[1] for x in r[("nm", c)])) for c in corners_nm}}
    out["nml"], out["nmh"] = out["nm"][corners_nm[0]]
    if vmin:
        ratio = {v: max(tt / FA_DELAY_LIMIT[o] for o, tt in zip(("CO", "S"), r[("d", v)])) for v in vs}
        pts = sorted(ratio.items())
        x = np.array([v for v, _ in pts])
        y = np.log([q for _, q in pts])
        k, b = np.polyfit(x, y, 1)
        out["vmin"] = float(-b / k) if k < 0 else float("nan")
    return out


def search_fa(vlib, wd, choice=None, log=print):
    """The full adder's stack rules (FA_RULES), each simulated from its CDL (fa_measure, with
    VDD_min); the lowest energy within FA_DELAY_LIMIT wins. -> (rows, chosen rule)"""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    inv = cell_circ("inv")
    rows = []
    for rule in FA_RULES:
        path = wd / f"fa_{rule}.cdl"
        path.write_text(cell_cdl(FA, choice, rule=rule))
        m = fa_measure(fa_circs(path), vlib, inv, wd / rule, vmin=True)
        m["rule"] = rule
        rows.append(m)
        log(f"fa {rule}: t_ss CO {m['t_co'] * 1e6:.1f} us, S {m['t_s'] * 1e6:.1f} us, "
            f"E {m['etot'] * 1e18:.1f} aJ, VDD_min(ss) {m['vmin']:.3f} V")
    ok = [r for r in rows if fa_ok(r)]
    if not ok:
        raise SizingError(f"{FA}: no stack rule meets t(ss) <= {FA_DELAY_LIMIT}")
    return rows, min(ok, key=lambda r: r["etot"])["rule"]


def fa_ok(r):
    return r["t_co"] <= FA_DELAY_LIMIT["CO"] and r["t_s"] <= FA_DELAY_LIMIT["S"]


# ------------------------------------------------------------------ cell netlists

# Logical transistors (type, drain, gate, source, drive) of the sized logic cells; every logical
# device becomes the chosen stack of its type (gates: their own [chosen.kind]; the rest: the
# inverter's; dulow_fa_1: its stack rule, FA_RULES). drive multiplies the fingers (ng), never the
# finger width. Not here: the tie cells (a DC level, not switching energy).
# The gates' series order is the one the search simulated (Gate.devices(): the first input of a
# series group next to the output).
LOGICAL = {
    "dulow_inv_1": ("inv", "A Y", "Y = !A", [("n", "Y", "A", "VSS", 1), ("p", "Y", "A", "VDD", 1)]),
    "dulow_inv_2": ("inv", "A Y", "Y = !A, drive 2: twice the fingers of dulow_inv_1",
                    [("n", "Y", "A", "VSS", 2), ("p", "Y", "A", "VDD", 2)]),
    "dulow_inv_4": ("inv", "A Y", "Y = !A, drive 4: four times the fingers of dulow_inv_1",
                    [("n", "Y", "A", "VSS", 4), ("p", "Y", "A", "VDD", 4)]),
    "dulow_buf_2": ("inv", "A X", "X = A: a dulow_inv_1 stage into a drive-2 stage (two fingers)",
                    [("n", "an", "A", "VSS", 1), ("p", "an", "A", "VDD", 1),
                     ("n", "X", "an", "VSS", 2), ("p", "X", "an", "VDD", 2)]),
    "dulow_nand2_1": ("nand2", "A B Y", "Y = !(A & B)",
                      [("n", "Y", "A", "n0", 1), ("n", "n0", "B", "VSS", 1),
                       ("p", "Y", "A", "VDD", 1), ("p", "Y", "B", "VDD", 1)]),
    "dulow_nand3_1": ("nand3", "A B C Y", "Y = !(A & B & C)",
                      [("n", "Y", "A", "n0", 1), ("n", "n0", "B", "n1", 1), ("n", "n1", "C", "VSS", 1),
                       ("p", "Y", "A", "VDD", 1), ("p", "Y", "B", "VDD", 1), ("p", "Y", "C", "VDD", 1)]),
    "dulow_nor2_1": ("nor2", "A B Y", "Y = !(A | B)",
                     [("n", "Y", "A", "VSS", 1), ("n", "Y", "B", "VSS", 1),
                      ("p", "Y", "A", "p0", 1), ("p", "p0", "B", "VDD", 1)]),
    "dulow_aoi21_1": ("aoi21", "A1 A2 B1 Y", "Y = !((A1 & A2) | B1)",
                      [("n", "Y", "A1", "n0", 1), ("n", "n0", "A2", "VSS", 1), ("n", "Y", "B1", "VSS", 1),
                       ("p", "Y", "A1", "p0", 1), ("p", "Y", "A2", "p0", 1), ("p", "p0", "B1", "VDD", 1)]),
    "dulow_oai21_1": ("oai21", "A1 A2 B1 Y", "Y = !((A1 | A2) & B1)",
                      [("n", "Y", "A1", "n0", 1), ("n", "Y", "A2", "n0", 1), ("n", "n0", "B1", "VSS", 1),
                       ("p", "Y", "A1", "p0", 1), ("p", "p0", "A2", "VDD", 1), ("p", "Y", "B1", "VDD", 1)]),
    "dulow_xor2_1": ("inv", "A B X", "X = A ^ B: NOR2 into an AOI21 (X = !((A & B) | nor(A,B))), static CMOS",
                     [("n", "nr", "A", "VSS", 1), ("n", "nr", "B", "VSS", 1),
                      ("p", "p0", "A", "VDD", 1), ("p", "nr", "B", "p0", 1),
                      ("n", "n1", "A", "VSS", 1), ("n", "X", "B", "n1", 1), ("n", "X", "nr", "VSS", 1),
                      ("p", "p1", "A", "VDD", 1), ("p", "p1", "B", "VDD", 1), ("p", "X", "nr", "p1", 1)]),
    "dulow_mux2_1": ("inv", "A0 A1 S X",
                     "X = S ? A1 : A0, static CMOS: sn = !S ; xn = !((S & A1) | (sn & A0)) (AOI22) ; X = !xn",
                     [("n", "sn", "S", "VSS", 1), ("p", "sn", "S", "VDD", 1),
                      ("n", "n1", "S", "VSS", 1), ("n", "xn", "A1", "n1", 1),
                      ("n", "n2", "sn", "VSS", 1), ("n", "xn", "A0", "n2", 1),
                      ("p", "p1", "S", "VDD", 1), ("p", "p1", "A1", "VDD", 1),
                      ("p", "xn", "sn", "p1", 1), ("p", "xn", "A0", "p1", 1),
                      ("n", "X", "xn", "VSS", 1), ("p", "X", "xn", "VDD", 1)]),
    # the full adder: a 6th field per device = its series depth (logical devices between the
    # output node and the rail in its network; FA_RULES may use it)
    "dulow_fa_1": ("inv", "A B CI CO S",
                   "28-transistor mirror adder: con = !maj(A,B,CI), sn = !(A^B^CI) from con; "
                   "outputs inverted: CO = !con, S = !sn",
                   [("n", "n1", "A", "VSS", 1, 2), ("n", "n1", "B", "VSS", 1, 2), ("n", "con", "CI", "n1", 1, 2),
                    ("n", "n2", "A", "VSS", 1, 2), ("n", "con", "B", "n2", 1, 2),
                    ("p", "p1", "A", "VDD", 1, 2), ("p", "p1", "B", "VDD", 1, 2), ("p", "con", "CI", "p1", 1, 2),
                    ("p", "p2", "A", "VDD", 1, 2), ("p", "con", "B", "p2", 1, 2),
                    ("n", "n3", "A", "VSS", 1, 2), ("n", "n3", "B", "VSS", 1, 2), ("n", "n3", "CI", "VSS", 1, 2),
                    ("n", "sn", "con", "n3", 1, 2),
                    ("n", "n4", "A", "VSS", 1, 3), ("n", "n5", "B", "n4", 1, 3), ("n", "sn", "CI", "n5", 1, 3),
                    ("p", "p3", "A", "VDD", 1, 2), ("p", "p3", "B", "VDD", 1, 2), ("p", "p3", "CI", "VDD", 1, 2),
                    ("p", "sn", "con", "p3", 1, 2),
                    ("p", "p4", "A", "VDD", 1, 3), ("p", "p5", "B", "p4", 1, 3), ("p", "sn", "CI", "p5", 1, 3),
                    ("n", "CO", "con", "VSS", 1, 1), ("p", "CO", "con", "VDD", 1, 1),
                    ("n", "S", "sn", "VSS", 1, 1), ("p", "S", "sn", "VDD", 1, 1)]),
}


# Stack rules for the full adder (its deep series chains already stack): the stack of a logical
# device from the chosen stack s of its type and its series depth d.
FA_RULES = {
    "uniform": ("every logical device the chosen stack, as in the gates", lambda s, d: s),
    "depth": ("stack round(s / d) (at least 1): about s devices in series between output and rail "
              "on every path, as in the gates", lambda s, d: max(1, round(s / d))),
    "stack2": ("stacks of at most 2", lambda s, d: min(s, 2)),
}


def fa_rule(choice=None):
    """The full adder's stack rule: [chosen.fa] rule in sizing_choice.toml (default uniform)."""
    choice = choice or read_choice()
    r = choice.get("chosen", {}).get("fa", {}).get("rule", "uniform")
    if r not in FA_RULES:
        raise SizingError(f"{CHOICE}: [chosen.fa] rule {r!r} is not one of {sorted(FA_RULES)}")
    return r


def cell_cdl(name, choice=None, rule=None) -> str:
    """The CDL text of a sized logic cell: LOGICAL expanded with the chosen stacks (the full
    adder: its stack rule, FA_RULES; `rule` overrides the chosen one)."""
    choice = choice or read_choice()
    kind, pins, what, devs = LOGICAL[name]
    devs = [tuple(d) + (1,) * (6 - len(d)) for d in devs]
    g = gate_from(kind, choice["chosen"][kind])
    stack_of = lambda net, depth: net.stack
    how = f"every logical NMOS a stack of {g.n.stack} x W/L {g.n.w:g}/{g.n.l:g} um, every logical PMOS {g.p.stack} x " \
          f"{g.p.w:g}/{g.p.l:g} um;"
    if name == FA:
        rule = rule or fa_rule(choice)
        stack_of = lambda net, depth: FA_RULES[rule][1](net.stack, depth)
        how = (f"W/L {g.n.w:g}/{g.n.l:g} um per NMOS, {g.p.w:g}/{g.p.l:g} um per PMOS; stacks by the rule "
               f"{rule!r} ([chosen.fa]): {FA_RULES[rule][0]} (s = {g.n.stack} NMOS, {g.p.stack} PMOS);")
    outs = {x for _, d, _, src, _, _ in devs for x in (d, src)}      # pins on a diffusion: outputs
    lines = [f"* {name} -- {what}",
             f"* Sizes from dulow/sizing_choice.toml [chosen.{kind}] (reports/sizing.md): {how}",
             "* written by `python -m dulow.sizing --cdls` (tests/test_sizing.py checks the sizes).",
             f".SUBCKT {name} {pins} VDD VSS",
             "*.PININFO " + " ".join(f"{p}:{'O' if p in outs else 'I'}" for p in pins.split()) + " VDD:B VSS:B"]
    cnt = {"n": 0, "p": 0}
    inner = 0
    for typ, d, gate, src, drive, depth in devs:
        net = g.n if typ == "n" else g.p
        nodes = [d]
        for _ in range(stack_of(net, depth) - 1):
            nodes.append(f"{typ}s{inner}")
            inner += 1
        nodes.append(src)
        ng = net.ng * drive
        model, body = ("sg13_lv_nmos", "VSS") if typ == "n" else ("sg13_lv_pmos", "VDD")
        for a, b in zip(nodes, nodes[1:]):
            lines.append(f"M{typ.upper()}{cnt[typ]} {a} {gate} {b} {body} {model} "
                         f"W={round(net.w * ng, 4):g}u L={net.l:g}u ng={ng} m=1")
            cnt[typ] += 1
    return "\n".join(lines + [".ENDS", ""])


def write_cdls(choice=None):
    from .cells import CELLS
    for name in LOGICAL:
        path = CELLS / name / f"{name}.cdl"
        if not path.parent.is_dir():
            raise SizingError(f"{path.parent}: no such cell directory")
        supply.write(path, cell_cdl(name, choice))
        print(f"wrote {path}")


# ------------------------------------------------------------------ the report rerun

CORNERS5 = ("tt", "ss", "ff", "sf", "fs")


def evaluate(choice, wd, log=print):
    """The build's rerun behind reports/sizing.md: the chosen cells (from their CDLs) and the kit's
    nearest cells, at the library VDD; candidates come with their stored search numbers."""
    wd = Path(wd)
    vlib = choice["vdd"]
    kinds = list(GATES)
    chosen = {k: gate_from(k, choice["chosen"][k]) for k in kinds}
    mine = {k: cell_circ(k) for k in kinds}
    kit = {k: kit_circ(k) for k in kinds}
    inv = mine["inv"]
    both = [(mine[k], vlib) for k in kinds] + [(kit[k], vlib) for k in kinds]
    gates2 = [(mine[k], vlib) for k in kinds[1:]] + [(kit[k], vlib) for k in kinds[1:]]
    invs2 = [(mine["inv"], vlib), (kit["inv"], vlib)]
    half = (len(gates2) + 1) // 2          # two decks each; all decks share one 2-thread pool
    parts = [gates2[:half], gates2[half:]]
    jobs = {("e", 0): lambda: energy(parts[0], "tt", wd / "e0", load=inv),
            ("e", 1): lambda: energy(parts[1], "tt", wd / "e1", load=inv),
            ("d", 0): lambda: gate_delays(parts[0], inv, "ss", wd / "d0"),
            ("d", 1): lambda: gate_delays(parts[1], inv, "ss", wd / "d1"),
            "ei": lambda: energy(invs2, "tt", wd / "ei"),      # each inverter loaded by itself
            "inv_tt": lambda: supply.delays([(_as_inv(inv), vlib), (_as_inv(kit["inv"]), vlib)], "tt",
                                            wd / "inv_tt", half=20e-6, tmax=0.05e-6),
            "vmin": lambda: supply.min_vdd_many([_as_inv(inv)], "ss", wd / "vmin",
                                                guess={inv.name: [r for r in stored_rows(choice, "inv")
                                                                  if r["gate"] == chosen["inv"]][0]["vdd"]})}
    for c in CORNERS5:
        jobs[("nm", c)] = lambda c=c: vtc(both, c, wd / f"nm_{c}", "vtc")
    fjobs, fcollect = fa_jobs(fa_circs(), vlib, inv, wd / "fa", CORNERS5)
    jobs.update(fjobs)
    r = supply.parallel(jobs)
    r["e"] = r[("e", 0)] + r[("e", 1)]
    r["d"] = r[("d", 0)] + r[("d", 1)]
    # the inverter's t_FO4 at ss (supply-rule bench) at the library VDD
    (inv_ss,) = supply.delays([(_as_inv(inv), vlib)], "ss", wd / "inv_ss",
                              half=supply.FINE_HALF_T, tmax=supply.FINE_TMAX)
    # brief S3: the chosen inverter post-layout (the library's extraction), at its stored VDD_min
    from . import sizing_post
    post = sizing_post.rerun_chosen(choice, chosen["inv"], wd / "post")
    rows = {}
    n = len(kinds)
    for j, k in enumerate(kinds):
        for who, idx in (("dulow", j), ("kit", n + j)):
            ed, el = (r["ei"][0 if who == "dulow" else 1] if k == "inv" else
                      r["e"][(j - 1) if who == "dulow" else (n - 1 + j - 1)])
            row = {"cell": (mine if who == "dulow" else kit)[k].name, "edyn": ed, "eleak": el,
                   "etot": ed + el, "area": (mine if who == "dulow" else kit)[k].area,
                   "nm": {c: r[("nm", c)][idx][:2] for c in CORNERS5}}
            if k == "inv":
                row["t_tt"] = supply.tfo4(r["inv_tt"][0 if who == "dulow" else 1])
                row["t_ss"] = supply.tfo4(inv_ss) if who == "dulow" else float("nan")
            else:
                row["t_ss"] = r["d"][(j - 1) if who == "dulow" else (n - 1 + j - 1)]
            rows[(k, who)] = row
    return {"vlib": vlib, "rows": rows, "vmin": r["vmin"][inv.name],
            "stored": {k: stored_rows(choice, k) for k in kinds},
            "chosen": chosen, "fa": fcollect(r), "stored_fa": stored_fa(choice), "post": post}


def _as_inv(c: Circ):
    return supply.Inverter(c.name, c.text, c.pins, "kit")


def _aj(x):
    return f"{x * 1e18:.2f}"


def _mv(x):
    return f"{x * 1e3:.1f}"


def _desc(g: Gate):
    return (f"P: stack {g.p.stack}, {g.p.ng} x {g.p.w:g}/{g.p.l:g} | "
            f"N: stack {g.n.stack}, {g.n.ng} x {g.n.w:g}/{g.n.l:g}")


def report(ev) -> str:
    vlib = ev["vlib"]
    inv = ev["chosen"]["inv"]
    st_inv = ev["stored"]["inv"]
    ch = [r for r in st_inv if r["gate"] == inv][0]
    vm = ev["vmin"]
    L = ["# Sizing: stacking, L and fingers for minimum energy at 1 kHz", "",
         "Generated by `python -m dulow.sizing --report` (make target `reports/sizing.md`); do not edit.",
         "Method of the first reference (Feyerick et al., *Exploration and Design of Low-Energy Logic "
         "Cells for 1 kHz Always-on Systems*), without body bias (the kit cells have no separate "
         "wells to bias): forced stacking, L and finger W per device type, fingers (not width) to "
         "strengthen the weak network until NM_L = NM_H, the supply set by t_FO4 = 20 us at ss, and "
         "minimum energy per operation at 1 kHz.", "",
         f"Objective: E = E_dyn + E_leak per operation at {FCLK / 1e3:g} kHz, E_dyn at activity {ALPHA} "
         "(supply energy of the gate per full output cycle, leakage removed; an inverter is driven by "
         "and loads a copy of itself, a gate (Dulow or kit) is driven by and loads one dulow_inv_1, "
         "each input toggled in turn, mean), E_leak = mean "
         f"leakage over all input states (DC) x VDD x 1 ms; tt, {library.TEMP} C. Noise margins from the "
         "VTC unity-gain points (NM_L = V_IL - V_OL, NM_H = V_OH - V_IH, V_OH/V_OL the outputs at input "
         "0/VDD), worst input, other inputs sensitising. Area: sum of W x L over the devices [um^2] "
         "(the reference's measure; diffusion and wiring not included).", "",
         "Two parts: the **search** (`make sizing`, not part of `make`) tried the candidates below "
         "and stored each one's numbers in `dulow/sizing_choice.toml`; the candidate tables print those "
         "stored numbers. The **build** (this report) re-simulates the chosen cells from their CDLs "
         "(`cells/<name>/<name>.cdl`) and the kit's nearest cells at the library VDD; those numbers are "
         "the tables from \"Table II\" on.", "",
         "## Search space", "",
         "- Inverter: stack depth per network 1..3, L_N in {" + ", ".join(f"{x:g}" for x in INV_LN) +
         "} um, L_P in {" + ", ".join(f"{x:g}" for x in INV_LP) + "} um, finger W per type in {" +
         ", ".join(f"{x:g}" for x in INV_W) + "} um (W below 0.3 um is narrower than a contacted "
         "diffusion: the layout generator draws those with dog-bone contacts); fingers 1.."
         f"{NG_MAX} on the weak network, the count with the smallest |NM_L - NM_H| kept (at {VREF} V, "
         "then again at the candidate's own VDD). Each balanced candidate gets its own VDD_min(ss) "
         "(1 mV) and is compared at it, as in the reference; candidates whose VDD_min(ss) lies outside "
         f"{COARSE_SEARCH[0] - 0.04:.2f}..{COARSE_SEARCH[-1] + 0.04:.2f} V are dropped (too slow to be "
         "near the optimum).",
         "- Gates: the chosen inverter's finger W and L per device type; stack depth per network 1..3; "
         "the weak network's fingers balance NM at the library VDD; delay t_FO4 at ss = (max rise + "
         "max fall)/2 over the inputs, input driven by the chosen inverter, output loading four of "
         f"them; constraint t_FO4(ss) <= {GATE_DELAY_LIMIT * 1e6:g} us (a complex gate counts as two "
         "FO4 stages of the depth-250 budget).", "",
         f"## Inverter candidates (best {len(st_inv)} energies of the search), each at its own VDD_min(ss)", "",
         "| # | sizing (W/L in um per finger) | VDD_min ss [V] | E_dyn [aJ] | E_leak [aJ] | E_tot [aJ] "
         "| E_leak/E_dyn | NM_L [mV] | NM_H [mV] | area [um^2] | |",
         "|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for k, r in enumerate(st_inv, 1):
        L.append(f"| {k} | {_desc(r['gate'])} | {r['vdd']:.3f} | {_aj(r['edyn'])} | {_aj(r['eleak'])} | "
                 f"{_aj(r['etot'])} | {r['eleak'] / r['edyn']:.2f} | {_mv(r['nml'])} | {_mv(r['nmh'])} | "
                 f"{r['area']:.4f} | {'**chosen**' if r['gate'] == inv else ''} |")
    L += ["", f"Chosen inverter: {_desc(inv)} (`cells/dulow_inv_1/dulow_inv_1.cdl`): the first of the "
          "post-layout ranking below (where it differs from the schematic ranking above, the choice "
          f"follows the post-layout one). Its schematic VDD_min(ss) re-simulated from the CDL: "
          f"{vm['vdd']:.3f} V (t_FO4 {supply._us(vm['t'])} us; {supply._us(vm['t_below'])} us at 1 mV "
          f"less). The library VDD is its post-layout VDD_min(ss) rounded up to the 10 mV of the "
          f"library's voltage tag: **{vlib:.2f} V** (`dulow/operating_point.toml`, written by the supply "
          "rule on the library's extracted dulow_inv_1, reports/supply.md); the gates and the full adder "
          "are sized at it.", ""]
    from . import sizing_post
    L += sizing_post.report_lines(ev["post"], inv, st_inv)
    rows = ev["rows"]
    mi, ki = rows[("inv", "dulow")], rows[("inv", "kit")]
    L += [f"## Table II analogue: dulow_inv_1 next to sg13g2_inv_1, tt, FO4 load, {vlib:.2f} V", "",
          "| cell | t_d tt [us] (mean of max rise, fall) | E_leak [aJ] | E_dyn [aJ] | E_tot 1 kHz [aJ] "
          "| NM_L [mV] | NM_H [mV] | area [um^2] |", "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for r in (mi, ki):
        L.append(f"| {r['cell']} | {supply._us(r['t_tt'])} | {_aj(r['eleak'])} | {_aj(r['edyn'])} | "
                 f"{_aj(r['etot'])} | {_mv(r['nm']['tt'][0])} | {_mv(r['nm']['tt'][1])} | {r['area']:.4f} |")
    L += ["", f"dulow_inv_1 at ss, {vlib:.2f} V: t_FO4 = {supply._us(mi['t_ss'])} us (rule: <= 20 us). "
          f"Energy per operation: dulow_inv_1 {mi['etot'] / ki['etot']:.2f} x sg13g2_inv_1 "
          f"(leakage {mi['eleak'] / ki['eleak']:.2f} x, dynamic {mi['edyn'] / ki['edyn']:.2f} x).", "",
          "## Noise margins at the corners (NM_L / NM_H, mV), library VDD", "",
          "| cell | " + " | ".join(CORNERS5) + " |", "|---|" + "---|" * len(CORNERS5)]
    for k in GATES:
        for who in ("dulow", "kit"):
            r = rows[(k, who)]
            L.append(f"| {r['cell']} | " + " | ".join(f"{_mv(r['nm'][c][0])} / {_mv(r['nm'][c][1])}"
                                                   for c in CORNERS5) + " |")
    L += ["", f"## Chosen gates next to the kit, {vlib:.2f} V (re-simulated from the CDLs)", "",
          "| cell | sizing | t_FO4 ss [us] | E_dyn [aJ] | E_leak [aJ] | E_tot [aJ] | NM_L tt [mV] "
          "| NM_H tt [mV] | area [um^2] |", "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for k in list(GATES)[1:]:
        for who in ("dulow", "kit"):
            r = rows[(k, who)]
            L.append(f"| {r['cell']} | {_desc(ev['chosen'][k]) if who == 'dulow' else 'kit'} | "
                     f"{supply._us(r['t_ss'])} | {_aj(r['edyn'])} | {_aj(r['eleak'])} | {_aj(r['etot'])} | "
                     f"{_mv(r['nm']['tt'][0])} | {_mv(r['nm']['tt'][1])} | {r['area']:.4f} |")
    L += ["", f"## Gate candidates of the search (stored numbers), {vlib:.2f} V", ""]
    for k in list(GATES)[1:]:
        L += [f"### {k}", "", "| sizing | t_FO4 ss [us] | E_dyn [aJ] | E_leak [aJ] | E_tot [aJ] | NM_L [mV] "
              "| NM_H [mV] | area [um^2] | choice |", "|---|---:|---:|---:|---:|---:|---:|---:|---|"]
        for r in ev["stored"][k]:
            mark = ("**chosen**" if r["gate"] == ev["chosen"][k] else
                    "too slow" if r["t_ss"] > GATE_DELAY_LIMIT else "")
            L.append(f"| {_desc(r['gate'])} | {supply._us(r['t_ss'])} | {_aj(r['edyn'])} | {_aj(r['eleak'])} | "
                     f"{_aj(r['etot'])} | {_mv(r['nml'])} | {_mv(r['nmh'])} | {r['area']:.4f} | {mark} |")
        L.append("")
    # S3 check: is "every gate chose the inverter's networks" an optimum or an artefact?
    same = [k for k in list(GATES)[1:] if (ev["chosen"][k].n, ev["chosen"][k].p) == (inv.n, inv.p)]
    lp_edge = inv.p.l in (min(INV_LP), max(INV_LP))
    L += ["## Check of the result", "",
          f"- L_P of the chosen inverter, {inv.p.l:g} um, is {'on the edge' if lp_edge else 'inside'} of the "
          f"searched range {min(INV_LP):g}..{max(INV_LP):g} um. (An earlier search stopped at L_P = 1 um and "
          "chose 1 um, i.e. its own edge; extending the range moved the optimum. Past it the PMOS is "
          "too weak for one finger: the balanced candidates need more PMOS fingers, and VDD_min and "
          "E_dyn rise.)",
          f"- Gates choosing the inverter's networks ({len(same)} of {len(GATES) - 1}: {', '.join(same) or 'none'}): "
          "each gate's choice comes from its own simulated, individually balanced candidates (tables "
          "above). Runner-up per gate (E_tot over the choice): " +
          ", ".join(f"{k} {_runner_up(ev, k)}" for k in list(GATES)[1:]) + ". Deep NMOS stacks with "
          "a single long-L PMOS have the lowest leakage in every gate while meeting the delay limit; "
          "the energies are measured per gate at the library VDD, not carried over from the inverter.",
          ""]
    L += ["## Cells", "",
          "The CDLs of " + ", ".join(sorted(LOGICAL)) + " carry these sizes (written by `python -m "
          "dulow.sizing --cdls`; `tests/test_sizing.py` checks them): every logical NMOS is a stack of "
          f"{inv.n.stack} x {inv.n.w:g}/{inv.n.l:g} um, every logical PMOS {inv.p.stack} x "
          f"{inv.p.w:g}/{inv.p.l:g} um, as chosen for each gate above; xor2 (NOR2 + AOI21), mux2 (inverter, "
          "AOI22, inverter) and buf_2 use the inverter's stacks per logical device. Drive _2 and _4 "
          "multiply the fingers (ng = 2, 4) of every device, not the width. Narrow fingers (W < 0.3 um) "
          "are drawn with dog-bone contacts (Activ widened at the contact only; internal stack nodes "
          "have no contact).", "",
          f"{FA} is sized by its stack rule (below). Not sized here: the tie cells keep their sizing "
          "(their job is a DC level under load, not switching energy; reports/postlayout.md).", ""]
    L += fa_report(ev)
    return "\n".join(L)


def fa_report(ev) -> list:
    vlib = ev["vlib"]
    rows, rule = ev["stored_fa"]
    fa = ev["fa"]
    inv = ev["chosen"]["inv"]
    lim = ", ".join(f"{o} {FA_DELAY_LIMIT[o] * 1e6:g} us ({FA_STAGES[o]} stages)" for o in ("CO", "S"))
    L = [f"## Full adder ({FA})", "",
         "The 28-transistor mirror adder (con = !maj(A, B, CI), sn from con; CO = !con, S = !sn) with the "
         f"chosen inverter's devices: W/L {inv.n.w:g}/{inv.n.l:g} um per NMOS finger, {inv.p.w:g}/{inv.p.l:g} um "
         "per PMOS. Its series chains (depth 2 in the carry and sum gates, 3 in the sum's A-B-CI chain) "
         "already stack, so the stack per logical device is searched as a rule (`python -m dulow.sizing "
         "--search-fa`, stored in `dulow/sizing_choice.toml`): " +
         "; ".join(f"**{k}**: {FA_RULES[k][0]}" for k in FA_RULES) + ". s = the chosen inverter's stack "
         f"({inv.n.stack} NMOS, {inv.p.stack} PMOS).", "",
         "Measured as the gates are, per output (each output a view of the cell, the other output "
         "unloaded): t_FO4 at ss = (max rise + max fall)/2 over every input in every sensitising state "
         "of the others (input driven by dulow_inv_1, output loading four); energy at tt with every "
         "input toggled in every state that switches S (both outputs switch where they do), leakage "
         "over all 8 input states; NM the worst of both outputs and all sensitised inputs. Delay "
         "limit: the supply rule's 20 us per FO4 stage with a complex gate as two stages (as for the "
         f"gates), along each output's path: {lim}. VDD_min(ss): the VDD where the slower output "
         f"reaches its limit, interpolated log-linearly from t at {vlib - FA_DV:.2f}, {vlib:.2f} and "
         f"{vlib + FA_DV:.2f} V. The lowest E_tot within the limits is chosen.", "",
         f"| rule | NMOS fingers | t_FO4 ss CO [us] | t_FO4 ss S [us] | VDD_min ss [V] | E_dyn [aJ] | E_leak [aJ] "
         "| E_tot [aJ] | NM_L [mV] | NM_H [mV] | choice |", "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for r in rows:
        nf = sum(FA_RULES[r["rule"]][1](inv.n.stack, d[5]) for d in LOGICAL[FA][3] if d[0] == "n")
        mark = "**chosen**" if r["rule"] == rule else ("too slow" if not fa_ok(r) else "")
        L.append(f"| {r['rule']} | {nf} | {supply._us(r['t_co'])} | {supply._us(r['t_s'])} | {r['vmin']:.3f} | "
                 f"{_aj(r['edyn'])} | {_aj(r['eleak'])} | {_aj(r['etot'])} | {_mv(r['nml'])} | {_mv(r['nmh'])} "
                 f"| {mark} |")
    L += ["", f"Re-simulated from `cells/{FA}/{FA}.cdl` ({vlib:.2f} V): t_FO4 ss CO {supply._us(fa['t_co'])} us, "
          f"S {supply._us(fa['t_s'])} us; E_dyn {_aj(fa['edyn'])} aJ, E_leak {_aj(fa['eleak'])} aJ, E_tot "
          f"{_aj(fa['etot'])} aJ; area {fa['area']:.4f} um^2. NM_L / NM_H [mV]: " +
          ", ".join(f"{c} {_mv(fa['nm'][c][0])} / {_mv(fa['nm'][c][1])}" for c in CORNERS5) + ".", "",
          "Layout: the klayout.db generator with `[layout] place = \"stacks\"` (recipe): each NMOS "
          "stack sits under the long-L PMOS of the same gate (one poly net, one gate contact), so the "
          "stacked NMOS fingers cost no width beyond the PMOS pitch; width in reports/cells.md.", ""]
    return L


def _runner_up(ev, k):
    rows = sorted((r for r in ev["stored"][k] if r["t_ss"] <= GATE_DELAY_LIMIT), key=lambda r: r["etot"])
    if len(rows) < 2:
        return "none"
    return f"{rows[1]['etot'] / rows[0]['etot']:.2f} x"


EVAL = BUILD / "sizing" / "report" / "eval.pkl"


def save_eval(ev: dict, path: Path = EVAL):
    """The build's evaluation behind reports/sizing.md (tests/test_sizing.py asserts on it)."""
    kit.save_build_result(ev, path)


def load_eval(path: Path = EVAL) -> dict:
    return kit.load_build_result(path, "reports/sizing.md")


def cli(argv=None):
    from . import sizing_post
    ap = argparse.ArgumentParser(prog="dulow sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--search", action="store_true", help="full search; rewrites dulow/sizing_choice.toml")
    ap.add_argument("--report", help="re-simulate the chosen cells and write the report here")
    ap.add_argument("--search-fa", action="store_true",
                    help="only the full adder's stack rules (a few minutes); rewrites their part of the choice file")
    ap.add_argument("--search-post", action="store_true",
                    help="only the post-layout ranking of the best inverter candidates (brief S3; "
                         "about 10 CPU-minutes); rewrites its part of the choice file")
    ap.add_argument("--search-gates", action="store_true",
                    help="the stored inverter rows and post-layout ranking: choose the post-layout first, "
                         "size the gates and the full adder at its library VDD (the end of --search)")
    ap.add_argument("--cdls", action="store_true", help="write the chosen sizes into the logic cells' CDLs")
    ap.add_argument("--workdir", default=str(BUILD / "sizing"))
    a = ap.parse_args(argv)
    try:
        if a.search:
            # schematic ranking, then the best candidates laid out, extracted and ranked again
            # (brief S3); the choice follows the post-layout ranking, the gates and the full
            # adder are sized for it at its library VDD
            rows = search_inverters(Path(a.workdir) / "search")
            post = sizing_post.search_post(None, Path(a.workdir) / "post", rows=rows)
            search_from_post(rows, post, Path(a.workdir) / "search")
        elif a.search_gates:
            ch = read_choice()
            search_from_post(stored_rows(ch, "inv"), sizing_post.stored(ch), Path(a.workdir) / "search")
        if a.search_fa and not a.search:
            ch = read_choice()
            fa = search_fa(ch["vdd"], Path(a.workdir) / "search_fa", ch)
            write_choice(stored_rows(ch, "inv"), ch["vdd"], {k: stored_rows(ch, k) for k in list(GATES)[1:]},
                         {k: gate_from(k, ch["chosen"][k]) for k in list(GATES)[1:]}, fa=fa,
                         post=sizing_post.stored(ch), chosen_inv=gate_from("inv", ch["chosen"]["inv"]))
        if a.search_post and not a.search:
            # brief S3: the best schematic candidates laid out, extracted and ranked again
            ch = read_choice()
            post = sizing_post.search_post(ch, Path(a.workdir) / "post")
            write_choice(stored_rows(ch, "inv"), ch["vdd"], {k: stored_rows(ch, k) for k in list(GATES)[1:]},
                         {k: gate_from(k, ch["chosen"][k]) for k in list(GATES)[1:]},
                         fa=stored_fa(ch) if ch["tried"].get("fa") else None, post=post,
                         chosen_inv=gate_from("inv", ch["chosen"]["inv"]))
        if a.cdls:
            write_cdls()
        if a.report:
            ev = evaluate(read_choice(), Path(a.workdir) / "report")
            supply.write(a.report, report(ev))
            save_eval(ev, Path(a.workdir) / "report" / "eval.pkl")
    except (SizingError, supply.SupplyError, spice.SpiceError, kit.KitError) + sizing_post.ERRORS as e:
        print(f"dulow sizing: {e}", file=sys.stderr)
        return 2
    return 0


main = cli

if __name__ == "__main__":
    # through the package: what the build pickles (save_eval) names dulow.sizing classes
    from dulow import sizing as _m
    sys.exit(_m.cli())
