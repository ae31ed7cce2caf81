"""Flip-flop benches and the three-way comparison (issue 6) -> reports/flipflops.md.

Every bench takes any netlist file holding a subcircuit with the pins
D CLK RESET_B Q Q_N VDD VSS (in any order): the hand-written CDL (flat M-lines) or an
extracted netlist. M-lines with kit device models are rewritten to X-instances (the kit's
sg13_lv_* are subcircuits in ngspice) in a copy under the bench's work folder.

Many experiments share one deck: each flip-flop instance gets its own sources, so a setup
sweep, a supply sweep or 200 Monte Carlo samples are one ngspice run each.

    python -m dulow.flipflops report     # all measurements -> reports/flipflops.md
    python -m dulow.flipflops capture NETLIST [--corner ss] [--vdd V]
    python -m dulow.flipflops promote    # copy the winner's CDL to cells/dulow_dfrbp_1/
"""
import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, library, spice
from .kit import BUILD, REPO

FLOPS = ("dulow_dfrbp_saff", "dulow_dfrbp_tg", "dulow_dfrbp_clff")
WINNER_NAME = "dulow_dfrbp_1"
PINS = ("D", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS")
WORK = BUILD / "flipflops"
REPORT = REPO / "reports" / "flipflops.md"
CLOAD = 2e-15          # F on Q and on Q_N (about four small inverter inputs)
PERIOD = 1e-3          # 1 kHz
ACTIVITY_PATTERN = (0, 0, 1, 1, 1, 1, 0, 0)   # 2 toggles in 8 cycles: activity 0.25
MC_SAMPLES = 200
MC_SEED = 6
HI, LO = 0.8, 0.2      # logic thresholds as fractions of VDD
TMAX_FRAC = 1 / 400    # max tran step as a fraction of the 1 kHz period (edges: breakpoints + LTE)
MC_TMAX_FRAC = 1 / 20  # Monte Carlo deck (checked against 1/400 in tests/test_flipflops.py)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlists
@dataclass
class Netlist:
    path: Path            # simulation-ready copy
    subckt: str
    pins: list
    source: Path


_MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)


def prepare_netlist(src, workdir, subckt=None) -> Netlist:
    """Copy `src` into `workdir` as an ngspice netlist; pick the flip-flop subcircuit.

    `subckt` defaults to the one whose name is the file stem, else the only subcircuit
    having all of PINS. Errors name the file and line."""
    src = Path(src)
    if not src.exists():
        raise BenchError(f"{src}: no such netlist")
    raw = src.read_text().splitlines()
    joined = []                      # (line number, text) with + continuations joined
    for no, line in enumerate(raw, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((no, line))
    out, subs, cur = [], {}, None
    for no, line in joined:
        s = line.strip()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        s = re.split(r"\s\$|^\$", s)[0].strip()
        tok = s.split()
        key = tok[0].upper()
        if key == ".SUBCKT":
            if len(tok) < 2:
                raise BenchError(f"{src}:{no}: .SUBCKT without a name")
            cur = tok[1]
            subs[cur] = ([t for t in tok[2:] if "=" not in t], no)
        elif key == ".ENDS":
            cur = None
        elif key[0] == "M":
            if len(tok) < 6:
                raise BenchError(f"{src}:{no}: MOS line needs D G S B MODEL: {s}")
            if _MOS_MODEL.match(tok[5]):
                s = "X" + s
        out.append(s)
    if subckt is None:
        if src.stem in subs:
            subckt = src.stem
        else:
            cands = [n for n, (p, _) in subs.items() if set(PINS) <= {x.upper() for x in p}]
            if len(cands) != 1:
                raise BenchError(f"{src}: expected one subcircuit with pins {' '.join(PINS)}, "
                                 f"found {cands or 'none'}")
            subckt = cands[0]
    if subckt not in subs:
        raise BenchError(f"{src}: no .SUBCKT {subckt}")
    pins, no = subs[subckt]
    missing = [p for p in PINS if p not in {x.upper() for x in pins}]
    if missing:
        raise BenchError(f"{src}:{no}: .SUBCKT {subckt} lacks pins {missing} (needs {' '.join(PINS)})")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    dst = workdir / f"{src.stem}.sp"
    dst.write_text("\n".join(out) + "\n")
    return Netlist(dst, subckt, pins, src)


def cut_net(src, dst, net, devices) -> Path:
    """Planted fault: in a copy of CDL `src`, move every terminal of `devices` that is on
    `net` to a new net `<net>_CUT` (the net is split in two). Returns `dst`."""
    src, dst = Path(src), Path(dst)
    devices = {d.upper() for d in devices}
    seen, out = set(), []
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() in devices:
            if net not in tok[1:5]:
                raise BenchError(f"{src}: device {tok[0]} has no terminal on {net}")
            tok[1:5] = [f"{net}_CUT" if t == net else t for t in tok[1:5]]
            seen.add(tok[0].upper())
            line = " ".join(tok)
        out.append(line)
    if seen != devices:
        raise BenchError(f"{src}: devices not found: {sorted(devices - seen)}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


# ---------------------------------------------------------------- decks
def pwl(name, node, level0, events, vdd, tr):
    """Voltage source `name` on `node`: starts at logic `level0`, switches to each
    (time, level) of `events` with transition time tr (the 50 % point is at `time`)."""
    pts = [(0.0, level0 * vdd)]
    lvl = level0
    for t, new in sorted(events):
        if new == lvl:
            continue
        a = t - tr / 2
        if a <= pts[-1][0]:
            raise BenchError(f"source {name}: events too close at {t:g}s")
        pts.append((a, lvl * vdd))
        pts.append((t + tr / 2, new * vdd))
        lvl = new
    body = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
    return f"V{name} {node} 0 PWL({body})\n"


class Deck:
    def __init__(self, corner="tt", mismatch=False, title="flip-flop bench"):
        self.corner, self.mismatch = corner, mismatch
        self.title = title
        self.includes, self.lines, self.meas = [], [], []

    def include(self, nl: Netlist):
        if nl.path not in self.includes:
            self.includes.append(nl.path)

    def ff(self, nl: Netlist, inst, nets: dict):
        self.include(nl)
        conn = " ".join(nets[p.upper()] for p in nl.pins)
        self.lines.append(f"X{inst} {conn} {nl.subckt}\n")

    def text(self, tstop, tmax, opts="method=gear"):
        lib = spice.lib_lines(self.corner)
        if self.mismatch:
            lib = f".lib cornerMOSlv.lib mos_{self.corner}_mismatch\n"
        s = f"* {self.title}\n.option seed={MC_SEED}\n" if self.mismatch else f"* {self.title}\n"
        s += lib + f".temp {library.TEMP}\n.option {opts}\n"
        s += "".join(f".include {p}\n" for p in self.includes)
        s += "".join(self.lines) + "".join(self.meas)
        s += f".tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}\n.end\n"
        return s


# ngspice now and then stops with "Timestep too small" at a clock edge (PSP, pA currents);
# which option set trips it varies from deck to deck, so a failing deck is rerun with the next
# integration setting. Only the solver settings change, never a check or the stimulus.
RETRY_OPTS = ("method=gear", "method=trap", "method=gear abstol=1e-15", "method=gear", )
# the last entry is run with a 4x smaller max step
RETRIES = []      # (deck name, options that worked) when the first setting failed


def _run(deck: Deck, tstop, tmax, workdir, name):
    t = time.time()
    for k, opts in enumerate(RETRY_OPTS):
        try:
            step = tmax / 4 if k == len(RETRY_OPTS) - 1 else tmax
            log = spice.run(deck.text(tstop, step, opts), workdir=workdir, name=name)
        except spice.SpiceError as e:
            if "Timestep too small" not in str(e) or k == len(RETRY_OPTS) - 1:
                raise
            continue
        if k:
            RETRIES.append((f"{Path(workdir).name}/{name}", opts))
        return spice.measures(log), time.time() - t


# ---------------------------------------------------------------- capture sequence
# Times in clock periods P; CLK rises at k+0.5 and falls at k+1.
# D before each edge (set at k+0.2), reset pulses, and the expected Q at sample times.
SEQ_D = [(0.2, 1), (1.2, 0), (2.2, 1), (5.2, 0)]
SEQ_RB = [(3.2, 0), (3.4, 1), (3.75, 0), (3.85, 1)]
SEQ_EDGES = 6
SEQ_SAMPLES = [            # (name, time/P, expected Q)
    ("cap1_hi", 0.95, 1), ("cap1_lo", 1.15, 1),      # captured 1, CLK high / after CLK falls
    ("cap0_hi", 1.95, 0), ("cap0_lo", 2.15, 0),      # captured 0
    ("cap1b_hi", 2.95, 1), ("cap1b_lo", 3.15, 1),
    ("rst_clk0", 3.38, 0), ("rst_rel0", 3.48, 0),    # reset with CLK low; released, holds 0
    ("cap1c_hi", 3.72, 1),                           # captured 1 at 3.5
    ("rst_clk1", 3.83, 0), ("rst_rel1", 3.98, 0),    # reset with CLK high; released, holds 0
    ("rec1_hi", 4.95, 1), ("rec1_lo", 5.15, 1),      # next edge after reset captures 1
    ("cap0b_hi", 5.95, 0), ("cap0b_lo", 6.15, 0),    # and 0
]
SEQ_STOP = 6.2


@dataclass
class Seq:
    d: list
    rb: list
    edges: int
    samples: list
    stop: float


FULL = Seq(SEQ_D, SEQ_RB, SEQ_EDGES, SEQ_SAMPLES, SEQ_STOP)
# Shorter sequence for the 200-instance Monte Carlo deck: capture 1, 0, 1, then reset while
# CLK is high and release while CLK is still high (the hardest reset case for every topology).
SHORT = Seq([(0.2, 1), (1.2, 0), (2.2, 1)], [(2.75, 0), (2.85, 1)], 3,
            [("cap1_hi", 0.95, 1), ("cap1_lo", 1.15, 1), ("cap0_hi", 1.95, 0), ("cap0_lo", 2.15, 0),
             ("cap1b_hi", 2.72, 1), ("rst_clk1", 2.83, 0), ("rst_rel1", 2.98, 0), ("rst_lo", 3.15, 0)],
            3.2)


def _capture_sources(deck, tag, vdd, period, tr, seq=FULL):
    clk = [(k + 0.5, 1) for k in range(seq.edges)] + [(k + 1.0, 0) for k in range(seq.edges)]
    deck.lines.append(pwl(f"clk{tag}", f"clk{tag}", 0, [(t * period, v) for t, v in clk], vdd, tr))
    deck.lines.append(pwl(f"d{tag}", f"d{tag}", 0, [(t * period, v) for t, v in seq.d], vdd, tr))
    deck.lines.append(pwl(f"rb{tag}", f"rb{tag}", 1, [(t * period, v) for t, v in seq.rb], vdd, tr))
    deck.lines.append(f"Vdd{tag} vdd{tag} 0 {vdd}\n")


def _capture_ff(deck, nl, tag, src, period, seq=FULL):
    deck.ff(nl, f"ff{tag}", {"D": f"d{src}", "CLK": f"clk{src}", "RESET_B": f"rb{src}",
                             "Q": f"q{tag}", "Q_N": f"qn{tag}", "VDD": f"vdd{src}", "VSS": "0"})
    deck.lines.append(f"Cq{tag} q{tag} 0 {CLOAD}\nCqn{tag} qn{tag} 0 {CLOAD}\n")
    for name, t, _ in seq.samples:
        deck.meas.append(f".meas tran q_{name}_{tag} find v(q{tag}) at={t * period:.9g}\n")
        deck.meas.append(f".meas tran qn_{name}_{tag} find v(qn{tag}) at={t * period:.9g}\n")
    # clock-to-Q of the three data captures (long setup), for the timing bench's scale
    if seq is not FULL:
        return
    for k, (edge, d) in enumerate([(0.5, 1), (1.5, 0), (2.5, 1)]):
        tt = "rise" if d else "fall"
        deck.meas.append(f".meas tran tcq{k}_{tag} trig v(clk{src}) val={{v50}} rise=1 "
                         f"td={(edge - 0.1) * period:.9g} targ v(q{tag}) val={{v50}} {tt}=1 "
                         f"td={(edge - 0.1) * period:.9g}\n")


def _judge(m, tag, vdd, seq=FULL):
    fails = []
    for name, _, want in seq.samples:
        q, qn = m.get(f"q_{name}_{tag}"), m.get(f"qn_{name}_{tag}")
        if q is None or qn is None:
            fails.append(f"{name}: not measured")
            continue
        ok_q = q > HI * vdd if want else q < LO * vdd
        ok_qn = qn < LO * vdd if want else qn > HI * vdd
        if not (ok_q and ok_qn):
            fails.append(f"{name}: Q={q:.3f} Q_N={qn:.3f} V (want Q={want})")
    return fails


@dataclass
class Capture:
    ok: bool
    fails: list
    tcq: list = field(default_factory=list)     # s, clock-to-Q of the three long-setup captures
    seconds: float = 0.0


def capture(netlist, corner="ss", vdd=None, period=PERIOD, tr=None, workdir=None, subckt=None) -> Capture:
    """Reset / capture-1 / capture-0 / reset-with-CLK-high / recovery sequence on one netlist."""
    vdd = library.VDD if vdd is None else vdd
    tr = period / 2000 if tr is None else tr
    wd = Path(workdir or WORK / f"capture_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd, subckt)
    deck = Deck(corner, title=f"capture {nl.subckt} {corner} {vdd} V")
    deck.lines.append(f".param v50={vdd / 2}\n")
    _capture_sources(deck, "0", vdd, period, tr)
    _capture_ff(deck, nl, "0", "0", period)
    m, secs = _run(deck, SEQ_STOP * period, period * TMAX_FRAC, wd, "capture")
    fails = _judge(m, "0", vdd)
    # edge 0 may see Q already at 1 (DC start state), so only edges 1 (1->0) and 2 (0->1)
    tcq = [m.get(f"tcq{k}_0") for k in (1, 2)]
    return Capture(not fails, fails, tcq, secs)


def capture_corners(netlist, corners, vdd=None, workdir=None, subckt=None) -> dict:
    with ThreadPoolExecutor(2) as ex:
        futs = {c: ex.submit(capture, netlist, c, vdd, workdir=(Path(workdir) / c) if workdir else None,
                             subckt=subckt) for c in corners}
        return {c: f.result() for c, f in futs.items()}


def vmin(netlist, corner="ss", vdds=None, period=PERIOD, workdir=None):
    """Lowest VDD (all higher ones passing too) at which the capture sequence passes."""
    vdds = vdds or [round(0.30 - 0.01 * k, 2) for k in range(21)]   # 0.30 .. 0.10
    wd = Path(workdir or WORK / f"vmin_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd)
    deck = Deck(corner, title=f"vmin {nl.subckt} {corner}")
    deck.lines.append(f".param v50=0\n")
    for i, v in enumerate(vdds):
        _capture_sources(deck, f"v{i}", v, period, period / 2000)
        _capture_ff(deck, nl, f"v{i}", f"v{i}", period)
    deck.meas = [x for x in deck.meas if not x.startswith(".meas tran tcq")]
    m, secs = _run(deck, SEQ_STOP * period, period * MC_TMAX_FRAC, wd, "vmin")
    passed = {v: not _judge(m, f"v{i}", v) for i, v in enumerate(vdds)}
    low = None
    for v in sorted(vdds, reverse=True):
        if not passed[v]:
            break
        low = v
    return low, passed, secs


def monte_carlo(netlist, n=MC_SAMPLES, corner="tt", vdd=None, period=PERIOD, workdir=None,
                tmax_frac=MC_TMAX_FRAC):
    """n mismatch samples (kit mismatch library, one random draw per device instance) running
    the capture sequence in one deck; returns (failures, n, seconds, first failure texts)."""
    vdd = library.VDD if vdd is None else vdd
    wd = Path(workdir or WORK / f"mc_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd)
    deck = Deck(corner, mismatch=True, title=f"monte carlo {nl.subckt} {corner} {vdd} V")
    deck.lines.append(f".param v50={vdd / 2}\n")
    _capture_sources(deck, "s", vdd, period, period / 2000, SHORT)
    for i in range(n):
        _capture_ff(deck, nl, f"m{i}", "s", period, SHORT)
    m, secs = _run(deck, SHORT.stop * period, period * tmax_frac, wd, "mc")
    bad = {}
    for i in range(n):
        f = _judge(m, f"m{i}", vdd, SHORT)
        if f:
            bad[i] = f
    return len(bad), n, secs, {k: v[:2] for k, v in list(bad.items())[:5]}


# ---------------------------------------------------------------- timing
def timing(netlist, corner="tt", vdd=None, tcq_hint=None, workdir=None):
    """t_setup minimising t_d-q = t_setup + t_clk-q (per data direction), t_clk-q there,
    and hold time (smallest D-change delay after the edge that still keeps the old value).

    Each instance: an edge at E0 captures v0; D switches to !v0 at E1 - ts (setup sweep)
    or D = !v0 before E1 and switches back to v0 at E1 + th (hold sweep)."""
    vdd = library.VDD if vdd is None else vdd
    wd = Path(workdir or WORK / f"timing_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd)
    c = tcq_hint or max(capture(netlist, corner, vdd, workdir=wd / "hint").tcq)
    if not c:
        raise BenchError(f"{netlist}: no clock-to-Q at {corner} {vdd} V; cannot scale the timing bench")
    tr = c / 10
    unit = 10 * c              # half period of the timing clock
    E0, E1 = unit, 3 * unit

    def build(setup_grids, hold_grid, grids):
        """setup_grids: {v0: [ts, ...]}; hold_grid: [th, ...] for both v0."""
        deck = Deck(corner, title=f"timing {nl.subckt} {corner}")
        deck.lines.append(f".param v50={vdd / 2}\n")
        deck.lines.append(pwl("clk", "clk", 0, [(E0, 1), (E0 + unit, 0), (E1, 1), (E1 + unit, 0)], vdd, tr))
        deck.lines.append(f"Vdd vdd 0 {vdd}\nVrb rb 0 {vdd}\n")

        def inst(tag, v0, events):
            deck.lines.append(pwl(f"d{tag}", f"d{tag}", v0, events, vdd, tr))
            deck.ff(nl, f"f{tag}", {"D": f"d{tag}", "CLK": "clk", "RESET_B": "rb",
                                    "Q": f"q{tag}", "Q_N": f"qn{tag}", "VDD": "vdd", "VSS": "0"})
            deck.lines.append(f"Cq{tag} q{tag} 0 {CLOAD}\nCqn{tag} qn{tag} 0 {CLOAD}\n")
            deck.meas.append(f".meas tran qend_{tag} find v(q{tag}) at={E1 + unit * 0.95:.9g}\n")
            deck.meas.append(f".meas tran qlow_{tag} find v(q{tag}) at={E1 + unit * 1.95:.9g}\n")

        k = 0
        for v0, grid in setup_grids.items():
            for ts in grid:
                tag = f"s{k}"
                inst(tag, v0, [(E1 - ts, 1 - v0)])
                edge = "rise" if v0 == 0 else "fall"
                deck.meas.append(f".meas tran tq_{tag} when v(q{tag})={{v50}} {edge}=1 td={E0 + unit:.9g}\n")
                grids[tag] = (v0, "setup", ts)
                k += 1
        for v0 in (0, 1):
            for th in hold_grid:
                tag = f"h{k}"
                inst(tag, v0, [(E0 + unit, 1 - v0), (E1 + th, v0)])
                grids[tag] = (v0, "hold", th)
                k += 1
        return deck

    def setup_result(m, grids):
        best = {}
        for tag, (v0, kind, ts) in grids.items():
            if kind != "setup":
                continue
            tq = m.get(f"tq_{tag}")
            if not _hold_ok(m, tag, 1 - v0, vdd) or tq is None or tq < E1 - ts:
                continue
            tdq = tq - (E1 - ts)
            if v0 not in best or tdq < best[v0][0]:
                best[v0] = (tdq, ts, tq - E1)
        return best

    # stage 1: coarse setup grid -c..4c, hold grid -2c..2c, both directions
    n1 = 16
    sg = [-c + 5 * c * i / (n1 - 1) for i in range(n1)]
    hg = [-2 * c + 4 * c * i / (n1 - 1) for i in range(n1)]
    g1 = {}
    m, secs = _run(build({0: sg, 1: sg}, hg, g1), E1 + 2 * unit, c / 10, wd, "timing1")
    best = setup_result(m, g1)
    hold = {}
    for v0 in (0, 1):
        # before E1, D = !v0 (to be captured); D returns to v0 at E1 + th
        oks = sorted((th, _hold_ok(m, t, 1 - v0, vdd)) for t, (w, kind, th) in g1.items()
                     if kind == "hold" and w == v0)
        h = None                      # smallest th such that every later th keeps !v0
        for th, ok in reversed(oks):
            if not ok:
                break
            h = th
        hold[v0] = h
    # stage 2: refine the setup optimum per direction (+-1 coarse step, 21 points each)
    step = 5 * c / (n1 - 1)
    fine = {}
    for v0 in (0, 1):
        if v0 not in best:
            raise BenchError(f"{netlist}: no setup point captures {1 - v0} at {corner} {vdd} V")
        fine[v0] = [best[v0][1] - step + 2 * step * i / 10 for i in range(11)]
    g2 = {}
    m2, s2 = _run(build(fine, [], g2), E1 + 2 * unit, c / 20, wd, "timing2")
    b2 = setup_result(m2, g2)
    res = {}
    for v0 in (0, 1):
        bb = b2.get(v0) or best[v0]
        res["rise" if v0 == 0 else "fall"] = {"tdq": bb[0], "tsetup": bb[1], "tcq": bb[2]}
    # hold_rise: Q captured 1 (D was 1 before the edge) and D falls back after the edge
    res["hold_rise"] = hold[0]
    res["hold_fall"] = hold[1]
    res["tcq_hint"] = c
    res["seconds"] = secs + s2
    return res


def _hold_ok(m, tag, want, vdd):
    """Q holds `want` at the end of CLK high and at the end of the following CLK low."""
    qend, qlow = m.get(f"qend_{tag}"), m.get(f"qlow_{tag}")
    if qend is None or qlow is None:
        return False
    f = (lambda q: q > HI * vdd) if want else (lambda q: q < LO * vdd)
    return f(qend) and f(qlow)


# ---------------------------------------------------------------- energy and leakage
def energy(netlist, corner="tt", vdd=None, period=PERIOD, workdir=None):
    """Energy per cycle at 1 kHz with data activity 0.25 (pattern ACTIVITY_PATTERN), split in
    leakage (state-weighted static power x time) and dynamic (the rest); leakage per state;
    energy drawn through the CLK and D pins (charge into the pins on rising inputs x VDD)."""
    vdd = library.VDD if vdd is None else vdd
    wd = Path(workdir or WORK / f"energy_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd)
    tr = period / 2000
    n = len(ACTIVITY_PATTERN)
    # cycle k: [k P, (k+1) P); D set at k+0.2, CLK rises k+0.5, falls k+1. One warm-up cycle.
    pattern = [ACTIVITY_PATTERN[-1]] + list(ACTIVITY_PATTERN) + [ACTIVITY_PATTERN[0]]
    deck = Deck(corner, title=f"energy {nl.subckt} {corner}")
    clk = [((k + 0.5) * period, 1) for k in range(len(pattern))] + \
          [((k + 1.0) * period, 0) for k in range(len(pattern))]
    deck.lines.append(pwl("clk", "clk", 0, clk, vdd, tr))
    deck.lines.append(pwl("d", "d", pattern[0], [((k + 0.2) * period, v) for k, v in enumerate(pattern)], vdd, tr))
    deck.lines.append(f"Vdd vdd 0 {vdd}\nVrb rb 0 {vdd}\n")
    deck.ff(nl, "f", {"D": "d", "CLK": "clk", "RESET_B": "rb", "Q": "q", "Q_N": "qn",
                      "VDD": "vdd", "VSS": "0"})
    deck.lines.append(f"Cq q 0 {CLOAD}\nCqn qn 0 {CLOAD}\n")
    t0, t1 = period, (n + 1) * period
    deck.meas.append(f".meas tran qtot integ i(vdd) from={t0:.9g} to={t1:.9g}\n")
    # static current per state: last 30 % of each half period (settled), cycles 1..n
    states = {}
    for k in range(1, n + 1):
        q_before = pattern[k - 1]          # Q during CLK low of cycle k (captured at k-1)
        q_after = pattern[k]               # captured at the edge k+0.5
        for half, clkv, qv in ((0, 0, q_before), (1, 1, q_after)):
            a = (k + half * 0.5 + 0.35) * period
            b = (k + half * 0.5 + 0.5) * period - 2 * tr
            key = f"clk{clkv}_q{qv}"
            name = f"i_{key}_{k}_{half}"
            deck.meas.append(f".meas tran {name} avg i(vdd) from={a:.9g} to={b:.9g}\n")
            states.setdefault(key, []).append(name)
    # pin charge on rising CLK and D (window: the edge plus 5 % of a period)
    for k in range(1, n + 1):
        e = (k + 0.5) * period
        deck.meas.append(f".meas tran qclk_{k} integ i(vclk) from={e - tr:.9g} to={e + 0.05 * period:.9g}\n")
        if pattern[k] == 1 and pattern[k - 1] == 0:
            e = (k + 0.2) * period
            deck.meas.append(f".meas tran qd_{k} integ i(vd) from={e - tr:.9g} to={e + 0.05 * period:.9g}\n")
    m, secs = _run(deck, t1 + 0.01 * period, period * TMAX_FRAC, wd, "energy")
    if "qtot" not in m:
        raise BenchError(f"{netlist}: energy measurement failed (see {wd}/energy.log)")
    e_tot = -m["qtot"] * vdd / n
    leak = {}
    for key, names in states.items():
        vals = [-m[x] * vdd for x in names if x in m]
        leak[key] = sum(vals) / len(vals)
    # leakage energy: each half period at its state's static power
    e_leak = 0.0
    for k in range(1, n + 1):
        e_leak += leak[f"clk0_q{pattern[k - 1]}"] * period / 2 + leak[f"clk1_q{pattern[k]}"] * period / 2
    e_leak /= n
    q_pins = sum(-m.get(f"qclk_{k}", 0.0) for k in range(1, n + 1)) + \
        sum(-m.get(f"qd_{k}", 0.0) for k in range(1, n + 1))
    return {"e_total": e_tot, "e_leak": e_leak, "e_dyn": e_tot - e_leak,
            "e_pins": q_pins * vdd / n, "leak": leak, "seconds": secs}


# ---------------------------------------------------------------- area
def area(name):
    js = BUILD / "gds" / f"{name}.json"
    if js.exists():
        try:
            a = json.loads(js.read_text()).get("area_um2")
        except json.JSONDecodeError as e:
            raise BenchError(f"{js}: {e}") from None
        if a:
            return float(a), "layout"
    c = cells.load(name)
    return sum(m.w * m.l * m.m for m in c.mos), "sum W*L"


# ---------------------------------------------------------------- the comparison
def compare(names=FLOPS):
    vdd = library.VDD
    res = {}
    t_all = time.time()

    def one(name):
        cdl = cells.CELLS / name / f"{name}.cdl"
        r = {"devices": len(cells.load(name).mos)}
        t = time.time()
        caps = {c: capture(cdl, c, vdd) for c in spice.CORNERS}
        r["capture"] = {c: (k.ok, k.fails[:3]) for c, k in caps.items()}
        r["timing"] = timing(cdl, "tt", vdd, tcq_hint=max(caps["tt"].tcq)) if caps["tt"].ok else None
        r["energy"] = energy(cdl, "tt", vdd)
        r["area"] = area(name)
        low, passed, _ = vmin(cdl, "ss")
        r["vmin_ss"] = low
        try:
            fails, n, secs, first = monte_carlo(cdl)
            r["mc"] = {"fails": fails, "n": n, "first": first, "seconds": secs}
        except spice.SpiceError as e:      # not run is not "no failures": excluded from the pick
            r["mc"] = {"fails": None, "n": MC_SAMPLES, "first": {}, "seconds": 0,
                       "error": str(e).splitlines()[-2:]}
        r["seconds"] = time.time() - t
        return name, r

    with ThreadPoolExecutor(2) as ex:
        for name, r in ex.map(one, names):
            res[name] = r
    return res, time.time() - t_all


def pick(res):
    ok = [n for n, r in res.items()
          if all(v[0] for v in r["capture"].values()) and r["mc"]["fails"] == 0]
    if not ok:
        return None, ok
    return min(ok, key=lambda n: res[n]["energy"]["e_total"]), ok


def _us(x):
    return "-" if x is None else f"{x * 1e6:.3f}"


def _fj(x):
    return f"{x * 1e15:.3f}"


def write_report(res, total_s, path=REPORT):
    vdd = library.VDD
    win, ok = pick(res)
    L = ["# Flip-flops with asynchronous reset compared (issue 6)", "",
         f"Generated by `python -m dulow.flipflops report` (make target `{path.relative_to(REPO)}`). "
         f"Schematic netlists (hand-written CDL) until extracted netlists exist; library VDD = {vdd} V, "
         f"{library.TEMP} C, load {CLOAD * 1e15:.0f} fF on Q and on Q_N, inputs driven by ideal "
         f"ramps (transition P/2000 = 0.5 us at 1 kHz; timing bench: t_clk-q/10).", "",
         "## Topologies", "",
         "- **dulow_dfrbp_saff** (SAFF-PMOS, first reference Sec. V, Fig. 7f): PMOS tail (on while CLK=1) "
         "feeds a PMOS input pair and a cross-coupled pair whose outputs S/R are discharged while CLK=0; "
         "a weak always-on PMOS between the pair drains keeps S/R static. Output latch without "
         "contention: QI = NOR(R, QNI), QNI = !((S+QI)·RESET_B); output inverters.",
         "- **dulow_dfrbp_tg**: transmission-gate master-slave; master NAND(M, RESET_B) with clocked-inverter "
         "feedback, slave TG with clocked NAND(SQ, RESET_B) feedback; 3-stacked pull-down widened (2 fingers), "
         "2-stacked pull-downs widened to 0.5 um.",
         "- **dulow_dfrbp_clff** (contention-less, second reference Sec. 3.1): each latch node written only by "
         "clocked (tri-state) gates enabled on opposite phases, so no pass gate ever fights a feedback gate; "
         "reset by PMOS pull-ups on MB/SB with a shared cut NMOS per latch.",
         "- Sizing, alike for all three: every PMOS L = 0.5 um (about 5x less leakage than L = 0.13 um for "
         "about 15 % less drive, reports/devices.md section 2; it also balances P with N at equal W), NMOS "
         "L = 0.13 um; 2- and 3-stacks widened (0.5 um, or 2 fingers 0.72 um). The SAFF's always-on short "
         "PMOS is W/L = 0.3/2.0 um (the ratio of the first 0.15/1.0 um, widened so that its diffusion "
         "can be contacted; at L = 0.26 um it overrode the input pair at ff).", "",
         "## Comparison (tt unless stated)", "",
         "| | " + " | ".join(res) + " |", "|---|" + "---:|" * len(res)]

    def row(label, f):
        L.append(f"| {label} | " + " | ".join(f(r) for r in res.values()) + " |")

    row("transistors", lambda r: str(r["devices"]))
    row("area um² (source)", lambda r: f"{r['area'][0]:.3f} ({r['area'][1]})")

    def tim(key, field_, rr="timing"):
        return lambda r: _us(r[rr][key][field_]) if r.get(rr) and r[rr].get(key) else "-"
    for rr, lab in (("timing", "tt"),):
        row(f"t_d-q rise Q, us ({lab})", tim("rise", "tdq", rr))
        row(f"t_d-q fall Q, us ({lab})", tim("fall", "tdq", rr))
        row(f"  at t_setup rise / fall, us ({lab})",
            lambda r, rr=rr: f"{_us(r[rr]['rise']['tsetup'])} / {_us(r[rr]['fall']['tsetup'])}" if r.get(rr) else "-")
        row(f"  t_clk-q rise / fall, us ({lab})",
            lambda r, rr=rr: f"{_us(r[rr]['rise']['tcq'])} / {_us(r[rr]['fall']['tcq'])}" if r.get(rr) else "-")
        row(f"hold time (D 1->0 / 0->1 after edge), us ({lab})",
            lambda r, rr=rr: f"{_us(r[rr]['hold_fall'])} / {_us(r[rr]['hold_rise'])}" if r.get(rr) else "-")
    row("energy / cycle @1 kHz, a=0.25, fJ", lambda r: _fj(r["energy"]["e_total"]))
    row("  leakage part, fJ", lambda r: _fj(r["energy"]["e_leak"]))
    row("  dynamic part, fJ", lambda r: _fj(r["energy"]["e_dyn"]))
    row("  CLK+D pin energy (driver side), fJ", lambda r: _fj(r["energy"]["e_pins"]))
    for key in ("clk0_q0", "clk0_q1", "clk1_q0", "clk1_q1"):
        row(f"leakage pW, CLK={key[3]} Q={key[-1]}", lambda r, k=key: f"{r['energy']['leak'][k] * 1e12:.2f}")
    for c in spice.CORNERS:
        row(f"captures at {c} ({vdd} V)", lambda r, c=c: "yes" if r["capture"][c][0] else "**NO**")
    row("lowest VDD capturing at ss (1 kHz), V", lambda r: "-" if r["vmin_ss"] is None else f"{r['vmin_ss']:.2f}")
    row(f"Monte Carlo tt mismatch: failures / samples",
        lambda r: "**not run** (ngspice)" if r["mc"]["fails"] is None else f"{r['mc']['fails']} / {r['mc']['n']}")
    row("bench wall time, s", lambda r: f"{r['seconds']:.0f}")
    L += ["", "Definitions: t_d-q = t_setup + t_clk-q from the D 50 % point to the Q 50 % point, minimised "
          "over t_setup (swept -1..4 t_clk-q, then refined to 1/10 of the coarse step) per Q direction. "
          "Hold time: smallest delay after the CLK 50 % point at which D may change back and the old "
          "value is still kept (Q checked at the end of CLK high and of the next CLK low); negative means "
          "D may change before the edge. Energy: VDD charge over 8 cycles of the pattern "
          f"{''.join(map(str, ACTIVITY_PATTERN))} (2 toggles in 8 cycles = activity 0.25); leakage = "
          "static current measured in each settled half period, weighted by time; dynamic = the rest. "
          "Capture: reset with CLK low, reset with CLK high (released while CLK high: Q must stay 0), "
          "capture 1, 0, 1, recovery; Q and Q_N checked high > 0.8 VDD, low < 0.2 VDD, during CLK high "
          "and after CLK falls. Lowest VDD: one deck with 21 instances 0.30..0.10 V at ss, 1 kHz. "
          f"Monte Carlo: {MC_SAMPLES} instances in one deck with `.lib cornerMOSlv.lib mos_tt_mismatch` "
          "(the kit's agauss per device instance: delvto, factuo, w, l), seed "
          f"{MC_SEED}, capture sequence at the library VDD.", ""]
    for n, r in res.items():
        bad = {c: v[1] for c, v in r["capture"].items() if not v[0]}
        if bad:
            L.append(f"- {n} capture failures: " + "; ".join(f"{c}: {', '.join(f)}" for c, f in bad.items()))
        if r["mc"].get("error"):
            L.append(f"- {n} Monte Carlo deck did not finish: {' '.join(r['mc']['error'])}")
        if r["mc"]["fails"]:
            L.append(f"- {n} Monte Carlo failures (first): {r['mc']['first']}")
    L += ["", "## Winner", ""]
    if win:
        others = sorted(ok, key=lambda n: res[n]["energy"]["e_total"])
        e = res[win]["energy"]
        L.append(f"**{win}** -> `{WINNER_NAME}`: lowest energy per cycle at 1 kHz "
                 f"({_fj(e['e_total'])} fJ, of which {_fj(e['e_leak'])} fJ leakage) among the flip-flops "
                 f"that capture at every corner and in every Monte Carlo sample ({', '.join(others)}).")
        if set(ok) != set(res):
            L.append(f"Excluded (corner or Monte Carlo failures): {', '.join(sorted(set(res) - set(ok)))}.")
        same = _winner_matches(win)
        L.append("" if same else
                 f"\n**Note:** cells/{WINNER_NAME}/{WINNER_NAME}.cdl does not equal {win} renamed; "
                 f"run `python -m dulow.flipflops promote`.")
    else:
        L.append("No flip-flop captures at every corner and in every Monte Carlo sample: no winner.")
    if RETRIES:
        L += ["", "Decks rerun with another integration setting after ngspice's \"Timestep too small\": "
              + ", ".join(f"{d} ({o})" for d, o in RETRIES) + "."]
    L += ["", f"Total bench wall time {total_s:.0f} s (two parallel workers).", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return win


def _renamed_cdl(win):
    text = (cells.CELLS / win / f"{win}.cdl").read_text()
    return text.replace(win, WINNER_NAME)


def _winner_matches(win):
    p = cells.CELLS / WINNER_NAME / f"{WINNER_NAME}.cdl"
    return p.exists() and p.read_text() == _renamed_cdl(win)


def promote(win):
    d = cells.CELLS / WINNER_NAME
    d.mkdir(exist_ok=True)
    (d / f"{WINNER_NAME}.cdl").write_text(_renamed_cdl(win))
    (d / "recipe.toml").write_text((cells.CELLS / win / "recipe.toml").read_text())
    return d


def main(argv=None):
    ap = argparse.ArgumentParser(prog="dulow.flipflops")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("report")
    cp = sub.add_parser("capture")
    cp.add_argument("netlist")
    cp.add_argument("--corner", default="ss")
    cp.add_argument("--vdd", type=float, default=None)
    pr = sub.add_parser("promote")
    pr.add_argument("--cell", default=None, help="default: the winner in build/flipflops/results.json")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        res, total = compare()
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / "results.json").write_text(json.dumps(res, indent=1, default=str))
        win = write_report(res, total)
        print(f"wrote {REPORT} (winner {win}, {total:.0f} s)")
        return 0
    if a.cmd == "capture":
        r = capture(a.netlist, a.corner, a.vdd)
        print("PASS" if r.ok else "FAIL", *r.fails, sep="\n")
        return 0 if r.ok else 1
    if a.cmd == "promote":
        win = a.cell
        if not win:
            res = json.loads((WORK / "results.json").read_text())
            win, _ = pick(res)
        if not win:
            print("no winner", file=sys.stderr)
            return 1
        print(f"wrote {promote(win)} from {win}")
        return 0


if __name__ == "__main__":
    sys.exit(main())
