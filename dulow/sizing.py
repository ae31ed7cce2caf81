"""Sizing engine (issue 4, "Sizing") -> reports/sizing.md and dulow/sizing_choice.toml.

Design space (as in the reference paper, without body bias, which the kit cells cannot use):
forced stack depth per network (each logical transistor -> 1, 2 or 3 series devices), L per
device type, finger width W (minimum 0.15 um or 0.3 um) and the finger count of the weak network.

Per candidate topology the weak network's fingers are chosen to balance NM_L = NM_H (VTC
unity-gain points, worst input, tt); the inverter's VDD is its own supply-rule VDD (lowest VDD
with t_FO4 <= 20 us at ss); energy at 1 kHz = E_dyn (activity 0.2) + E_leak (1 ms), at tt.
The chosen inverter fixes the library VDD; gates are then sized at that VDD.

  python -m dulow.sizing --search          full search (make sizing, minutes) -> build/sizing/search.json
  python -m dulow.sizing --report PATH     cheap rerun of the chosen candidates and the candidate
                                           list stored in dulow/sizing_choice.toml -> report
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
    for i in c.inputs:
        others = [x for x in c.inputs if x != i]
        for vals in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, vals))
            if c.logic({**v, i: 0}) != c.logic({**v, i: 1}):
                out[i] = v
                break
    return out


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
        for i, side in sensitise(c).items():
            j = len(outs)
            conn = {"Y": f"o{j}", "VDD": f"s{k}", "VSS": "0", i: f"in{k}"}
            conn.update({x: (f"s{k}" if b else "0") for x, b in side.items()})
            parts.append(c.inst(f"v{j}", conn))
            outs.append(f"v(o{j})")
            meta.append((k, i, v))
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
    for (k, i, v), y in zip(meta, cols):
        res[k].append((nm(x * v, y, v), i))
    out = []
    for r in res:
        nml = min(a[0][0] for a in r)
        nmh = min(a[0][1] for a in r)
        worst = min(r, key=lambda a: min(a[0]))[1]
        out.append((nml, nmh, worst))
    return out


def nm(vin, vout, vdd):
    """Noise margins from the unity-gain points: NM_L = VIL - VOL, NM_H = VOH - VIH with
    VOH = Vout(Vin = 0), VOL = Vout(Vin = VDD)."""
    g = np.gradient(vout, vin)
    steep = np.where(g < -1)[0]
    if len(steep) == 0:
        return (0.0, 0.0)

    def cross(a, b):      # linear interpolation of g == -1 between samples a, b
        return vin[a] + (-1 - g[a]) * (vin[b] - vin[a]) / (g[b] - g[a])
    i0, i1 = steep[0], steep[-1]
    vil = cross(i0 - 1, i0) if i0 > 0 else vin[0]
    vih = cross(i1, i1 + 1) if i1 + 1 < len(vin) else vin[-1]
    return (max(vil - vout[-1], 0.0), max(vout[0] - vih, 0.0))


# ------------------------------------------------------------------ delay (gates) and energy

def gate_delays(items, inv: Circ, corner, workdir, name="gdel"):
    """items: [(Circ, vdd)] -> [t_FO4] = (max rise + max fall)/2 over inputs; the input is driven
    by `inv` (itself loaded FO4 by the gate input and three inverters), the output drives 4 x inv."""
    half, t0, te = supply.FINE_HALF_T * 2, 1e-6, 1e-6
    parts = [f"* Dulow gate FO4, corner {corner}", spice.lib_lines(corner).rstrip(),
             f".temp {library.TEMP}", supply.OPTIONS]
    done = set()
    for c in [inv] + [c for c, _ in items]:
        if c.name not in done:
            done.add(c.name)
            parts.append(c.text)
    meta = []
    for k, (c, v) in enumerate(items):
        for i, side in sensitise(c).items():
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
            parts.append(f".meas tran tr{j} trig v(i{j}) val={h:.6g} fall=1 targ v(o{j}) val={h:.6g} rise=1")
            parts.append(f".meas tran tf{j} trig v(i{j}) val={h:.6g} rise=1 targ v(o{j}) val={h:.6g} fall=1")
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
    half, t0, te = supply.FINE_HALF_T, 1e-6, 1e-6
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
        for i, side in sensitise(c).items():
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

def inv_space():
    """Inverter topologies (PUN stack, PDN stack, L_P, L_N, finger W). Pruned by the device study
    to keep `make sizing` within minutes: minimum-width fingers (best Ion/Ioff per um for both
    types), L_P in {0.13, 0.5, 1.0} (a longer L lowers PMOS Ioff at flat Ion), L_N in {0.13, 0.3}
    (a longer L raises NMOS Ioff, but 0.3 um has the best NMOS Ion/Ioff)."""
    for sp, sn, lp, ln in itertools.product((1, 2, 3), (1, 2, 3), (0.13, 0.5, 1.0), (0.13, 0.3)):
        yield (sp, sn, lp, ln, 0.15)


NG_MAX = 5


def finger_options(kind, sp, sn, lp, ln, w):
    """Weak-network fingers: either NMOS fingers 1..NG_MAX with one PMOS finger, or the reverse."""
    opts = [Gate(kind, Net(sn, w, ln, g), Net(sp, w, lp, 1)) for g in range(1, NG_MAX + 1)]
    opts += [Gate(kind, Net(sn, w, ln, 1), Net(sp, w, lp, g)) for g in range(2, NG_MAX + 1)]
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
        score = (abs(l - h) - 1e-9 * (g.n.ng + g.p.ng), g.n.ng + g.p.ng)
        if min(l, h) <= 0:
            continue
        if key not in best or score < best[key][0]:
            best[key] = (score, g, l, h)
    return {k: v[1:] for k, v in best.items()}


def _split(lst, n=2):
    return [lst[i::n] for i in range(n)]


def search(workdir=None, log=print):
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
    inv = rows[0]["gate"]
    vlib = math.ceil(round(rows[0]["vdd"] * 100, 6)) / 100
    def one(kind):
        gg = {(sp, sn): finger_options(kind, sp, sn, inv.p.l, inv.n.l, inv.n.w)
              for sp, sn in itertools.product((1, 2, 3), (1, 2, 3))}
        b = balance(gg, {k: vlib for k in gg}, "tt", wd / f"bal_{kind}", "vtc")
        return [b[k][0] for k in sorted(b)]
    gates = supply.parallel({k: (lambda k=k: one(k)) for k in GATES if k != "inv"})
    log("gates balanced: " + ", ".join(f"{k} {len(v)}" for k, v in gates.items()))
    return rows, vlib, gates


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
    """Energy (tt, own VDD), NM (tt), t_FO4 (tt) for inverters at their VDDs."""
    wd = Path(wd)
    cs = [circ(g) for g in gates]
    items = [(c, vdds[c.name]) for c in cs]
    halves = _split(list(range(len(items))))
    jobs = {}
    for h, idx in enumerate(halves):
        if idx:
            jobs[("e", h)] = lambda idx=idx, h=h: energy([items[i] for i in idx], "tt", wd / f"en_{h}")
    jobs[("nm",)] = lambda: vtc(items, "tt", wd / "nm_tt", "vtc")
    r = supply.parallel(jobs)
    en = {}
    for h, idx in enumerate(halves):
        if idx:
            for i, e in zip(idx, r[("e", h)]):
                en[i] = e
    rows = []
    for i, (g, (c, v)) in enumerate(zip(gates, items)):
        ed, el = en[i]
        nml, nmh, _ = r[("nm",)][i]
        rows.append({"gate": g, "vdd": v, "edyn": ed, "eleak": el, "etot": ed + el,
                     "nml": nml, "nmh": nmh, "area": c.area})
    rows.sort(key=lambda x: x["etot"])
    return rows




# ------------------------------------------------------------------ choice file and report

N_KEEP = 12      # inverter candidates kept in the choice file (best energies) for the report rerun


def _net_toml(n: Net):
    return f"{{ stack = {n.stack}, w = {n.w:g}, l = {n.l:g}, ng = {n.ng} }}"


def write_choice(inv_rows, vlib, gates, chosen_gates, path=CHOICE):
    L = ["# Written by `python -m dulow.sizing --search` (make sizing). Per gate: per network",
         "# stack = series devices per logical transistor, w = um per finger, l = um, ng = fingers.",
         "# [chosen.*] are the sizes for the CDLs; [tried.*] the candidates the report re-evaluates.",
         f"vdd = {vlib:.2f}", ""]
    kinds = ["inv"] + [k for k in GATES if k != "inv"]
    for k in kinds:
        g = inv_rows[0]["gate"] if k == "inv" else chosen_gates.get(k)
        if g is None:
            continue
        L += [f"[chosen.{k}]", f"n = {_net_toml(g.n)}", f"p = {_net_toml(g.p)}", ""]
    L.append("[tried]")
    inv_list = [r["gate"] for r in inv_rows[:N_KEEP]]
    L.append("inv = [")
    L += [f"  {{ n = {_net_toml(g.n)}, p = {_net_toml(g.p)}, vdd_min = {r['vdd']:.3f} }},"
          for g, r in zip(inv_list, inv_rows)]
    L.append("]")
    for k in kinds[1:]:
        L.append(f"{k} = [")
        L += [f"  {{ n = {_net_toml(g.n)}, p = {_net_toml(g.p)} }}," for g in gates[k]]
        L.append("]")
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
    return d


def gate_from(kind, d, where="sizing_choice.toml"):
    try:
        return Gate(kind, Net(**d["n"]), Net(**d["p"]))
    except (KeyError, TypeError) as e:
        raise SizingError(f"{where}: bad {kind} entry {d}: {e}") from None


def chosen_inverters():
    """The chosen Dulow inverter (for the supply report)."""
    return [gate_from("inv", read_choice()["chosen"]["inv"]).inverter()]


def evaluate(choice, wd, log=print):
    """The cheap rerun behind reports/sizing.md: every stored candidate re-simulated."""
    wd = Path(wd)
    vlib = choice["vdd"]
    invs = [gate_from("inv", d) for d in choice["tried"]["inv"]]
    stored = {g.name: d["vdd_min"] for g, d in zip(invs, choice["tried"]["inv"])}
    inv = gate_from("inv", choice["chosen"]["inv"])
    if inv.name not in stored:
        raise SizingError(f"{CHOICE}: the chosen inverter is not among [tried].inv")
    # supply rule for the candidates (ss), from their stored VDD (fine decks only)
    vm = {}
    for part in supply.parallel({h: (lambda h=h: supply.min_vdd_many(
            [g.inverter() for g in invs[h::2]], "ss", wd / f"vmin_{h}", guess=stored))
            for h in range(2)}).values():
        vm.update(part)
    log(f"supply rule rerun for {len(invs)} inverters")
    inv_rows = evaluate_inverters(invs, {g.name: vm[g.name]["vdd"] for g in invs}, wd / "inv")
    # Table II: chosen inverter and the kit's inv_1 at the library VDD
    kc, ic = kit_circ("inv"), circ(inv)
    t2 = [(ic, vlib), (kc, vlib)]
    jobs = {"e": lambda: energy(t2, "tt", wd / "t2_e"),
            "d": lambda: supply.delays([(inv.inverter(), vlib), (_as_inv(kc), vlib)], "tt", wd / "t2_d",
                                       half=supply.FINE_HALF_T, tmax=supply.FINE_TMAX / 10)}
    for c in ("tt", "ss", "ff", "sf", "fs"):
        jobs[("nm", c)] = lambda c=c: vtc(t2, c, wd / f"t2_nm_{c}", "vtc")
    t2r = supply.parallel(jobs)
    # gates at the library VDD: NM tt, delay ss, energy tt
    gate_rows = {}
    allg = [(k, gate_from(k, d)) for k in GATES if k != "inv" for d in choice["tried"].get(k, [])]
    items = [(circ(g), vlib) for _, g in allg]
    kref = [(kit_circ(k), vlib) for k in GATES if k != "inv"]
    r = supply.parallel({
        "nm": lambda: vtc(items + kref, "tt", wd / "g_nm", "vtc"),
        "d": lambda: gate_delays(items, ic, "ss", wd / "g_d"),
        "e": lambda: energy(items + kref, "tt", wd / "g_e", load=ic),
        "dk": lambda: gate_delays(kref, ic, "ss", wd / "g_dk")})
    for n, ((k, g), (c, _)) in enumerate(zip(allg, items)):
        ed, el = r["e"][n]
        gate_rows.setdefault(k, []).append({"gate": g, "nml": r["nm"][n][0], "nmh": r["nm"][n][1],
                                            "t_ss": r["d"][n], "edyn": ed, "eleak": el, "etot": ed + el,
                                            "area": c.area})
    kit_rows = {}
    for n, (k, (c, _)) in enumerate(zip([k for k in GATES if k != "inv"], kref)):
        ed, el = r["e"][len(items) + n]
        kit_rows[k] = {"name": c.name, "nml": r["nm"][len(items) + n][0], "nmh": r["nm"][len(items) + n][1],
                       "t_ss": r["dk"][n], "edyn": ed, "eleak": el, "etot": ed + el, "area": c.area}
    chosen_gates = {}
    for k, rows in gate_rows.items():
        ok = [x for x in rows if x["t_ss"] <= GATE_DELAY_LIMIT]
        rows.sort(key=lambda x: x["etot"])
        if ok:
            chosen_gates[k] = min(ok, key=lambda x: x["etot"])["gate"]
    # NM at all corners for the chosen gates
    cg = [(circ(g), vlib) for g in chosen_gates.values()]
    nmc = supply.parallel({c: (lambda c=c: vtc(cg, c, wd / f"cg_nm_{c}", "vtc")) for c in ("tt", "ss", "ff", "sf", "fs")})
    return {"vlib": vlib, "inv": inv, "inv_rows": inv_rows, "vm": vm, "t2": t2r, "kit": kc,
            "gates": gate_rows, "kit_gates": kit_rows, "chosen": chosen_gates, "nm_corners": nmc}


def _as_inv(c: Circ):
    return supply.Inverter(c.name, c.text, c.pins, "kit")


def _aj(x):
    return f"{x * 1e18:.2f}"


def _mv(x):
    return f"{x * 1e3:.1f}"


def _desc(g: Gate):
    return (f"P: stack {g.p.stack}, {g.p.ng} x {g.p.w:g}/{g.p.l:g} | "
            f"N: stack {g.n.stack}, {g.n.ng} x {g.n.w:g}/{g.n.l:g}")


def report(ev, mode_note) -> str:
    vlib, inv = ev["vlib"], ev["inv"]
    best = ev["inv_rows"][0]
    L = ["# Sizing: stacking, L and fingers for minimum energy at 1 kHz", "",
         "Generated by `python -m dulow.sizing --report` (make target `reports/sizing.md`); do not edit.",
         mode_note, "",
         f"Objective: E = E_dyn + E_leak per operation at {FCLK / 1e3:g} kHz, E_dyn at activity {ALPHA} "
         "(supply energy of the gate per full output cycle, driven by and loading a copy of the "
         "driving inverter, leakage removed), E_leak = mean leakage over all input states (DC) x "
         f"VDD x 1 ms; tt, {library.TEMP} C. Noise margins from the VTC unity-gain points "
         "(NM_L = V_IL - V_OL, NM_H = V_OH - V_IH, V_OH/V_OL the outputs at input 0/VDD), worst input, "
         "other inputs sensitising. Each topology's weak network gets the finger count that best "
         "balances NM_L = NM_H. Constraint: t_FO4 <= 20 us at ss (reports/supply.md); an inverter "
         "candidate is evaluated at its own lowest such VDD (1 mV). Area: sum of W x L over the "
         "devices [um^2] (diffusion and wiring not included).", "",
         "## Inverter candidates (best energies of the search), each at its own VDD_min(ss)", "",
         "| # | sizing (W/L in um per finger) | VDD_min ss [V] | E_dyn [aJ] | E_leak [aJ] | E_tot [aJ] "
         "| E_leak/E_dyn | NM_L [mV] | NM_H [mV] | area [um^2] |",
         "|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for k, r in enumerate(ev["inv_rows"], 1):
        L.append(f"| {k} | {_desc(r['gate'])} | {r['vdd']:.3f} | {_aj(r['edyn'])} | {_aj(r['eleak'])} | "
                 f"{_aj(r['etot'])} | {r['eleak'] / r['edyn']:.1f} | {_mv(r['nml'])} | {_mv(r['nmh'])} | "
                 f"{r['area']:.4f} |")
    ch = [r for r in ev["inv_rows"] if r["gate"] == inv][0]
    L += ["", f"Chosen inverter: {_desc(inv)}; VDD_min(ss) = {ch['vdd']:.3f} V, so the library VDD is "
          f"**{vlib:.2f} V** (rounded up to the 10 mV of the library's voltage tag; the rounding is the "
          "timing margin kept, ss 25 C being the rule's worst corner).", ""]
    # Table II
    e, d = ev["t2"]["e"], ev["t2"]["d"]
    L += [f"## Table II analogue: chosen inverter next to sg13g2_inv_1, tt, FO4 load, {vlib:.2f} V", "",
          "| cell | t_d tt [us] (mean of rise, fall) | E_leak [aJ] | E_dyn [aJ] | E_tot 1 kHz [aJ] | NM_L [mV] "
          "| NM_H [mV] | area [um^2] |", "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for k, (c, _) in enumerate([(circ(inv), vlib), (ev["kit"], vlib)]):
        nm_ = ev["t2"][("nm", "tt")][k]
        L.append(f"| {'dulow inverter' if k == 0 else c.name} | {supply._us(supply.tfo4(d[k]))} | "
                 f"{_aj(e[k][1])} | {_aj(e[k][0])} | {_aj(e[k][0] + e[k][1])} | {_mv(nm_[0])} | "
                 f"{_mv(nm_[1])} | {c.area:.4f} |")
    L += ["", "Noise margins of these two at the corners (NM_L / NM_H, mV):", "",
          "| cell | tt | ss | ff | sf | fs |", "|---|---|---|---|---|---|"]
    for k, nmv in enumerate(("dulow inverter", "sg13g2_inv_1")):
        L.append(f"| {nmv} | " + " | ".join(f"{_mv(ev['t2'][('nm', c)][k][0])} / {_mv(ev['t2'][('nm', c)][k][1])}"
                                           for c in ("tt", "ss", "ff", "sf", "fs")) + " |")
    L += ["", f"## Gates at the library VDD = {vlib:.2f} V", "",
          f"L and finger width from the chosen inverter; forced stack depth per network 1..3; the weak "
          f"network's fingers balance NM. Delay: t_FO4 at ss = (max rise + max fall)/2 over the inputs, "
          "input driven by the chosen inverter, output loading four of them. Constraint for gates: "
          f"t_FO4(ss) <= {GATE_DELAY_LIMIT * 1e6:g} us (two inverter stages of the depth-250 budget: a "
          "complex gate counts as two FO4 inverter delays). E_dyn: toggling each input in turn, mean.", ""]
    for k, rows in ev["gates"].items():
        kr = ev["kit_gates"][k]
        chosen = ev["chosen"].get(k)
        L += [f"### {k}", "", "| sizing | t_FO4 ss [us] | E_dyn [aJ] | E_leak [aJ] | E_tot [aJ] | NM_L [mV] "
              "| NM_H [mV] | area [um^2] | choice |", "|---|---:|---:|---:|---:|---:|---:|---:|---|"]
        for r in rows:
            L.append(f"| {_desc(r['gate'])} | {supply._us(r['t_ss'])} | {_aj(r['edyn'])} | {_aj(r['eleak'])} | "
                     f"{_aj(r['etot'])} | {_mv(r['nml'])} | {_mv(r['nmh'])} | {r['area']:.4f} | "
                     f"{'**chosen**' if r['gate'] == chosen else ('too slow' if r['t_ss'] > GATE_DELAY_LIMIT else '')} |")
        L.append(f"| kit {kr['name']} | {supply._us(kr['t_ss'])} | {_aj(kr['edyn'])} | {_aj(kr['eleak'])} | "
                 f"{_aj(kr['etot'])} | {_mv(kr['nml'])} | {_mv(kr['nmh'])} | {kr['area']:.4f} | reference |")
        L.append("")
    L += ["## Noise margins of the chosen cells at the corners (NM_L / NM_H, mV)", "",
          "| gate | tt | ss | ff | sf | fs |", "|---|---|---|---|---|---|"]
    for n, k in enumerate(ev["chosen"]):
        L.append(f"| {k} | " + " | ".join(f"{_mv(ev['nm_corners'][c][n][0])} / {_mv(ev['nm_corners'][c][n][1])}"
                                        for c in ("tt", "ss", "ff", "sf", "fs")) + " |")
    L += ["", "The sizes are in `dulow/sizing_choice.toml` ([chosen.*]) for the cell CDLs.", ""]
    return "\n".join(L)


MODE_NOTE = ("The full search (`make sizing`: every topology of `inv_space()` balanced, supply rule and "
             "energy for each, then the gate stack combinations) writes `dulow/sizing_choice.toml`; "
             "the build re-simulates only the candidates stored there (all numbers below are from that "
             "rerun).")


def cli(argv=None):
    ap = argparse.ArgumentParser(prog="dulow sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--search", action="store_true", help="full search; rewrites dulow/sizing_choice.toml")
    ap.add_argument("--report", help="re-evaluate the stored candidates and write the report here")
    ap.add_argument("--workdir", default=str(BUILD / "sizing"))
    a = ap.parse_args(argv)
    try:
        if a.search:
            rows, vlib, gates = search(Path(a.workdir) / "search")
            # gate choice needs delays/energy: evaluate the stored candidates once
            write_choice(rows, vlib, gates, {})
            ev = evaluate(read_choice(), Path(a.workdir) / "pick")
            write_choice(rows, vlib, gates, ev["chosen"])
        if a.report:
            ev = evaluate(read_choice(), Path(a.workdir) / "report")
            supply.write(a.report, report(ev, MODE_NOTE))
    except (SizingError, supply.SupplyError, spice.SpiceError, kit.KitError) as e:
        print(f"dulow sizing: {e}", file=sys.stderr)
        return 2
    return 0


main = cli

if __name__ == "__main__":
    sys.exit(cli())
