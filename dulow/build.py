"""Build cell layouts: `python -m dulow.build CELL... [--merge]` (or `--all`).

Per cell (recipe generator = "auto"): lclayout first (dulow.layout.lclayout_driver.generate,
imported lazily: a missing module or any exception is a failure with its reason), then the
post-pass, then a quick in-process check of the result (rule widths/spacings of the drawn layers,
Metal1 area, pins on the routing grid, labels); if any of that fails, the klayout.db generator
(dulow.layout.gen). recipe generator = "klayout" skips lclayout.

Writes build/gds/<cell>.gds (top cell = cell name) and build/gds/<cell>.json
{generator, width_sites, area_um2, seconds, lclayout_failure_reason}; with --merge (default
when --all) build/gds/dulow.gds with every built cell. Files are written to a temporary name and
renamed, so a failure leaves no half-written output.
"""
import argparse
import json
import os
import sys
import tempfile
import time
import traceback
from pathlib import Path

import klayout.db as db

from . import cells
from .kit import BUILD
from .layout import gen, postpass
from .layout.geom import geom, layer_numbers

GDS = BUILD / "gds"


class BuildError(RuntimeError):
    pass


def _atomic_write_layout(layout, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.stem + ".", suffix=".tmp.gds", dir=path.parent)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def _atomic_write_text(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.stem + ".", suffix=".tmp", dir=path.parent)
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)


# ----------------------------------------------------------------------------- quick check
def quick_check(layout, top, cell) -> list:
    """Fast checks of a finished cell (no kit run): returns a list of problems."""
    g = geom()
    L = {k: layout.layer(*v) for k, v in layer_numbers().items()}
    prob = []
    bnd = db.Region(top.begin_shapes_rec(L["prBoundary.boundary"]))
    if bnd.count() != 1:
        prob.append(f"prBoundary: {bnd.count()} shapes")
        return prob
    b = bnd.bbox()
    if b.left != 0 or b.bottom != 0 or b.height() != g.height or b.width() % g.site:
        prob.append(f"prBoundary {b} not (0,0) x k*{g.site} x {g.height}")
    checks = [("Activ", g.act_a, g.act_b), ("GatPoly", g.gat_a, g.gat_b), ("Metal1", g.m1_a, g.m1_b),
              ("Metal2", g.m2_a, g.m2_b)]
    for name, w, s in checks:
        r = db.Region(top.begin_shapes_rec(L[name])).merged()
        if not r.width_check(w).is_empty():
            prob.append(f"{name} width < {w} nm")
        if not r.space_check(s).is_empty():
            prob.append(f"{name} space < {s} nm")
    m1 = db.Region(top.begin_shapes_rec(L["Metal1"])).merged()
    small = [p for p in m1.each() if p.area() < g.m1_area * 1e6]
    if small:
        prob.append(f"Metal1 area < M1.d at {small[0].bbox()}")
    cont = db.Region(top.begin_shapes_rec(L["Cont"]))
    if not (cont - m1).is_empty():
        prob.append("Cont not covered by Metal1")
    if not (cont - db.Region(top.begin_shapes_rec(L["Activ"])) - db.Region(top.begin_shapes_rec(L["GatPoly"]))).is_empty():
        prob.append("Cont outside Activ/GatPoly")
    # pins: a label per port on Metal1.text inside a Metal1.pin shape holding a grid point
    pins = db.Region(top.begin_shapes_rec(L["Metal1.pin"]))
    labels = {}
    it = top.begin_shapes_rec(L["Metal1.text"])
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            labels.setdefault(s.text.string, []).append(it.trans() * s.text.trans.disp)
        it.next()
    for port in cell.pins:
        if port not in labels:
            prob.append(f"no label {port}")
            continue
        if port in ("VDD", "VSS"):
            continue
        ok = False
        for p in pins.each():
            if not any(p.inside(pt) for pt in labels[port]):
                continue
            bb = p.bbox()
            for x in range(-(-bb.left // g.m2_pitch) * g.m2_pitch, bb.right + 1, g.m2_pitch):
                for y in range(-(-bb.bottom // g.m1_pitch) * g.m1_pitch, bb.top + 1, g.m1_pitch):
                    if p.inside(db.Point(x, y)):
                        ok = True
        if not ok:
            prob.append(f"pin {port} holds no routing-grid point")
    return prob


# ----------------------------------------------------------------------------- generators
def _try_lclayout(cell, workdir: Path):
    """-> (layout, top) after the post-pass, or raises with the reason."""
    os.environ.setdefault("DULOW_LCLAYOUT_TIMEOUT", "60")
    from .layout import lclayout_driver      # lazily: another module, may be missing
    raw = lclayout_driver.generate(cell, workdir)
    ly = db.Layout()
    ly.read(str(raw))
    top = ly.cell(cell.name)
    if top is None:
        raise BuildError(f"{raw}: no top cell {cell.name}")
    bnd = db.Region(top.begin_shapes_rec(ly.layer(*layer_numbers()["prBoundary.boundary"])))
    width = bnd.bbox().width() if not bnd.is_empty() else top.bbox().width()
    width = -(-width // geom().site) * geom().site
    for li in [ly.layer(*layer_numbers()["prBoundary.boundary"])]:
        top.shapes(li).clear()
    postpass.finish(ly, top, width, ports=[p for p in cell.pins if p not in ("VDD", "VSS")])
    return ly, top


def build_cell(name: str, outdir: Path = GDS, use_lclayout=True) -> dict:
    cell = cells.load(name)
    t0 = time.time()
    reason = None
    result = None
    want = cell.recipe.get("generator", "auto")
    if want not in ("auto", "klayout", "lclayout"):
        raise BuildError(f"{cell.cdl.parent / 'recipe.toml'}: generator must be auto, klayout or lclayout, not {want!r}")
    if want != "klayout" and use_lclayout and cell.mos:
        with tempfile.TemporaryDirectory(prefix=f"lcl_{name}_", dir=BUILD) as tmp:
            try:
                ly, top = _try_lclayout(cell, Path(tmp))
                prob = quick_check(ly, top, cell)
                if prob:
                    raise BuildError("check: " + "; ".join(prob[:4]))
                result = ("lclayout", ly, top)
            except Exception as e:          # noqa: BLE001 - any failure means: fall back
                reason = f"{type(e).__name__}: {e}".strip()[:400]
    elif want == "klayout":
        reason = "recipe asks for the klayout.db generator"
    if result is None:
        if want == "lclayout":
            raise BuildError(f"{name}: lclayout required by recipe but failed: {reason}")
        ly, top, ginfo = gen.generate(cell)
        prob = quick_check(ly, top, cell)
        if prob:
            raise BuildError(f"{name}: klayout.db generator result fails its check: {'; '.join(prob)}")
        result = ("klayout.db", ly, top)
    generator, ly, top = result
    width = db.Region(top.begin_shapes_rec(ly.layer(*layer_numbers()["prBoundary.boundary"]))).bbox().width()
    g = geom()
    info = dict(cell=name, generator=generator, width_sites=width // g.site,
                area_um2=round(width * g.height / 1e6, 4), seconds=round(time.time() - t0, 2),
                lclayout_failure_reason=reason,
                metal2=bool(db.Region(top.begin_shapes_rec(ly.layer(*layer_numbers()["Metal2"]))).count()))
    _atomic_write_layout(ly, outdir / f"{name}.gds")
    _atomic_write_text(outdir / f"{name}.json", json.dumps(info, indent=1) + "\n")
    return info


def merge(names, outdir: Path = GDS, out: Path = None) -> Path:
    out = out or outdir / "dulow.gds"
    ly = db.Layout()
    ly.dbu = 0.001
    for n in names:
        p = outdir / f"{n}.gds"
        if not p.exists():
            raise BuildError(f"{p}: not built")
        src = db.Layout()
        src.read(str(p))
        c = src.cell(n)
        if c is None:
            raise BuildError(f"{p}: no top cell {n}")
        if ly.cell(n) is not None:
            raise BuildError(f"duplicate cell {n}")
        dst = ly.create_cell(n)
        dst.copy_tree(c)
    _atomic_write_layout(ly, out)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="dulow build", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--all", action="store_true", help="every cell under cells/")
    ap.add_argument("--merge", action="store_true", help="write build/gds/dulow.gds of all built cells")
    ap.add_argument("--no-lclayout", action="store_true", help="klayout.db generator only")
    ap.add_argument("--outdir", default=str(GDS))
    a = ap.parse_args(argv)
    outdir = Path(a.outdir)
    names = cells.names() if a.all else a.cells
    rc = 0
    for n in names:
        try:
            info = build_cell(n, outdir, use_lclayout=not a.no_lclayout)
            why = f"  (lclayout: {info['lclayout_failure_reason']})" if info["lclayout_failure_reason"] else ""
            print(f"{n:22s} {info['generator']:10s} {info['width_sites']:3d} sites "
                  f"{info['area_um2']:7.3f} um2 {info['seconds']:6.2f} s{' M2' if info['metal2'] else ''}{why}", flush=True)
        except (cells.CellError, gen.LayoutError, postpass.PostpassError, BuildError) as e:
            print(f"{n}: FAILED: {e}", file=sys.stderr)
            rc = 1
    if a.merge or a.all:
        built = [n for n in cells.names() if (outdir / f"{n}.gds").exists()]
        merge(built, outdir)
        print(f"merged {len(built)} cells -> {outdir / 'dulow.gds'}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
