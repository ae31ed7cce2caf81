"""Build cell layouts: `python -m dulow.build CELL... [--merge]` (or `--all`).

Per cell (recipe generator = "auto"): lclayout first (dulow.layout.lclayout_driver.generate,
imported lazily: a missing module or any exception is a failure with its reason), then the
post-pass, then a quick in-process check of the result (rule widths/spacings of the drawn layers,
Metal1 area, pins on the routing grid, labels); if any of that fails, the klayout.db generator
(dulow.layout.gen). recipe generator = "klayout" skips lclayout. Not a failure but a stop: an
lclayout run past its hang guard (lclayout_driver.LclayoutHang) fails the build (BuildError), so
no clock chooses the generator.

When lclayout succeeds, the klayout.db generator (well under a second) is run too and the
narrower of the two checked layouts is kept (klayout.db on a tie: lclayout's output is not
reproducible run to run); the .json says why.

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
from .kit import BUILD, portable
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


def _width(ly, top):
    return db.Region(top.begin_shapes_rec(ly.layer(*layer_numbers()["prBoundary.boundary"]))).bbox().width()


def build_cell(name: str, outdir: Path = GDS, use_lclayout=True, cell=None) -> dict:
    """Lay out cells/<name>/ (or `cell`, a dulow.cells.Cell with its recipe, e.g. a sizing
    candidate's generated CDL: dulow/sizing_post.py) -> outdir/<name>.gds and .json."""
    cell = cell or cells.load(name)
    t0 = time.time()
    reason = None
    result = None
    want = cell.recipe.get("generator", "auto")
    if want not in ("auto", "klayout", "lclayout"):
        raise BuildError(f"{cell.cdl.parent / 'recipe.toml'}: generator must be auto, klayout or lclayout, not {want!r}")
    if want != "klayout" and use_lclayout and cell.mos:
        BUILD.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix=f"lcl_{name}_", dir=BUILD) as tmp:
            try:
                ly, top = _try_lclayout(cell, Path(tmp))
                prob = quick_check(ly, top, cell)
                if prob:
                    raise BuildError("check: " + "; ".join(prob[:4]))
                result = ("lclayout", ly, top)
            except Exception as e:          # noqa: BLE001 - any failure means: fall back
                drv = sys.modules.get("dulow.layout.lclayout_driver")
                if isinstance(e, getattr(drv, "LclayoutHang", ())):   # the hang guard: the build stops
                    raise BuildError(f"{name}: {e}") from None
                # repo-relative paths: the reason goes into the committed reports/cells.md
                reason = portable(f"{type(e).__name__}: {e}").strip()[:400]
    elif want == "klayout":
        reason = "recipe asks for the klayout.db generator"
    if result is not None and want == "auto":
        # the klayout.db generator takes well under a second: keep whichever layout is smaller,
        # both checked the same way. On a tie the klayout.db layout is kept: lclayout's output
        # varies from run to run (measured: the same cell came out mirrored/re-routed across
        # runs with PYTHONHASHSEED fixed), and the committed LEF must equal the rebuilt one.
        try:
            kly, ktop, _ = gen.generate(cell)
            if not quick_check(kly, ktop, cell) and _width(kly, ktop) <= _width(result[1], result[2]):
                tie = _width(kly, ktop) == _width(result[1], result[2])
                reason = (f"lclayout result {_width(result[1], result[2]) // geom().site} sites, "
                          f"klayout.db {_width(kly, ktop) // geom().site} sites: "
                          + ("tie, the reproducible klayout.db layout kept" if tie else "smaller kept"))
                result = ("klayout.db", kly, ktop)
        except (gen.LayoutError, postpass.PostpassError):
            pass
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


# nearest sg13g2_stdcell cell by function (name without the dulow_ prefix unless listed)
KIT_NEAREST = {"aoi21_1": "a21oi_1", "oai21_1": "o21ai_1", "fa_1": None}


def kit_areas() -> dict:
    from .kit import stdcell
    out, name = {}, None
    for line in stdcell("lef", "sg13g2_stdcell.lef").read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0] == "MACRO":
            name = t[1]
        elif len(t) >= 4 and t[0] == "SIZE" and name:
            out[name] = (float(t[1]), float(t[3]))
    return out


def report_text(names, outdir: Path = GDS) -> str:
    """reports/cells.md from build/gds/<cell>.json. No build times (they vary from run to run:
    each cell's stays in its build/gds/<cell>.json), so a rebuild gives the same text."""
    ka = kit_areas()
    g = geom()
    rows = ["# Cell layouts", "",
            "Written by `make cells` (`python -m dulow.build --report`): per cell the generator that",
            "made the layout (lclayout first, the klayout.db generator `dulow/layout/gen.py` when",
            "lclayout fails or its result fails the build check), width in 0.48 um sites, area",
            "(row height 3.78 um), and the nearest sg13g2_stdcell cell's area (build times:",
            "build/gds/<cell>.json).",
            "Metal2 = the cell uses Metal2 inside (the LEF must declare it as OBS).",
            "Cells marked (study) are laid out and checked but not in the library views",
            "(recipe status, dulow/cells.py).",
            "Kit DRC / LVS / XOR / abutment results: reports/checks.md (`make check-cells`).", "",
            "| cell | generator | sites | area um2 | Metal2 | nearest kit cell | kit area um2 | ratio | lclayout failure |",
            "|---|---|---|---|---|---|---|---|---|"]
    for n in names:
        p = outdir / f"{n}.json"
        if not p.exists():
            rows.append(f"| {n} | NOT BUILT | | | | | | | |")
            continue
        d = json.loads(p.read_text())
        short = n.replace("dulow_", "", 1)
        kit = KIT_NEAREST.get(short, "dfrbp_1" if short.startswith("dfrbp") else short)
        kname = f"sg13g2_{kit}" if kit else None
        if kname not in ka:
            kname = None
        ksz = ka.get(kname) if kname else None
        karea = f"{ksz[0] * ksz[1]:.3f}" if ksz else "-"
        ratio = f"{d['area_um2'] / (ksz[0] * ksz[1]):.2f}" if ksz else "-"
        why = portable(d.get("lclayout_failure_reason") or "").replace("|", "/")[:200]
        st = cells.status(n)
        rows.append(f"| {n}{'' if st == 'library' else f' ({st}, not in the library)'} | {d['generator']} | {d['width_sites']} | {d['area_um2']:.3f} | "
                    f"{'yes' if d.get('metal2') else 'no'} | {kname or '-'} | {karea} | {ratio} | {why} |")
    rows += ["", f"Row {g.height / 1000} um, site {g.site / 1000} um (kit CoreSite).", ""]
    return "\n".join(rows)


def report(names, outdir: Path, path: Path):
    _atomic_write_text(path, report_text(names, outdir))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="dulow build", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--all", action="store_true", help="every cell under cells/")
    ap.add_argument("--merge", action="store_true", help="write build/gds/dulow.gds of all built cells")
    ap.add_argument("--no-lclayout", action="store_true", help="klayout.db generator only")
    ap.add_argument("--outdir", default=str(GDS))
    ap.add_argument("--merge-only", action="store_true", help="only merge the given (built) cells")
    ap.add_argument("--report", help="only write the cells report (markdown) for the given cells")
    a = ap.parse_args(argv)
    outdir = Path(a.outdir)
    names = cells.names() if a.all else a.cells
    if a.merge_only:
        print(f"merged {len(names)} cells -> {merge(names, outdir)}")
        return 0
    if a.report:
        report(names, outdir, Path(a.report))
        return 0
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
