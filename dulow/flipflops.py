"""Flip-flop benches and the three-way comparison (brief C13-C16) -> reports/flipflops.md.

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
CAPTURE_TMAX_FRAC = 1 / 20   # capture deck (the same check); the energy deck keeps TMAX_FRAC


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

    def netlist(self, opts="method=gear"):
        lib = spice.lib_lines(self.corner)
        if self.mismatch:
            lib = f".lib cornerMOSlv.lib mos_{self.corner}_mismatch\n"
        # no `.option seed` (mc_source re-reads the netlist: it would restart the same draws);
        # the Monte Carlo loop sets the seed once (setseed)
        s = f"* {self.title}\n" + lib + f".temp {library.TEMP}\n.option {opts}\n"
        s += "".join(f".include {p}\n" for p in self.includes)
        return s + "".join(self.lines) + "".join(self.meas)

    def text(self, tstop, tmax, opts="method=gear"):
        return self.netlist(opts) + f".tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}\n.end\n"


# ngspice now and then stops with "Timestep too small" at a clock edge (PSP, pA currents);
# which option set trips it varies from deck to deck, so a failing deck is rerun with the next
# integration setting. Only the solver settings change, never a check or the stimulus.
RETRY_OPTS = ("method=gear", "method=trap", "method=gear abstol=1e-15", "method=gear maxord=1",
              "method=gear", )
# the last entry is run with a 4x smaller max step. Backward Euler (maxord=1) finishes the one
# Monte Carlo sample of the extracted contention-less flip-flop (32 of 200) that stopped with
# "Timestep too small" at a clock edge under every other setting (so did trap trtol=1 and gear
# chgtol=1e-17)
RETRIES = []      # (deck name, options that worked) when the first setting failed
_OPT_DEFAULTS = {"method": "gear", "abstol": "1e-12", "maxord": "2"}   # restored after a retry setting


def _run(deck: Deck, tstop, tmax, workdir, name):
    t = time.time()
    for k, opts in enumerate(RETRY_OPTS):
        try:
            step = tmax / 4 if k == len(RETRY_OPTS) - 1 else tmax
            log = spice.run(deck.text(tstop, step, opts), workdir=workdir, name=name, threads=1)
        except spice.SpiceError as e:
            if "Timestep too small" not in str(e) or k == len(RETRY_OPTS) - 1:
                raise
            continue
        if k:
            RETRIES.append((f"{Path(workdir).parent.name}/{Path(workdir).name}/{name}", opts))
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
    d0: int = 0           # D before its first event


FULL = Seq(SEQ_D, SEQ_RB, SEQ_EDGES, SEQ_SAMPLES, SEQ_STOP)
# Shorter sequence for the Monte Carlo samples: capture 1, 0, 1, then reset while CLK is high and
# release while CLK is still high (the hardest reset case for every topology). D changes at the
# falling CLK edges (a legal time for a rising-edge flip-flop; the slave must hold while the
# master follows the new D), so that 8 event times (each costs ngspice ~14 timepoints) cover it.
SHORT = Seq([(1.0, 0), (2.0, 1)], [(2.75, 0), (2.85, 1)], 3,
            [("cap1_hi", 0.95, 1), ("cap1_lo", 1.45, 1), ("cap0_hi", 1.95, 0), ("cap0_lo", 2.45, 0),
             ("cap1b_hi", 2.72, 1), ("rst_clk1", 2.83, 0), ("rst_rel1", 2.98, 0), ("rst_lo", 3.15, 0)],
            3.2, d0=1)


def _capture_sources(deck, tag, vdd, period, tr, seq=FULL):
    clk = [(k + 0.5, 1) for k in range(seq.edges)] + [(k + 1.0, 0) for k in range(seq.edges)]
    deck.lines.append(pwl(f"clk{tag}", f"clk{tag}", 0, [(t * period, v) for t, v in clk], vdd, tr))
    deck.lines.append(pwl(f"d{tag}", f"d{tag}", seq.d0, [(t * period, v) for t, v in seq.d], vdd, tr))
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

    def output_latch_broken(self, vdd) -> list:
        """The checks that show a broken output-latch loop: a captured 1 lost once CLK falls
        (cap1_lo, cap1b_lo, rec1_lo), or Q and Q_N within a fifth of VDD of each other (the two
        sides of the loop no longer complementary). Measured on the SAFF with QI's feedback cut:
        at 0.28 V a held 1 was lost; at 0.30 V Q and Q_N both stood at VDD when a 0 was captured."""
        out = []
        for f in self.fails:
            m = re.search(r"Q=([-0-9.]+) Q_N=([-0-9.]+)", f)
            if f.startswith(("cap1_lo", "cap1b_lo", "rec1_lo")) or \
                    (m and abs(float(m.group(1)) - float(m.group(2))) < 0.2 * vdd):
                out.append(f)
        return out


def capture(netlist, corner="ss", vdd=None, period=PERIOD, tr=None, workdir=None, subckt=None,
            tmax_frac=CAPTURE_TMAX_FRAC) -> Capture:
    """Reset / capture-1 / capture-0 / reset-with-CLK-high / recovery sequence on one netlist."""
    vdd = library.VDD if vdd is None else vdd
    tr = period / 2000 if tr is None else tr
    wd = Path(workdir or WORK / f"capture_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd, subckt)
    deck = Deck(corner, title=f"capture {nl.subckt} {corner} {vdd} V")
    deck.lines.append(f".param v50={vdd / 2}\n")
    _capture_sources(deck, "0", vdd, period, tr)
    _capture_ff(deck, nl, "0", "0", period)
    m, secs = _run(deck, SEQ_STOP * period, period * tmax_frac, wd, "capture")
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
    """Lowest VDD of the grid `vdds` at which the capture sequence passes, by bisection (one
    flip-flop per deck; capture is taken as monotonic in VDD: passing at the top of the grid,
    failing below the result). -> (lowest or None, {vdd: passed} for the VDDs run, seconds)."""
    vdds = sorted(vdds or [round(0.10 + 0.01 * k, 2) for k in range(21)])   # 0.10 .. 0.30
    wd = Path(workdir or WORK / f"vmin_{Path(netlist).stem}_{corner}")
    passed, secs = {}, 0.0

    def ok(i):
        nonlocal secs
        v = vdds[i]
        r = capture(netlist, corner, v, period, workdir=wd / f"{v:.2f}")
        passed[v] = r.ok
        secs += r.seconds
        return r.ok
    lo, hi = 0, len(vdds) - 1
    if not ok(hi):
        return None, passed, secs
    if ok(lo):
        return vdds[lo], passed, secs
    while hi - lo > 1:            # lo fails, hi passes
        mid = (lo + hi) // 2
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return vdds[hi], passed, secs


def monte_carlo(netlist, n=MC_SAMPLES, corner="tt", vdd=None, period=PERIOD, workdir=None,
                tmax_frac=MC_TMAX_FRAC):
    """n mismatch samples (kit mismatch library: one agauss draw per device instance) of the
    SHORT capture sequence; returns (failures, n, seconds, first failure texts).

    One ngspice process, one flip-flop instance: a `.control` loop runs the transient, measures,
    and `mc_source` re-reads the netlist (new draws, the seed stream continuing) for the next
    sample. One instance per run: in a deck of many instances every timepoint waits for the
    slowest instance's Newton iterations (measured 0.43 s per sample alone, 0.48 s per sample
    for 20 in one deck, 0.95 s for 200). A sample whose transient stops early ("Timestep too
    small") is rerun with the next RETRY_OPTS setting, same draws."""
    vdd = library.VDD if vdd is None else vdd
    wd = Path(workdir or WORK / f"mc_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd)
    deck = Deck(corner, mismatch=True, title=f"monte carlo {nl.subckt} {corner} {vdd} V")
    _capture_sources(deck, "s", vdd, period, period / 2000, SHORT)
    _capture_ff(deck, nl, "m", "s", period, SHORT)
    deck.meas = []                        # measured in the .control loop
    tstop = SHORT.stop * period
    tmax = period * tmax_frac
    names = [f"{q}_{name}" for name, _, _ in SHORT.samples for q in ("q", "qn")]
    meas = "".join(f"    meas tran {q}_{name} find v({q}m) at={t * period:.9g}\n"
                   for name, t, _ in SHORT.samples for q in ("q", "qn"))
    ctl = [".control", f"setseed {MC_SEED}", "let k = 0", f"dowhile k < {n}", "  let ok = 0"]
    for r, opts in enumerate(RETRY_OPTS):
        step = tmax / 4 if r == len(RETRY_OPTS) - 1 else tmax
        ctl += ["  if ok = 0"] + [f"    option {o}" for o in opts.split()] + \
               [f"    tran {step:.6g} {tstop:.9g} 0 {step:.6g}",
                f"    if time[length(time) - 1] > {tstop * 0.9999:.9g}", "      let ok = 1",
                f"      echo MCTRY $&k {r}", "    end"] + \
               [f"    option {o.split('=')[0]}={_OPT_DEFAULTS[o.split('=')[0]]}" for o in opts.split()] + ["  end"]
    ctl += ["  if ok = 1", meas.rstrip("\n"),
            "    echo MCSAMPLE $&k " + " ".join(f"$&{x}" for x in names), "  else",
            "    echo MCNOTRAN $&k", "  end", "  destroy all", "  mc_source", "  let k = k + 1",
            "end", "quit", ".endc"]
    text = deck.netlist() + "\n".join(ctl) + "\n.end\n"
    t0 = time.time()
    log = spice.run(text, workdir=wd, name="mc", threads=1)
    secs = time.time() - t0
    samples, tries, notran = {}, {}, []
    for line in log.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "MCSAMPLE" and len(tok) == 2 + len(names):
            samples[int(tok[1])] = dict(zip(names, map(float, tok[2:])))
        elif tok[0] == "MCTRY":
            tries[int(tok[1])] = int(tok[2])
        elif tok[0] == "MCNOTRAN":
            notran.append(int(tok[1]))
    if notran or len(samples) != n:
        raise BenchError(f"{wd}/mc.log: {n} samples asked, {len(samples)} measured"
                         + (f"; no transient finished for samples {notran}" if notran else ""))
    for k, r in tries.items():
        if r:
            RETRIES.append((f"{wd.name}/mc sample {k}", RETRY_OPTS[r]))
    bad = {}
    for k in range(n):
        f = _judge({f"{x}_m": v for x, v in samples[k].items()}, "m", vdd, SHORT)
        if f:
            bad[k] = f
    return len(bad), n, secs, {k: v[:2] for k, v in list(bad.items())[:5]}


# ---------------------------------------------------------------- timing
TIMING_TMAX = 1 / 20    # max step of a timing deck in units of t_clk-q (dulow_dfrbp_tg: t_d-q within
                        # 0.8 % of the search with t_clk-q/50 and a 10 t_clk-q half period)
TIMING_GRID = 6         # coarse setup points over -1..4 t_clk-q per direction
TIMING_GOLDEN = 7       # golden-section refinements of t_setup around the best coarse point
TIMING_BISECT = 6       # bisection steps of the hold time over -2..2 t_clk-q
TIMING_UNIT = 5         # half period of the timing clock in units of t_clk-q


def timing(netlist, corner="tt", vdd=None, tcq_hint=None, workdir=None, tmax_frac=TIMING_TMAX):
    """t_setup minimising t_d-q = t_setup + t_clk-q (per data direction), t_clk-q there,
    and hold time (smallest D-change delay after the edge that still keeps the old value).

    One flip-flop per deck (in a deck of many, each instance's own D edge adds its timepoints to
    all the others): an edge at E0 captures v0; D switches to !v0 at E1 - ts (setup) or D = !v0
    before E1 and switches back to v0 at E1 + th (hold). t_setup: a coarse grid (TIMING_GRID
    points, -1..4 t_clk-q), then golden-section search within one coarse step of the best point;
    a point that does not capture counts as infinitely slow. Hold: bisection over -2..2 t_clk-q
    for the smallest delay that still keeps the old value (the kept/lost boundary is assumed to
    be single)."""
    vdd = library.VDD if vdd is None else vdd
    wd = Path(workdir or WORK / f"timing_{Path(netlist).stem}_{corner}")
    nl = prepare_netlist(netlist, wd)
    c = tcq_hint or max(capture(netlist, corner, vdd, workdir=wd / "hint").tcq)
    if not c:
        raise BenchError(f"{netlist}: no clock-to-Q at {corner} {vdd} V; cannot scale the timing bench")
    tr = c / 10
    unit = TIMING_UNIT * c     # half period of the timing clock
    E0, E1 = unit, 3 * unit
    runs = [0, 0.0]            # decks, seconds

    def run(points):
        """points: [(kind, v0, t)], one instance each, in one deck -> [result]. Setup: (t_d-q,
        t_clk-q) or None; hold: kept or not."""
        deck = Deck(corner, title=f"timing {nl.subckt} {corner} {points}")
        deck.lines.append(f".param v50={vdd / 2}\n")
        deck.lines.append(pwl("clk", "clk", 0, [(E0, 1), (E0 + unit, 0), (E1, 1), (E1 + unit, 0)], vdd, tr))
        deck.lines.append(f"Vdd vdd 0 {vdd}\nVrb rb 0 {vdd}\n")
        for tag, (kind, v0, t) in enumerate(points):
            events = [(E1 - t, 1 - v0)] if kind == "setup" else [(E0 + unit, 1 - v0), (E1 + t, v0)]
            deck.lines.append(pwl(f"d{tag}", f"d{tag}", v0, events, vdd, tr))
            deck.ff(nl, f"f{tag}", {"D": f"d{tag}", "CLK": "clk", "RESET_B": "rb",
                                    "Q": f"q{tag}", "Q_N": f"qn{tag}", "VDD": "vdd", "VSS": "0"})
            deck.lines.append(f"Cq{tag} q{tag} 0 {CLOAD}\nCqn{tag} qn{tag} 0 {CLOAD}\n")
            deck.meas.append(f".meas tran qend_{tag} find v(q{tag}) at={E1 + unit * 0.95:.9g}\n")
            deck.meas.append(f".meas tran qlow_{tag} find v(q{tag}) at={E1 + unit * 1.95:.9g}\n")
            if kind == "setup":
                edge = "rise" if v0 == 0 else "fall"
                deck.meas.append(f".meas tran tq_{tag} when v(q{tag})={{v50}} {edge}=1 td={E0 + unit:.9g}\n")
        m, secs = _run(deck, E1 + 2 * unit, c * tmax_frac, wd, f"timing{runs[0]}")
        runs[0] += 1
        runs[1] += secs
        out = []
        for tag, (kind, v0, t) in enumerate(points):
            ok = _hold_ok(m, tag, 1 - v0, vdd)
            tq = m.get(f"tq_{tag}")
            if kind == "hold":
                out.append(ok)
            elif not ok or tq is None or tq < E1 - t:
                out.append(None)
            else:
                out.append((tq - (E1 - t), tq - E1))      # t_d-q, t_clk-q
        return out

    def search(v0):
        """one direction's searches; yields (kind, t), receives the result"""
        seen = {}

        def tdq(t):
            return math.inf if seen[t] is None else seen[t][0]
        step = 5 * c / (TIMING_GRID - 1)
        for i in range(TIMING_GRID):
            t = -c + step * i
            seen[t] = yield ("setup", t)
        best = min(seen, key=tdq)
        if tdq(best) == math.inf:
            raise BenchError(f"{netlist}: no setup point captures {1 - v0} at {corner} {vdd} V")
        # golden section on [best - step, best + step]
        g = (math.sqrt(5) - 1) / 2
        a, b = best - step, best + step
        x1, x2 = b - g * (b - a), a + g * (b - a)
        for t in (x1, x2):
            seen[t] = yield ("setup", t)
        for _ in range(TIMING_GOLDEN):
            if tdq(x1) <= tdq(x2):
                b, x2 = x2, x1
                x1 = b - g * (b - a)
                seen[x1] = yield ("setup", x1)
            else:
                a, x1 = x1, x2
                x2 = a + g * (b - a)
                seen[x2] = yield ("setup", x2)
        ts = min(seen, key=tdq)
        out = {"tdq": seen[ts][0], "tsetup": ts, "tcq": seen[ts][1]}
        # hold: D = !v0 captured at E1, back to v0 at E1 + th; smallest th keeping !v0
        lo, hi = -2 * c, 2 * c
        if not (yield ("hold", hi)):
            h = None
        elif (yield ("hold", lo)):
            h = lo
        else:
            for _ in range(TIMING_BISECT):
                mid = (lo + hi) / 2
                if (yield ("hold", mid)):
                    hi = mid
                else:
                    lo = mid
            h = hi
        return out, h

    # one instance per deck: two in one deck (both directions) cost more CPU than two decks
    done = {}
    for v0 in (0, 1):
        gen = search(v0)
        r = next(gen)
        while True:
            try:
                r = gen.send(run([(r[0], v0, r[1])])[0])
            except StopIteration as e:
                done[v0] = e.value
                break
    res = {}
    for v0, (st, h) in done.items():
        res["rise" if v0 == 0 else "fall"] = st
        # hold_rise: Q captured 1 (D was 1 before the edge) and D falls back after the edge
        res["hold_rise" if v0 == 0 else "hold_fall"] = h
    res["tcq_hint"] = c
    res["seconds"] = runs[1]
    res["decks"] = runs[0]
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
def extracted(name) -> Path:
    """The flip-flop's extracted netlist (klayout-pex 2.5D of build/gds/<name>.gds, the same
    extraction the library cells get: build/pex/<name>.spice, made by the build's pex rule)."""
    from . import extract
    p = extract.PEX / f"{name}.spice"
    if not p.exists():
        raise BenchError(f"{p} missing: `make {p.relative_to(REPO)}` extracts {name} "
                         f"(needs build/gds/{name}.gds from `make cells`)")
    return p


def compare(names=FLOPS):
    vdd = library.VDD
    res = {}
    t_all = time.time()

    def one(name):
        nl = extracted(name)
        r = {"devices": len(cells.load(name).mos), "netlist": str(nl.relative_to(REPO))}
        t = time.time()
        caps = {c: capture(nl, c, vdd) for c in spice.CORNERS}
        r["capture"] = {c: (k.ok, k.fails[:3]) for c, k in caps.items()}
        r["timing"] = timing(nl, "tt", vdd, tcq_hint=max(caps["tt"].tcq)) if caps["tt"].ok else None
        r["energy"] = energy(nl, "tt", vdd)
        r["area"] = area(name)
        low, passed, _ = vmin(nl, "ss")
        r["vmin_ss"] = low
        r["vmin_runs"] = {f"{v:.2f}": ok for v, ok in sorted(passed.items())}
        try:
            fails, n, secs, first = monte_carlo(nl)
            r["mc"] = {"fails": fails, "n": n, "first": first, "seconds": secs}
        except (spice.SpiceError, BenchError) as e:   # not run is not "no failures": excluded from the pick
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


def render(data):
    """reports/flipflops.md from the build's results (build/flipflops/results.json, as loaded)"""
    res = data["results"]
    vdd = library.VDD
    win, ok = pick(res)
    L = ["# Flip-flops with asynchronous reset compared (brief C13-C16)", "",
         f"Generated by `python -m dulow.flipflops report` (make target `{REPORT.relative_to(REPO)}`). "
         f"Extracted netlists (klayout-pex 2.5D of each layout, `build/pex/<cell>.spice`); library VDD = {vdd} V, "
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
    L += ["", "Definitions: t_d-q = t_setup + t_clk-q from the D 50 % point to the Q 50 % point, minimised "
          "over t_setup per Q direction (search below). "
          "Hold time: smallest delay after the CLK 50 % point at which D may change back and the old "
          "value is still kept (Q checked at the end of CLK high and of the next CLK low); negative means "
          "D may change before the edge. Energy: VDD charge over 8 cycles of the pattern "
          f"{''.join(map(str, ACTIVITY_PATTERN))} (2 toggles in 8 cycles = activity 0.25); leakage = "
          "static current measured in each settled half period, weighted by time; dynamic = the rest. "
          "Capture: reset with CLK low, reset with CLK high (released while CLK high: Q must stay 0), "
          "capture 1, 0, 1, recovery; Q and Q_N checked high > 0.8 VDD, low < 0.2 VDD, during CLK high "
          "and after CLK falls. Lowest VDD: the capture sequence at ss, 1 kHz, bisection over a 10 mV grid "
          "0.10..0.30 V (capture taken as monotonic in VDD; the VDDs run are in build/flipflops/results.json). "
          f"Monte Carlo: {MC_SAMPLES} samples with `.lib cornerMOSlv.lib mos_tt_mismatch` "
          "(the kit's agauss per device instance: delvto, factuo, w, l), one flip-flop in one ngspice run, "
          f"its `.control` loop redrawing the mismatch with `mc_source` (setseed {MC_SEED}); per sample a "
          "shorter capture sequence at the library VDD: capture 1, 0, 1 (D changing at the falling CLK "
          "edges), reset while CLK is high and released while CLK is high, Q and Q_N checked as above. "
          "t_setup search: one flip-flop per deck, 6 setup points over -1..4 t_clk-q, then 7 golden-section "
          "steps within one grid step of the best; hold: bisection (6 steps) over -2..2 t_clk-q, so "
          "resolution t_clk-q/16 (a hold of 0.000 is the bisection's first midpoint); max step "
          f"t_clk-q/{round(1 / TIMING_TMAX)}. Capture and Monte Carlo decks: max step P/{round(1 / CAPTURE_TMAX_FRAC)} "
          f"(checked against a 20x smaller one in tests/test_flipflops.py); energy deck P/{round(1 / TMAX_FRAC)}.", ""]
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
    # which samples need the second setting is not the same from run to run (measured: clff
    # sample 0 in one of two identical runs), so the list stays out of the committed report
    L += ["", "Monte Carlo samples and decks that stop with ngspice's \"Timestep too small\" "
          "are rerun with another integration setting (same circuit and stimulus); the list of "
          "this run is in build/flipflops/results.json (`retries`)."]
    L += [""]
    return "\n".join(L)


RESULTS = WORK / "results.json"
BUILT_REPORT = WORK / "flipflops.md"


def write_report(res, seconds, cpu):
    """results.json (the numbers), build/flipflops/flipflops.md and reports/flipflops.md (both
    rendered from the JSON as stored, so a test can render it again and compare)."""
    data = {"results": res, "retries": [list(x) for x in sorted(set(RETRIES))],
            "wall_s": round(seconds, 1), "cpu_s": round(cpu, 1)}
    WORK.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text(json.dumps(data, indent=1, default=str) + "\n")
    text = render(json.loads(RESULTS.read_text()))
    for p in (BUILT_REPORT, REPORT):
        p.parent.mkdir(parents=True, exist_ok=True)
        tmp = p.with_suffix(".md.tmp")
        tmp.write_text(text)
        tmp.replace(p)
    return pick(json.loads(RESULTS.read_text())["results"])[0]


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
    # the winner's recipe without its study status: dulow_dfrbp_1 is a library cell
    rec = (cells.CELLS / win / "recipe.toml").read_text().splitlines()
    rec = [l for l in rec if not re.match(r"\s*status\s*=", l)]
    (d / "recipe.toml").write_text(f"# The library flip-flop: {win} renamed (reports/flipflops.md).\n"
                                   + "\n".join(rec) + "\n")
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
        import resource
        res, total = compare()
        ru = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = ru.ru_utime + ru.ru_stime
        win = write_report(res, total, cpu)
        print(f"wrote {REPORT} and {RESULTS} (winner {win}, {total:.0f} s wall, {cpu:.0f} s ngspice CPU)")
        return 0
    if a.cmd == "capture":
        r = capture(a.netlist, a.corner, a.vdd)
        print("PASS" if r.ok else "FAIL", *r.fails, sep="\n")
        return 0 if r.ok else 1
    if a.cmd == "promote":
        win = a.cell
        if not win:
            res = json.loads(RESULTS.read_text())["results"]
            win, _ = pick(res)
        if not win:
            print("no winner", file=sys.stderr)
            return 1
        print(f"wrote {promote(win)} from {win}")
        return 0


if __name__ == "__main__":
    sys.exit(main())
