"""Layout of the accumulator macro (brief M1): place the cells, route on Metal2/Metal3, write
GDS + LEF.

Floorplan (all lengths in nm, data-base unit 1 nm):

    x: | left margin (4 sites) | slot (buffer width) | FA | channel (6 sites) | DFF | right margin (4 sites) |
    y: one bit slice per row (3.78 um), row i at y = i*H; odd rows mirrored (MX) so that adjacent
       rows share their rail: VSS at y = 0, 2H, 4H..., VDD at H, 3H, ...

  * slot: the clock buffer of group g sits in row g*group, its reset buffer in row g*group+1;
    other slots are left empty (the rails are drawn through them and through the margins).
  * power: Metal1 rails over the full width; a Metal2 strap in the left margin ties all VSS rails
    (Via1 on each), one in the right margin all VDD rails. Power pins: straps (Metal2) and rails.
  * signal pins on Metal2 at the edges, on the track grid: x[i] at the left edge and sum[i] at the
    right edge of row i (horizontal stubs at y = j*0.42), clk and rst_n at the bottom edge (the
    ends of their vertical spines, x = k*0.48).
  * routing: every cell pin gets a Via1 inside its Metal1 pin shape and a vertical Metal2 jog
    (at the pin's x) to a horizontal Metal3 track (y = j*0.42, strictly inside the row). A net in
    one row uses one Metal3 track; a net spanning rows (carry, clock and reset trees) has a vertical
    Metal2 spine (x = k*0.48) and one Metal3 branch per pin. Tracks and spines are chosen greedily,
    every candidate checked against all shapes already placed (spacing, min area), so a route is
    either legal by construction or the tiler stops with an error naming the net.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .library import ROW_HEIGHT, SITE_WIDTH

H = round(ROW_HEIGHT * 1000)            # 3780
SITE = round(SITE_WIDTH * 1000)         # 480
TRK3 = 420                              # Metal3 (and Metal1) horizontal track pitch, offset 0
TRK2 = 480                              # Metal2 vertical track pitch, offset 0
MARGIN = 4 * SITE
CHANNEL = 6 * SITE     # empty column between FA and DFF for the vertical Metal2 spines: the cells'
                       # own Metal2 leaves no column free across a row boundary inside them
FLIP_X = {"ff"}        # slots whose cells are mirrored in x: the flip-flop's D then faces the FA's
                       # S and its Q the right edge (sum pins), so fewer nets cross it on Metal3

# layers (GDS layer/datatype of the kit: sg13g2.lyp)
L_M1, L_M1PIN, L_M1TXT = (8, 0), (8, 2), (8, 25)
L_V1 = (19, 0)
L_M2, L_M2PIN, L_M2TXT = (10, 0), (10, 2), (10, 25)
L_V2 = (29, 0)
L_M3, L_M3TXT = (30, 0), (30, 25)
L_BND = (189, 4)

# rules used (kit DRC deck values / sg13g2_tech.lef)
VIA = 190                # V1.a, V2.a (square)
VENC_SIDE1 = 10          # V1.c: Metal1 enclosure of Via1
VENC_END = 50            # V1.c1 / V2.c1: endcap enclosure
W2 = 200                 # Metal2 / Metal3 wire width (M2.a, M3.a)
HALF = W2 // 2
END = VIA // 2 + VENC_END          # 145: wire end beyond a via centre
S2 = 210                 # Metal2 spacing (M2.b)
S2_WIDE = 240            # Metal2 spacing next to a line wider than WIDE (M2.e, the power straps)
WIDE = 390
S3 = 210                 # Metal3 spacing (M3.b)
MIN_LEN = 720            # 0.144 um^2 / 0.2 um: minimum wire length (M2.d, M3.d area)
RAIL = 440               # rail width (kit cells)
STRAP = 480              # power strap width


class LayoutError(RuntimeError):
    def __init__(self, msg, net=None):
        super().__init__(msg)
        self.net = net          # the net that could not be routed (None: not a routing failure)


# --------------------------------------------------------------------------------- cell masters
@dataclass
class Master:
    name: str
    gds: Path
    layout: db.Layout
    cell: db.Cell
    width: int
    pins: dict                       # pin -> list of (x, y) via1 centres, best first
    obstacles: dict = field(default_factory=dict)   # layer -> [(Box, wide)]


def load_master(name: str, gds_dir: Path) -> Master:
    gds = Path(gds_dir) / f"{name}.gds"
    if not gds.exists():
        raise LayoutError(f"cell layout missing: {gds}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise LayoutError(f"{gds}: cannot read ({e})") from None
    if ly.dbu != 0.001:
        raise LayoutError(f"{gds}: data-base unit {ly.dbu} um, expected 0.001")
    cell = ly.cell(name)
    if cell is None:
        raise LayoutError(f"{gds}: no cell {name} (top cells: {[c.name for c in ly.top_cells()]})")
    li = ly.find_layer(*L_BND)
    if li is None or cell.bbox_per_layer(li).empty():
        raise LayoutError(f"{gds}: {name} has no prBoundary ({L_BND[0]}/{L_BND[1]})")
    b = cell.bbox_per_layer(li)
    if b.left != 0 or b.bottom != 0 or b.height() != H or b.width() % SITE:
        raise LayoutError(f"{gds}: {name} boundary {b} is not (0,0; k*{SITE}, {H})")
    m = Master(name, gds, ly, cell, b.width(), {})
    m1 = _region(ly, cell, L_M1)
    m1pin = _region(ly, cell, L_M1PIN)
    labels = {}
    lt = ly.find_layer(*L_M1TXT)
    if lt is not None:
        it = cell.begin_shapes_rec(lt)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
            it.next()
    for pin, pts in labels.items():
        if pin in ("VDD", "VSS"):
            continue
        shape = db.Region()
        for p in pts:
            for src in (m1pin, m1):
                hit = src.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                if not hit.is_empty():
                    shape += hit & m1
                    break
        shape.merge()
        if shape.is_empty():
            raise LayoutError(f"{gds}: label {pin} at {pts[0]} is not on Metal1")
        m.pins[pin] = _via_sites(shape, pts[0], f"{gds}: pin {pin}")
    for lay in (L_V1, L_M2, L_V2, L_M3):
        r = _region(ly, cell, lay)
        # rectangles, not the bounding boxes of whole (L- or U-shaped) polygons
        # rectangles, not the bounding boxes of whole (L- or U-shaped) polygons; each piece
        # remembers whether its polygon is wide (Mn.e: wider than WIDE keeps S2_WIDE)
        m.obstacles[lay] = []
        for poly in r.each():
            pr = db.Region(poly)
            wide = not pr.sized(-(WIDE // 2)).is_empty()
            m.obstacles[lay] += [(p.bbox(), wide) for p in pr.decompose_trapezoids_to_region().each()]
    return m


def _region(ly, cell, lay):
    li = ly.find_layer(*lay)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def _via_sites(shape: db.Region, label: db.Point, where: str):
    """Via1 centres inside the pin's Metal1 with the enclosure (0.01 + 0.05 endcap), best first:
    on the 0.48 um x grid if possible, then nearest the label."""
    feas = db.Region()
    for ex, ey in ((VIA // 2 + VENC_END, VIA // 2 + VENC_SIDE1), (VIA // 2 + VENC_SIDE1, VIA // 2 + VENC_END)):
        # centres c with box(c +- (ex, ey)) inside shape: erode the shape by (ex, ey)
        feas += shape.sized(-ex, -ey, 2)
    feas.merge()
    if feas.is_empty():
        raise LayoutError(f"{where}: Metal1 pin shape too small for a Via1 with its enclosure")
    cands = []
    for poly in feas.each():
        bb = poly.bbox()
        xs = set(range((bb.left + TRK2 - 1) // TRK2 * TRK2, bb.right + 1, TRK2))
        xs |= {bb.left, bb.right, (bb.left + bb.right) // 2 // 5 * 5}
        for x in sorted(xs):
            for y in range(bb.bottom // 5 * 5, bb.top + 1, 5):
                if poly.inside(db.Point(x, y)):
                    cands.append((x, y))
    cands = [c for c in cands if c[0] % 5 == 0 and c[1] % 5 == 0]
    if not cands:
        raise LayoutError(f"{where}: no Via1 site on the 5 nm grid")
    cands.sort(key=lambda c: (c[0] % TRK2 != 0, abs(c[1] - label.y) + abs(c[0] - label.x)))
    # keep a few well-spread candidates (distinct x first, then y)
    out, seen = [], set()
    for c in cands:
        key = (c[0], c[1] // 200)
        if key not in seen:
            seen.add(key)
            out.append(c)
        if len(out) >= 8:
            break
    return out


# --------------------------------------------------------------------------------- the router
class Shapes:
    """All routing shapes, with their net, for spacing checks."""

    def __init__(self):
        self.by = {L_M2: [], L_M3: [], L_V1: [], L_V2: []}
        self.reserved = []      # Metal2 landing of every pin not yet routed: (box, net)

    def add(self, lay, box, net, wide=None):
        if wide is None:
            wide = min(box.width(), box.height()) >= WIDE
        self.by[lay].append((box, net, wide))

    def ok(self, lay, box, net):
        space = S2 if lay == L_M2 else S3 if lay == L_M3 else 220
        if lay == L_M2 and min(box.width(), box.height()) >= WIDE:
            space = S2_WIDE
        for b, n, wide in self.by[lay]:
            sp = S2_WIDE if (lay == L_M2 and wide) else space
            if not box.enlarged(sp - 1, sp - 1).overlaps(b):
                continue
            if n is not None and n == net and (box.overlaps(b) or box.touches(b)):
                continue              # same net, merges
            return False
        if lay == L_M2:
            big = box.enlarged(space - 1, space - 1)
            for b, n in self.reserved:
                if n != net and big.overlaps(b):
                    return False
        return True


def _stretch(lo, hi):
    """Extend a wire to the minimum length (area), ends on the 5 nm grid."""
    if hi - lo < MIN_LEN:
        c = (lo + hi) // 2
        lo, hi = c - MIN_LEN // 2, c + MIN_LEN // 2
    return lo // 5 * 5, -(-hi // 5) * 5


def _vbox(x, y1, y2):
    lo, hi = _stretch(min(y1, y2) - END, max(y1, y2) + END)
    return db.Box(x - HALF, lo, x + HALF, hi)


def _hbox(x1, x2, y):
    lo, hi = _stretch(min(x1, x2) - END, max(x1, x2) + END)
    return db.Box(lo, y - HALF, hi, y + HALF)


def _via(x, y):
    return db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


@dataclass
class Term:
    net: str
    row: int
    sites: list          # absolute Via1 centres, best first
    label: str


class Router:
    def __init__(self, width, rows):
        self.W, self.rows = width, rows
        self.s = Shapes()

    def tracks(self, row):
        return [row * H + j * TRK3 for j in range(1, H // TRK3)]

    def _try(self, items):
        """items: [(layer, box)] all of one net; check against placed shapes and each other."""
        return all(self.s.ok(l, b, self._net) for l, b in items)

    def commit(self, net, items):
        for l, b in items:
            self.s.add(l, b, net)

    def jogs(self, site, ty):
        """Ways from a pin to Metal3 track ty: Via1 at the pin, Metal2 from the pin to the track,
        Via2 there. A pin on the track itself gets Via1 and Via2 stacked on a minimum-area
        Metal2 patch, vertical or horizontal (the cell generator keeps one of them clear)."""
        x, y = site
        if ty != y:
            return [[(L_V1, _via(x, y)), (L_M2, _vbox(x, y, ty)), (L_V2, _via(x, ty))]]
        hl, hy, hp = MIN_LEN // 2, TRK3 // 2, VIA // 2 + VENC_END
        patches = [db.Box(x - HALF, y - hl, x + HALF, y + hl),              # vertical: centred,
                   db.Box(x - HALF, y - hy, x + HALF, y - hy + 2 * hl),     # flush with the pin's
                   db.Box(x - HALF, y + hy - 2 * hl, x + HALF, y + hy),     # lower / upper end
                   db.Box(x - hl, y - HALF, x + hl, y + HALF),              # horizontal: centred,
                   db.Box(x - hp, y - HALF, x - hp + 2 * hl, y + HALF),     # to the right,
                   db.Box(x + hp - 2 * hl, y - HALF, x + hp, y + HALF)]     # to the left
        return [[(L_V1, _via(x, y)), (L_M2, m2), (L_V2, _via(x, y))] for m2 in patches]

    def _edge_stub(self, ty, at_left):
        """(Via2 x, Metal2 pin stub) of an edge pin on Metal3 track ty."""
        if at_left:
            return MIN_LEN - END, db.Box(0, ty - HALF, MIN_LEN, ty + HALF)
        return self.W - MIN_LEN + END, db.Box(self.W - MIN_LEN, ty - HALF, self.W, ty + HALF)

    def route_row_net(self, net, terms, left=None, right=None):
        """All terminals in one row: one Metal3 track; optional edge stubs (pins)."""
        self._net = net
        row = terms[0].row
        order = sorted(self.tracks(row), key=lambda t: sum(abs(t - tm.sites[0][1]) for tm in terms))
        for ty in order:
            items, xs = self._pick_sites(terms, ty)
            if items is None:
                continue
            pins = []
            for name, at_left in ((left, True), (right, False)):
                if name:
                    vx, stub = self._edge_stub(ty, at_left)
                    xs.append(vx)
                    items += [(L_M2, stub), (L_V2, _via(vx, ty))]
                    pins.append((name, stub))
            items.append((L_M3, _hbox(min(xs), max(xs), ty)))
            if self._try(items) and self._self_ok(items):
                self.commit(net, items)
                return pins
        # no track that every pin reaches: one Metal3 branch per pin, joined by a Metal2 spine
        try:
            return self.route_spine(net, terms, left=left, right=right)
        except LayoutError:
            pass
        raise LayoutError(f"net {net} (row {row}): no free Metal3 track for {[t.label for t in terms]}", net)

    def _pick_sites(self, terms, ty):
        items, xs = [], []
        for tm in terms:
            for site in tm.sites:
                j = next((j for j in self.jogs(site, ty) if self._try(j) and self._self_ok(items + j)), None)
                if j:
                    items += j
                    xs.append(site[0])
                    break
            else:
                return None, None
        return items, xs

    def _self_ok(self, items):
        """Spacing between the shapes of one candidate route (same net, not touching)."""
        for i, (l1, b1) in enumerate(items):
            for l2, b2 in items[i + 1:]:
                if l1 != l2 or l1 not in (L_M2, L_M3, L_V1, L_V2):
                    continue
                if b1.overlaps(b2) or b1.touches(b2):
                    continue
                space = S2 if l1 == L_M2 else S3 if l1 == L_M3 else 220
                if b1.enlarged(space - 1, space - 1).overlaps(b2):
                    return False
        return True

    def route_spine(self, net, terms, bottom_pin=None, xrange=None, left=None, right=None):
        """Terminals in several rows (or in one row that no single track serves): a vertical
        Metal2 spine at x = k*0.48, a Metal3 branch per pin.
        bottom_pin: the spine runs down to y = 0 and its end is the pin.
        left / right: a pin at that edge of the row of the first terminal: a Metal2 stub at the
        edge and a Metal3 branch from it to the spine."""
        self._net = net
        lo, hi = xrange or (MARGIN, self.W - MARGIN)
        cx = sum(t.sites[0][0] for t in terms) / len(terms)
        cands = sorted(range((lo + TRK2 - 1) // TRK2 * TRK2, hi, TRK2), key=lambda x: abs(x - cx))
        for xs in cands:
            items, ys = [], []
            for tm in terms:
                got = self._branch(tm, xs, items)
                if got is None:
                    break
                items += got[0]
                ys.append(got[1])
            else:
                for edge in ([None] if not (left or right) else
                             [(ty, left or right) for ty in self.tracks(terms[0].row)]):
                    eitems, pins, eys = [], [], list(ys)
                    if edge:
                        ty, name = edge
                        vx, stub = self._edge_stub(ty, bool(left))
                        eitems = [(L_M2, stub), (L_V2, _via(vx, ty)), (L_M3, _hbox(vx, xs, ty)),
                                  (L_V2, _via(xs, ty))]
                        pins = [(name, stub)]
                        eys.append(ty)
                    y1 = 0 if bottom_pin else min(eys) - END
                    y2 = max(eys) + END
                    spine = db.Box(xs - HALF, y1, xs + HALF, max(y2, y1 + MIN_LEN))
                    allitems = items + eitems + [(L_M2, spine)]
                    if self._try(eitems + [(L_M2, spine)]) and self._self_ok(allitems):
                        self.commit(net, allitems)
                        if bottom_pin:
                            return [(bottom_pin, db.Box(xs - HALF, 0, xs + HALF, MIN_LEN))]
                        return pins
        raise LayoutError(f"net {net}: no spine position for {[t.label for t in terms]}", net)

    def _branch(self, tm, xs, sofar):
        order = sorted(self.tracks(tm.row), key=lambda t: abs(t - tm.sites[0][1]))
        for site in tm.sites:
            for ty in order:
                for j in self.jogs(site, ty):
                    br = j + [(L_M3, _hbox(site[0], xs, ty)), (L_V2, _via(xs, ty))]
                    if self._try(br) and self._self_ok(sofar + br):
                        return br, ty
        return None


# --------------------------------------------------------------------------------- the macro
ROUTE_TRIES = 6     # routing attempts: each failed net goes first in the next (a limit by count)


def build(nl, lib, gds_dir: Path, label_nets: bool = False):
    """-> (klayout Layout with top cell nl.name, LEF text). Writes nothing.
    label_nets: also put each routed net's name on its Metal3 (text layer 30/25), so that an
    extraction names the internal nets (used by dulow.slice on a copy; the macro has none).
    The nets are routed one by one in a fixed order; when one finds no way, the whole routing
    starts again with that net, and every net joining the same cell pins (d0 .. d15: dulow_fa_1 S
    to dulow_dfrbp_1 D), first (the nets routed before them took their tracks), at most
    ROUTE_TRIES times. Measured: with L_P = 1 um cells, dulow_fa_1's S pin reaches Metal3 only on
    the row's two lowest tracks, which the carries' branches had taken before d0 came."""
    sig = {}
    for ins in nl.insts:
        for pin, net in ins.conns.items():
            if net is not None:
                sig.setdefault(net, set()).add((ins.cell, pin))
    masters = {c: load_master(c, gds_dir) for c in lib.cells()}     # read once for every try
    first = []
    for _ in range(ROUTE_TRIES):
        try:
            return _build(nl, lib, masters, label_nets, first)
        except LayoutError as e:
            if e.net is None or e.net in first:
                raise
            first += sorted(n for n in sig if sig[n] == sig[e.net] and n not in first)
    raise LayoutError(f"no routing within {ROUTE_TRIES} attempts (nets put first: {first})")


def _build(nl, lib, masters: dict, label_nets: bool, first: list):
    for role, cellname, pins in (("fa", lib.fa, lib.fa_pins), ("ff", lib.ff, lib.ff_pins),
                                 ("buf", lib.buf, lib.buf_pins)):
        for r, p in pins.items():
            if p not in masters[cellname].pins:
                raise LayoutError(f"{masters[cellname].gds}: no Metal1 pin label {p} ({role} {r}); "
                                  f"labels: {sorted(masters[cellname].pins)}")
    fa, ff, buf = masters[lib.fa], masters[lib.ff], masters[lib.buf]
    x_slot = MARGIN
    x_fa = x_slot + buf.width
    x_ff = x_fa + fa.width + CHANNEL
    W = x_ff + ff.width + MARGIN
    rows = nl.bits
    Ht = rows * H

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(nl.name)
    lay = {k: ly.layer(*k) for k in (L_M1, L_M1PIN, L_M1TXT, L_V1, L_M2, L_M2PIN, L_M2TXT, L_V2, L_M3, L_BND)}
    idx = {}
    for name, m in masters.items():
        c = ly.create_cell(name)
        c.copy_tree(m.cell)
        idx[name] = c.cell_index()

    router = Router(W, rows)
    # placement
    place = {}
    for ins in nl.insts:
        m = masters[ins.cell]
        x = {"fa": x_fa, "ff": x_ff}.get(ins.slot, x_slot)
        mir = ins.row % 2 == 1
        if ins.slot in FLIP_X:       # mirrored in x as well (R180 in odd rows)
            t = (db.Trans(db.Trans.R180, x + m.width, (ins.row + 1) * H) if mir
                 else db.Trans(db.Trans.M90, x + m.width, ins.row * H))
        else:
            t = db.Trans(db.Trans.M0, x, (ins.row + 1) * H) if mir else db.Trans(x, ins.row * H)
        key = (ins.row, ins.slot if ins.slot in ("fa", "ff") else "slot")
        if key in place:
            raise LayoutError(f"two instances in row {ins.row} slot {key[1]}")
        place[key] = ins
        top.insert(db.CellInstArray(idx[ins.cell], t))
        ins.trans = t
        for l, boxes in m.obstacles.items():
            for b, wide in boxes:
                router.s.add(l, b.transformed(t), None, wide)

    def term(ins, pin):
        m = masters[ins.cell]
        pts = [ins.trans * db.Point(*p) for p in m.pins[pin]]
        return Term(ins.conns[pin], ins.row, [(p.x, p.y) for p in pts], f"{ins.name}/{pin}")

    # power: rails and straps
    rails = []
    for k in range(rows + 1):
        r = db.Box(0, k * H - RAIL // 2, W, k * H + RAIL // 2)
        top.shapes(lay[L_M1]).insert(r)
        rails.append(r)
    straps = {"VSS": MARGIN - 720, "VDD": W - MARGIN + 720}   # 240 clear of the pin stubs
    strap_box = {}
    for net, sx in straps.items():
        b = db.Box(sx - STRAP // 2, 0, sx + STRAP // 2, Ht)
        strap_box[net] = b
        router.s.add(L_M2, b, net)
        for k in range(rows + 1):
            if ("VSS" if k % 2 == 0 else "VDD") != net:
                continue
            y = k * H
            y = max(y, VIA // 2 + 5) if k == 0 else min(y, Ht - VIA // 2 - 5) if k == rows else y
            router.s.add(L_V1, _via(sx, y), net)

    # nets
    by_net = {}
    for ins in nl.insts:
        for pin, net in ins.conns.items():
            if net is not None:
                by_net.setdefault(net, []).append((ins, pin))
    # keep every pin reachable: no other net's Metal2 over its best Via1 site
    for net, tl in by_net.items():
        for ins, pin in tl:
            x, y = term(ins, pin).sites[0]
            router.s.reserved.append((db.Box(x - HALF, y - END, x + HALF, y + END), net))
    pins = []
    # 1. ties to VSS (carry-in of slice 0): jog down to the VSS rail of the row
    for ins, pin in by_net.pop("VSS", []):
        tm = term(ins, pin)
        if tm.row % 2:
            raise LayoutError(f"{tm.label}: VSS tie only in even rows")
        router._net = "VSS"
        ry = tm.row * H + VIA // 2 + 5
        for site in tm.sites:
            items = [(L_V1, _via(site[0], site[1])), (L_M2, _vbox(site[0], site[1], ry)),
                     (L_V1, _via(site[0], ry))]
            if router._try(items) and router._self_ok(items):
                router.commit("VSS", items)
                break
        else:
            # cell Metal2 in the way down to the rail: a Metal3 branch to the VSS strap instead
            got = router._branch(tm, straps["VSS"], [])
            if got is None:
                raise LayoutError(f"{tm.label}: no room to tie to VSS")
            router.commit("VSS", got[0])
    # 2. single-row nets, most terminals first
    multi = []
    single = []
    for net, tl in by_net.items():
        rowsof = {ins.row for ins, _ in tl}
        (single if len(rowsof) == 1 and net != "clk" and net != "rst_n" else multi).append(net)
    single.sort(key=lambda n: (-len(by_net[n]), n))
    multi.sort(key=lambda n: (n in ("clk", "rst_n"), len(by_net[n]), n))
    # Order: the carries and the clock/reset group nets first (pins in several rows, whose cell
    # pins often leave a single way up: a stacked via onto the pin's own Metal3 track, and whose
    # branches cross the flip-flop), then the single-row nets (most terminals first), then the
    # roots (bottom pins).
    carries = [n for n in multi if len(by_net[n]) == 2 and n not in ("clk", "rst_n")]
    roots = [n for n in multi if n in ("clk", "rst_n")]
    groups = [n for n in multi if n not in carries and n not in roots]
    plan = ([("spine", n) for n in carries + groups] + [("row", n) for n in single]
            + [("spine", n) for n in roots])
    plan = sorted(plan, key=lambda kn: first.index(kn[1]) if kn[1] in first else len(first))
    for kind, net in plan:
        terms = [term(i, p) for i, p in by_net[net]]
        if kind == "row":
            left = net if net.startswith("x[") else None
            right = net if net.startswith("sum[") else None
            pins += router.route_row_net(net, terms, left=left, right=right)
        else:
            bp = net if net in ("clk", "rst_n") else None
            pins += router.route_spine(net, terms, bottom_pin=bp)

    # write routing shapes
    labelled = set()
    for l, items in router.s.by.items():
        for b, net, _ in items:
            if net is not None:
                top.shapes(lay[l]).insert(b)
                if label_nets and l == L_M3 and net not in labelled and net not in ("VDD", "VSS"):
                    labelled.add(net)
                    c = b.center()
                    top.shapes(ly.layer(*L_M3TXT)).insert(db.Text(net, db.Trans(c.x, c.y)))
    for name, box in pins:
        top.shapes(lay[L_M2PIN]).insert(box)
        c = box.center()
        top.shapes(lay[L_M2TXT]).insert(db.Text(name, db.Trans(c.x, c.y)))
    for net, b in strap_box.items():
        top.shapes(lay[L_M2]).insert(b)
        top.shapes(lay[L_M2PIN]).insert(b)
        top.shapes(lay[L_M2TXT]).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))
    for k, r in enumerate(rails):
        top.shapes(lay[L_M1PIN]).insert(r)
    top.shapes(lay[L_BND]).insert(db.Box(0, 0, W, Ht))

    # merge the routing layers of the top cell (one polygon per connected piece)
    for l in (L_M2, L_M3):
        reg = db.Region(top.shapes(lay[l]))
        reg.merge()
        top.shapes(lay[l]).clear()
        top.shapes(lay[l]).insert(reg)

    return ly, _lef_text(nl, ly, top, lay, W, Ht, pins, strap_box, rails)


def write_gds(ly, path: Path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp.gds")
    ly.write(str(tmp))
    tmp.replace(path)


def _um(v):
    return f"{v / 1000:.3f}"


def _rect(b):
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _lef_text(nl, ly, top, lay, W, Ht, pins, strap_box, rails):
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {nl.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {nl.name} 0 0 ;",
           f"  SIZE {_um(W)} BY {_um(Ht)} ;", "  SYMMETRY X Y ;"]
    order = ["clk", "rst_n"] + [f"x[{i}]" for i in range(nl.bits)] + [f"sum[{i}]" for i in range(nl.bits)]
    pinbox = dict(pins)
    for name in order:
        if name not in pinbox:
            raise LayoutError(f"pin {name} was not placed")
        d = "OUTPUT" if name.startswith("sum[") else "INPUT"
        use = "CLOCK" if name == "clk" else "SIGNAL"
        out += [f"  PIN {name}", f"    DIRECTION {d} ;", f"    USE {use} ;", "    PORT",
                "      LAYER Metal2 ;", f"        {_rect(pinbox[name])}", "    END", f"  END {name}"]
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        out += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT",
                "      LAYER Metal2 ;", f"        {_rect(strap_box[net])}", "      LAYER Metal1 ;"]
        for k, r in enumerate(rails):
            if ("VSS" if k % 2 == 0 else "VDD") == net:
                out.append(f"        {_rect(r & db.Box(0, 0, W, Ht))}")   # clipped to SIZE
        out += ["    END", f"  END {net}"]
    # obstructions: Metal1 and Metal3 everywhere; Metal2 where the macro has Metal2 (not pins)
    full = db.Box(0, 0, W, Ht)
    m2 = db.Region(top.begin_shapes_rec(lay[L_M2]))
    for _, b in pins:
        m2 -= db.Region(b)
    for b in strap_box.values():
        m2 -= db.Region(b)
    m2.merge()
    out += ["  OBS", "    LAYER Metal1 ;", f"      {_rect(full)}", "    LAYER Metal2 ;"]
    for b in sorted(m2.decompose_trapezoids_to_region().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        bb = b.bbox()
        out.append(f"      {_rect(bb)}")
    out += ["    LAYER Metal3 ;", f"      {_rect(full)}", "  END", f"END {nl.name}", "", "END LIBRARY"]
    return "\n".join(out) + "\n"
