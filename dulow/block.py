"""The block (brief P3, K5). OpenROAD-flow-scripts (stock ihp-sg13g2 platform) places and
routes every Dulow row cell mixed with sg13g2_stdcell cells; the kit's KLayout DRC and
LVS check the final GDS; OpenSTA reports timing at tt and ss.

    python -m dulow.block [--kit-only] [--lef X.lef] [--variant NAME] [--no-report]

Steps (all outputs in build/block/<variant>/):
  0. pin check: every Dulow LEF pin shape lies on the GDS shape carrying that pin's label
     (a LEF copy with a pin moved off its shape fails here, naming cell and pin);
  1. generate src/dulow_block.v: the kit-cell core (flow/block/core.v) plus two explicit,
     kept instances of every Dulow row cell (list from dulow.cells.names());
  2. ORFS `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/block/config.mk finish`;
  3. CDL from OpenROAD `write_cdl -include_fillers` with the kit and Dulow CDLs as masters;
  4. kit run_drc.py --no_density, kit run_lvs.py --run_mode=deep (verdict read from the log);
  5. OpenSTA at tt and ss (kit + Dulow Liberty);
  6. reports/block.md (only for the default variant).

The Dulow cells run at ~0.3 V and the kit cells at 1.2 V; here both share the VDD/VSS
rails. The block proves abutment, pin access, routing, DRC and LVS, not a power domain.
"""
import argparse
import collections
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import cells as dcells
from . import library
from .kit import BUILD, REPO, eda_python, kit_path, portable, stdcell

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
BLOCK_CFG = REPO / "flow" / "block"
TOP = "dulow_block"
REPORT = REPO / "reports" / "block.md"
KIT_FILL = ["sg13g2_fill_1", "sg13g2_fill_2"]
DULOW_FILL = ["dulow_fill_1", "dulow_fill_2", "dulow_fill_4", "dulow_fill_8"]
CLOCK_PINS = ("CLK", "CK", "C", "CLK_N", "GATE", "G")


class BlockError(RuntimeError):
    pass


# ---------------------------------------------------------------- Dulow views
def dulow_views(lef: Path = None, partial: bool = False, gds: Path = None) -> dict:
    """Paths of the Dulow views; BlockError naming every missing one. partial
    (development only) takes whatever Liberty voltage is in lib/lib."""
    v = {
        "lef": Path(lef).resolve() if lef else REPO / "lib" / "lef" / "dulow.lef",
        "gds": Path(gds).resolve() if gds else BUILD / "gds" / "dulow.gds",
        "cdl": REPO / "lib" / "cdl" / "dulow.cdl",
    }
    for c in library.CORNERS:
        v[f"lib_{c}"] = REPO / "lib" / "lib" / library.liberty_name(c)
        if partial and not v[f"lib_{c}"].exists():
            v[f"lib_{c}"] = next(iter(sorted((REPO / "lib" / "lib").glob(f"dulow_{c}_*.lib"))), v[f"lib_{c}"])
    missing = [f"{k}: {p}" for k, p in v.items() if not p.exists()]
    if missing:
        raise BlockError("Dulow views missing (run `make cells lib`):\n  " + "\n  ".join(missing))
    return v


def row_cells() -> list:
    """Dulow cells instantiated in the Verilog: every cell except fill cells (placed by
    the filler step), each loaded from cells/<name>."""
    out = []
    for n in dcells.names():
        c = dcells.load(n)
        if c.kind != "fill":
            out.append(c)
    return out


def fill_cells() -> list:
    return [n for n in dcells.names() if dcells.load(n).kind == "fill"]


# ---------------------------------------------------------------- LEF vs GDS pins
# sg13g2 metal stack (GDS layer numbers, drawing datatype 0; labels on datatype 25 or 0,
# pins on 2): metal, via above it.
STACK = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30),
         ("Via3", 49), ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125),
         ("TopMetal1", 126), ("TopVia2", 133), ("TopMetal2", 134)]
LABEL_DTS = (25, 0, 2)


def parse_lef(lef: Path) -> dict:
    """{macro: {"pins": {pin: [(layer, x1, y1, x2, y2)]}, "obs": [(layer, x1, y1, x2, y2)]}}
    from the RECTs of PIN ... PORT and OBS blocks."""
    macros, macro, pin, layer, where = {}, None, None, None, None
    for raw in Path(lef).read_text().splitlines():
        t = raw.replace(";", " ; ").split()
        if not t:
            continue
        k = t[0].upper()
        if k == "MACRO" and len(t) >= 2 and t[1] != ";" and (len(t) == 2 or t[2] == ";" or t[2] == "#"):
            macro = t[1]
            macros[macro] = {"pins": {}, "obs": []}
        elif k == "PIN" and macro:
            pin = t[1]
            macros[macro]["pins"][pin] = []
        elif k == "PORT" and pin:
            where = "port"
        elif k == "OBS" and macro:
            where = "obs"
        elif k == "END" and len(t) > 1 and pin and t[1] == pin:
            pin, where = None, None
        elif k == "END" and len(t) > 1 and macro and t[1] == macro:
            macro, where = None, None
        elif k == "END" and where:
            where = None
        elif k == "LAYER" and where:
            layer = t[1]
        elif k == "RECT" and where:
            nums = [float(x) for x in t[1:] if x != ";" and x.upper() != "MASK"][:4]
            rec = (layer,) + tuple(nums)
            if where == "port":
                macros[macro]["pins"][pin].append(rec)
            else:
                macros[macro]["obs"].append(rec)
    return macros


def parse_lef_pins(lef: Path) -> dict:
    """{macro: {pin: [(layer, x1, y1, x2, y2), ...]}}."""
    return {m: v["pins"] for m, v in parse_lef(lef).items()}


def check_lef_obs(lef: Path, gds: Path, cells=None) -> list:
    """The router sees a cell only through its LEF: every GDS drawing shape on a routing
    or via layer (Metal1 ... TopMetal2) must be covered by that layer's pin or OBS
    rectangles. Returns an error per cell and layer with uncovered layout."""
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(gds))
    dbu = lay.dbu
    errors = []
    for name, m in sorted(parse_lef(lef).items()):
        if cells is not None and name not in cells:
            continue
        cell = lay.cell(name)
        if cell is None:
            continue            # reported by check_lef_pins
        rects = [r for p in m["pins"].values() for r in p] + m["obs"]
        for layer, gl in STACK:
            li = lay.find_layer(gl, 0)
            if li is None:
                continue
            drawn = db.Region(cell.begin_shapes_rec(li)).merged()
            if drawn.is_empty():
                continue
            cover = db.Region([db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
                               for (l, x1, y1, x2, y2) in rects if l == layer])
            off = drawn - cover
            if off.is_empty():
                continue
            # uncovered layout of a pin (its LEF RECT moved or missing): name the pin
            for pin in sorted(m["pins"]):
                part = off & _pin_regions(lay, cell, pin)[layer]
                if not part.is_empty():
                    b = part.bbox()
                    errors.append(f"{name} pin {pin}: {layer} layout of the pin not in its LEF RECTs "
                                  f"(bbox {b.left*dbu:g},{b.bottom*dbu:g} {b.right*dbu:g},{b.top*dbu:g})")
                    off -= part
            if not off.is_empty():
                b = off.bbox()
                errors.append(f"{name}: {layer} layout not in LEF pins/OBS ({off.count()} pieces, "
                              f"bbox {b.left*dbu:g},{b.bottom*dbu:g} {b.right*dbu:g},{b.top*dbu:g}); "
                              "the router will not avoid it")
    return errors


def _pin_regions(lay, cell, pin: str) -> dict:
    """{layer: Region} of the GDS shapes of `pin`: drawing polygons touching a label
    `pin`, grown through the via stack until nothing changes."""
    import klayout.db as db
    draw, reg = {}, {}
    for name, gl in STACK:
        li = lay.find_layer(gl, 0)
        draw[name] = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        probes = db.Region()
        for dt in LABEL_DTS:
            tl = lay.find_layer(gl, dt)
            if tl is None:
                continue
            it = cell.begin_shapes_rec(tl)
            while not it.at_end():
                s = it.shape()
                if s.is_text() and s.text.string == pin:
                    p = it.trans() * s.text.trans.disp
                    probes.insert(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                it.next()
        reg[name] = draw[name].interacting(probes) if not probes.is_empty() else db.Region()
    names = [n for n, _ in STACK]
    changed = True
    while changed:
        changed = False
        for i in range(0, len(names) - 2, 2):
            lo, via, hi = names[i], names[i + 1], names[i + 2]
            v = draw[via].interacting(reg[lo]) + draw[via].interacting(reg[hi])
            for m in (lo, hi):
                grown = draw[m].interacting(v) + reg[m]
                grown.merge()
                if grown.area() != reg[m].area():
                    reg[m] = grown
                    changed = True
            vv = (draw[via].interacting(reg[lo]) & draw[via].interacting(reg[hi])).merged()
            if vv.area() != reg[via].area():
                reg[via] = vv
                changed = True
    return reg


def check_lef_pins(lef: Path, gds: Path, cells=None) -> list:
    """Every LEF pin RECT must lie inside GDS drawing shapes of the same layer that
    belong to that pin (connected, through vias, to a GDS label with the pin's name).
    Returns error strings naming cell, pin, layer and rectangle; [] when all pins sit
    on their shapes."""
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(gds))
    dbu = lay.dbu
    known = {n for n, _ in STACK}
    errors = []
    for name, pins in sorted(parse_lef_pins(lef).items()):
        if cells is not None and name not in cells:
            continue
        cell = lay.cell(name)
        if cell is None:
            errors.append(f"{name}: in LEF {Path(lef).name} but not in GDS {Path(gds).name}")
            continue
        for pin, rects in sorted(pins.items()):
            if not rects:
                errors.append(f"{name} pin {pin}: no PORT RECT in LEF")
                continue
            reg = _pin_regions(lay, cell, pin)
            if all(r.is_empty() for r in reg.values()):
                errors.append(f"{name} pin {pin}: no '{pin}' label on any metal in GDS")
                continue
            for (layer, x1, y1, x2, y2) in rects:
                if layer not in known:
                    errors.append(f"{name} pin {pin}: unknown LEF layer {layer}")
                    continue
                r = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
                off = r - reg[layer]
                if not off.is_empty():
                    b = off.bbox()
                    errors.append(
                        f"{name} pin {pin}: LEF RECT {layer} ({x1:g} {y1:g} {x2:g} {y2:g}) is off the "
                        f"GDS {layer} shape of {pin} (uncovered {b.left*dbu:g},{b.bottom*dbu:g} "
                        f"{b.right*dbu:g},{b.top*dbu:g})")
    return errors


def _tech_lef_access() -> dict:
    """Via1 access geometry from the platform tech LEF (um): the cut, the Metal1/Metal2 pads
    of its Via1 definitions (as (half x, half y)), Metal2 and Via1 spacing."""
    text = (FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef").read_text()
    pads = {"Metal1": set(), "Metal2": set()}
    cut = None
    for body in re.findall(r"^Via\s+Via1_\w+\s+DEFAULT(.*?)^\s*END\s+Via1_", text, re.S | re.M):
        for layer, rect in re.findall(r"LAYER\s+(\w+)\s*;\s*RECT\s+([-\d.\s]+);", body):
            x1, y1, x2, y2 = map(float, rect.split())
            if layer in pads:
                pads[layer].add(((x2 - x1) / 2, (y2 - y1) / 2))
            elif layer == "Via1":
                cut = (x2 - x1) / 2
    def sp(layer):       # minimum spacing: SPACING, or the first SPACINGTABLE entry
        body = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}", text, re.S | re.M).group(1)
        m = re.search(r"^\s*SPACING\s+([\d.]+)\s*;", body, re.M) or \
            re.search(r"SPACINGTABLE.*?WIDTH\s+0(?:\.0*)?\s+([\d.]+)", body, re.S)
        return float(m.group(1))

    if cut is None or not pads["Metal1"] or not pads["Metal2"]:
        raise BlockError("sg13g2_tech.lef: no Via1 definitions found")
    return {"cut": cut, "m1": sorted(pads["Metal1"]), "m2": sorted(pads["Metal2"]),
            "m2_space": sp("Metal2"), "v1_space": sp("Via1")}


def check_pin_access(lef: Path, cells=None) -> list:
    """The router reaches a Metal1 pin through a Via1: some platform Via1 must sit inside the
    pin's Metal1 with its Metal2 pad M2 spacing and its cut Via1 spacing away from the
    cell's Metal2/Via1 OBS (DRT-0073 otherwise). Returns an error per pin without such a spot."""
    import klayout.db as db
    a = _tech_lef_access()
    nm = lambda v: int(round(v * 1000))
    errors = []
    for name, m in sorted(parse_lef(lef).items()):
        if cells is not None and name not in cells:
            continue
        obs = {l: db.Region([db.Box(nm(x1), nm(y1), nm(x2), nm(y2)) for (ll, x1, y1, x2, y2) in m["obs"]
                             if ll == l]).merged() for l in ("Metal2", "Via1")}
        # via centres a Metal2 pad / a cut may not take
        bad_m2 = {pad: obs["Metal2"].sized(nm(pad[0] + a["m2_space"]), nm(pad[1] + a["m2_space"]), 2)
                  for pad in a["m2"]}
        bad_v1 = obs["Via1"].sized(nm(a["cut"] + a["v1_space"]), 2)
        for pin, rects in sorted(m["pins"].items()):
            if pin in ("VDD", "VSS"):
                continue
            metal = db.Region([db.Box(nm(x1), nm(y1), nm(x2), nm(y2)) for (l, x1, y1, x2, y2) in rects
                               if l == "Metal1"]).merged()
            if metal.is_empty():
                continue
            ok = False
            for p1 in a["m1"]:
                centres = metal.sized(-nm(p1[0]), -nm(p1[1])) - bad_v1
                if any(not (centres - bad).is_empty() for bad in bad_m2.values()):
                    ok = True
                    break
            if not ok:
                errors.append(f"{name} pin {pin}: no Via1 access (every Via1 spot on the pin's Metal1 "
                              f"is within Metal2/Via1 spacing of the cell's OBS)")
    return errors


def lef_sizes(lef: Path) -> dict:
    """{macro: (width, height)} in um from the LEF's SIZE lines."""
    return {m: (float(w), float(h)) for m, w, h in
            re.findall(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY ([\d.]+)", Path(lef).read_text(), re.S | re.M)}


PA_ROWS = 2     # placements per cell in drt_pin_access: one R0, one MX, on another track phase


def drt_pin_access(lef: Path, cells=None, rows: int = PA_ROWS, workdir: Path = None) -> list:
    """OpenROAD's own pin access (the detailed router's FlexPA, `pin_access`) on the cells of
    `lef`: each cell placed `rows` times, alternately R0 and MX, one site further right each
    time (the platform's Metal2 tracks, pitch 0.42 um, meet the 0.48 um sites at another
    phase), on the stock ihp-sg13g2 tracks. Returns one error per pin without an access point
    ("<cell> pin <pin>: ..."), which the block flow would stop on (DRT-0073). check_pin_access
    is a geometric estimate of the same; this is the router itself (~5 s for a flip-flop)."""
    macros, sizes = parse_lef(lef), lef_sizes(lef)
    wd = Path(workdir or BUILD / "pin_access")
    wd.mkdir(parents=True, exist_ok=True)
    v, place, row_x = ["module pa_top ();"], [], [10.0] * rows
    for name, m in sorted(macros.items()):
        if cells is not None and name not in cells:
            continue
        pins = [p for p in m["pins"] if p not in ("VDD", "VSS")]
        if not pins:
            continue
        for r in range(rows):
            inst = f"i{len(place)}"
            v.append(f"  wire {', '.join(f'{inst}_{p}' for p in pins)};")
            v.append(f"  {name} {inst} ({', '.join(f'.{p}({inst}_{p})' for p in pins)});")
            orient = "R0" if r % 2 == 0 else "MX"
            x = row_x[r] + r * 0.48
            y = 10 + (r + (1 if orient == "MX" else 0)) * 3.78
            place.append(f"{inst} {x:.2f} {y:.2f} {orient}")
            row_x[r] = x + sizes[name][0] + 8 * 0.48
    if not place:
        raise BlockError(f"{lef}: no cell with signal pins to check")
    v.append("endmodule")
    (wd / "pa.v").write_text("\n".join(v) + "\n")
    w = 0.48 * round((max(row_x) + 20) / 0.48)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PA_LEF=str(Path(lef).resolve()), PA_V=str(wd / "pa.v"),
               PA_W=f"{w:.2f}", PA_H=f"{20 + 3.78 * (rows + 1):.2f}", PA_PLACE=";".join(place))
    p = subprocess.run(["openroad", "-no_splash", "-exit", str(REPO / "flow" / "pin_access" / "pin_access.tcl")],
                       cwd=wd, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (wd / "pin_access.log").write_text(out)
    missing = re.findall(r"No access point for (\w+)/(\S+) \((\S+)\)", out)
    if not missing and (p.returncode != 0 or "DULOW_PIN_ACCESS_DONE" not in out):
        raise BlockError(f"openroad pin_access failed (exit {p.returncode}); log {wd / 'pin_access.log'}")
    errs = collections.defaultdict(int)
    for inst, pin, master in missing:
        errs[(master, pin)] += 1
    return [f"{c} pin {pin}: no access point for OpenROAD's router (DRT-0073) at {n} of {rows} placements"
            for (c, pin), n in sorted(errs.items())]


def check_fill_metal(gds: Path, names) -> list:
    """Fill cells go in after detailed routing, so the router never sees them: a fill
    cell with Metal1 besides its VDD/VSS rails can land within M1.b (0.18 um) of a
    routed Via1 landing pad next to it (the stock FILL_CELLS' sg13g2_decap_4/_8 do
    exactly that: their strap 0.13 um from the cell edge vs a pad 0.035 um inside the
    neighbour). Returns an error per fill cell with Metal1 outside the rail bands."""
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(gds))
    dbu = lay.dbu
    m1 = lay.find_layer(8, 0)
    bnd = lay.find_layer(189, 4)
    errors = []
    for n in names:
        cell = lay.cell(n)
        if cell is None:
            errors.append(f"fill cell {n}: not in {Path(gds).name}")
            continue
        b = cell.bbox_per_layer(bnd) if bnd is not None and not cell.bbox_per_layer(bnd).empty() \
            else cell.bbox()
        half = round(0.22 / dbu) + 1
        rails = db.Region([db.Box(b.left, b.bottom - half, b.right, b.bottom + half),
                           db.Box(b.left, b.top - half, b.right, b.top + half)])
        metal = db.Region(cell.begin_shapes_rec(m1)) if m1 is not None else db.Region()
        extra = metal - rails
        if not extra.is_empty():
            e = extra.bbox()
            errors.append(f"fill cell {n}: Metal1 besides the rails at ({e.left*dbu:g},{e.bottom*dbu:g};"
                          f"{e.right*dbu:g},{e.top*dbu:g}); not usable as post-route fill (M1.b)")
    return errors


# ---------------------------------------------------------------- Verilog
def generate_verilog(out: Path, kit_only: bool, only=None) -> dict:
    """Top module: the kit core plus two kept instances of every Dulow row cell.
    Dulow inputs take core signals (rotating), outputs are XOR-reduced by kit logic into
    output `dl`. Returns {cell: count}."""
    srcs = [f"din[{i}]" for i in range(16)] + [f"acc[{i}]" for i in range(16)] + \
           [f"cnt[{i}]" for i in range(16)]
    inst, outs, counts = [], [], {}
    k = 0
    if not kit_only:
        for c in row_cells():
            if only is not None and c.name not in only:
                continue
            counts[c.name] = 2
            for j in range(2):
                conns = []
                for p in c.inputs:
                    if c.kind == "seq" and (p.upper() in CLOCK_PINS or p == c.recipe.get("clock")):
                        # not the block clock: CTS would have to reconnect the clock pin of a
                        # dont_touch instance (ODB-0370); the input `en` clocks the Dulow
                        # flip-flops outside the clock tree
                        conns.append(f".{p}(en)")
                    elif c.kind == "seq" and p.upper() in ("RESET_B", "RN", "R_N", "RST_N", "SET_B", "SN"):
                        conns.append(f".{p}(rst_n)")
                    else:
                        conns.append(f".{p}({srcs[k % len(srcs)]})")
                        k += 1
                for p in c.outputs:
                    w = f"dl_w[{len(outs)}]"
                    outs.append(w)
                    conns.append(f".{p}({w})")
                inst.append(f"  (* keep *) {c.name} u_{c.name}_{j} ({', '.join(conns)});")
    n = max(1, len(outs))
    v = [
        "// Generated by dulow/block.py -- do not edit.",
        f"// Dulow row cells instantiated twice each: {', '.join(counts) or '(none: kit-only)'}",
        f"module {TOP} (",
        "  input wire clk, input wire rst_n, input wire en, input wire [15:0] din,",
        "  output wire [15:0] acc, output wire [15:0] cnt, output wire par, output wire hit,",
        "  output wire dl);",
        "  dulow_block_core u_core (.clk(clk), .rst_n(rst_n), .en(en), .din(din),",
        "    .acc(acc), .cnt(cnt), .par(par), .hit(hit));",
        f"  wire [{n - 1}:0] dl_w;",
    ]
    v += inst
    if not outs:
        v.append("  assign dl_w = 1'b0;")
    v += ["  assign dl = ^dl_w;", "endmodule", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(v))
    return counts


# ---------------------------------------------------------------- tools
CPU = {}     # log name -> CPU seconds (user+sys of the children), for the 2-core estimate


def _cpu() -> float:
    import resource
    u = resource.getrusage(resource.RUSAGE_CHILDREN)
    return u.ru_utime + u.ru_stime


def _run(cmd, log: Path, env=None, cwd=None, ok=(0,)) -> float:
    t = time.time()
    c0 = _cpu()
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        rc = subprocess.call([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT,
                             env=env, cwd=cwd)
    dt = time.time() - t
    CPU[log.stem] = _cpu() - c0
    if rc not in ok:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise BlockError(f"command failed ({rc}), log {log}:\n{' '.join(map(str, cmd))}\n{tail}")
    return dt


def _nproc() -> int:
    """NUM_CORES, else the CPUs this process may run on (taskset), not the machine's count"""
    if os.environ.get("NUM_CORES"):
        return int(os.environ["NUM_CORES"])
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 2


def run_flow(d: Path, env: dict, nproc: int) -> float:
    cmd = ["make", "--no-print-directory", "-f", FLOW_HOME / "Makefile",
           f"DESIGN_CONFIG={BLOCK_CFG / 'config.mk'}", f"WORK_HOME={d / 'work'}",
           f"NUM_CORES={nproc}", "finish"]
    try:
        return _run(cmd, d / "flow.log", env=env, cwd=FLOW_HOME)
    except BlockError as e:
        errs = []
        for log in sorted((d / "work" / "logs").rglob("*.log")):
            errs += [f"{log.name}: {l.strip()}" for l in log.read_text(errors="replace").splitlines()
                     if l.startswith("[ERROR") or l.startswith("Error:")]
        if errs:
            raise BlockError("ORFS flow failed:\n  " + "\n  ".join(errs[:40]) + f"\n(full log {d / 'flow.log'})") from None
        raise


def results_dir(d: Path) -> Path:
    return d / "work" / "results" / "ihp-sg13g2" / TOP / "base"


def write_cdl(d: Path, masters: list) -> (Path, float):
    res = results_dir(d)
    out = d / f"{TOP}.cdl"
    tcl = d / "write_cdl.tcl"
    tcl.write_text(
        f"read_db {res / '6_final.odb'}\n"
        f"write_cdl -include_fillers -masters {{{' '.join(map(str, masters))}}} {out}\n"
        "exit\n")
    dt = _run(["openroad", "-no_init", "-exit", tcl], d / "write_cdl.log")
    # the LVS netlist: the block plus every master subcircuit
    full = d / f"{TOP}_lvs.cdl"
    full.write_text("".join(Path(m).read_text() + "\n" for m in masters) + out.read_text())
    return full, dt


def run_drc(gds: Path, d: Path, nproc: int) -> dict:
    run_dir = d / "drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    script = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    cmd = [eda_python(), script, f"--path={gds}", f"--topcell={TOP}", f"--run_dir={run_dir}",
           "--no_density"]
    # No --mp: with it run_drc.py starts one KLayout per rule table (about 45, each loading the
    # layout and the deck); the single run checks the same 862 rules in one pass. Measured on
    # this block: 89 s on one core against 308 s with --mp=2.
    # run_drc.py exits 1 when it found violations: counted below from the report.
    dt = _run(cmd, d / "drc.log", ok=(0, 1))
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise BlockError(f"DRC wrote no .lyrdb in {run_dir} (log {d / 'drc.log'})")
    by_rule = collections.Counter()
    for db in dbs:
        text = db.read_text(errors="replace")
        for m in re.finditer(r"<item>.*?<category>'?([^<']+)'?</category>", text, re.S):
            by_rule[m.group(1)] += 1
    return {"seconds": dt, "violations": sum(by_rule.values()), "by_rule": dict(by_rule),
            "cmd": " ".join(map(str, cmd)), "reports": [str(p) for p in dbs]}


def run_lvs(gds: Path, cdl: Path, d: Path, nproc: int) -> dict:
    run_dir = d / "lvs"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    script = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [eda_python(), script, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={TOP}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    dt = _run(cmd, d / "lvs.log")
    log = (d / "lvs.log").read_text(errors="replace")
    # run_lvs.py exits 0 on mismatch: the verdict is in its log.
    if re.search(r"Congratulations! Netlists match", log):
        verdict = "match"
    elif re.search(r"ERROR : Netlists don't match", log):
        verdict = "mismatch"
    else:
        verdict = "unknown"
    return {"seconds": dt, "verdict": verdict, "cmd": " ".join(map(str, cmd)),
            "log": str(d / "lvs.log")}


def run_sta(d: Path, libs: dict) -> dict:
    """OpenSTA (inside openroad) on the routed block at each corner in libs
    {corner: [liberty files]}; returns {corner: {wns_ns, tns_ns, worst_path_ns}}."""
    res = results_dir(d)
    out = {}
    for corner, files in libs.items():
        rpt = d / f"sta_{corner}.rpt"
        spef = res / "6_final.spef"
        tcl = d / f"sta_{corner}.tcl"
        lines = [f"read_liberty {f}" for f in files]
        lines += [f"read_db {res / '6_final.odb'}", f"read_sdc {res / '6_final.sdc'}"]
        if spef.exists():
            lines.append(f"read_spef {spef}")
        lines += [
            f"set f [open {rpt} w]",
            "puts $f \"corner " + corner + "\"",
            "puts $f \"wns_ns [sta::format_time [sta::worst_slack_cmd max] 6]\"",
            "puts $f \"tns_ns [sta::format_time [sta::total_negative_slack_cmd max] 6]\"",
            "puts $f \"hold_wns_ns [sta::format_time [sta::worst_slack_cmd min] 6]\"",
            "puts $f \"max_slew_violations [sta::max_slew_violation_count]\"",
            "puts $f \"max_cap_violations [sta::max_capacitance_violation_count]\"",
            "close $f",
            f"report_checks -path_delay max -group_path_count 3 -fields {{slew cap}} -digits 3 >> {rpt}",
            f"report_checks -path_delay min -digits 3 >> {rpt}",
            "exit",
        ]
        tcl.write_text("\n".join(lines) + "\n")
        _run(["openroad", "-no_init", "-exit", tcl], d / f"sta_{corner}.log")
        text = rpt.read_text()
        vals = dict(re.findall(r"^(\w+_ns|max_\w+_violations) (\S+)", text, re.M))
        out[corner] = {k: float(v) for k, v in vals.items()}
        # the Dulow cells on the worst setup path in the report
        paths = []
        for blk in text.split("Startpoint:")[1:]:
            m = re.search(r"(-?[\d.]+)\s+slack \(", blk)
            if "Path Type: max" in blk and m:
                paths.append((float(m.group(1)), blk))
        worst = min(paths, key=lambda p: p[0])[1] if paths else ""
        out[corner]["worst_dulow"] = sorted(set(re.findall(r"\((dulow_\w+)\)", worst)))
    return out


# ---------------------------------------------------------------- stats
def instance_stats(d: Path) -> dict:
    """Instances per library (kit / Dulow), per master, and areas from the final ODB."""
    res = results_dir(d)
    js = d / "stats.json"
    tcl = d / "stats.tcl"
    tcl.write_text(f"""read_db {res / '6_final.odb'}
set block [ord::get_db_block]
set f [open {js} w]
set die [$block getDieArea]
set core [$block getCoreArea]
puts $f "{{\\"dbu\\": [$block getDbUnitsPerMicron], \\"die\\": \\[[$die xMin], [$die yMin], [$die xMax], [$die yMax]\\], \\"core\\": \\[[$core xMin], [$core yMin], [$core xMax], [$core yMax]\\], \\"insts\\": \\["
set first 1
foreach i [$block getInsts] {{
  set m [$i getMaster]
  if {{!$first}} {{ puts $f "," }}
  set first 0
  puts -nonewline $f "\\[\\"[$m getName]\\", [$m getWidth], [$m getHeight]\\]"
}}
puts $f "\\]}}"
close $f
exit
""")
    _run(["openroad", "-no_init", "-exit", tcl], d / "stats.log")
    data = json.loads(js.read_text())
    dbu = data["dbu"]
    per_master = collections.Counter()
    area = collections.Counter()
    libs = collections.Counter()
    for m, w, h in data["insts"]:
        lib = "dulow" if m.startswith("dulow_") else "sg13g2" if m.startswith("sg13g2_") else "other"
        per_master[m] += 1
        libs[lib] += 1
        area[lib] += w * h / dbu / dbu
    dx = lambda b: (b[2] - b[0]) / dbu
    dy = lambda b: (b[3] - b[1]) / dbu
    return {"per_master": dict(per_master), "per_lib": dict(libs), "area_um2": dict(area),
            "die_um": (dx(data["die"]), dy(data["die"])),
            "core_um": (dx(data["core"]), dy(data["core"]))}


# ---------------------------------------------------------------- driver
def run(variant: str = "base", kit_only: bool = False, lef: Path = None,
        nproc: int = None, partial: bool = False, gds: Path = None, exclude=()) -> dict:
    """The whole block. Raises BlockError on a tool failure or a failed pin check; DRC
    and LVS verdicts are returned (the caller decides)."""
    nproc = nproc or _nproc()
    d = BUILD / "block" / variant
    t0 = time.time()
    r = {"variant": variant, "kit_only": kit_only, "nproc": nproc, "times": {},
         "cpus": len(os.sched_getaffinity(0)), "load_start": os.getloadavg()[0]}
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME), DULOW_BLOCK_SRC=str(d / "src"),
               DULOW_VIEWS="0" if kit_only else "1")
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    env.pop("MAKELEVEL", None)
    masters = [stdcell("cdl", "sg13g2_stdcell.cdl")]
    tt_libs = [FLOW_HOME / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"]
    ss_libs = [FLOW_HOME / "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"]
    errs = check_fill_metal(stdcell("gds", "sg13g2_stdcell.gds"), KIT_FILL)
    if errs:
        raise BlockError("\n  ".join(["kit fill cells:"] + errs))
    only = None
    if not kit_only:
        v = dulow_views(lef, partial, gds)
        t = time.time()
        errs = check_lef_pins(v["lef"], v["gds"])
        r["times"]["pin check"] = time.time() - t
        errs += check_lef_obs(v["lef"], v["gds"])
        errs += check_pin_access(v["lef"])
        if not errs:        # the router's own pin access, before a flow that would stop on it
            errs += drt_pin_access(v["lef"], cells=set(dcells.names()), workdir=d / "pin_access")
        if errs:
            raise BlockError(f"LEF/GDS pin check failed ({v['lef']} vs {v['gds']}):\n  " +
                             "\n  ".join(errs))
        env.update(DULOW_LEF=str(v["lef"]), DULOW_GDS=str(v["gds"]),
                   DULOW_LIB_TT=str(v["lib_tt"]), DULOW_LIB_SS=str(v["lib_ss"]),
                   DULOW_LIB_FF=str(v["lib_ff"]))
        masters.append(v["cdl"])
        r["view_mismatch"] = view_mismatch(v["lef"], v["lib_tt"])
        tt_libs.append(v["lib_tt"])
        ss_libs.append(v["lib_ss"])
        in_lef = set(parse_lef_pins(v["lef"]))
        want = [c.name for c in row_cells()] + fill_cells()
        no_view = [n for n in want if n not in in_lef]
        if partial:        # development only: the cells that have views so far
            r["partial_missing"] = no_view
            in_lib = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", v["lib_tt"].read_text(), re.M))
            only = [n for n in want if n in in_lef and n in in_lib and n not in exclude]
            r["partial_missing"] = [n for n in want if n not in only]
        elif no_view:
            raise BlockError(f"Dulow cells without a LEF macro in {v['lef']} (no layout yet?): "
                             + ", ".join(no_view))
        fills = [f for f in DULOW_FILL if only is None or f in only]
        env["DULOW_FILL_CELLS"] = " ".join(fills)
        errs = check_fill_metal(v["gds"], fills)
        if errs:
            raise BlockError("\n  ".join(["Dulow fill cells:"] + errs))
        r["fill_cells"] = fill_cells()
        missing_fill = sorted(set(DULOW_FILL) - set(r["fill_cells"]))
        if missing_fill:
            raise BlockError(f"Dulow fill cells missing from cells/: {missing_fill}")
    shutil.rmtree(d, ignore_errors=True)
    r["generated"] = generate_verilog(d / "src" / f"{TOP}.v", kit_only, only)
    r["times"]["flow"] = run_flow(d, env, nproc)
    gds = results_dir(d) / "6_final.gds"
    if not gds.exists():
        raise BlockError(f"flow finished without {gds}")
    r["gds"] = str(gds)
    cdl, r["times"]["write_cdl"] = write_cdl(d, masters)
    r["stats"] = instance_stats(d)
    t = time.time()
    r["sta"] = run_sta(d, {"tt": tt_libs, "ss": ss_libs})
    r["times"]["sta"] = time.time() - t
    r["drc"] = run_drc(gds, d, nproc)
    r["times"]["drc"] = r["drc"]["seconds"]
    r["lvs"] = run_lvs(gds, cdl, d, nproc)
    r["times"]["lvs"] = r["lvs"]["seconds"]
    r["times"]["total"] = time.time() - t0
    r["load_end"] = os.getloadavg()[0]
    r["cpu"] = {k: CPU.get(k, 0.0) for k in ("flow", "drc", "lvs")}
    r["fill_placed"] = {m: n for m, n in r["stats"]["per_master"].items()
                        if m in KIT_FILL + DULOW_FILL}
    if not kit_only:
        placed = r["stats"]["per_master"]
        r["under_two"] = sorted(n for n in list(r["generated"]) + fills
                                if placed.get(n, 0) < 2)
    (d / "result.json").write_text(json.dumps(r, indent=1, default=str))
    (d / "times.md").write_text(times_text(r))
    return r


def view_mismatch(lef: Path, lib: Path) -> list:
    """Cells whose Liberty area differs from their LEF SIZE (views made from different
    layouts: the LEF rebuilt by `make lef`, the Liberty not yet by `make lib`)."""
    sizes = {m: w * h for m, (w, h) in lef_sizes(lef).items()}
    areas = {c: float(a) for c, a in
             re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{.*?area\s*:\s*([\d.]+)", Path(lib).read_text(), re.S | re.M)}
    return sorted(f"{c} (Liberty {areas[c]:g} um^2, LEF {sizes[c]:.3f} um^2)"
                  # the Liberty writes areas to 4 significant digits (dulow_fa_1: 107.0496 -> 107)
                  for c in sizes if c in areas and abs(float(f"{sizes[c]:.4g}") - areas[c]) > 1e-9)


def report_text(r: dict) -> str:
    """reports/block.md from a run's result."""
    s = r["stats"]
    pm = s["per_master"]
    lines = [
        "# Block: Dulow cells placed and routed with sg13g2_stdcell (brief P3, K5)",
        "",
        "Written by `python -m dulow.block` (`make block`); the run lives in `build/block/base/`.",
        "",
        "**What this proves and what not.** The Dulow cells are characterised at "
        f"{library.VDD} V (subthreshold), the kit cells at 1.2 V. In this block both share "
        "the same VDD/VSS rails: it proves that the Dulow cells abut the kit cells in rows, "
        "that the router reaches their pins, and that the merged GDS is DRC-clean and "
        "LVS-matches the netlist. It is not a power domain; the timing below is each "
        "cell at its own Liberty corner, not a working mixed-supply circuit.",
        "",
        f"Mode: {'kit cells only (Dulow views not yet built)' if r['kit_only'] else 'kit + Dulow'}.",
    ]
    if r.get("partial_missing"):
        lines += [
            "",
            "**PARTIAL development run (`--partial`), not the proof of P3 and K5:** left out "
            + ", ".join(r["partial_missing"]) + ".",
        ]
    lines += [
        "",
        "## Instances",
        "",
        "| library | instances | cell area (um^2) |",
        "|---|---:|---:|",
    ]
    for lib in sorted(s["per_lib"]):
        lines.append(f"| {lib} | {s['per_lib'][lib]} | {s['area_um2'].get(lib, 0):.1f} |")
    lines += [
        "",
        f"Die {s['die_um'][0]:.2f} x {s['die_um'][1]:.2f} um "
        f"({s['die_um'][0] * s['die_um'][1]:.0f} um^2); core {s['core_um'][0]:.2f} x "
        f"{s['core_um'][1]:.2f} um.",
        "",
    ]
    if r.get("view_mismatch"):
        lines += ["**Views from different layouts:** Liberty area and LEF size differ for "
                  + "; ".join(r["view_mismatch"]) + ". `make lib` rebuilds the Liberty, CDL "
                  "and LEF together from the current layout.", ""]
    dl = sorted(m for m in pm if m.startswith("dulow_"))
    if dl:
        lines += ["Dulow masters placed:", "", "| cell | placed |", "|---|---:|"]
        lines += [f"| {m} | {pm[m]} |" for m in dl]
        lines.append("")
        if r.get("under_two"):
            lines.append(f"**Placed fewer than twice:** {', '.join(r['under_two'])}")
            lines.append("")
    lines += ["Fill cells placed: " + ", ".join(f"{m} {n}" for m, n in sorted(r["fill_placed"].items())), ""]
    lines += [
        "## Flow settings (`flow/block/config.mk`)",
        "",
        "- ORFS stock platform `ihp-sg13g2`; design `dulow_block` = `flow/block/core.v` (16-bit "
        "accumulator + counter, kit cells by Yosys/ABC) plus the generated top "
        "(`build/block/<variant>/src/dulow_block.v`) holding two `(* keep *)` instances of every "
        "Dulow row cell (list from `dulow.cells.names()`, fill cells excepted).",
        "- Dulow views: `ADDITIONAL_LEFS` lib/lef/dulow.lef, `ADDITIONAL_GDS` build/gds/dulow.gds, "
        "`ADDITIONAL_TYP_LIBS`/`ADDITIONAL_SLOW_LIBS`/`ADDITIONAL_FAST_LIBS` = Dulow tt/ss/ff "
        "Liberty (plain `ADDITIONAL_LIBS` would only black-box them). `DONT_USE_CELLS += dulow_*` "
        "so Yosys/ABC and the resizer never pick Dulow cells on their own; `PRE_FLOORPLAN_TCL` "
        "(`flow/block/dont_touch.tcl`) sets dont_touch on the Dulow instances so remove_buffers "
        "and sizing leave them alone.",
        "- `PRE_GLOBAL_PLACE_TCL` (`flow/block/pdn_keepout.tcl`): no cell under the power grid's via "
        "stacks. The platform's PDN drops a Metal1-to-TopMetal1 via stack on the row rails under every "
        "vertical TopMetal1 stripe; its Metal2 pad reaches 0.145 um into the row, and the Dulow cells "
        "draw internal Metal2 closer to their edges (dulow_dfrbp_1 0.11 um: placed under a stripe, its "
        "D-side node was shorted to VDD and the block's LVS failed). A hard placement blockage covers "
        "each vertical TopMetal1 stripe and one site either side, until the cells keep their Metal2 "
        "clear of the pads.",
        "- `FILL_CELLS = dulow_fill_1 dulow_fill_2 dulow_fill_4 dulow_fill_8 sg13g2_fill_1 "
        "sg13g2_fill_2` (no decaps, see below; among fill cells of one width the filler takes the "
        "first listed, so the Dulow fills are the ones placed); `CORE_UTILIZATION 50`, `PLACE_DENSITY 0.60`, "
        "routing Metal2-Metal5 (platform default), clock period 20 us (`flow/block/constraint.sdc`: "
        "Dulow delays are microseconds).",
        "",
        "## M1.b in the stock flow: cause and fix",
        "",
        "The platform's `FILL_CELLS` contains `sg13g2_decap_4` and `sg13g2_decap_8`. Fill cells are "
        "placed by `filler_placement` after detailed routing, so the router never sees them. The "
        "decaps carry Metal1 straps besides the VDD/VSS rails, 0.13 um from the cell edge; the "
        "router, seeing empty space beside a pin, may put a Via1 landing pad 0.035 um inside the "
        "neighbouring cell's edge. When a flipped decap lands there the spacing is 0.165 um < 0.18 "
        "um (M1.b). Seen on the stock `gcd` design (one M1.b at (102.59-102.755, 64.7) between "
        "sg13g2_decap_4 and the Via1 pad on sg13g2_and2_1 pin B). Fix: `FILL_CELLS` holds true "
        "fill cells only (rails and nothing else on Metal1); `dulow.block.check_fill_metal` refuses "
        "any fill cell, kit or Dulow, with Metal1 outside the rail bands before the flow runs.",
        "",
        "## Pin access (DRT-0073): cause and fix",
        "",
        "The LEF declares all cell-internal Metal2 and Via1 as OBS (the router must avoid them). "
        "With that, the first full run stopped in pin access (DRT-0073) on dulow_mux2_1/S, "
        "dulow_xor2_1/A and dulow_fa_1/CI: the cell router had run Metal2 straps over those "
        "Metal1 pins, so no Via1 could land on them. Fix in the cell generator "
        "(`dulow/layout/gen.py`): every pin reserves the Metal2 its access via needs (the Via1 "
        "Metal2 pad at every via position in the pin, stretched to M2.d along or across the "
        "track) and no cell Metal2 of any net comes within M2.b of it. Cells routed on Metal1 "
        "alone are unchanged. `dulow.block.check_pin_access` refuses, before the flow, a LEF "
        "pin on which no platform Via1 fits clear of the Metal2/Via1 OBS (the old LEF fails it "
        "on 7 pins of those three cells).",
        "",
        "## Checks",
        "",
        f"- DRC (kit `run_drc.py --no_density`): **{r['drc']['violations']} violations**"
        + (f" {r['drc']['by_rule']}" if r["drc"]["by_rule"] else ""),
        f"  `{_short(r['drc']['cmd'])}`",
        f"- LVS (kit `run_lvs.py --run_mode=deep`, netlist from `write_cdl -include_fillers`): "
        f"**{r['lvs']['verdict']}**",
        f"  `{_short(r['lvs']['cmd'])}`",
        "",
        "## Timing (OpenSTA on the routed block, SPEF from OpenRCX)",
        "",
        "| corner | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | max-slew violations | max-cap violations |",
        "|---|---:|---:|---:|---:|---:|",
    ]
    nan = float("nan")
    for c, v in r["sta"].items():
        lines.append(f"| {c} | {v.get('wns_ns', nan):.3f} | {v.get('tns_ns', nan):.3f} "
                     f"| {v.get('hold_wns_ns', nan):.3f} | {v.get('max_slew_violations', nan):.0f} "
                     f"| {v.get('max_cap_violations', nan):.0f} |")
    for c, v in r["sta"].items():
        if v.get("wns_ns", 0) < 0:
            lines += ["", f"At {c} the worst setup path (negative slack) runs through "
                      + (", ".join(v.get("worst_dulow") or []) or "kit cells only")
                      + ": the Dulow cell delay at its own corner, microseconds at "
                      f"{library.VDD} V, against the 20 us clock with 4 us input and output delays."]
    lines += [
        "",
        "Kit corners: typ 1.20 V 25 C (tt), slow 1.08 V 125 C (ss); Dulow corners tt/ss at "
        f"{library.VDD} V 25 C. The clock is 20 us. Slew/capacitance violations sit on the nets "
        "of the Dulow pins, left as routed (dont_touch): a subthreshold output slews in "
        "microseconds into 1.2 V kit inputs, which no kit buffer repairs. They are expected in "
        "this mixed-rail proof and would not exist in a real Dulow-only domain.",
        f"Full paths: `build/block/{r['variant']}/sta_tt.rpt`, `sta_ss.rpt`.",
    ]
    lines += ["", f"Run times: `build/block/{r['variant']}/times.md`.", ""]
    return "\n".join(lines)


def times_text(r: dict) -> str:
    """The run's times (build/block/<variant>/times.md): they vary with the machine and its
    load, so reports/block.md does not carry them."""
    lines = [f"# Block run times ({r['variant']})", "", "| step | seconds |", "|---|---:|"]
    lines += [f"| {k} | {v:.1f} |" for k, v in r["times"].items()]
    cpu = r.get("cpu", {})
    if cpu:
        lines += [
            "",
            f"CPU seconds (user+sys of the tools): flow {cpu['flow']:.0f}, DRC {cpu['drc']:.0f}, "
            f"LVS {cpu['lvs']:.0f}. Run with NUM_CORES={r['nproc']} on {r.get('cpus', '?')} CPUs "
            f"(process affinity; `taskset -c 0,1` gives 2); machine load average "
            f"{r.get('load_start', float('nan')):.1f} at the start, {r.get('load_end', float('nan')):.1f} "
            "at the end. Other jobs share those CPUs when the load is high, so the wall times "
            "above are then pessimistic; the CPU seconds are the load-independent part.",
        ]
    return "\n".join(lines) + "\n"


def write_report(r: dict, path: Path = REPORT):
    """reports/block.md: no run times (run() keeps them in build/block/<variant>/times.md) and
    no machine paths, so the same run gives the same text."""
    tmp = Path(path).with_name(Path(path).name + ".tmp")
    tmp.write_text(report_text(r))
    tmp.replace(path)


def _short(cmd: str) -> str:
    return portable(cmd)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--kit-only", action="store_true", help="kit cells only (no Dulow views)")
    ap.add_argument("--lef", type=Path, help="Dulow LEF to use instead of lib/lef/dulow.lef")
    ap.add_argument("--gds", type=Path, help="Dulow GDS to use instead of build/gds/dulow.gds")
    ap.add_argument("--exclude", nargs="*", default=[], help="with --partial: cells left out")
    ap.add_argument("--variant", default="base")
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--partial", action="store_true",
                    help="development only: use the Dulow cells that have views so far")
    a = ap.parse_args(argv)
    try:
        r = run(a.variant, a.kit_only, a.lef, partial=a.partial, gds=a.gds, exclude=a.exclude)
    except BlockError as e:
        print(f"block: {e}", file=sys.stderr)
        return 1
    if not a.no_report:
        write_report(r)
    ok = r["drc"]["violations"] == 0 and r["lvs"]["verdict"] == "match" and not r.get("under_two")
    print(json.dumps({"drc": r["drc"]["violations"], "lvs": r["lvs"]["verdict"],
                      "times": r["times"]}, indent=1))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
