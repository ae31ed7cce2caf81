"""Cell checks with the kit's own tools: DRC (run_drc.py), LVS (run_lvs.py) and a KLayout XOR
of Activ, GatPoly and Metal1 against every sg13g2_stdcell cell.

API
  run_drc(gds, topcell, run_dir, mp=1)            -> DrcResult  (.violations {rule: [Box um]},
                                                      .counts, .total, .command, .rules_checked)
  run_lvs(gds, netlist, topcell, run_dir)         -> LvsResult  (.verdict "match"|"mismatch",
                                                      .bad_nets, .bad_devices, .bad_pins, .command)
  run_lvs_many([(gds, cdl, top, run_dir)], jobs)  -> [LvsResult] (thread pool of kit runs)
  xor_against_kit(gds, cells, kit_gds=None)       -> XorResult  (.equal [(ours, kit)], .nearest)
  pack_cells(src_gds, cells, out_gds, top)        -> {cell: (x0, x1) um}: cells side by side for
                                                      one DRC run over many cells
  extract_cell(src_gds, cell, out_gds)            -> a single cell (tree) into its own file

Every runner records the exact command line it ran; a run that does not produce its result
database raises CheckError naming the run directory.
"""
import re
import shlex
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from . import kit

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
PR_BOUNDARY = (189, 4)


class CheckError(RuntimeError):
    pass


def drc_script() -> Path:
    return kit.klayout_tech() / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return kit.klayout_tech() / "lvs" / "run_lvs.py"


def kit_gds() -> Path:
    return kit.stdcell("gds", "sg13g2_stdcell.gds")


def kit_cdl() -> Path:
    return kit.stdcell("cdl", "sg13g2_stdcell.cdl")


def _fresh(run_dir) -> Path:
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


def _check_name(gds: Path):
    # the kit scripts name their outputs after basename.split(".")[0]
    if "." in gds.name[: -len(gds.suffix)]:
        raise CheckError(f"{gds}: layout file name must have no dot before its extension "
                         "(the kit runners cut the name at the first dot)")


# ----------------------------------------------------------------------------------------- DRC

@dataclass
class DrcResult:
    gds: Path
    topcell: str
    run_dir: Path
    command: str
    seconds: float
    lyrdb: Path
    rules_checked: int
    violations: dict = field(default_factory=dict)   # rule -> [(cell, db.DBox in that cell, um)]

    @property
    def counts(self) -> dict:
        return {r: len(v) for r, v in sorted(self.violations.items())}

    @property
    def total(self) -> int:
        return sum(len(v) for v in self.violations.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"clean ({self.rules_checked} rules checked)"
        return ", ".join(f"{r}: {n}" for r, n in self.counts.items())


def parse_lyrdb(path) -> tuple:
    """A KLayout report database -> ({rule: [(cell, DBox)]}, number of rule categories)."""
    path = Path(path)
    db_ = rdb.ReportDatabase("")
    try:
        db_.load(str(path))
    except Exception as e:  # noqa: BLE001 - klayout raises RuntimeError with the parser message
        raise CheckError(f"{path}: cannot read DRC report: {e}") from None
    cats = {}

    def walk(cat, prefix=""):
        name = prefix + cat.name()
        cats[cat.rdb_id()] = name
        for sub in cat.each_sub_category():
            walk(sub, name + ".")

    for c in db_.each_category():
        walk(c)
    cells = {c.rdb_id(): c.name() for c in db_.each_cell()}
    out = {}
    for item in db_.each_item():
        rule = cats.get(item.category_id(), f"category#{item.category_id()}")
        box = db.DBox()
        for v in item.each_value():
            if v.is_box():
                box += v.box()
            elif v.is_polygon():
                box += v.polygon().bbox()
            elif v.is_edge_pair():
                box += v.edge_pair().bbox()
            elif v.is_edge():
                box += v.edge().bbox()
            elif v.is_path():
                box += v.path().bbox()
        out.setdefault(rule, []).append((cells.get(item.cell_id(), "?"), box))
    return out, len(cats)


def run_drc(gds, topcell, run_dir, mp: int = 1, log=None) -> DrcResult:
    """The kit DRC without density checks; the report is the merged *_full.lyrdb (or the only
    .lyrdb when the kit did not merge)."""
    gds = Path(gds).resolve()
    if not gds.exists():
        raise CheckError(f"{gds}: no such layout")
    _check_name(gds)
    run_dir = _fresh(run_dir)
    cmd = [kit.eda_python(), str(drc_script()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density"]
    if mp and mp > 1:
        cmd.append(f"--mp={mp}")
    t = time.time()
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    secs = time.time() - t
    out_log = Path(log) if log else run_dir / "run_drc.out"
    out_log.write_text(proc.stdout)
    if "generated an exception" in proc.stdout or "Error parsing" in proc.stdout:
        raise CheckError(f"{out_log}: a part of the kit DRC failed; see the log")
    reports = sorted(run_dir.glob("*.lyrdb"))
    full = [r for r in reports if r.name.endswith("_full.lyrdb")]
    if full:
        reports = full
    if len(reports) != 1:
        raise CheckError(f"{run_dir}: expected one DRC report, found {[r.name for r in reports]} "
                         f"(exit {proc.returncode}; log {out_log})")
    viol, ncat = parse_lyrdb(reports[0])
    return DrcResult(gds, topcell, run_dir, shlex.join(cmd), secs, reports[0], ncat, viol)


# ----------------------------------------------------------------------------------------- LVS

@dataclass
class LvsResult:
    gds: Path
    netlist: Path
    topcell: str
    run_dir: Path
    command: str
    seconds: float
    verdict: str                       # "match" | "mismatch"
    log_outcome: str                   # the kit log's own line
    bad_nets: list = field(default_factory=list)     # (layout name, schematic name, status)
    bad_devices: list = field(default_factory=list)
    bad_pins: list = field(default_factory=list)
    bad_circuits: list = field(default_factory=list)
    messages: list = field(default_factory=list)      # compare errors, e.g. port mismatches

    @property
    def names(self) -> set:
        """Every net/pin/device name the mismatch report mentions (both sides)."""
        out = set()
        for lst in (self.bad_nets, self.bad_pins, self.bad_devices):
            for a, b, _ in lst:
                out.update((a, b))
        for m in self.messages:
            out.update(re.findall(r"'([^']*)'", m))
        out.discard("-")
        return out

    @property
    def match(self) -> bool:
        return self.verdict == "match"

    def summary(self) -> str:
        if self.match:
            return "match"
        parts = []
        for what, lst in (("nets", self.bad_nets), ("pins", self.bad_pins),
                          ("devices", self.bad_devices), ("circuits", self.bad_circuits)):
            if lst:
                parts.append(what + " " + ", ".join(f"{a}/{b} ({st})" for a, b, st in lst))
        parts += self.messages
        return "mismatch: " + ("; ".join(parts) or "see log")


def _st(status) -> str:
    return str(status).split(".")[-1]


def parse_lvsdb(path, topcell=None) -> dict:
    """Cross reference of a kit .lvsdb: everything not matched, by name on both sides."""
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:  # noqa: BLE001
        raise CheckError(f"{path}: cannot read LVS database: {e}") from None
    xref = lvs.xref()
    if xref is None:
        raise CheckError(f"{path}: LVS database has no cross reference (compare did not run)")
    ok = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning,
          db.NetlistCrossReference.Skipped)
    res = {"nets": [], "devices": [], "pins": [], "circuits": [], "messages": []}

    def nm(o, attr="name"):
        if o is None:
            return "-"
        n = o.expanded_name() if hasattr(o, "expanded_name") else getattr(o, attr)
        n = n() if callable(n) else n        # Circuit.name is a property, Net.name a method
        return n or "-"

    pairs = list(xref.each_circuit_pair())
    if not pairs:
        # the kit deck drops a layout circuit without devices (fill cells, the kit's own
        # sg13g2_fill_1 included): nothing was compared, and the log says "don't match"
        res["circuits"].append((topcell or "-", "-", "no layout circuit extracted (no devices)"))
    for cp in pairs:
        a, b = cp.first(), cp.second()
        if cp.status() not in ok:
            res["circuits"].append((nm(a), nm(b), _st(cp.status())))
        for p in xref.each_net_pair(cp):
            if p.status() not in ok:
                res["nets"].append((nm(p.first()), nm(p.second()), _st(p.status())))
        for p in xref.each_device_pair(cp):
            if p.status() not in ok:
                res["devices"].append((nm(p.first()), nm(p.second()), _st(p.status())))
        for p in xref.each_pin_pair(cp):
            if p.status() not in ok:
                res["pins"].append((nm(p.first()), nm(p.second()), _st(p.status())))
    # The compare log (e.g. the deck's strict top-port check, "Port mismatch '$5' vs. 'A'") is
    # stored in the cross-reference section but not exposed by the Python API: read the text.
    text = Path(path).read_text(errors="replace")
    z = text.rfind("\nZ(")
    for sev, msg in _LOG_RE.findall(text[z:] if z >= 0 else ""):
        if sev == "E":
            res["messages"].append(re.sub(r"\\(.)", r"\1", msg))
    return res


_LOG_RE = re.compile(r"M\((E|W|I)\s+B\('((?:[^'\\]|\\.)*)'\)")


def run_lvs(gds, netlist, topcell, run_dir) -> LvsResult:
    """The kit LVS (flat mode, its defaults). The verdict comes from the kit's KLayout log
    ("Congratulations! Netlists match." / "ERROR : Netlists don't match") and must agree with
    the .lvsdb cross reference; run_lvs.py's exit code says nothing about the match."""
    gds, netlist = Path(gds).resolve(), Path(netlist).resolve()
    for p in (gds, netlist):
        if not p.exists():
            raise CheckError(f"{p}: no such file")
    _check_name(gds)
    run_dir = _fresh(run_dir)
    cmd = [kit.eda_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={topcell}", f"--run_dir={run_dir}"]
    t = time.time()
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    secs = time.time() - t
    (run_dir / "run_lvs.out").write_text(proc.stdout)
    base = gds.name.split(".")[0]
    klog, lvsdb = run_dir / f"{base}.log", run_dir / f"{base}.lvsdb"
    if not klog.exists() or not lvsdb.exists():
        raise CheckError(f"{run_dir}: kit LVS produced no {klog.name}/{lvsdb.name} "
                         f"(exit {proc.returncode}; see run_lvs.out)")
    text = klog.read_text(errors="replace")
    if "Congratulations! Netlists match." in text:
        verdict, outcome = "match", "Congratulations! Netlists match."
    elif "ERROR : Netlists don't match" in text:
        verdict, outcome = "mismatch", "ERROR : Netlists don't match"
    else:
        raise CheckError(f"{klog}: no LVS verdict in the kit log (exit {proc.returncode})")
    x = parse_lvsdb(lvsdb, topcell)
    bad = any(x.values())
    if bad != (verdict == "mismatch"):
        raise CheckError(f"{run_dir}: log says {verdict} but the .lvsdb cross reference "
                         f"{'has' if bad else 'has no'} unmatched objects: {x}")
    return LvsResult(gds, netlist, topcell, run_dir, shlex.join(cmd), secs, verdict, outcome,
                     x["nets"], x["devices"], x["pins"], x["circuits"], x["messages"])


def run_lvs_many(jobs, workers: int = 2) -> list:
    """jobs: iterable of (gds, netlist, topcell, run_dir); results in the same order."""
    jobs = list(jobs)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return list(ex.map(lambda j: run_lvs(*j), jobs))


# ------------------------------------------------------------------------------- GDS helpers

def extract_cell(src_gds, cell, out_gds) -> Path:
    """Copy one cell and its tree into its own file (top cell = cell)."""
    out, _ = _copy(src_gds, cell)
    return _write(out, out_gds)


def _copy(src_gds, cell):
    """A new layout holding `cell` of `src_gds` and its tree: (layout, top cell)."""
    ly = db.Layout()
    ly.read(str(src_gds))
    c = ly.cell(cell)
    if c is None:
        raise CheckError(f"{src_gds}: no cell {cell!r}")
    out = db.Layout()
    out.dbu = ly.dbu
    t = out.create_cell(cell)
    t.copy_tree(c)
    return out, t


def _write(ly, out_gds) -> Path:
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_gds.with_name(out_gds.stem + "_tmp" + out_gds.suffix)
    ly.write(str(tmp))
    tmp.replace(out_gds)          # no half-written layout on failure
    return out_gds


def pr_box(cell) -> db.Box:
    ly = cell.layout()
    li = ly.find_layer(*PR_BOUNDARY)
    b = cell.dbbox_per_layer(li) if li is not None else db.DBox()
    if li is None or b.empty():
        raise CheckError(f"cell {cell.name}: no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    return cell.bbox_per_layer(li)


def import_cell(ly, gds, name):
    """Copy cell `name` (with its tree) from file `gds` into layout `ly` under the same name.
    Each file is read into its own layout first, so same-named sub-cells of different files
    are never merged. The dbu must agree."""
    gds = Path(gds)
    if not gds.exists():
        raise CheckError(f"{gds}: no such layout")
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(name)
    if c is None:
        raise CheckError(f"{gds}: no cell {name!r}")
    if abs(src.dbu - ly.dbu) > 1e-12:
        raise CheckError(f"{gds}: dbu {src.dbu} differs from {ly.dbu}")
    if ly.cell(name) is not None:
        raise CheckError(f"{gds}: cell {name!r} is already in the layout (two sources of it)")
    new = ly.create_cell(name)
    new.copy_tree(c)
    return new


def pack_cells(sources, out_gds, top="dulow_drc_all", gap_um=10.0) -> dict:
    """sources: list of (gds, cell). Places every cell side by side, gap_um apart, under one top
    cell, for one DRC run. Returns {cell: (x0, x1)} in um of each placed bounding box."""
    ly = db.Layout()
    ly.dbu = 0.001
    t = ly.create_cell(top)
    x, where = 0, {}
    gap = int(round(gap_um / ly.dbu))
    for gds, name in sources:
        if name == top:
            raise CheckError(f"{gds}: cell name {name!r} clashes with the packing top cell")
        c = import_cell(ly, gds, name)
        bb = c.bbox()
        t.insert(db.CellInstArray(c.cell_index(), db.Trans(x - bb.left, -bb.bottom)))
        where[name] = (x * ly.dbu, (x + bb.width()) * ly.dbu)
        x += bb.width() + gap
    _write(ly, out_gds)
    return where


def locate(result: DrcResult, where: dict) -> dict:
    """Per placed cell: {rule: count}. Items reported in a placed cell's own context count for
    that cell; items in the top cell are assigned by x position; the rest under '?'."""
    per = {c: {} for c in where}
    per["?"] = {}
    for rule, items in result.violations.items():
        for cell, box in items:
            owner = cell if cell in where else None
            if owner is None and cell == result.topcell:
                cx = box.center().x
                owner = next((c for c, (a, b) in where.items() if a - 1 <= cx <= b + 1), None)
            owner = owner or "?"
            per[owner][rule] = per[owner].get(rule, 0) + 1
    return per


# ----------------------------------------------------------------------------------------- XOR

@dataclass
class XorResult:
    equal: list                     # [(ours, kit)] identical on Activ, GatPoly and Metal1
    nearest: dict                   # ours -> (kit cell, xor area um^2 over the three layers)
    pairs: int


def _norm_regions(ly, cell, mirror=False) -> dict:
    """Layers of `cell` in 1 nm units, prBoundary lower-left at the origin; mirror=True flips
    the cell left-right inside its prBoundary (as a placer may place it, MY)."""
    pr = pr_box(cell)
    if mirror:
        s = ly.dbu / 0.001
        t = db.ICplxTrans(s, 180, True, pr.right * s, -pr.bottom * s)
        out = {}
        for name, (l, d) in LAYERS.items():
            li = ly.find_layer(l, d)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
            out[name] = r.transformed(t).merged()
        return out
    t = db.ICplxTrans(ly.dbu / 0.001, 0, False, -pr.left * ly.dbu / 0.001, -pr.bottom * ly.dbu / 0.001)
    out = {}
    for name, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(t).merged()
    return out


def _regions_of(gds, cells=None, mirrored=False) -> dict:
    ly = db.Layout()
    ly.read(str(gds))
    if cells is None:
        li = ly.find_layer(*PR_BOUNDARY)
        if li is None:
            raise CheckError(f"{gds}: no prBoundary layer {PR_BOUNDARY}")
        names = [c.name for c in ly.each_cell() if not c.bbox_per_layer(li).empty()]
    else:
        names = list(cells)
    out = {}
    for n in names:
        c = ly.cell(n)
        if c is None:
            raise CheckError(f"{gds}: no cell {n!r}")
        out[n] = _norm_regions(ly, c)
        if mirrored:
            out[n + " (MY)"] = _norm_regions(ly, c, mirror=True)
    return out


def xor_regions(ours: dict, theirs: dict) -> XorResult:
    """ours/theirs: {cell: {layer: Region in a 1 nm grid, origin at prBoundary lower-left}}."""
    equal, nearest, pairs = [], {}, 0
    for a, ra in ours.items():
        best = (None, float("inf"))
        for b, rb in theirs.items():
            pairs += 1
            area = sum((ra[L] ^ rb[L]).area() for L in LAYERS) * 1e-6
            if area == 0:
                equal.append((a, b))
            if area < best[1]:
                best = (b, area)
        nearest[a] = best
    return XorResult(equal, nearest, pairs)


def xor_against_kit(gds_or_regions, cells=None, kit=None) -> XorResult:
    """Every cell of `cells` in gds (all cells with a prBoundary when None) against every cell of
    the kit's sg13g2_stdcell.gds (or `kit` GDS), each kit cell also mirrored left-right
    (reported as "<kit cell> (MY)")."""
    ours = gds_or_regions if isinstance(gds_or_regions, dict) else _regions_of(gds_or_regions, cells)
    theirs = _regions_of(kit or kit_gds(), mirrored=True)
    return xor_regions(ours, theirs)


# ------------------------------------------------------------------- planted faults (damage)

CONT = (6, 0)
M1_TEXTS = ((8, 25), (8, 2), (8, 0))


def kit_rule(name: str) -> float:
    """A rule value (um) from the kit's DRC rule table, e.g. kit_rule('M1_b') -> 0.18."""
    import json
    p = kit.klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    data = json.loads(p.read_text())

    def find(d):
        if isinstance(d, dict):
            if name in d:
                return d[name]
            for v in d.values():
                r = find(v)
                if r is not None:
                    return r
        return None

    v = find(data)
    if v is None:
        raise CheckError(f"{p}: no rule {name}")
    return float(v)


def _flat_copy(src_gds, cell):
    out, t = _copy(src_gds, cell)
    t.flatten(True)
    return out, t


def damage_spacing(src_gds, cell, out_gds, rule="M1_b", layer=(8, 0), cut_um=0.02):
    """Widen one shape of `layer` towards its nearest neighbour (facing edges, projection at
    least 0.2 um) so that the gap becomes rule - cut_um. Returns the added box (um)."""
    ly, t = _flat_copy(src_gds, cell)
    li = ly.layer(*layer)
    r = db.Region(t.shapes(li)).merged()
    rule_v = kit_rule(rule)
    dbu = ly.dbu
    eps = r.isolated_check(int(round(3 * rule_v / dbu)), False, db.Metrics.Projection, None,
                           int(round(0.2 / dbu)), None)
    best = None
    for ep in eps.each():
        e1, e2 = ep.first, ep.second
        if e1.dx() == 0 and e2.dx() == 0:          # vertical facing edges
            d = abs(e2.p1.x - e1.p1.x)
            lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
            hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
            vert = True
        elif e1.dy() == 0 and e2.dy() == 0:
            d = abs(e2.p1.y - e1.p1.y)
            lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
            hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
            vert = False
        else:
            continue
        if hi - lo < int(round(0.2 / dbu)) or d * dbu < rule_v - 1e-9:
            continue
        if best is None or d < best[0]:
            best = (d, e1, e2, lo, hi, vert)
    if best is None:
        raise CheckError(f"{src_gds}:{cell}: no facing {layer} edges to cut")
    d, e1, e2, lo, hi, vert = best
    grow = d - int(round((rule_v - cut_um) / dbu))
    if vert:
        x1, x2 = e1.p1.x, e2.p1.x
        box = db.Box(x1, lo, x1 + grow, hi) if x2 > x1 else db.Box(x1 - grow, lo, x1, hi)
    else:
        y1, y2 = e1.p1.y, e2.p1.y
        box = db.Box(lo, y1, hi, y1 + grow) if y2 > y1 else db.Box(lo, y1 - grow, hi, y1)
    t.shapes(li).insert(box)
    _write(ly, out_gds)
    return box.to_dtype(dbu)


def damage_contact(src_gds, cell, out_gds):
    """Remove the only contact of a gate-poly node (a GatPoly island with exactly one contact
    and a labelled Metal1 net on it). Returns (label of the net that lost it, box um)."""
    ly, t = _flat_copy(src_gds, cell)
    cont = ly.layer(*CONT)
    poly = db.Region(t.shapes(ly.layer(*LAYERS["GatPoly"]))).merged()
    activ = db.Region(t.shapes(ly.layer(*LAYERS["Activ"])))
    m1 = db.Region(t.shapes(ly.layer(*LAYERS["Metal1"]))).merged()
    texts = []
    for l, d in M1_TEXTS:
        li = ly.find_layer(l, d)
        if li is not None:
            for s in t.shapes(li).each():
                if s.is_text():
                    texts.append((s.text.string, s.text.trans.disp))
    for p in poly.each():
        pr = db.Region(p)
        cs = [s for s in t.shapes(cont).each()
              if not (pr & db.Region(s.polygon)).is_empty()
              and (activ & db.Region(s.polygon)).is_empty()]
        if len(cs) != 1:
            continue
        s = cs[0]
        net_m1 = m1.interacting(db.Region(s.polygon))
        names = [n for n, pt in texts
                 if not net_m1.interacting(db.Region(db.Box(pt, pt).enlarged(1))).is_empty()]
        if not names:
            continue
        box = s.bbox().to_dtype(ly.dbu)
        t.shapes(cont).erase(s)
        _write(ly, out_gds)
        return names[0], box
    raise CheckError(f"{src_gds}:{cell}: no gate node with exactly one contact and a label")


def damage_net_cut(src_gds, cell, lvsdb, net, out_gds):
    """Cut schematic net `net` inside the layout: remove one gate-poly contact of the layout net
    that the kit LVS run `lvsdb` (of the undamaged layout) matched to `net`, so that the gates on
    that poly lose the node. Internal nets carry no label, hence the cross reference. Returns the
    removed contact's box (um)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    lnet = None
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        for pair in xref.each_net_pair(cp):
            if pair.second() is not None and pair.second().name == net and pair.first() is not None:
                lnet = pair.first()
    if lnet is None:
        raise CheckError(f"{lvsdb}: no layout net matched to schematic net {net}")
    ly, t = _flat_copy(src_gds, cell)
    cont = ly.layer(*CONT)
    poly = db.Region(t.shapes(ly.layer(*LAYERS["GatPoly"]))).merged()
    activ = db.Region(t.shapes(ly.layer(*LAYERS["Activ"])))
    conts = db.Region(t.shapes(cont))
    mine = db.Region()
    for li in lvs.layer_indexes():          # the deck's contact layer: shapes all on Cont
        r = lvs.shapes_of_net(lnet, lvs.layer_by_index(li), True)
        if not r.is_empty() and (r - conts).is_empty():
            mine += r
    gate_c = sorted((s for s in t.shapes(cont).each()
                     if not mine.interacting(db.Region(s.polygon)).is_empty()
                     and not poly.interacting(db.Region(s.polygon)).is_empty()
                     and activ.interacting(db.Region(s.polygon)).is_empty()),
                    key=lambda s: (s.bbox().left, s.bbox().bottom))
    if not gate_c:
        raise CheckError(f"{src_gds}:{cell}: net {net} has no gate-poly contact to cut")
    s = gate_c[0]
    box = s.bbox().to_dtype(ly.dbu)
    t.shapes(cont).erase(s)
    _write(ly, out_gds)
    return box


# ------------------------------------------------------------------------ make check-cells

def check_cells(names, gds_dir, out_dir, abut_gds=None, jobs=2, netlist_of=None) -> dict:
    """All cell checks (brief K2, K3, K8) on the built cells; returns a JSON-able summary."""
    import os
    gds_dir, out_dir = Path(gds_dir), Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    from . import cells as cellsrc
    missing = [n for n in names if not (gds_dir / f"{n}.gds").exists()]
    names = [n for n in names if n not in missing]
    if not names:
        raise CheckError(f"{gds_dir}: no cell GDS (run `make cells`)")
    srcs = [(gds_dir / f"{n}.gds", n) for n in names]
    if abut_gds:
        from . import abut
        abut.build(gds_dir, abut_gds, names)
    packed = out_dir / "cells_all.gds"
    where = pack_cells(srcs, packed)
    drc_jobs = [(packed, "dulow_drc_all", out_dir / "drc_cells")]
    if abut_gds:
        drc_jobs.append((Path(abut_gds), "dulow_abut", out_dir / "drc_abut"))
    netlist_of = netlist_of or (lambda n: cellsrc.CELLS / n / f"{n}.cdl")
    lvs_jobs = [(gds_dir / f"{n}.gds", netlist_of(n), n, out_dir / "lvs" / n)
                for n in names]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        drc_f = [ex.submit(run_drc, *j) for j in drc_jobs]
        lvs_f = [ex.submit(run_lvs, *j) for j in lvs_jobs]
        drc = [f.result() for f in drc_f]
        lvs = [f.result() for f in lvs_f]
    xr = xor_against_kit({n: _regions_of(g, [n])[n] for g, n in srcs})
    return summarise(missing, drc[0], drc[1] if abut_gds else None, lvs, xr, where)


def summarise(missing, drc_cells, drc_abut, lvs, xr, where) -> dict:
    """The JSON-able summary of the checks (build/checks/results.json, reports/checks.md)."""
    summary = {
        "missing": missing,
        "drc_cells": {"command": drc_cells.command, "seconds": round(drc_cells.seconds, 1),
                      "rules_checked": drc_cells.rules_checked, "counts": drc_cells.counts,
                      "per_cell": locate(drc_cells, where)},
        "lvs": {r.topcell: {"verdict": r.verdict, "summary": r.summary(), "command": r.command,
                            "seconds": round(r.seconds, 1)} for r in lvs},
        "xor": {"equal": xr.equal, "pairs": xr.pairs,
                "nearest": {a: [b, round(v, 4)] for a, (b, v) in xr.nearest.items()}},
    }
    if drc_abut is not None:
        summary["drc_abut"] = {"command": drc_abut.command, "seconds": round(drc_abut.seconds, 1),
                               "rules_checked": drc_abut.rules_checked, "counts": drc_abut.counts,
                               "first": {r: [str(b) for _, b in v[:4]]
                                         for r, v in drc_abut.violations.items()}}
    return summary


def write_report(s: dict, path) -> None:
    kit.write_text(path, report_text(s))


def report_text(s: dict) -> str:
    """reports/checks.md: verdicts and the exact invocations (machine paths written as
    $PYTHON_EXE, $PDK_ROOT and repo-relative paths); no date and no run times (those stay in
    build/checks/results.json), so the same checks give the same text."""
    lines = ["# Cell checks (brief K2, K3, K8)", "",
             "Generated by `make check-cells`. Kit DRC without density on "
             "all cells packed into one GDS, and on the abutment array; kit LVS of each cell "
             "against cells/<cell>/<cell>.cdl; XOR of Activ, GatPoly, Metal1 (origins at the "
             "prBoundary's lower-left) against every sg13g2_stdcell cell.", "",
             "| cell | DRC violations | LVS | XOR (nearest kit cell, XOR area um^2) |",
             "|---|---:|---|---|"]
    equal = {a for a, _ in s["xor"]["equal"]}
    for c, v in s["lvs"].items():
        pc = s["drc_cells"]["per_cell"].get(c, {})
        n = f"{sum(pc.values())}" + (" (" + ", ".join(f"{r}: {k}" for r, k in pc.items()) + ")" if pc else "")
        kb, area = s["xor"]["nearest"][c]
        x = f"EQUAL to {kb}" if c in equal else f"differs ({kb}, {area:g})"
        lines.append(f"| {c} | {n} | {v['summary']} | {x} |")
    for c in s.get("missing", []):
        lines.append(f"| {c} | not built | not built | not built |")
    if s.get("fill"):
        lines += ["", "Fillers (no device: the kit LVS deck extracts no layout circuit, as for its own "
                  "sg13g2_fill_1), connectivity check instead (VDD and VSS one net each, not shorted, "
                  "no gate): " + ", ".join(f"{n} {'; '.join(p) or 'ok'}" for n, p in sorted(s["fill"].items()))]
    lines += ["", f"Unattributed DRC violations: {s['drc_cells']['per_cell'].get('?', {})}", ""]
    if "drc_abut" in s:
        a = s["drc_abut"]
        lines += [f"Abutment array (build/checks/abut.gds, top dulow_abut): "
                  f"{sum(a['counts'].values())} violations" + (f" {a['counts']}" if a["counts"] else "")
                  + f" ({a['rules_checked']} rules)", ""]
        lines += [f"- {r} at (um) {', '.join(b)}" for r, b in a.get("first", {}).items()] + [""]
    lines += ["## Invocations", "", "```", s["drc_cells"]["command"]]
    if "drc_abut" in s:
        lines.append(s["drc_abut"]["command"])
    lines += [v["command"] for v in s["lvs"].values()] + ["```", ""]
    return "\n".join(kit.portable(x) for x in lines)


def main(argv=None) -> int:
    import argparse
    import json
    import os
    import sys
    from . import cells as cellsrc
    ap = argparse.ArgumentParser(description="make check-cells")
    ap.add_argument("--gds-dir", default=str(kit.BUILD / "gds"))
    ap.add_argument("--abut", default=str(kit.BUILD / "checks" / "abut.gds"))
    ap.add_argument("--out", default=str(kit.BUILD / "checks"))
    ap.add_argument("--report", default=str(kit.REPO / "reports" / "checks.md"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        s = check_cells(a.cells or cellsrc.names(study=True), a.gds_dir, a.out, a.abut, a.jobs)
    except (CheckError, cellsrc.CellError, kit.KitError) as e:
        print(f"checks: {e}", file=sys.stderr)
        return 1
    # fillers: the kit LVS deck extracts no circuit from a device-less layout (the kit's own
    # sg13g2_fill_1 fails it alike); their connectivity check stands in (tests/test_checks.py)
    s["fill"] = fill_checks(s["lvs"], a.gds_dir)
    Path(a.out, "results.json").write_text(json.dumps(s, indent=1))
    write_report(s, a.report)
    bad = (sum(s["drc_cells"]["counts"].values()) + sum(s.get("drc_abut", {}).get("counts", {}).values())
           + sum(v["verdict"] != "match" for n, v in s["lvs"].items() if n not in s["fill"])
           + sum(map(len, s["fill"].values())) + len(s["xor"]["equal"]) + len(s["missing"]))
    print(f"checks: {a.report}: {'all clean' if not bad else f'{bad} problems'}")
    return 1 if bad else 0


# --------------------------------------------------------------- cells without devices

def fill_checks(names, gds_dir) -> dict:
    """{filler: problems} for the device-less cells among `names` (run_fill_check)."""
    from . import cells as cellsrc
    return {n: run_fill_check(Path(gds_dir) / f"{n}.gds", n).problems
            for n in names if cellsrc.load(n).kind == "fill"}


@dataclass
class FillResult:
    gds: Path
    topcell: str
    devices: int                 # GatPoly over Activ: transistor gates
    nets: dict                   # label -> net id
    shorted: bool
    problems: list = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems


def run_fill_check(gds, topcell, pins=("VDD", "VSS")) -> FillResult:
    """The connectivity check for cells that hold no device (fillers). The kit LVS deck
    extracts no circuit from a device-less layout (the kit's own sg13g2_fill_1 fails it the
    same way), so for these cells: no gate (GatPoly over Activ) may exist, every supply label
    must sit on a net, and the supply nets must be distinct (Activ-Cont-Metal1 connectivity,
    labels from Metal1 text as the kit deck reads them)."""
    from .tech import rules
    gds = Path(gds)
    if not gds.exists():
        raise CheckError(f"{gds}: no such file")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(topcell):
        raise CheckError(f"{gds}: no cell {topcell}")
    top = ly.cell(topcell)

    def reg(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*rules.layer(name))))

    gates = reg("GatPoly") & reg("Activ")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    act = l2n.make_layer(ly.layer(*rules.layer("Activ")), "activ")
    cont = l2n.make_layer(ly.layer(*rules.layer("Cont")), "cont")
    m1 = l2n.make_layer(ly.layer(*rules.layer("Metal1")), "m1")
    m1pin = l2n.make_layer(ly.layer(*rules.layer("Metal1.pin")), "m1pin")
    txt = l2n.make_text_layer(ly.layer(*rules.layer("Metal1.text")), "m1txt")
    for a, b in ((act, cont), (cont, m1), (m1, m1pin), (m1, txt), (m1pin, txt)):
        l2n.connect(a, b)
    for l in (act, cont, m1, m1pin):
        l2n.connect(l)
    l2n.extract_netlist()
    nl = l2n.netlist()
    circ = nl.circuit_by_name(topcell)
    nets = {}
    if circ:
        for net in circ.each_net():
            if net.name:
                for n in net.name.split(","):
                    nets[n] = net.cluster_id
    res = FillResult(gds, topcell, gates.count(), nets, False)
    if res.devices:
        res.problems.append(f"{res.devices} transistor gate(s) (GatPoly over Activ) in a filler")
    for p in pins:
        if p not in nets:
            res.problems.append(f"supply label {p} is on no net")
    ids = [nets[p] for p in pins if p in nets]
    if len(set(ids)) < len(ids):
        res.shorted = True
        res.problems.append(f"{' and '.join(pins)} are shorted")
    return res


if __name__ == "__main__":
    import sys
    sys.exit(main())
