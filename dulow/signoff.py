"""Sign-off of the tiled macro (brief P4): kit metal fill, full kit DRC with density, kit antenna
deck, and the placement-grid check of the abstract.

    python -m dulow.signoff                      # build/macro/dulow_acc16.gds + macro/dulow_acc16.lef
    python -m dulow.signoff --gds G --lef L --top T --report reports/signoff.md

Steps (all outputs in build/signoff/):
  1. fill   The kit's filler ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py, run
            as its docstring documents: `klayout -n sg13g2 -zz -r filler.py -rd output_file=OUT IN`).
            The kit's fill macros fill the inside of the EdgeSeal ring (layer 39/0, `EdgeSeal.holes`),
            which a block does not have. So the filler gets a copy of the macro with a temporary
            EdgeSeal frame whose hole is the prBoundary shrunk by FILL_INSET (half the fill-to-metal
            spacing 0.42 um, so that fill of two abutting macros keeps the kit spacing); the frame is
            removed from the filler's output. Nothing else of the kit's fill is changed.
  2. drc    `run_drc.py --path=<filled> --topcell=T --run_dir=D --antenna`: the kit's main deck,
            its density deck (no --no_density) and its antenna deck in one run. The merged report
            is split into main / density / antenna by the rule descriptions.
  3. grid   prBoundary and LEF SIZE on the 0.48 x 3.78 um site grid, origin 0; signal pins touch
            the boundary, pins on the left/right edge centred on a horizontal track (y = k*0.42,
            the tech LEF's Metal1/3/5 pitch, offset 0), pins on the bottom/top edge centred on a
            vertical Metal2 track (x = k*0.48); power straps span whole sites, power rails are
            centred on row boundaries (or clipped at the macro edge); every LEF pin rectangle is
            drawn in the GDS on the pin layer with the pin's label.
Exit status 0 only if every verdict passes; the report is written either way.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .library import ROW_HEIGHT, SITE_WIDTH

OUT = kit.BUILD / "signoff"
TOP = "dulow_acc16"
FILL_INSET = 0.21          # um
TRACK_H = 0.42             # um, horizontal track pitch (Metal1/3/5, offset 0)
TRACK_V = 0.48             # um, vertical track pitch (Metal2/4, offset 0)
L_BOUNDARY = [(189, 4), (189, 0)]
L_EDGESEAL = (39, 0)
PIN_LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)), "Metal2": ((10, 0), (10, 2), (10, 25)),
              "Metal3": ((30, 0), (30, 2), (30, 25))}


class SignoffError(RuntimeError):
    pass


def _drc_script() -> Path:
    return kit.klayout_tech() / "drc" / "run_drc.py"


def _filler_script() -> Path:
    return kit.klayout_tech() / "scripts" / "filler.py"


# ------------------------------------------------------------------------------------- fill
def _boundary(ly, top):
    import klayout.db as db
    for ld in L_BOUNDARY:
        li = ly.find_layer(*ld)
        if li is not None:
            r = db.Region(top.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return None


def fill(gds: Path, top: str, out: Path, log: list) -> Path:
    """The kit's filler on `gds`; writes `out` (the frame removed). Returns out."""
    import klayout.db as db
    gds, out = Path(gds), Path(out)
    if not gds.exists():
        raise SignoffError(f"{gds}: macro layout missing (run `make macro`)")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError with the reader's message
        raise SignoffError(f"{gds}: cannot read layout: {e}") from None
    cell = ly.cell(top)
    if cell is None:
        raise SignoffError(f"{gds}: no cell {top}")
    bnd = _boundary(ly, cell)
    if bnd is None:
        raise SignoffError(f"{gds}: {top} has no prBoundary (189/4 or 189/0)")
    li = ly.layer(*L_EDGESEAL)
    if not db.Region(cell.begin_shapes_rec(li)).is_empty():
        raise SignoffError(f"{gds}: {top} already has EdgeSeal (39/0) shapes")
    inset = round(FILL_INSET / ly.dbu)
    hole = bnd.enlarged(-inset, -inset)
    frame = db.Region(hole.enlarged(round(5 / ly.dbu), round(5 / ly.dbu))) - db.Region(hole)
    cell.shapes(li).insert(frame)
    out.parent.mkdir(parents=True, exist_ok=True)
    framed = out.with_name(out.stem + "_framed.gds")
    raw = out.with_name(out.stem + "_raw.gds")
    ly.write(str(framed))
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(_filler_script()),
           "-rd", f"output_file={raw}", str(framed)]
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.pdk_root().parent)
    env["PDK"] = "ihp-sg13g2"
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    log.append(("fill", " ".join(cmd), p.returncode, time.time() - t))
    (out.parent / "fill.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not raw.exists():
        raise SignoffError(f"kit filler failed on {framed} (exit {p.returncode}); log {out.parent / 'fill.log'}")
    f = db.Layout()
    f.read(str(raw))
    fc = f.cell(top)
    fc.shapes(f.layer(*L_EDGESEAL)).clear()
    tmp = out.with_name(out.name + ".tmp.gds")
    f.write(str(tmp))
    tmp.replace(out)
    framed.unlink()
    raw.unlink()
    return out


def fill_areas(gds: Path, top: str) -> dict:
    """Area (um^2) of fill (datatype 22) per layer 'L/22'."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    res = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype == 22:
            a = db.Region(c.begin_shapes_rec(li)).area() * ly.dbu ** 2
            if a:
                res[f"{info.layer}/22"] = a
    return res


# -------------------------------------------------------------------------------------- DRC
@dataclass
class DrcResult:
    cmd: str
    seconds: float
    rc: int
    run_dir: Path
    rules: dict = field(default_factory=dict)        # rule -> (kind, description, count)
    density: dict = field(default_factory=dict)      # layer -> (pct, limits text)

    def count(self, kind):
        return sum(n for k, _, n in self.rules.values() if k == kind)

    def violated(self, kind):
        return {r: (d, n) for r, (k, d, n) in self.rules.items() if k == kind and n}

    def checked(self, kind):
        return [r for r, (k, _, _) in self.rules.items() if k == kind]


def parse_lyrdb(path: Path) -> dict:
    """rule -> (kind, description, violation count); kind: antenna / density / main."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"{path}: unreadable DRC report: {e}") from None
    rules = {}
    for c in root.iter("category"):
        name = c.findtext("name")
        if name is None:
            continue
        desc = c.findtext("description") or ""
        kind = ("antenna" if name.startswith("Ant.") else
                "density" if "density" in desc.lower() else "main")
        rules[name] = [kind, desc, 0]
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "").strip("'")
        if cat not in rules:
            rules[cat] = ["main", "", 0]
        rules[cat][2] += 1
    return {k: tuple(v) for k, v in rules.items()}


_DENS = re.compile(r"(\w+)\s+Density % =\s*([\d.]+)%\s*\[([^\]]*)\]")


def drc(gds: Path, top: str, run_dir: Path, log: list, extra=("--antenna",)) -> DrcResult:
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [kit.eda_python(), str(_drc_script()), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", *extra]
    t = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    dt = time.time() - t
    text = p.stdout + p.stderr
    (run_dir / "run.log").write_text(text)
    log.append(("drc", " ".join(cmd), p.returncode, dt))
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise SignoffError(f"kit DRC wrote no report in {run_dir} (exit {p.returncode}):\n"
                           + "\n".join(text.splitlines()[-20:]))
    res = DrcResult(" ".join(cmd), dt, p.returncode, run_dir)
    for d in dbs:
        res.rules.update(parse_lyrdb(d))
    for lg in run_dir.glob("*density*.log"):
        for m in _DENS.finditer(lg.read_text()):
            res.density[m.group(1)] = (float(m.group(2)), m.group(3).strip())
    if "--antenna" in extra and not res.checked("antenna"):
        raise SignoffError(f"{run_dir}: antenna deck requested but no Ant.* rule in the report")
    if "--no_density" not in extra and not res.density:
        raise SignoffError(f"{run_dir}: density deck gave no density table")
    return res


# ------------------------------------------------------------------------------------- grid
def parse_lef(path: Path) -> dict:
    """{'size': (w, h), 'pins': {name: {'use': str, 'rects': [(layer, x1, y1, x2, y2)]}}}."""
    path = Path(path)
    if not path.exists():
        raise SignoffError(f"{path}: LEF missing (run `make macro`)")
    size, pins, pin, layer, depth = None, {}, None, None, []
    for no, line in enumerate(path.read_text().splitlines(), 1):
        t = line.replace(";", " ").split()
        if not t:
            continue
        try:
            if t[0] == "SIZE":
                size = (float(t[1]), float(t[3]))
            elif t[0] == "PIN":
                pin = t[1]
                pins[pin] = {"use": "SIGNAL", "rects": []}
            elif t[0] == "END" and pin is not None and len(t) > 1 and t[1] == pin:
                pin = None
            elif pin and t[0] == "USE":
                pins[pin]["use"] = t[1]
            elif pin and t[0] == "LAYER":
                layer = t[1]
            elif pin and t[0] == "RECT":
                pins[pin]["rects"].append((layer, *map(float, t[1:5])))
        except (IndexError, ValueError):
            raise SignoffError(f"{path}:{no}: malformed LEF line: {line.strip()!r}") from None
    if size is None:
        raise SignoffError(f"{path}: no SIZE statement")
    return {"size": size, "pins": pins}


def _on(v, pitch, eps=1e-6):
    return abs(v / pitch - round(v / pitch)) < eps


def grid_check(gds: Path, lef: Path, top: str) -> list:
    """Problems (strings); empty = pass. Also returns nothing silently: every check listed in
    GRID_CHECKS is applied to every pin."""
    import klayout.db as db
    bad = []
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SignoffError(f"{gds}: no cell {top}")
    bnd = _boundary(ly, cell)
    if bnd is None:
        return [f"{gds}: no prBoundary"]
    b = bnd.to_dtype(ly.dbu)
    if abs(b.left) > 1e-6 or abs(b.bottom) > 1e-6:
        bad.append(f"prBoundary origin ({b.left}, {b.bottom}) is not (0, 0)")
    if not (_on(b.width(), SITE_WIDTH) and _on(b.height(), ROW_HEIGHT)):
        bad.append(f"prBoundary {b.width()} x {b.height()} um is not on the {SITE_WIDTH} x {ROW_HEIGHT} grid")
    a = parse_lef(lef)
    w, h = a["size"]
    if not (_on(w, SITE_WIDTH) and _on(h, ROW_HEIGHT)):
        bad.append(f"LEF SIZE {w} x {h} is not on the {SITE_WIDTH} x {ROW_HEIGHT} grid")
    if abs(w - b.width()) > 1e-6 or abs(h - b.height()) > 1e-6:
        bad.append(f"LEF SIZE {w} x {h} differs from the prBoundary {b.width()} x {b.height()}")
    # GDS pin shapes and labels per layer
    gpins = {}
    for lname, (_, pl, tl) in PIN_LAYERS.items():
        lp, lt = ly.find_layer(*pl), ly.find_layer(*tl)
        shapes = db.Region(cell.begin_shapes_rec(lp)) if lp is not None else db.Region()
        labels = []
        if lt is not None:
            it = cell.begin_shapes_rec(lt)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    labels.append((s.text_string, s.text.transformed(it.trans()).trans.disp))
                it.next()
        gpins[lname] = (shapes, labels)
    for name, pin in a["pins"].items():
        if not pin["rects"]:
            bad.append(f"pin {name}: no PORT rectangle")
        for (layer, x1, y1, x2, y2) in pin["rects"]:
            where = f"pin {name} {layer} RECT {x1} {y1} {x2} {y2}"
            for v in (x1, y1, x2, y2):
                if not _on(v, 0.005):
                    bad.append(f"{where}: off the 5 nm manufacturing grid")
            if x1 < -1e-6 or y1 < -1e-6 or x2 > w + 1e-6 or y2 > h + 1e-6:
                bad.append(f"{where}: outside SIZE")
            if pin["use"] in ("POWER", "GROUND"):
                vertical = (y2 - y1) > (x2 - x1)
                if vertical and not (_on(x1, SITE_WIDTH) and _on(x2, SITE_WIDTH)):
                    bad.append(f"{where}: power strap does not span whole sites")
                if not vertical:
                    c = (y1 + y2) / 2
                    edge = abs(y1) < 1e-6 or abs(y2 - h) < 1e-6
                    if not (_on(c, ROW_HEIGHT) or edge):
                        bad.append(f"{where}: power rail not centred on a row boundary")
            else:
                cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
                if abs(x1) < 1e-6 or abs(x2 - w) < 1e-6:
                    if not _on(cy, TRACK_H):
                        bad.append(f"{where}: side-edge pin centre y={cy:.3f} not on the {TRACK_H} um track grid")
                elif abs(y1) < 1e-6 or abs(y2 - h) < 1e-6:
                    if not _on(cx, TRACK_V):
                        bad.append(f"{where}: bottom/top-edge pin centre x={cx:.3f} not on the {TRACK_V} um track grid")
                else:
                    bad.append(f"{where}: signal pin does not touch the macro boundary")
            # drawn in the GDS on the pin layer, with the label inside
            if layer not in gpins:
                bad.append(f"{where}: layer {layer} not checked against GDS (unknown pin layer)")
                continue
            shapes, labels = gpins[layer]
            r = db.Region(db.DBox(x1, y1, x2, y2).to_itype(ly.dbu))
            if not (r - shapes).is_empty():
                bad.append(f"{where}: not covered by {layer} pin shapes in {gds.name}")
            if not any(t == name and r.bbox().contains(p) for t, p in labels):
                if not any(t == name and shapes.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).bbox().overlaps(r.bbox())
                           for t, p in labels):
                    bad.append(f"{where}: no {name} label on the {layer} pin in {gds.name}")
    return bad


# ----------------------------------------------------------------------------------- report
def report(gds, lef, top, log, areas, res: DrcResult, grid: list, ref: DrcResult = None,
           filled="build/signoff/filled.gds") -> str:
    src = ("the macro built by `make macro`" if gds == f"build/macro/{top}.gds" else
           "**a layout other than `make macro`'s build/macro GDS** (stand-in cells while the real "
           "dulow_fa_1 / dulow_dfrbp_1 are not built; re-run `make signoff` on the real macro)")
    L = ["# Sign-off of the macro", "",
         f"Generated by `python -m dulow.signoff` (`make signoff`) on `{gds}` (top `{top}`) and `{lef}`: {src}.",
         "Every verdict below is the kit's own report; nothing is waived. Commands exactly as run:", ""]
    for step, cmd, rc, dt in log:       # run times: build/signoff/times.json
        L.append(f"- {step} (exit {rc}): `{kit.portable(cmd)}`")
    L += ["", "## 1. Kit metal fill", "",
          "The kit's filler fills the inside of the EdgeSeal ring (39/0); a block has none, so the filler "
          f"got the macro with a temporary EdgeSeal frame whose hole is the prBoundary shrunk by "
          f"{FILL_INSET} um, removed from its output (`{filled}`).", "",
          "| fill layer | area (um^2) |", "|---|---:|"]
    for k, v in sorted(areas.items(), key=lambda kv: tuple(map(int, kv[0].split("/")))):
        L.append(f"| {k} | {v:.1f} |")
    if not areas:
        L.append("| (none) | 0 |")
    for kind, title in (("main", "2. Kit DRC, main deck (filled macro)"),
                        ("density", "3. Kit DRC, density deck (filled macro)"),
                        ("antenna", "4. Kit antenna deck (filled macro)")):
        n = res.count(kind)
        L += ["", f"## {title}: {'PASS' if n == 0 else 'FAIL'}", "",
              f"{len(res.checked(kind))} rules checked, {n} violations."]
        if kind == "density":
            L += ["", "| layer | density after fill | kit limits |", "|---|---:|---|"]
            for lay, (pct, lim) in res.density.items():
                L.append(f"| {lay} | {pct:.2f} % | {lim} |")
            if ref is not None:
                L += ["", "Same deck on the unfilled macro, for comparison: "
                      + ", ".join(f"{k} {v[0]:.2f} %" for k, v in ref.density.items()) + "."]
        viol = res.violated(kind)
        if viol:
            L += ["", "| rule | count | kit description |", "|---|---:|---|"]
            for r, (d, c) in sorted(viol.items()):
                L.append(f"| {r} | {c} | {d} |")
    L += ["", f"## 5. Placement grid: {'PASS' if not grid else 'FAIL'}", "",
          f"prBoundary and LEF SIZE on the {SITE_WIDTH} x {ROW_HEIGHT} um site grid with origin 0; signal "
          f"pins touch the boundary, side pins centred on y = k*{TRACK_H} um, bottom/top pins on "
          f"x = k*{TRACK_V} um (tech LEF track pitches, offset 0); power straps span whole sites, "
          "rails centred on row boundaries; every LEF pin rectangle covered by the GDS pin layer and labelled."]
    for g in grid:
        L.append(f"- {g}")
    return "\n".join(L) + "\n"


def run(gds: Path, lef: Path, top: str, out_dir: Path = OUT, compare_unfilled=True):
    log = []
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    filled = fill(gds, top, out_dir / f"{top}_filled.gds", log)
    areas = fill_areas(filled, top)
    res = drc(filled, top, out_dir / "drc", log)
    ref = None
    if compare_unfilled:
        ref = drc(Path(gds), top, out_dir / "density_unfilled", log, extra=("--density_only",))
    grid = grid_check(Path(gds), Path(lef), top)
    return dict(log=log, areas=areas, drc=res, ref=ref, grid=grid, filled=filled)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow signoff", description=__doc__.split("\n")[0])
    ap.add_argument("--top", default=TOP)
    ap.add_argument("--gds", type=Path, default=None)
    ap.add_argument("--lef", type=Path, default=None)
    ap.add_argument("--out-dir", type=Path, default=OUT)
    ap.add_argument("--report", type=Path, default=kit.REPO / "reports" / "signoff.md")
    a = ap.parse_args(argv)
    gds = a.gds or kit.BUILD / "macro" / f"{a.top}.gds"
    lef = a.lef or kit.REPO / "macro" / f"{a.top}.lef"
    try:
        r = run(gds, lef, a.top, a.out_dir)
    except (SignoffError, kit.KitError, OSError) as e:
        print(f"dulow signoff: error: {e}", file=sys.stderr)
        return 1
    text = report(_rel(gds), _rel(lef), a.top, r["log"], r["areas"], r["drc"], r["grid"], r["ref"],
                  _rel(r["filled"]))
    a.report.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.report.with_name(a.report.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(a.report)
    res = r["drc"]
    verdicts = {"drc": res.count("main"), "density": res.count("density"),
                "antenna": res.count("antenna"), "grid": len(r["grid"])}
    res_json = dict(gds=_rel(gds), lef=_rel(lef), top=a.top, verdicts=verdicts, grid=r["grid"],
                    fill_areas=r["areas"], density=res.density,
                    antenna_rules=len(res.checked("antenna")), main_rules=len(res.checked("main")),
                    density_rules=len(res.checked("density")),
                    violations={k: v for kind in ("main", "density", "antenna")
                                for k, v in res.violated(kind).items()},
                    commands=[c for _, c, _, _ in r["log"]], filled=_rel(r["filled"]))
    (a.out_dir / "verdicts.json").write_text(json.dumps(res_json, indent=1))
    kit.write_times(a.out_dir / "times.json", [{"step": st, "command": kit.portable(c), "exit": rc,
                                                "seconds": round(dt, 1)} for st, c, rc, dt in r["log"]])
    for k, v in verdicts.items():
        print(f"dulow signoff: {k}: {'PASS' if v == 0 else f'FAIL ({v})'}")
    print(f"dulow signoff: report {a.report}")
    return 0 if not any(verdicts.values()) else 2


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(kit.REPO))
    except ValueError:
        return str(p)


if __name__ == "__main__":
    sys.exit(main())
