"""Dulow's own klayout.db cell generator (the fallback behind lclayout).

Input: a dulow.cells.Cell (transistors with W, L, ng, m; nets; ports). Output: a klayout.db cell.

Design
------
* One row, NMOS band at the bottom (Activ from geom.n_bot up), PMOS band at the top (Activ down
  from geom.p_top), a gate-contact channel between them. Devices wider than a band are folded into
  fingers; ng>1 and m>1 become fingers too (they share diffusion).
* Placement: each NMOS is paired with a PMOS on the same gate net into a gate column (one poly
  strip); unpaired devices get a column of their own. Columns are ordered and devices oriented by a
  greedy chain search (every start tried) that maximises diffusion sharing in both bands
  (Euler-path style). Gate columns are then swept left to right at the smallest pitch the rules
  allow (contacted pitch Cnt.f + Cont + Cnt.f, or a diffusion break with Act.b).
* Per-transistor L: each gate's poly has its own L; the channel pitch adapts.
* Routing: a grid router (Metal1; Metal2 only when Metal1 fails) on the columns (diffusion
  contacts, gates, the Metal2 track grid x = k*0.48) x the Metal1 tracks (y = k*0.21, every
  other one a LEF Metal1 track). Clearances are checked geometrically against every committed
  shape with the kit's spacing rules, so adjacent columns closer than the Metal1 pitch are never
  both used. Terminals: diffusion contact strips, gate contacts (any channel track where the
  contact keeps Cnt.e from Activ), and for ports a pin box on a Metal2-track x and a Metal1-track y.
  Each pin keeps the Metal2 above it free for the block router's access via (no cell Metal2 of
  any net within M2.b of a Via1 pad stretched to M2.d; the LEF makes all cell Metal2 OBS).
  Failing nets are ripped up and routed first on the next try.
* The row parts shared with the lclayout path (rails, ties, wells, pSD, boundary, Metal1 area)
  are added by dulow.layout.postpass.
"""
import bisect
import os
import time
import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db

from .geom import geom, layer_numbers, up5


class LayoutError(RuntimeError):
    pass


RAILS = ("VDD", "VSS")


@dataclass
class Dev:
    name: str
    p: bool
    d: str
    g: str
    s: str
    w: int
    l: int


@dataclass
class Col:
    n: object = None          # Dev or None
    p: object = None
    nflip: bool = False       # True: left = d, right = s ; False: left = s, right = d
    pflip: bool = False
    x: int = 0                # gate centre
    unit: int = -1            # place_stacks(): columns of one stack unit (same gate net) share it

    def dev(self, row):
        return self.n if row == "n" else self.p

    def nets(self, row):
        d = self.dev(row)
        if d is None:
            return None
        flip = self.nflip if row == "n" else self.pflip
        return (d.d, d.s) if flip else (d.s, d.d)


# ----------------------------------------------------------------------------- devices
def expand(cell, g=None) -> list:
    """CDL devices -> unit fingers (ng, m and folding of widths wider than the band)."""
    g = g or geom()
    out = []
    for m in cell.mos:
        where = f"{cell.cdl}: {m.name}"
        w, l = int(round(m.w * 1000)), int(round(m.l * 1000))
        if l % 5 or w % 5:
            raise LayoutError(f"{where}: W={m.w}u L={m.l}u not on the 5 nm grid")
        if l < g.gat_a:
            raise LayoutError(f"{where}: L={m.l}u below Gat.a {g.gat_a/1000}u")
        wmax = (g.n_top_max - g.n_bot) if not m.is_p else (g.p_top - g.p_bot_min)
        ng = max(1, m.ng)
        if w % ng or (w // ng) % 5:
            raise LayoutError(f"{where}: W={m.w}u cannot be split into ng={ng} fingers on the 5 nm grid")
        nf = ng
        while w / nf > wmax or w % nf or (w // nf) % 5:     # fold into more fingers (multiple of ng)
            nf += ng
            if nf > 64 * ng:
                raise LayoutError(f"{where}: W={m.w}u cannot be folded into fingers of at most "
                                  f"{wmax / 1000}u on the 5 nm grid")
        wf = w // nf
        if wf < g.act_a:
            raise LayoutError(f"{where}: finger width {wf/1000}u below Act.a {g.act_a/1000}u")
        for k in range(nf * max(1, m.m)):
            out.append(Dev(f"{m.name}.{k}", m.is_p, m.d, m.g, m.s, wf, l))
    return out


def cont_w(g) -> int:
    """Activ height a diffusion contact needs: Cont plus Cnt.c on both sides."""
    return g.cnt + 2 * g.cnt_c


def gap(g, w) -> int:
    """Gate edge to the near edge of a diffusion contact beside a finger of width `w`.
    A finger narrower than a contact (dog-bone): the Activ is widened at the contact only,
    keeping Gat.d from the gate poly, and the contact keeps Cnt.c inside the widened part."""
    return g.cnt_f if w >= cont_w(g) else max(g.cnt_f, g.gat_d + g.cnt_c)


# ----------------------------------------------------------------------------- placement
def _pair(devs):
    ns = [d for d in devs if not d.p]
    ps = [d for d in devs if d.p]
    cols = []
    for n in ns:
        mate = next((p for p in ps if p.g == n.g), None)
        if mate is not None:
            ps.remove(mate)
        cols.append(Col(n=n, p=mate))
    cols += [Col(p=p) for p in ps]
    return cols


def _orients(c):
    for nf in ((False, True) if c.n else (False,)):
        for pf in ((False, True) if c.p else (False,)):
            yield nf, pf


def place(devs) -> list:
    """Order and orient the gate columns for the most diffusion sharing."""
    cols = _pair(devs)
    if not cols:
        return []
    best, best_score = None, None
    for start in range(len(cols)):
        for o in _orients(cols[start]):
            seq, score = _greedy(cols, start, o)
            if best_score is None or score > best_score:
                best, best_score = seq, score
    return best


def _seq_cost(seq):
    """(diffusion breaks, weighted net span) of an ordered, oriented column sequence. The span of a
    net is the distance in columns between its leftmost and rightmost use (gate or diffusion);
    nets with more gate uses (clocks) weigh more."""
    breaks = 0
    pos, gates = {}, {}
    last = {"n": None, "p": None}
    for k, c in enumerate(seq):
        for row in "np":
            nets = c.nets(row)
            if not nets:
                continue
            if last[row] is not None and nets[0] != last[row]:
                breaks += 1
            last[row] = nets[1]
            for n in nets:
                if n not in RAILS:
                    pos.setdefault(n, []).append(k)
            d = c.dev(row)
            pos.setdefault(d.g, []).append(k)
            gates[d.g] = gates.get(d.g, 0) + 1
    span = sum((max(v) - min(v)) * (1 + gates.get(n, 0) / 2) for n, v in pos.items())
    return breaks, span


def place_alternatives(devs, n=12):
    """Alternative column orders for a cell that does not route with place(): greedy chains whose
    gain also counts the growth of every net's span (keeps each net's gates and diffusions close
    together, the clock nets especially), with several weights and random tie-breaking (fixed
    seed), ranked by breaks and span; the n best distinct ones."""
    import random
    cols = _pair(devs)
    if not cols:
        return []
    rnd = random.Random(7)
    tab = _span_tables(cols)
    seen, cands = set(), []
    for wspan in (0.05, 0.1, 0.2, 0.4, 0.8):
        for rep in range(6):
            noise = 0.0 if rep == 0 else 0.5
            for start in range(len(cols)):
                for o in _orients(cols[start]):
                    seq = _greedy_span(cols, start, o, wspan, noise, rnd, tab)
                    key = tuple((c.n.name if c.n else "", c.p.name if c.p else "", c.nflip, c.pflip)
                                for c in seq)
                    if key in seen:
                        continue
                    seen.add(key)
                    b, sp = _seq_cost(seq)
                    cands.append((b * 6 + sp, len(cands), seq))
    cands.sort(key=lambda t: (t[0], t[1]))
    return [s for _, _, s in cands[:n]]


def _greedy_span(cols, start, o0, wspan, noise, rnd, tab=None):
    """tab: _span_tables(cols), shared by the calls on the same columns."""
    tab = tab or _span_tables(cols)
    ends, mine, uses = tab
    left = list(range(len(cols)))
    seq = []
    last = {"n": None, "p": None}
    seen = {}                  # net -> uses placed so far

    def take(i, o):
        (ln, rn), (lp, rp) = ends[i][o]
        if rn is not None:
            last["n"] = rn
        if rp is not None:
            last["p"] = rp
        for n in mine[i][1]:
            seen[n] = seen.get(n, 0) + 1
        c = cols[i]
        seq.append(Col(n=c.n, p=c.p, nflip=o[0], pflip=o[1]))
        left.remove(i)

    take(start, o0)
    while left:
        # open nets (started, not finished) grow by one column for every column placed; taking
        # a column that closes or advances them is rewarded:
        # wspan * sum over open nets of uses * (1 if the column has the net else -0.2)
        open_w = {n for n in seen if seen[n] < uses[n]}
        base = -0.2 * sum(uses[n] for n in open_w)
        best = None
        for i in left:
            span = wspan * (1.2 * sum(uses[n] for n in mine[i][0] if n in open_w) + base)
            for o, ((ln, rn), (lp, rp)) in ends[i].items():
                s = 0.0
                if ln is not None and last["n"] is not None:
                    s += 2 if ln == last["n"] else -1
                if lp is not None and last["p"] is not None:
                    s += 2 if lp == last["p"] else -1
                s += span
                if noise:
                    s += rnd.uniform(0, noise)
                key = (s, -i)
                if best is None or key > best[0]:
                    best = (key, i, o)
        take(best[1], best[2])
    return seq


def _span_tables(cols):
    """per column: {orientation: ((n left, n right), (p left, p right))}, (set of its non-rail
    nets, list of them with repeats), and per net its total uses in the cell."""
    ends, mine, uses = [], [], {}
    for c in cols:
        e = {}
        for o in _orients(c):
            cc = Col(n=c.n, p=c.p, nflip=o[0], pflip=o[1])
            e[o] = tuple(cc.nets(row) or (None, None) for row in "np")
        ends.append(e)
        lst = []
        for row in "np":
            d = c.dev(row)
            if d:
                lst += [n for n in (d.g, d.s, d.d) if n not in RAILS]
        mine.append((set(lst), lst))
        for n in lst:
            uses[n] = uses.get(n, 0) + 1
    return ends, mine, uses


def _greedy(cols, start, o0):
    left = list(range(len(cols)))
    seq, score = [], 0
    last = {"n": None, "p": None}

    def take(i, o):
        c = cols[i]
        nc = Col(n=c.n, p=c.p, nflip=o[0], pflip=o[1])
        for row in "np":
            nets = nc.nets(row)
            if nets:
                last[row] = nets[1]
        seq.append(nc)
        left.remove(i)

    def gain(i, o):
        c = Col(n=cols[i].n, p=cols[i].p, nflip=o[0], pflip=o[1])
        s = 0
        for row in "np":
            nets = c.nets(row)
            if nets and last[row] is not None:
                s += 2 if nets[0] == last[row] else -1
        return s

    take(start, o0)
    while left:
        g, i, o = max(((gain(i, o), -i, o) for i in left for o in _orients(cols[i])),
                      key=lambda t: (t[0], t[1]))
        score += g
        take(-i, o)
    return seq, score


def bare_nets(devs, ports):
    """Nets on exactly two diffusion terminals and nothing else (internal stack nodes): where
    the two share a diffusion region it needs no contact, so no contact pitch either."""
    terms = {}
    for d in devs:
        for n in (d.d, d.s):
            terms[n] = terms.get(n, 0) + 1
    gates = {d.g for d in devs}
    return {n for n, k in terms.items() if k == 2 and n not in gates and n not in RAILS and n not in ports}


def _chains(devs, bare):
    """Series chains of same-gate devices of one type joined by bare nets (a forced stack),
    each as [(dev, flip)] ordered so that consecutive fingers share their bare net (flip as in
    Col: True = left terminal is d). A bare net has two terminals, so a chain is a path."""
    nbr = {id(d): [] for d in devs}
    by_net = {}
    for d in devs:
        for n in {d.d, d.s} & bare:
            by_net.setdefault(n, []).append(d)
    for n, ds in by_net.items():
        if len(ds) == 2 and ds[0].g == ds[1].g and ds[0] is not ds[1]:
            nbr[id(ds[0])].append((ds[1], n))
            nbr[id(ds[1])].append((ds[0], n))
    seen, out = set(), []
    for d0 in devs:
        if id(d0) in seen or len(nbr[id(d0)]) > 1:
            continue                     # start at an end of its path
        chain, d, came = [], d0, None
        while d is not None and id(d) not in seen:
            seen.add(id(d))
            nxt = [(o, n) for o, n in nbr[id(d)] if n != came]
            right = nxt[0][1] if nxt else (d.s if came == d.d else d.d if came is not None else d.d)
            chain.append((d, d.s == right))
            d, came = (nxt[0][0], nxt[0][1]) if nxt else (None, None)
        out.append(chain)
    if len(seen) != len(devs):
        raise LayoutError("place_stacks: a stack forms a loop")
    return out


def place_stacks(devs, bare, n=6):
    """Placement for forced stacks under long-L devices (recipe `[layout] place = "stacks"`):
    each NMOS stack (a chain of same-gate fingers joined by internal, contact-less nodes) becomes
    one unit with the PMOS of the same gate over its middle finger; the stack's other fingers sit
    under that PMOS's long gate (build_rows() lets a unit's columns overlap the long poly: they
    are one poly net, joined by one gate-contact strap, Gen.setup()). Units are chained like
    place() (every start and orientation, greedy diffusion sharing); the n best orders."""
    ns = [d for d in devs if not d.p]
    ps = [d for d in devs if d.p]
    units = []
    for ch in _chains(ns, bare):
        g = ch[0][0].g
        mate = next((p for p in ps if p.g == g), None)
        if mate is not None:
            ps.remove(mate)
        mid = len(ch) // 2
        units.append([Col(n=d, p=(mate if k == mid else None), nflip=f) for k, (d, f) in enumerate(ch)])
    units += [[Col(p=p)] for p in ps]

    def variants(u):
        """(columns, (n left, n right), (p left, p right)) for the unit's orientations."""
        out = []
        for rev in ((False, True) if u[0].n else (False,)):
            seq = [Col(n=c.n, p=c.p, nflip=(not c.nflip) if rev else c.nflip) for c in (u[::-1] if rev else u)]
            for pf in ((False, True) if any(c.p for c in seq) else (False,)):
                cs = [Col(n=c.n, p=c.p, nflip=c.nflip, pflip=pf if c.p else False) for c in seq]
                nn = [c.nets("n") for c in cs if c.n]
                pp = [c.nets("p") for c in cs if c.p]
                out.append((cs, (nn[0][0], nn[-1][1]) if nn else (None, None),
                            (pp[0][0], pp[-1][1]) if pp else (None, None)))
        return out
    var = [variants(u) for u in units]
    cands = []
    for start in range(len(units)):
        for v0 in range(len(var[start])):
            left = [i for i in range(len(units)) if i != start]
            seq = [(start, v0)]
            last = {"n": var[start][v0][1][1], "p": var[start][v0][2][1]}
            score = 0
            while left:
                best = None
                for i in left:
                    for vk, (_, (nl, nr), (pl, pr)) in enumerate(var[i]):
                        s = 0
                        for a, b in ((nl, last["n"]), (pl, last["p"])):
                            if a is not None and b is not None:
                                s += 2 if a == b else -1
                        if best is None or (s, -i, -vk) > best[0]:
                            best = ((s, -i, -vk), i, vk)
                (s, _, _), i, vk = best
                score += s
                seq.append((i, vk))
                left.remove(i)
                _, (nl, nr), (pl, pr) = var[i][vk]
                last["n"] = nr if nr is not None else last["n"]
                last["p"] = pr if pr is not None else last["p"]
            cands.append((-score, len(cands), seq))
    cands.sort(key=lambda t: (t[0], t[1]))
    out, seen = [], set()
    for _, _, seq in cands:
        key = tuple(seq)
        if key in seen:
            continue
        seen.add(key)
        cols = []
        for ui, (i, vk) in enumerate(seq):
            for c in var[i][vk][0]:
                c.unit = ui if len(var[i][vk][0]) > 1 else -1
                cols.append(Col(n=c.n, p=c.p, nflip=c.nflip, pflip=c.pflip, unit=c.unit))
        out.append(cols)
        if len(out) >= n:
            break
    return out


# ----------------------------------------------------------------------------- router
class Grid:
    BUCKET = 1000
    def __init__(self, xs, ys, layers):
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.nl = layers
        self.block = [[[set() for _ in self.ys] for _ in self.xs] for _ in range(layers)]
        self.shapes = [[] for _ in range(layers)]   # (net, box, spacing)
        self.buckets = [{} for _ in range(layers)]  # coarse spatial index of shapes
        self.ix = {x: i for i, x in enumerate(self.xs)}
        self.iy = {y: i for i, y in enumerate(self.ys)}

    def add(self, layer, net, box, spacing, hw):
        """commit a shape; mark the nodes within `spacing` of it (node footprint +-hw)."""
        self.shapes[layer].append((net, box, spacing))
        x1, y1, x2, y2 = box
        B = self.BUCKET
        for bx in range((x1 - 300) // B, (x2 + 300) // B + 1):
            for by in range((y1 - 300) // B, (y2 + 300) // B + 1):
                self.buckets[layer].setdefault((bx, by), []).append((net, box, spacing))
        i0 = bisect.bisect_left(self.xs, x1 - hw - spacing)
        i1 = bisect.bisect_right(self.xs, x2 + hw + spacing)
        j0 = bisect.bisect_left(self.ys, y1 - hw - spacing)
        j1 = bisect.bisect_right(self.ys, y2 + hw + spacing)
        for i in range(i0, i1):
            x = self.xs[i]
            dx = max(0, x1 - (x + hw), (x - hw) - x2)
            if dx >= spacing:
                continue
            for j in range(j0, j1):
                y = self.ys[j]
                dy = max(0, y1 - (y + hw), (y - hw) - y2)
                if math.hypot(dx, dy) < spacing:
                    self.block[layer][i][j].add(net)

    def free(self, layer, i, j, net):
        b = self.block[layer][i][j]
        return not b or b == {net}

    def clear(self, layer, net, box, spacing_default):
        """box keeps every other net's shape at its spacing."""
        x1, y1, x2, y2 = box
        B = self.BUCKET
        seen = []
        for bx in range(x1 // B, x2 // B + 1):
            for by in range(y1 // B, y2 // B + 1):
                seen.extend(self.buckets[layer].get((bx, by), ()))
        for n, (a1, b1, a2, b2), sp in seen:
            if n == net:
                continue
            s = max(sp, spacing_default)
            dx = max(0, a1 - x2, x1 - a2)
            dy = max(0, b1 - y2, y1 - b2)
            if math.hypot(dx, dy) < s:
                return False
        return True


@dataclass
class Term:
    kind: str                 # diff | gate | pin
    nodes: list               # [(layer, i, j)]
    info: dict = field(default_factory=dict)


class Router:
    M1, M2 = 0, 1

    def __init__(self, g, xs, ys, metal2):
        self.g = g
        self.grid = Grid(xs, ys, 2)
        self.metal2 = metal2
        self.wires = []        # (layer, net, box)
        self.vias = []         # (net, box)
        self.contacts = []     # gate contacts: (net, term, x, y)
        self.pending = {}      # net -> [Term] not yet connected (gate and pin terminals)
        self.penalty = {}      # node -> cost of blocking other nets' pending terminals
        self._infl = {}
        self._cache = {}
        # negotiated congestion (PathFinder fallback, see negotiate()): when `sgrid` is set, routed
        # wires go to this soft grid; a node near another net's routed wire is not blocked but
        # costs `pres` per sharing net plus its history cost `hist`
        self.sgrid = None
        self.pres, self.hist, self.hist_via = 0.0, {}, {}
        self.used = {}         # net -> grid nodes its routed wires occupy (soft mode)

    PENALTY = 3000
    M2_COST = (2, 2)        # (horizontal, vertical) step factor on Metal2
    M1_H_COST = 1           # horizontal step factor on Metal1 when Metal2 is on
    VIA_COST = 1500
    ACCESS_PENALTY = 0      # >0 penalises the way into unrouted terminals (did not help fa_1 or the flip-flops; off)

    def influence(self, node, hx, hy):
        """M1 nodes whose wire would come within spacing of a pad (+-hx, +-hy) at `node`."""
        key = (node, hx, hy)
        if key not in self._infl:
            g, grid = self.g, self.grid
            x, y = self.node_xy(node)
            hw = g.m1_a // 2
            out = []
            for i, xx in enumerate(grid.xs):
                dx = max(0, abs(xx - x) - hx - hw)
                if dx >= g.m1_b:
                    continue
                for j, yy in enumerate(grid.ys):
                    dy = max(0, abs(yy - y) - hy - hw)
                    if math.hypot(dx, dy) < g.m1_b:
                        out.append((0, i, j))
            self._infl[key] = out
        return self._infl[key]

    def make_penalty(self, net):
        g = self.g
        pen = {}
        nx, ny = len(self.grid.xs), len(self.grid.ys)
        for other, ts in self.pending.items():
            if other == net:
                continue
            for t in ts:
                if t.kind == "gate":
                    hx = hy = g.cnt // 2 + g.m1_c1
                elif t.kind == "pin":
                    hx, hy = t.info["hx"], t.info["hy"]
                else:
                    continue
                free = [nd for nd in t.nodes if self.grid.free(*nd, other)]
                if not free:
                    continue
                w = self.PENALTY / len(free)
                for nd in free:
                    for m in self.influence(nd, hx, hy):
                        pen[m] = pen.get(m, 0) + w
            # the way in: free grid neighbours of every terminal (diffusion strips included) and
            # the Metal2 node above it; the fewer there are, the more each costs to take
            for t in ts:
                own = set(t.nodes)
                acc = set()
                for (la, i, j) in t.nodes:
                    for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                        if 0 <= a < nx and 0 <= b < ny and (0, a, b) not in own:
                            acc.add((0, a, b))
                    if self.metal2:
                        acc.add((1, i, j))
                acc = [nd for nd in acc if self.grid.free(*nd, other)]
                if acc:
                    w = self.ACCESS_PENALTY / len(acc)
                    for nd in acc:
                        pen[nd] = pen.get(nd, 0) + w
        self.penalty = pen

    hw = property(lambda self: (self.g.m1_a // 2, self.g.m2_a // 2))

    def commit(self, layer, net, box, spacing=None):
        self._cache = {}
        g = self.g
        sp = spacing if spacing is not None else (g.m1_b if layer == 0 else g.m2_b)
        (self.grid if self.sgrid is None else self.sgrid).add(layer, net, box, sp, self.hw[layer])
        self.wires.append((layer, net, box))

    def node_xy(self, node):
        layer, i, j = node
        return self.grid.xs[i], self.grid.ys[j]

    def _pad_ok(self, node, net, term):
        """extra shapes a terminal adds at its node must be clear (in negotiated mode also of
        the pads and wires other nets routed so far in this pass: the node blocks only model
        wires)."""
        g = self.g
        x, y = self.node_xy(node)
        if term.kind == "gate":
            h = g.cnt // 2 + g.m1_c1
            box = (x - h, y - h, x + h, y + h)
        elif term.kind == "pin":
            hx, hy = term.info["hx"], term.info["hy"]
            box = (x - hx, y - hy, x + hx, y + hy)
            if not any(self._access_clear(opt) for opt in self.access_options(node, term)):
                return False
        else:
            return True
        return self.grid.clear(0, net, box, g.m1_b) and \
            (self.sgrid is None or self.sgrid.clear(0, net, box, g.m1_b))

    def _via_near(self, x, y, net=None):
        """a via (of `net` only, when given) at another place closer than V1.b to one at x, y."""
        g = self.g
        for n, (a1, b1, a2, b2) in self.vias:
            if net is not None and n != net:
                continue
            cx, cy = (a1 + a2) // 2, (b1 + b2) // 2
            if (cx, cy) != (x, y) and math.hypot(max(0, abs(cx - x) - g.v1),
                                                 max(0, abs(cy - y) - g.v1)) < g.v1_b:
                return True
        return False

    def _via_soft(self, node, net):
        """negotiated mode: the via's pads are clear of what other nets routed so far in this
        pass (a via pad next to another net's pad is not seen by the node blocks)."""
        key = ("vsoft", node, net)
        c = self._cache
        if key not in c:
            g = self.g
            x, y = self.node_xy(node)
            h1x, h1 = g.v1 // 2 + g.v1_c, g.v1 // 2 + g.v1_c1
            h2 = g.v1 // 2 + g.m2_c1
            c[key] = (not self._via_near(x, y)
                      and self.sgrid.clear(0, net, (x - h1x, y - h1, x + h1x, y + h1), g.m1_b)
                      and self.sgrid.clear(1, net, (x - h2, y - h2, x + h2, y + h2), g.m2_b))
        return c[key]

    # Pin access for the block router (brief P3, K5): the Metal2 that a Via1 onto the pin needs.
    # The LEF declares all cell-internal Metal2 as OBS (whatever its net), so no Metal2 of the
    # cell may come within M2.b of it. Kept out: the Via1 Metal2 pad (V1 + M2.c1 each side) at
    # every via position inside the pin, plus the pad stretched to M2.d (minimum area at M2.a
    # width) along the pin's Metal2 track or, failing that, across it, so that the access via
    # alone is a legal Metal2 shape.
    ACCESS = "<pin access>"     # pseudo net of the keep-out: blocks Metal2 of every net
    # [layout] access_slack = ["PIN", ...]: those pins' keep-out stretches are this much longer
    # at each end. OpenROAD places its access via where its own track grid (Metal2 pitch 0.42 um,
    # not the cell's 0.48 um) and the pin shape put it, not on this router's node, so a pin whose
    # min-area stretch fits with no room to spare can still have no legal access point: measured
    # on dulow_dfrbp_clff, pin D boxed by Metal2 0.85 um apart along the track, no access point
    # at any of 8 placements (DRT-0073); with 0.12 um more, every placement passes.
    # All pins at once leave the flip-flops unroutable (every try), hence per pin.
    ACCESS_SLACK = 120

    def access_options(self, node, term):
        """-> [[box, ...], ...]: alternative keep-outs, any one of which gives access"""
        g = self.g
        x, y = self.node_xy(node)
        hp = g.v1 // 2 + g.m2_c1
        hl = up5(g.m2_area * 1e6 / g.m2_a / 2) + term.info.get("slack", 0)
        hw = g.m2_a // 2
        hy = term.info["hy"]
        pad = (x - hp, y - hy, x + hp, y + hy)
        # the stretch overlaps the pad: centred on it, or flush with one of its ends
        along = [(x - hw, y - hl, x + hw, y + hl), (x - hw, y - hy, x + hw, y - hy + 2 * hl),
                 (x - hw, y + hy - 2 * hl, x + hw, y + hy)]
        across = [(x - hl, y - hw, x + hl, y + hw), (x - hp, y - hw, x - hp + 2 * hl, y + hw),
                  (x + hp - 2 * hl, y - hw, x + hp, y + hw)]
        return [[pad, b] for b in along + across]

    def _access_clear(self, boxes):
        """the keep-out is clear of committed Metal2 (in negotiated mode also of the Metal2 that
        the nets routed earlier in this pass laid in the soft grid)"""
        sp = self.g.m2_b
        return all(self.grid.clear(1, self.ACCESS, b, sp) for b in boxes) and \
            (self.sgrid is None or all(self.sgrid.clear(1, self.ACCESS, b, sp) for b in boxes))

    def _path_access_ok(self, path, node, term):
        """some keep-out option is clear of the committed Metal2 and of the path's own Metal2"""
        g = self.g
        hp = g.v1 // 2 + g.m2_c1
        shapes = []
        for k, nd in enumerate(path):
            if nd[0] != 1:
                continue
            x, y = self.node_xy(nd)
            shapes.append((x - hp, y - hp, x + hp, y + hp))
            if k and path[k - 1][0] == 1:
                px, py = self.node_xy(path[k - 1])
                h = g.m2_a // 2
                shapes.append((min(px, x) - h, min(py, y) - h, max(px, x) + h, max(py, y) + h))
        return any(self._access_clear(opt) and all(_dist(a, b) >= g.m2_b for a in shapes for b in opt)
                   for opt in self.access_options(node, term))

    def _via_ok(self, node, net):
        key = ("via", node, net)
        c = getattr(self, "_cache", None)
        if c is None:
            c = self._cache = {}
        if key not in c:
            c[key] = self._via_ok_(node, net)
        return c[key]

    def _via_ok_(self, node, net):
        g = self.g
        x, y = self.node_xy(node)
        h1x, h1 = g.v1 // 2 + g.v1_c, g.v1 // 2 + g.v1_c1     # V1.c sides, V1.c1 ends (vertical)
        h2 = g.v1 // 2 + g.m2_c1
        # another via (any net) keeps V1.b; two same-net vias closer than that would merge into
        # an illegal via shape (V1.a) or break V1.b
        if self._via_near(x, y, net if self.sgrid is not None else None):
            return False
        return (self.grid.clear(0, net, (x - h1x, y - h1, x + h1x, y + h1), g.m1_b)
                and self.grid.clear(1, net, (x - h2, y - h2, x + h2, y + h2), g.m2_b))

    def search(self, net, sources, targets):
        """Dijkstra from the tree `sources` to any target node. -> path or None."""
        grid, g = self.grid, self.g
        tmap = {}
        for t in targets:
            for nd in t.nodes:
                tmap.setdefault(nd, []).append(t)
        dist, prev, heap = {}, {}, []
        for s in sources:
            dist[s] = 0 if self.sgrid is None else self.share_cost(s, net)
            heapq.heappush(heap, (dist[s], s))
        nx, ny = len(grid.xs), len(grid.ys)
        while heap:
            d, nd = heapq.heappop(heap)
            if d > dist.get(nd, 1e18):
                continue
            if nd in tmap and nd not in sources:
                hit = [t for t in tmap[nd] if self._pad_ok(nd, net, t)]
                if hit:
                    path = [nd]
                    while path[-1] in prev:
                        path.append(prev[path[-1]])
                    path = path[::-1]
                    hit = [t for t in hit if t.kind != "pin" or self._path_access_ok(path, nd, t)]
                    if hit:
                        return path, hit[0]
            layer, i, j = nd
            cand = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                a, b = i + di, j + dj
                if 0 <= a < nx and 0 <= b < ny:
                    step = abs(grid.xs[a] - grid.xs[i]) + abs(grid.ys[b] - grid.ys[j])
                    # preferred directions when Metal2 is on: Metal1 vertical, Metal2 horizontal
                    if layer == 1:
                        step *= self.M2_COST[0] if di else self.M2_COST[1]
                    elif self.metal2 and di:
                        step *= self.M1_H_COST
                    cand.append(((layer, a, b), step))
            if self.metal2:
                cand.append(((1 - layer, i, j), self.VIA_COST))
            for nn, step in cand:
                if not grid.free(nn[0], nn[1], nn[2], net):
                    continue
                if nn[0] != layer and not self._via_ok(nd, net):
                    continue
                nd2 = d + step + self.penalty.get(nn, 0)
                if self.sgrid is not None:
                    nd2 += self.share_cost(nn, net)
                    if nn[0] != layer:
                        nd2 += self.hist_via.get((i, j), 0)
                        if not self._via_soft(nd, net):
                            nd2 += self.pres
                if nd2 < dist.get(nn, 1e18):
                    dist[nn] = nd2
                    prev[nn] = nd
                    heapq.heappush(heap, (nd2, nn))
        return None, None

    def share_cost(self, nd, net):
        b = self.sgrid.block[nd[0]][nd[1]][nd[2]]
        n = len(b) - (net in b)
        return self.pres * n + self.hist.get(nd, 0)

    def lay_path(self, net, path):
        g = self.g
        hw = self.hw
        self.used.setdefault(net, set()).update(path)
        for k, nd in enumerate(path):
            x, y = self.node_xy(nd)
            h = hw[nd[0]]
            self.commit(nd[0], net, (x - h, y - h, x + h, y + h))
            if k:
                p = path[k - 1]
                px, py = self.node_xy(p)
                if p[0] == nd[0]:
                    self.commit(nd[0], net, (min(px, x) - h, min(py, y) - h, max(px, x) + h, max(py, y) + h))
                else:
                    v = g.v1 // 2
                    self.vias.append((net, (x - v, y - v, x + v, y + v)))
                    h1x, h1, h2 = v + g.v1_c, v + g.v1_c1, v + g.m2_c1
                    self.commit(0, net, (x - h1x, y - h1, x + h1x, y + h1))
                    self.commit(1, net, (x - h2, y - h2, x + h2, y + h2))

    def connect_term(self, net, term, node):
        g = self.g
        x, y = self.node_xy(node)
        if term.kind == "gate":
            h = g.cnt // 2 + g.m1_c1
            self.commit(0, net, (x - h, y - h, x + h, y + h))
            self.contacts.append((net, term, x, y))
        elif term.kind == "pin":
            hx, hy = term.info["hx"], term.info["hy"]
            self.commit(0, net, (x - hx, y - hy, x + hx, y + hy))
            term.info["box"] = (x - hx, y - hy, x + hx, y + hy)
            term.info["node"] = node
            # reserve (not drawn) the first clear access keep-out; the path is committed already
            opt = next((o for o in self.access_options(node, term) if self._access_clear(o)), None)
            if opt is None:
                raise LayoutError(f"pin {net} at {x},{y}: no Metal2 access left")
            self._cache = {}
            for b in opt:
                self.grid.add(1, self.ACCESS, b, g.m2_b, g.m2_a // 2)

    def route_net(self, net, terms):
        """connect all terminals of one net; the first must be a fixed (diff) one or any."""
        self.make_penalty(net)
        terms = sorted(terms, key=lambda t: {"diff": 0, "gate": 1, "pin": 2}[t.kind])
        first = terms[0]
        rest = list(terms[1:])
        if first.kind == "diff":
            tree = set(first.nodes)
        else:
            # no diffusion on this net: start from the first gate terminal's candidates
            tree = None
        while rest or tree is None:
            if tree is None:
                # connect first (gate) with the nearest other terminal; the path's start picks
                # the contact
                srcs = [nd for nd in first.nodes if self.grid.free(*nd, net) and self._pad_ok(nd, net, first)]
                if not rest:
                    if not srcs:
                        return False
                    self.connect_term(net, first, srcs[0])
                    self.lay_path(net, [srcs[0]])
                    return True
                path, t = self.search(net, set(srcs), rest)
                if path is None:
                    return False
                self.connect_term(net, first, path[0])
                tree = set()
            else:
                path, t = self.search(net, tree, rest)
                if path is None:
                    return False
            self.lay_path(net, path)
            self.connect_term(net, t, path[-1])
            tree.update(path)
            if t.kind == "diff":
                tree.update(t.nodes)
            rest.remove(t)
        return self.fill_notches(net)

    def fill_notches(self, net):
        """same-net shapes closer than the spacing form a notch: fill it, if that stays clear."""
        g = self.g
        for layer, sp in ((0, g.m1_b), (1, g.m2_b)):
            reg = db.Region()
            for la, n, b in self.wires:
                if la == layer and n == net:
                    reg.insert(db.Box(*[int(v) for v in b]))
            reg.merge()
            for _ in range(6):
                ep = reg.space_check(sp)
                if ep.is_empty():
                    break
                for e in ep.each():
                    bb = e.bbox()
                    box = (bb.left // 5 * 5, bb.bottom // 5 * 5, -(-bb.right // 5) * 5, -(-bb.top // 5) * 5)
                    bb = db.Box(*box)
                    if not self.grid.clear(layer, net, box, sp):
                        return False
                    self.commit(layer, net, box)
                    reg.insert(bb)
                reg.merge()
            else:
                return False
        return self.fix_area(net)

    def fix_area(self, net):
        """every Metal1 piece of the net reaches M1.d: grow small pieces along free grid nodes."""
        g, grid = self.g, self.grid
        min_area = g.m1_area * 1e6
        hw = g.m1_a // 2
        for _ in range(12):
            reg = db.Region()
            for la, n, b in self.wires:
                if la == 0 and n == net:
                    reg.insert(db.Box(*[int(v) for v in b]))
            reg.merge()
            small = [p for p in reg.each() if p.area() < min_area]
            if not small:
                return True
            poly = small[0]
            inside = [(i, j) for i, x in enumerate(grid.xs) for j, y in enumerate(grid.ys)
                      if poly.inside(db.Point(x, y))]
            best = None
            for i, j in inside:
                for di, dj in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                    a, b = i + di, j + dj
                    if not (0 <= a < len(grid.xs) and 0 <= b < len(grid.ys)) or (a, b) in inside:
                        continue
                    if not grid.free(0, a, b, net):
                        continue
                    x0, y0, x1, y1 = grid.xs[i], grid.ys[j], grid.xs[a], grid.ys[b]
                    box = (min(x0, x1) - hw, min(y0, y1) - hw, max(x0, x1) + hw, max(y0, y1) + hw)
                    if self.sgrid is not None:
                        # negotiated mode: the growth that shares the least with other nets
                        c = (self.share_cost((0, a, b), net), dj == 0)
                        if best is None or c < best_c:
                            best, best_c = box, c
                        continue
                    if best is None or dj != 0:
                        best = box
                        if dj != 0:
                            break
                if self.sgrid is None and best is not None and best[3] - best[1] > best[2] - best[0]:
                    break
            if best is None:
                return False
            self.commit(0, net, best)
            if self.sgrid is not None:
                self.used.setdefault(net, set()).update(
                    (0, a, b) for a, x in enumerate(grid.xs) for b, y in enumerate(grid.ys)
                    if best[0] <= x - hw and x + hw <= best[2] and best[1] <= y - hw and y + hw <= best[3])
        return False

    def conflicts(self):
        """soft mode: grid nodes where a net's routed wire comes within spacing of another net's."""
        out = set()
        for net, nodes in self.used.items():
            for nd in nodes:
                b = self.sgrid.block[nd[0]][nd[1]][nd[2]]
                if len(b) - (net in b):
                    out.add(nd)
        return out


# ----------------------------------------------------------------------------- generator
class Gen:
    def __init__(self, cell, metal2=False, extra_sites=0, spread=0, cols=None):
        self.cell = cell
        self.fixed_cols = cols    # a given column order (place_alternatives) instead of place()
        self.spread = spread      # extra nm between adjacent gate columns (more routing tracks)
        self.g = geom()
        self.metal2 = metal2 or bool(cell.recipe.get("layout", {}).get("metal2", False))
        self.extra_sites = extra_sites
        self.ports = [p for p in cell.pins if p not in RAILS]
        self.placement = cell.recipe.get("layout", {}).get("place", "columns")
        if self.placement not in ("columns", "stacks"):
            raise LayoutError(f"{cell.cdl.parent / 'recipe.toml'}: [layout] place must be "
                              f"\"columns\" or \"stacks\", not {self.placement!r}")
        for r in RAILS:
            if r not in cell.pins:
                raise LayoutError(f"{cell.cdl}: {cell.name} has no {r} pin")

    # ---- geometry of the placed columns
    def build_rows(self, cols):
        g = self.g
        bare = getattr(self, "bare", set())
        sd = lambda d: gap(g, d.w) + g.cnt          # gate edge to the far side of its contact
        # sweep gate centres
        last = {"n": None, "p": None}     # (col index, right net)
        prev_x, prev_pw = None, None
        poly_right = []                   # stack units: (unit, right poly edge) of placed columns
        for ci, c in enumerate(cols):
            L = max(d.l for d in (c.n, c.p) if d)
            pw = max(g.pad, L)
            lo = max(g.edge_act + g.cnt_c + sd(d) + L / 2 for d in (c.n, c.p) if d)
            lo = max(lo, g.edge_poly + pw / 2)
            if c.unit >= 0 or any(u >= 0 for u, _ in poly_right):
                # stack units (place_stacks): a unit's columns are one poly net joined by one
                # strap (setup) and may sit under its long gate; every other column keeps Gat.b
                # from all the unit's poly
                other = [r for u, r in poly_right if u < 0 or u != c.unit]
                if other:
                    lo = max(lo, max(other) + g.gat_b + pw / 2 + self.spread)
            elif prev_x is not None:
                lo = max(lo, prev_x + prev_pw / 2 + g.gat_b + pw / 2 + self.spread)
            for row in "np":
                d = c.dev(row)
                if d is None or last[row] is None:
                    continue
                a, rnet = last[row]
                da = cols[a].dev(row)
                La = da.l
                if c.nets(row)[0] == rnet and rnet in bare:     # shared, no contact
                    need = La / 2 + g.cnt_f + g.cnt + g.cnt_f + d.l / 2
                elif c.nets(row)[0] == rnet:
                    need = La / 2 + gap(g, da.w) + g.cnt + gap(g, d.w) + d.l / 2
                else:
                    need = La / 2 + sd(da) + g.cnt_c + g.act_b + g.cnt_c + sd(d) + d.l / 2
                lo = max(lo, cols[a].x + need + self.spread)
            c.x = up5(lo)
            prev_x, prev_pw = c.x, pw
            poly_right.append((c.unit, c.x + pw / 2))
            for row in "np":
                if c.dev(row):
                    last[row] = (ci, c.nets(row)[1])
        right = 0
        for row in "np":
            if last[row]:
                a, _ = last[row]
                d = cols[a].dev(row)
                right = max(right, cols[a].x + d.l / 2 + sd(d) + g.cnt_c)
        right = max([right] + [c.x + max(g.pad, max(d.l for d in (c.n, c.p) if d)) / 2 for c in cols])
        width = max(1, math.ceil((right + g.edge_act) / g.site)) * g.site if cols else g.site
        return width + self.extra_sites * g.site

    def gate_box(self, c, row):
        d = c.dev(row)
        x1 = (c.x - d.l // 2) // 5 * 5
        g = self.g
        if row == "n":
            return (x1, g.n_bot, x1 + d.l, g.n_bot + d.w)
        return (x1, g.p_top - d.w, x1 + d.l, g.p_top)

    def regions(self, cols, row):
        """diffusion regions of a band: dicts(net, x1, x2, left dev box, right dev box)."""
        g = self.g
        h = lambda b: b[3] - b[1]
        out = []
        cur = None                   # (col idx)

        def right_end(pb, net):      # region right of a gate, ending the diffusion
            k = gap(g, h(pb))
            return dict(net=net, x1=pb[2], x2=pb[2] + k + g.cnt + g.cnt_c, lbox=pb, rbox=None,
                        cx=pb[2] + k + g.cnt // 2)

        for ci, c in enumerate(cols):
            d = c.dev(row)
            if d is None:
                continue
            lnet, rnet = c.nets(row)
            gb = self.gate_box(c, row)
            if cur is not None and cols[cur].nets(row)[1] == lnet:
                pb = self.gate_box(cols[cur], row)
                out.append(dict(net=lnet, x1=pb[2], x2=gb[0], lbox=pb, rbox=gb,
                                cx=pb[2] + (g.cnt_f if lnet in getattr(self, "bare", ()) else gap(g, h(pb)))
                                + g.cnt // 2))
            else:
                if cur is not None:
                    out.append(right_end(self.gate_box(cols[cur], row), cols[cur].nets(row)[1]))
                k = gap(g, d.w)
                out.append(dict(net=lnet, x1=gb[0] - k - g.cnt - g.cnt_c, x2=gb[0], lbox=None, rbox=gb,
                                cx=gb[0] - k - g.cnt // 2))
            cur = ci
        if cur is not None:
            out.append(right_end(self.gate_box(cols[cur], row), cols[cur].nets(row)[1]))
        for r in out:
            r["row"] = row
        return out

    def activ_boxes(self, cols, regs):
        g = self.g
        boxes = []
        for row in "np":
            for c in cols:
                if c.dev(row):
                    boxes.append(self.gate_box(c, row))
        for r in regs:
            lb, rb = r["lbox"], r["rbox"]
            hs = [b for b in (lb, rb) if b]
            if len(hs) == 1 or (lb[1], lb[3]) == (rb[1], rb[3]):
                b = hs[0]
                boxes.append((r["x1"], b[1], r["x2"], b[3]))
            else:
                tall, short = (lb, rb) if (lb[3] - lb[1]) > (rb[3] - rb[1]) else (rb, lb)
                # the taller part keeps Gat.d from the shorter device's gate poly
                if tall is lb:
                    boxes.append((r["x1"], tall[1], r["x2"] - g.gat_d, tall[3]))
                else:
                    boxes.append((r["x1"] + g.gat_d, tall[1], r["x2"], tall[3]))
                boxes.append((r["x1"], short[1], r["x2"], short[3]))
            if r.get("contact"):
                # dog-bone: a contact beside fingers narrower than Cont + 2 Cnt.c gets its own
                # widened Activ, Gat.d away from every narrower gate's poly
                y1, y2 = self.contact_span(r)
                narrow = lambda b: b is not None and b[3] - b[1] < y2 - y1
                x1 = r["x1"] + (g.gat_d if narrow(lb) else 0)
                x2 = r["x2"] - (g.gat_d if narrow(rb) else 0)
                if any(narrow(b) for b in hs):
                    boxes.append((x1, y1, x2, y2))
        return boxes

    def contact_span(self, r):
        hs = [b for b in (r["lbox"], r["rbox"]) if b]
        y1 = max(b[1] for b in hs)
        y2 = min(b[3] for b in hs)
        if y2 - y1 < cont_w(self.g):         # narrow fingers: the dog-bone widens toward the channel
            if r["row"] == "n":
                y2 = y1 + cont_w(self.g)
            else:
                y1 = y2 - cont_w(self.g)
        return y1, y2

    def run(self):
        cell, g = self.cell, self.g
        devs = expand(cell, g)
        self.bare = bare_nets(devs, self.ports)
        if self.fixed_cols is not None:
            cols = [Col(n=c.n, p=c.p, nflip=c.nflip, pflip=c.pflip, unit=c.unit) for c in self.fixed_cols]
        elif self.placement == "stacks":
            cols = place_stacks(devs, self.bare, n=1)[0]
        else:
            cols = place(devs)
        width = self.build_rows(cols)
        regs = self.regions(cols, "n") + self.regions(cols, "p")

        # which diffusion regions need a contact
        uses = {}
        for r in regs:
            uses.setdefault(r["net"], []).append(("diff", r))
        for c in cols:
            for row in "np":
                if c.dev(row):
                    uses.setdefault(c.dev(row).g, []).append(("gate", c))
        for r in regs:
            n = r["net"]
            r["contact"] = n in RAILS or n in self.ports or len(uses[n]) > 1
        act = self.activ_boxes(cols, regs)
        nets = sorted(uses)

        # grid
        xs = set(range(g.m2_offset + g.m2_pitch, width, g.m2_pitch))
        for c in cols:
            xs.add(c.x)
        for r in regs:
            xs.add(r["cx"])
        half = g.m1_pitch // 2
        ys = [k * half + g.m1_offset for k in range(1, g.height // half + 1) if k * half < g.height]
        xs = [x for x in xs if g.edge_m1 + g.m1_a // 2 <= x <= width - g.edge_m1 - g.m1_a // 2]
        self.width, self.cols, self.regs, self.act = width, cols, regs, act
        self.xs, self.ys = xs, ys
        return self

    # ---- routing setup (rebuilt for every try)
    def setup(self, metal2):
        g, cols, regs, width = self.g, self.cols, self.regs, self.width
        rt = Router(g, self.xs, self.ys, metal2)
        grid = rt.grid
        # rails (M1.e: wide lines keep the larger spacing)
        rt.commit(0, "VSS", (-g.rail_hw, -g.rail_hw, width + g.rail_hw, g.rail_hw), g.m1_e)
        rt.commit(0, "VDD", (-g.rail_hw, g.height - g.rail_hw, width + g.rail_hw, g.height + g.rail_hw), g.m1_e)
        self.cont_boxes = []
        terms = {}
        h = g.cnt // 2
        for r in regs:
            if not r["contact"]:
                continue
            y1, y2 = self.contact_span(r)
            span = y2 - y1 - 2 * g.cnt_c
            n = max(1, (span - g.cnt) // (g.cnt + g.cnt_b) + 1)
            used = n * g.cnt + (n - 1) * g.cnt_b
            y0 = y1 + g.cnt_c + up5((span - used) / 2) if span > used else y1 + g.cnt_c
            cys = [y0 + k * (g.cnt + g.cnt_b) + h for k in range(n)]
            x = r["cx"]
            for cy in cys:
                self.cont_boxes.append((x - h, cy - h, x + h, cy + h))
            lo, hi = cys[0] - h - g.m1_c1, cys[-1] + h + g.m1_c1
            net = r["net"]
            if net == "VSS":
                lo = 0
            elif net == "VDD":
                hi = g.height
            else:
                # reach at least one track node, toward the channel
                hw = g.m1_a // 2
                inside = [y for y in self.ys if lo <= y - hw and y + hw <= hi]
                if not inside:
                    if r["row"] == "n":
                        y = min(y for y in self.ys if y + hw >= hi)
                        hi = y + hw
                    else:
                        y = max(y for y in self.ys if y - hw <= lo)
                        lo = y - hw
            box = (x - g.m1_a // 2, lo, x + g.m1_a // 2, hi)
            rt.commit(0, net, box)
            if net in RAILS:
                continue
            i = grid.ix.get(x)
            nodes = [(0, i, j) for j, y in enumerate(self.ys) if lo <= y - g.m1_a // 2 and y + g.m1_a // 2 <= hi]
            terms.setdefault(net, []).append(Term("diff", nodes))
        # a gate tied to a rail (an always-on device): the rail is the net's fixed terminal, as
        # the grid nodes whose Metal1 overlaps it
        hw = g.m1_a // 2
        for net, inside in (("VSS", lambda y: y - hw < g.rail_hw),
                            ("VDD", lambda y: y + hw > g.height - g.rail_hw)):
            if any(c.dev(row) and c.dev(row).g == net for c in cols for row in "np"):
                nodes = [(0, i, j) for i in range(len(self.xs)) for j, y in enumerate(self.ys) if inside(y)]
                terms.setdefault(net, []).append(Term("diff", nodes))
        # gate terminals; consecutive columns on the same gate net share one contact through a
        # GatPoly strap across the channel at the contact's height
        groups = []
        for c in cols:
            parts = []
            if c.n and c.p and c.n.g == c.p.g:
                parts.append(("np", c.n.g))
            else:
                if c.n:
                    parts.append(("n", c.n.g))
                if c.p:
                    parts.append(("p", c.p.g))
            ok = {kind: [j for j, y in enumerate(self.ys) if self._gate_contact_ok(c, kind, y)]
                  for kind, _ in parts}
            for kind, net in parts:
                if not ok[kind]:
                    raise LayoutError(f"{self.cell.name}: no room for the gate contact of {net} at x={c.x}")
            if len(parts) == 2:
                jn, jp = min(ok["n"]), max(ok["p"])
                if self.ys[jp] - self.ys[jn] < g.pad + g.gat_b:
                    raise LayoutError(f"{self.cell.name}: the channel has no room for split gates at x={c.x}")
                ok = {"n": [jn], "p": [jp]}
                for kind, net in parts:
                    groups.append(dict(net=net, members=[(c, kind)], js=set(ok[kind]), split=True))
                continue
            kind, net = parts[0]
            last = groups[-1] if groups else None
            same_unit = c.unit >= 0 and last is not None and last["members"][-1][0].unit == c.unit
            if same_unit and not (set(ok[kind]) & last["js"]):
                # a stack unit's columns may be closer than Gat.b: their poly must be one shape
                raise LayoutError(f"{self.cell.name}: the stack unit at x={c.x} has no common gate-contact row")
            if last and not last["split"] and last["net"] == net and set(ok[kind]) & last["js"]:
                last["members"].append((c, kind))
                last["js"] &= set(ok[kind])
            else:
                groups.append(dict(net=net, members=[(c, kind)], js=set(ok[kind]), split=False))
        self.groups = groups
        for gr in groups:
            nodes = [(0, grid.ix[c.x], j) for c, _ in gr["members"] for j in sorted(gr["js"])]
            terms.setdefault(gr["net"], []).append(Term("gate", nodes, dict(group=gr)))
        # pin terminals
        for net in self.ports:
            if net not in terms:
                raise LayoutError(f"{self.cell.cdl}: port {net} touches no transistor")
            hx = up5((g.v1 + 2 * g.v1_c) / 2 + 5)
            hy = g.m1_pitch // 2
            nodes = []
            for x in range(g.m2_offset + g.m2_pitch, width, g.m2_pitch):
                if x - hx < g.edge_m1 or x + hx > width - g.edge_m1:
                    continue
                for j, y in enumerate(self.ys):
                    if (y - g.m1_offset) % g.m1_pitch == 0 and x in grid.ix:
                        nodes.append((0, grid.ix[x], j))
            slack = Router.ACCESS_SLACK if net in self.cell.recipe.get("layout", {}).get("access_slack", []) else 0
            terms[net].append(Term("pin", nodes, dict(hx=hx, hy=hy, slack=slack)))
        return rt, terms

    def _gate_contact_ok(self, c, kind, y):
        g = self.g
        h = g.cnt // 2
        cb = (c.x - h, y - h, c.x + h, y + h)
        L = max(d.l for d in (c.n, c.p) if d)
        ph = max(g.pad, L) // 2
        pb = (c.x - ph, y - g.pad // 2, c.x + ph, y + g.pad // 2)
        for a in self.act:
            if _dist(cb, a) < g.cnt_e or _dist(pb, a) < g.gat_d:
                return False
        # the stub must leave its own Activ toward the channel
        if kind in ("n", "np") and c.n and y - h < g.n_bot + c.n.w:
            return False
        if kind in ("p", "np") and c.p and y + h > g.p_top - c.p.w:
            return False
        if kind == "n" and c.p and y + g.pad // 2 > g.p_top - c.p.w:
            return False
        if kind == "p" and c.n and y - g.pad // 2 < g.n_bot + c.n.w:
            return False
        return True

    TRIES_M1, TRIES_M2, TRIES_M2_TIGHT = 8, 40, 20

    def route(self):
        """Route all nets; a failed net goes first on the next try (rip-up and reroute of all).
        Metal1 only first; then with Metal2; after the first half of the Metal2 tries the order
        is also shuffled (fixed seed: the result is reproducible)."""
        import random
        rnd = random.Random(1)
        tries = []
        hist = {}
        for metal2 in ((False, True) if not self.metal2 else (True,)):
            order = None
            # at the minimum pitch fewer Metal2 tries: a cell that needs many is spread anyway
            n_tries = (self.TRIES_M2 if self.spread else self.TRIES_M2_TIGHT) if metal2 else self.TRIES_M1
            for attempt in range(n_tries):
                rt, terms = self.setup(metal2)
                if order is None:
                    order = sorted(terms, key=lambda n: (-len(terms[n]), n))
                failed = None
                rt.pending = {n: list(ts) for n, ts in terms.items()}
                for net in order:
                    ok = rt.route_net(net, terms[net])
                    rt.pending.pop(net, None)
                    if not ok:
                        failed = net
                        break
                if failed is None:
                    self.router, self.terms, self.used_metal2 = rt, terms, metal2
                    return rt
                tries.append(failed)
                # failure history (negotiated-congestion style): nets that failed more often
                # are routed earlier; the last failed one goes first
                hist[failed] = hist.get(failed, 0) + 1
                rest = [n for n in order if n != failed]
                if attempt >= n_tries // 2:
                    rnd.shuffle(rest)
                rest.sort(key=lambda n: -hist.get(n, 0))
                order = [failed] + rest
        raise LayoutError(f"{self.cell.name}: routing failed (nets that failed, by try: {tries})")

    # ---- fallback: negotiated-congestion routing (PathFinder)
    PF_PRES0, PF_PRES_GROW, PF_HIST = (float(v) for v in os.environ.get("DULOW_PF_PARAMS", "300 1.15 2000").split())

    def negotiate(self, iters):
        """Route every net, letting nets share grid nodes at a cost; after each pass the shared
        nodes get a history cost that grows while they stay shared and the sharing cost grows; all
        nets are rerouted until no node (and no drawn shape) is shared. Metal2 on. Used only when
        route() fails. -> Router or raises LayoutError."""
        hist, pres, hist_via = {}, self.PF_PRES0, {}
        sgrid = Grid(self.xs, self.ys, 2)     # every net's latest route; kept across passes
        order = None
        best = None
        done = {}          # net -> its route of the last pass (replayed while it conflicts with nothing)
        reroute = None     # nets to reroute in this pass (None: all)
        for it in range(iters):
            rt, terms = self.setup(True)
            rt.sgrid = sgrid
            rt.pres, rt.hist, rt.hist_via = pres, hist, hist_via
            if order is None:
                order = sorted(terms, key=lambda n: (-len(terms[n]), n))
            rt.pending = {n: list(ts) for n, ts in terms.items()}
            failed = []
            for net in order:
                if reroute is not None and net not in reroute and net in done:
                    self._replay(rt, net, terms[net], done[net])
                    rt.pending.pop(net, None)
                    continue
                # rip up the net's previous route, reroute it against all the others' routes
                for plane in sgrid.block:
                    for col in plane:
                        for b in col:
                            b.discard(net)
                mark = (len(rt.wires), len(rt.vias), len(rt.contacts))
                ok = rt.route_net(net, terms[net])
                rt.pending.pop(net, None)
                if not ok:
                    failed.append(net)
                    done.pop(net, None)
                else:
                    done[net] = self._record(rt, net, terms[net], mark)
            sgrid.shapes = [[] for _ in range(2)]
            sgrid.buckets = [{} for _ in range(2)]
            conf = rt.conflicts() | self._access_conflicts(rt, terms)
            # drawn shapes closer than their spacing (pads, notch fills: the node blocks model
            # wires only), every pass: their nodes and the vias next to them get history costs
            boxes = _metal_conflicts(self.g, rt.wires) + _via_conflicts(self.g, rt.vias)
            for layer, b in boxes:
                conf |= _nodes_near(rt.grid, layer, b, 2 * self.g.m1_b)
                for n, vb in rt.vias:
                    if _dist(vb, b) < self.g.m2_b + self.g.m2_c1:
                        k = (rt.grid.ix[(vb[0] + vb[2]) // 2], rt.grid.iy[(vb[1] + vb[3]) // 2])
                        hist_via[k] = hist_via.get(k, 0) + self.PF_HIST
            if self.PF_INCREMENTAL:
                # next pass reroutes only the nets involved in a conflict (and the failed ones)
                reroute = set(failed)
                for nd in conf:
                    reroute |= sgrid.block[nd[0]][nd[1]][nd[2]]
                    reroute |= {n for n, u in rt.used.items() if nd in u}
                for layer, b in boxes:
                    reroute |= {n for la, n, bb in rt.wires if la == layer and _dist(bb, b) < 2 * self.g.m1_b}
                for n, (a1, b1, a2, b2) in rt.vias:
                    for layer, b in boxes:
                        if _dist((a1, b1, a2, b2), b) < 2 * self.g.m1_b:
                            reroute.add(n)
            if not failed and not conf:
                if not boxes:
                    # legal: move the soft wires into the hard grid's bookkeeping and finish
                    rt.sgrid = None
                    self.router, self.terms, self.used_metal2 = rt, terms, True
                    self.pf_iters = it + 1
                    return rt
            if os.environ.get("DULOW_PF_DEBUG"):
                print(f"pf it {it} pres {pres:.0f} failed {failed} shared {len(conf)} t {time.time():.1f}")
                if os.environ.get("DULOW_PF_DEBUG") == "3":
                    for layer, b in _metal_conflicts(self.g, rt.wires) + _via_conflicts(self.g, rt.vias):
                        near = sorted({(n, bb) for la, n, bb in rt.wires if la == layer and _dist(bb, b) < 200})
                        print("   conflict", layer, b, near)
                if os.environ.get("DULOW_PF_DEBUG") == "2":
                    for nd in sorted(conf)[:40]:
                        own = [n for n, u in rt.used.items() if nd in u]
                        print("   ", nd, rt.node_xy(nd), "used by", own, "near", sgrid.block[nd[0]][nd[1]][nd[2]], "hist", hist.get(nd))
            if best is None or (len(failed), len(conf)) < best:
                best = (len(failed), len(conf))
            for nd in conf:
                hist[nd] = hist.get(nd, 0) + self.PF_HIST
            pres *= self.PF_PRES_GROW
            if failed:
                order = failed + [n for n in order if n not in failed]
        raise LayoutError(f"{self.cell.name}: routing failed (negotiated routing: best pass left "
                          f"{best} failed nets / shared nodes)")

    def _access_conflicts(self, rt, terms):
        """negotiated mode: the pin keep-outs (Router.access_options) are reserved in the hard grid
        of one pass only, so a net routed earlier in the pass may run its Metal2 there. A pin whose
        every keep-out touches cell Metal2 (any net: the LEF makes all of it OBS) makes the grid
        nodes near its first keep-out shared, for the next pass to avoid."""
        g = self.g
        m2 = [b for la, n, b in rt.wires if la == 1]
        out = set()
        for ts in terms.values():
            for t in ts:
                if t.kind != "pin" or "node" not in t.info:
                    continue
                opts = rt.access_options(t.info["node"], t)
                if any(all(_dist(a, b) >= g.m2_b for a in m2 for b in opt) for opt in opts):
                    continue
                for b in opts[0]:
                    out |= _nodes_near(rt.grid, 1, b, g.m2_b)
        return out

    # reroute only the conflicting nets in the next pass (faster passes, but in the flip-flops it
    # got stuck where rerouting every net converged): off
    PF_INCREMENTAL = os.environ.get("DULOW_PF_INCREMENTAL", "0") == "1"

    def _record(self, rt, net, terms, mark):
        """what route_net added for `net` (to replay it in a later pass)."""
        w0, v0, c0 = mark
        idx = {id(t): k for k, t in enumerate(terms)}
        return dict(wires=rt.wires[w0:], vias=rt.vias[v0:],
                    contacts=[(n, idx[id(t)], x, y) for n, t, x, y in rt.contacts[c0:]],
                    boxes={k: t.info["box"] for k, t in enumerate(terms) if "box" in t.info},
                    used=set(rt.used.get(net, ())))

    def _replay(self, rt, net, terms, rec):
        for layer, n, box in rec["wires"]:
            rt.commit(layer, n, box)
        rt.vias.extend(rec["vias"])
        rt.contacts.extend((n, terms[k], x, y) for n, k, x, y in rec["contacts"])
        for k, box in rec["boxes"].items():
            terms[k].info["box"] = box
        rt.used[net] = set(rec["used"])

    def merged_metal(self):
        return _merged_metal(self.g, self.router.wires, self.cell.name)

    # ---- drawing
    def draw(self, layout, top):
        g, rt = self.g, self.router
        L = {k: layout.layer(*v) for k, v in layer_numbers().items()}
        B = lambda b: db.Box(*[int(v) for v in b])
        for b in self.act:
            top.shapes(L["Activ"]).insert(B(b))
        for b in self.cont_boxes:
            top.shapes(L["Cont"]).insert(B(b))
        # poly: gate strips + end caps, stubs to the contacts
        P = lambda b: top.shapes(L["GatPoly"]).insert(B(b))
        for c in self.cols:
            for row in "np":
                if c.dev(row):
                    gb = self.gate_box(c, row)
                    P((gb[0], gb[1] - g.gat_c, gb[2], gb[3] + g.gat_c))
        done = set()
        for net, t, x, y in rt.contacts:
            gr = t.info["group"]
            done.add(id(gr))
            xl, xr = None, None
            for c, part in gr["members"]:
                Lm = max(d.l for d in (c.n, c.p) if d)
                ph = max(g.pad, Lm) // 2
                xl = c.x - ph if xl is None else min(xl, c.x - ph)
                xr = c.x + ph if xr is None else max(xr, c.x + ph)
                if part in ("n", "np"):
                    nb = self.gate_box(c, "n")
                    P((nb[0], nb[3], nb[2], y))
                if part in ("p", "np"):
                    pb = self.gate_box(c, "p")
                    P((pb[0], y, pb[2], pb[1]))
            P((xl, y - g.pad // 2, xr, y + g.pad // 2))
            h = g.cnt // 2
            top.shapes(L["Cont"]).insert(B((x - h, y - h, x + h, y + h)))
        for gr in self.groups:
            if id(gr) not in done:
                raise LayoutError(f"{self.cell.name}: gate {gr['net']} at x={gr['members'][0][0].x} got no contact")
        names = {0: "Metal1", 1: "Metal2"}
        for layer, reg in self.merged_metal().items():
            top.shapes(L[names[layer]]).insert(reg)
        for net, b in rt.vias:
            top.shapes(L["Via1"]).insert(B(b))
        # pins and labels
        for net, ts in self.terms.items():
            for t in ts:
                if t.kind == "pin" and "box" in t.info:
                    b = t.info["box"]
                    top.shapes(L["Metal1.pin"]).insert(B(b))
                    top.shapes(L["Metal1.text"]).insert(
                        db.Text(net, db.Trans((b[0] + b[2]) // 2, (b[1] + b[3]) // 2)))
        return top


def _fill_notches(reg, space, width=None):
    """Same-net Metal closer than its spacing: fill the gap (it is the same net); with `width`
    also a neck narrower than that (two same-net shapes touching at a corner) is filled."""
    for _ in range(6):
        ep = reg.space_check(space)
        for e in ep.each():
            bb = e.bbox()
            reg.insert(db.Box(bb.left // 5 * 5, bb.bottom // 5 * 5, -(-bb.right // 5) * 5, -(-bb.top // 5) * 5))
        wp = reg.width_check(width) if width else db.EdgePairs()
        for e in wp.each():
            # a diagonal neck: a box of the full width over it
            bb = e.bbox()
            cx, cy = bb.center().x, bb.center().y
            hx, hy = max(bb.width(), width) // 2, max(bb.height(), width) // 2
            reg.insert(db.Box((cx - hx) // 5 * 5, (cy - hy) // 5 * 5, -(-(cx + hx) // 5) * 5, -(-(cy + hy) // 5) * 5))
        if ep.is_empty() and wp.is_empty():
            return reg
        reg = reg.merged()
    return reg


def _merged_metal(g, wires, name):
    per = {}
    for layer, net, b in wires:
        per.setdefault((layer, net), db.Region()).insert(db.Box(*[int(v) for v in b]))
    out = {}
    for (layer, net), reg in per.items():
        sp = g.m1_b if layer == 0 else g.m2_b
        per[(layer, net)] = _fill_notches(reg.merged(), sp, g.m1_a if layer == 0 else g.m2_a)
    keys = sorted(per)
    for a in range(len(keys)):
        for b in range(a + 1, len(keys)):
            (la, na), (lb, nb) = keys[a], keys[b]
            if la != lb:
                continue
            sp = g.m1_b if la == 0 else g.m2_b
            if not per[keys[a]].separation_check(per[keys[b]], sp).is_empty() or \
                    not (per[keys[a]] & per[keys[b]]).is_empty():
                raise LayoutError(f"{name}: nets {na} and {nb} too close on layer {la} after notch fill")
    for (layer, net), reg in per.items():
        out.setdefault(layer, db.Region()).insert(reg)
    return out


def _metal_conflicts(g, wires):
    """[(layer, bbox)] where two nets' metal (after same-net notch fill) is closer than spacing."""
    per = {}
    for layer, net, b in wires:
        per.setdefault((layer, net), db.Region()).insert(db.Box(*[int(v) for v in b]))
    for k, reg in per.items():
        per[k] = _fill_notches(reg.merged(), g.m1_b if k[0] == 0 else g.m2_b, g.m1_a if k[0] == 0 else g.m2_a)
    out = []
    for layer in (0, 1):
        sp = g.m1_b if layer == 0 else g.m2_b
        keys = sorted(k for k in per if k[0] == layer)
        for a in range(len(keys)):
            others = db.Region()
            for b in range(a + 1, len(keys)):
                others.insert(per[keys[b]])
            if others.is_empty():
                continue
            ra = per[keys[a]]
            for e in ra.separation_check(others, sp).each():
                bb = e.bbox()
                out.append((layer, (bb.left, bb.bottom, bb.right, bb.top)))
            for p in (ra & others).each():
                bb = p.bbox()
                out.append((layer, (bb.left, bb.bottom, bb.right, bb.top)))
    return out


def _via_conflicts(g, vias):
    """[(layer, bbox)] (layer 0: the Metal1 nodes around it are marked) of vias closer than V1.b
    to another via at a different place."""
    out = []
    pts = sorted({((b[0] + b[2]) // 2, (b[1] + b[3]) // 2) for _, b in vias})
    for k, (x, y) in enumerate(pts):
        for (u, v) in pts[k + 1:]:
            if math.hypot(max(0, abs(u - x) - g.v1), max(0, abs(v - y) - g.v1)) < g.v1_b:
                out.append((0, (min(x, u), min(y, v), max(x, u), max(y, v))))
    return out


def _nodes_near(grid, layer, box, d):
    x1, y1, x2, y2 = box
    return {(layer, i, j) for i, x in enumerate(grid.xs) if x1 - d <= x <= x2 + d
            for j, y in enumerate(grid.ys) if y1 - d <= y <= y2 + d}


def _dist(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


SPREADS = (0, 160, 200, 220, 240, 260, 320, 480)
# The rip-up router tries the first SPREAD_TRIES spreads, then hands the cell to the negotiated
# router: a count, not a clock, so the layout does not depend on the machine's speed or load.
# 2 is what the former 8 s wall-clock budget gave on the build machine for every cell that got
# past the first spread: all rip-up cells route at spread 0 (one try), and the flip-flops, run
# through the rip-up router, failed spreads 0 and 160 in 13 to 30 s, after which the budget
# always gave up (measured 2026-12-16; the flip-flops now say router = "negotiated").
# The wider spreads are tried only when SPREAD_TRIES is raised.
SPREAD_TRIES = 2


# (place_alternatives rank, spread) tried in this order by the negotiated router, narrowest
# first; each try is bounded by an iteration count (not a clock), so the result is reproducible
PF_TRIES = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 160), (1, 160), (0, 240), (2, 240), (0, 480))
PF_ITERS = 40


def _negotiated(cell, last=None):
    """Negotiated-congestion routing (Gen.negotiate) over the column orders of
    place_alternatives() and the spreads of PF_TRIES; the first legal result is kept."""
    t0 = time.time()
    errs = []
    devs = expand(cell)
    if cell.recipe.get("layout", {}).get("place") == "stacks":
        alts = place_stacks(devs, bare_nets(devs, [p for p in cell.pins if p not in RAILS]), n=12)
    else:
        alts = place_alternatives(devs)
    # [layout] first_try = N: the first N entries of PF_TRIES are known not to give a usable
    # layout (the recipe says why); skipping them saves their bounded but long tries
    first = int(cell.recipe.get("layout", {}).get("first_try", 0))
    for k, spread in PF_TRIES[first:]:
        if k >= len(alts):
            continue
        gen = Gen(cell, spread=spread, cols=alts[k]).run()
        try:
            gen.negotiate(PF_ITERS)
            return gen
        except LayoutError as e:
            errs.append(f"order {k} spread {spread}: {e}")
    raise LayoutError(f"{(str(last) + ' ') if last else ''}[negotiated routing, {time.time() - t0:.0f} s: "
                      f"{'; '.join(errs)}]")


def _ripup(cell):
    """The rip-up-and-reroute router over SPREADS; when it fails, the negotiated router."""
    last = None
    # a cell that does not route at the smallest pitch is spread: extra space between all gate
    # columns gives more vertical Metal1/Metal2 tracks where the jam is (extra sites at the right
    # edge did not help). Routing success is not monotonic in the spread: a few values are tried.
    for spread in SPREADS[:SPREAD_TRIES]:
        try:
            gen = Gen(cell, spread=spread).run()
            gen.route()
            return gen
        except LayoutError as e:
            last = e
            if "routing failed" not in str(e):
                raise
    if SPREAD_TRIES < len(SPREADS):
        last = LayoutError(f"{last} [rip-up router: {SPREAD_TRIES} spreads tried (SPREAD_TRIES), "
                           f"from {SPREADS[SPREAD_TRIES]} nm not tried]")
    return _negotiated(cell, last)


def generate(cell, layout=None):
    """Lay out `cell` (dulow.cells.Cell) -> (layout, top cell, info dict)."""
    from . import postpass
    layout = layout or db.Layout()
    layout.dbu = 0.001
    if cell.kind == "fill" or not cell.mos:
        sites = int(cell.recipe.get("sites", 0))
        if sites <= 0:
            raise LayoutError(f"{cell.cdl}: a cell without transistors needs `sites = N` in recipe.toml")
        top = layout.create_cell(cell.name)
        width = sites * geom().site
        postpass.finish(layout, top, width, ports=[])
        return layout, top, dict(width_sites=sites, metal2=False)
    router = cell.recipe.get("layout", {}).get("router", "ripup")
    if router not in ("ripup", "negotiated"):
        raise LayoutError(f"{cell.cdl.parent / 'recipe.toml'}: [layout] router must be "
                          f"\"ripup\" or \"negotiated\", not {router!r}")
    if router == "negotiated":
        # cells known not to route with the rip-up router (the flip-flops): skip its tries
        gen = _negotiated(cell)
    else:
        gen = _ripup(cell)
    sites = int(cell.recipe.get("sites", 0))
    if sites and sites * geom().site < gen.width:
        raise LayoutError(f"{cell.cdl}: recipe sites={sites} is narrower than the layout ({gen.width / 480:.0f} sites)")
    width = max(gen.width, sites * geom().site)
    top = layout.create_cell(cell.name)
    gen.draw(layout, top)
    postpass.finish(layout, top, width, ports=gen.ports)
    return layout, top, dict(width_sites=width // geom().site, metal2=gen.used_metal2, spread=gen.spread)
