"""lib/lef/dulow.lef from the layout (build/gds/<cell>.gds, top cell = cell name).

Conventions checked against the kit (sg13g2_stdcell.gds / .lef): pin labels are texts on
Metal1 text (8/25) (8/2 pin texts are accepted too); a pin is the whole Metal1 drawing (8/0)
polygon under its label, written as non-overlapping rectangles; the cell size is the
prBoundary (189/4); Metal1 not belonging to a pin becomes OBS. ANTENNAGATEAREA = GatPoly & Activ
of the poly reached from the pin through Cont; ANTENNADIFFAREA = Activ - GatPoly reached from the
pin through Cont.
"""
from pathlib import Path

import klayout.db as db

from .. import cells as cellsmod
from .. import library
from . import gds_path

M1, M1_PIN, M1_TEXT, PRB = (8, 0), (8, 2), (8, 25), (189, 4)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
UPPER = [("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)), ("Metal3", (30, 0))]


class LefError(ValueError):
    pass


def _f(x_dbu, dbu):
    return f"{x_dbu * dbu:.3f}".rstrip("0").rstrip(".") if x_dbu else "0"


def _rects(region: db.Region):
    """Rectilinear region -> sorted non-overlapping boxes (horizontal slabs)."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise LefError("non-rectilinear Metal1 shape")
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def macro_facts(gds: Path, name: str) -> dict:
    """Pins (name -> rect list, gate area, diff area), OBS rects and size from a GDS."""
    gds = Path(gds)
    if not gds.exists():
        raise LefError(f"{gds}: no such layout")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    if top is None:
        raise LefError(f"{gds}: no cell {name}")
    dbu = ly.dbu

    def reg(lp):
        return db.Region(top.begin_shapes_rec(ly.layer(*lp)))

    prb = reg(PRB)
    if prb.is_empty():
        raise LefError(f"{gds}: cell {name} has no prBoundary {PRB}")
    bb = prb.bbox()
    m1 = reg(M1).merged()
    activ, poly, cont = reg(ACTIV), reg(GATPOLY), reg(CONT)
    labels = {}
    for lp in (M1_TEXT, M1_PIN):
        it = top.begin_shapes_rec(ly.layer(*lp))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
            it.next()
    pins, used = {}, db.Region()
    for pname in sorted(labels):
        probe = db.Region([db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in labels[pname]])
        shapes = m1.interacting(probe)
        if shapes.is_empty():
            raise LefError(f"{gds}: label {pname!r} of {name} is not on Metal1 {M1}")
        used += shapes
        c = cont.interacting(shapes)
        gate = (poly.interacting(c) & activ).area() * dbu * dbu
        diff = (activ - poly).merged().interacting(c).area() * dbu * dbu
        pins[pname] = {"rects": _rects(shapes), "gate": gate, "diff": diff}
    obs = _rects(m1 - used.merged())
    # Layout above Metal1 (cell-internal Metal2 straps and their Via1) is OBS too: the
    # router sees the cell only through the LEF (M2.b/V1 errors in the block of brief P3, K5).
    obs_up = {}
    for lname, lp in UPPER:
        r = reg(lp).merged()
        if not r.is_empty():
            obs_up[lname] = _rects(r)
    return {"name": name, "dbu": dbu, "origin": (bb.left, bb.bottom), "w": bb.width(),
            "h": bb.height(), "pins": pins, "obs": obs, "obs_up": obs_up}


def macro_text(facts: dict, directions: dict, klass: str = "CORE") -> list:
    """LEF MACRO lines. directions: pin -> INPUT | OUTPUT | INOUT (VDD/VSS implied)."""
    dbu, (ox, oy), n = facts["dbu"], facts["origin"], facts["name"]
    f = lambda v: _f(v, dbu)
    L = [f"MACRO {n}", f"  CLASS {klass} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {n} 0 0 ;",
         f"  SIZE {f(facts['w'])} BY {f(facts['h'])} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for p in sorted(facts["pins"], key=lambda p: (p in ("VDD", "VSS"), p)):
        d = facts["pins"][p]
        L.append(f"  PIN {p}")
        if p in ("VDD", "VSS"):
            L += ["    DIRECTION INOUT ;", f"    USE {'POWER' if p == 'VDD' else 'GROUND'} ;",
                  "    SHAPE ABUTMENT ;"]
        else:
            if p not in directions:
                raise LefError(f"{n}: layout label {p!r} is not a pin of the netlist")
            L += [f"    DIRECTION {directions[p]} ;", "    USE SIGNAL ;"]
            if d["gate"] > 0:
                L += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {d['gate']:.4f} LAYER Metal1 ;"]
            if d["diff"] > 0 and directions[p] != "INPUT":
                L.append(f"    ANTENNADIFFAREA {d['diff']:.4f} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {f(a - ox)} {f(b - oy)} {f(c - ox)} {f(e - oy)} ;" for a, b, c, e in d["rects"]]
        L += ["    END", f"  END {p}"]
    up = facts.get("obs_up", {})
    if facts["obs"] or up:
        L.append("  OBS")
        for lname, rects in [("Metal1", facts["obs"])] + list(up.items()):
            if rects:
                L.append(f"    LAYER {lname} ;")
                L += [f"      RECT {f(a - ox)} {f(b - oy)} {f(c - ox)} {f(e - oy)} ;" for a, b, c, e in rects]
        L.append("  END")
    L += [f"END {n}", ""]
    return L


def cell_class(cell) -> str:
    if cell.kind == "fill":
        return "CORE SPACER"
    if cell.kind == "tie":
        vals = set(cell.function.values())
        return "CORE TIEHIGH" if vals == {"1"} else "CORE TIELOW" if vals == {"0"} else "CORE"
    return "CORE"


def write(path: Path, names=None) -> str:
    names = names or cellsmod.names()
    have = [n for n in names if gds_path(n).exists()]
    missing = [n for n in names if n not in have]
    L = [f"# {library.NAME}: cell abstracts, generated by dulow.views.lef from build/gds/<cell>.gds;"
         " do not edit"]
    if missing:
        L.append(f"# no layout yet, not in this file: {', '.join(missing)}")
    L += ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for n in have:
        c = cellsmod.load(n)
        dirs = {p: "INPUT" for p in c.inputs}
        dirs.update({p: "OUTPUT" for p in c.outputs})
        facts = macro_facts(gds_path(n), n)
        absent = [p for p in c.pins if p not in facts["pins"]]
        if absent:
            raise LefError(f"{gds_path(n)}: pins {absent} of {n} have no Metal1 label")
        L += macro_text(facts, dirs, cell_class(c))
    L.append("END LIBRARY")
    text = "\n".join(L) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return text


def main(argv=None) -> int:
    """python -m dulow.views.lef [OUT]: the LEF alone from build/gds (no characterisation);
    `make lef` writes lib/lef/dulow.lef, the same file `make lib` writes."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else Path("lib/lef") / f"{library.NAME}.lef"
    try:
        write(out)
    except LefError as e:
        print(f"lef: {e}", file=sys.stderr)
        return 1
    print(f"lef: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
