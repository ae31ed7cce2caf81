"""Row post-pass shared by both generators (lclayout output and dulow.layout.gen).

finish(layout, cell, width) adds to a cell whose devices and signal routing are drawn:
  * VDD/VSS rails on Metal1 centred on the row edges (with Metal1.pin and labels as the kit's
    LVS deck reads them: text on Metal1.text 8/25),
  * the substrate tie (pSD-covered Activ under VSS) and the NWell tie (n+ Activ, no pSD, under
    VDD), each contacted to its rail at every site centre,
  * NWell over the PMOS band and the VDD tie (NW.c / NW.e), pSD over the PMOS band and the VSS
    tie (pSD.c, pSD.c1, pSD.d1, pSD.i, pSD.j),
  * Metal1 minimum area (M1.d): too small islands are lengthened along their long side where the
    spacing allows (else LayoutError),
  * prBoundary (189/4) = the cell box (width x row height).
Everything that reaches the cell edge is drawn so that abutted cells (Dulow or sg13g2_stdcell,
mirrored rows included) continue it.
"""
import klayout.db as db

from ..tech import rules as R
from .geom import geom, layer_numbers


class PostpassError(RuntimeError):
    pass


def finish(layout, cell, width, ports=()):
    g = geom()
    if width % g.site:
        raise PostpassError(f"{cell.name}: width {width} nm is not a multiple of the {g.site} nm site")
    L = {k: layout.layer(*v) for k, v in layer_numbers().items()}
    S = lambda name: cell.shapes(L[name])
    H = g.height
    # rails
    for net, y in (("VSS", 0), ("VDD", H)):
        box = db.Box(0, y - g.rail_hw, width, y + g.rail_hw)
        S("Metal1").insert(box)
        S("Metal1.pin").insert(box)
        S("Metal1.text").insert(db.Text(net, db.Trans(width // 2, y)))
    # ties
    t = g.tie_hw
    S("Activ").insert(db.Box(0, -t, width, t))
    S("Activ").insert(db.Box(0, H - t, width, H + t))
    h = g.cnt // 2
    for x in range(g.site // 2, width, g.site):
        S("Cont").insert(db.Box(x - h, -h, x + h, h))
        S("Cont").insert(db.Box(x - h, H - h, x + h, H + h))
    # implant and well
    # pSD.k minimum area decides how far a narrow cell's tie pSD reaches past its edges
    min_w = int(round(R.rule("pSD.k") * 1e6)) / (2 * g.psd_tie_hw)
    ext = max(g.psd_c1, -(-int((min_w - width) / 2) // 5) * 5 + 5)
    S("pSD").insert(db.Box(-ext, -g.psd_tie_hw, width + ext, g.psd_tie_hw))
    S("pSD").insert(db.Box(-g.psd_ext, g.psd_bot, width + g.psd_ext, g.psd_top))
    S("NWell").insert(db.Box(-g.nwell_ext, g.nwell_bot, width + g.nwell_ext, g.nwell_top))
    S("prBoundary.boundary").insert(db.Box(0, 0, width, H))
    fix_metal1_area(layout, cell, width)
    return cell


def fix_metal1_area(layout, cell, width):
    g = geom()
    L = {k: layout.layer(*v) for k, v in layer_numbers().items()}
    m1 = db.Region(cell.begin_shapes_rec(L["Metal1"])).merged()
    min_area = int(round(g.m1_area * 1e6))
    for poly in list(m1.each()):
        if poly.area() >= min_area:
            continue
        b = poly.bbox()
        others = m1 - db.Region(poly)
        deficit = min_area - poly.area()
        done = False
        w = g.m1_a
        # lengthen the polygon by a Metal1-wide stub from the middle of its top/bottom/left/right
        # edge, or widen it as a whole: first candidate that keeps M1.b to everything else wins
        cands = []
        for side in ("top", "bottom", "right", "left"):
            edges = [e for e in poly.each_edge()
                     if (side in ("top", "bottom") and e.dy() == 0 and e.y1 == getattr(b, side))
                     or (side in ("left", "right") and e.dx() == 0 and e.x1 == getattr(b, side))]
            for e in edges:
                ln = -(-deficit // w)
                ln = -(-ln // 5) * 5
                if side in ("top", "bottom"):
                    cx = ((e.x1 + e.x2) // 2) // 5 * 5
                    y0 = b.top if side == "top" else b.bottom - ln
                    cands.append(db.Box(cx - w // 2, y0 - (5 if side == "top" else 0), cx + w // 2, y0 + ln + (0 if side == "top" else 5)))
                else:
                    cy = ((e.y1 + e.y2) // 2) // 5 * 5
                    x0 = b.right if side == "right" else b.left - ln
                    cands.append(db.Box(x0 - (5 if side == "right" else 0), cy - w // 2, x0 + ln + (0 if side == "right" else 5), cy + w // 2))
        for ext in cands:
            if ext.left < g.edge_m1 or ext.right > width - g.edge_m1:
                continue
            er = db.Region(ext)
            if not others.separation_check(er, g.m1_b).is_empty() or not (others & er).is_empty():
                continue
            merged = (db.Region(poly) + er).merged()
            if merged.count() == 1 and merged.space_check(g.m1_b).is_empty() and \
                    sum(p.area() for p in merged.each()) >= min_area:
                cell.shapes(L["Metal1"]).insert(ext)
                done = True
                break
        if not done:
            raise PostpassError(f"{cell.name}: Metal1 island at {b} is below M1.d {g.m1_area} um2 and cannot grow")
