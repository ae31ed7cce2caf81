"""Run LibreCell's lclayout on a Dulow cell: ``generate(cell, outdir) -> Path``.

Steps:
  1. Write an lclayout netlist from the cell (dulow.cells.Cell): model names mapped to ``nmos`` /
     ``pmos`` (lclayout classifies a device by the first letter of its model), fingers (ng, m)
     split into parallel devices of W/ng. Only the thin-oxide models (sg13_lv_*) are accepted.
  2. Run lclayout 0.0.18 in ``.venv-lclayout`` (klayout 0.29.12) as a subprocess on the
     technology module ``dulow/tech/sg13g2.py``, through this same file (``--run``), which
     changes two lclayout steps before calling its ``main()``:
       * I/O pins may only attach to Metal1 routing nodes on both LEF grids (x = k*0.48 um,
         y = j*0.42 um, sg13g2_tech.lef / tracks.info), so OpenROAD reaches them on its tracks;
       * lclayout's own well-tap step is off: the ties under the rails are the post-pass's.
     lclayout runs its own LVS on the result and writes nothing if that fails.
  3. Convert: keep the top cell (named after the cell), drop lclayout's debug texts (only the
     pin labels on Metal1.text stay), widen the cell to a multiple of the 0.48 um site if lclayout
     made it (columns + 1) * 0.72 um wide with an even column count (rails, prBoundary and the
     upper NWell half are extended on the right), and check: height 3.78 um, width on the site
     grid, every I/O pin labelled on Metal1.text at a point on the LEF grid inside its
     Metal1.pin shape, the device count.
  4. Write ``<outdir>/<cell>.gds`` and ``<outdir>/<cell>.lclayout.json`` (model map
     nmos->sg13_lv_nmos, pmos->sg13_lv_pmos; finger device -> CDL device; run time), both via
     temporary files renamed at the end: on any failure nothing is left in outdir.

The result is the raw lclayout layout in kit layers; it is not DRC clean on its own:
dulow/layout/postpass.py adds pSD, the rail ties, NWell over the n+ tie and Metal1 minimum area
(see dulow/tech/sg13g2.py for what is and is not drawn). The extracted devices are kit devices
(sg13_lv_nmos/pmos), so the kit LVS compares the result with the hand-written CDL directly.

CLI: ``python -m dulow.layout.lclayout_driver CELL [OUTDIR]``.
"""
import json
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent.parent
LCL_PYTHON = REPO / ".venv-lclayout" / "bin" / "python"
TECH_FILE = REPO / "dulow" / "tech" / "sg13g2.py"
MODEL_MAP = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MODEL_BACK = {v: k for k, v in MODEL_MAP.items()}
# A hang guard, not a budget: lclayout's own work is bounded by counts (place candidates, router
# iterations), and a run that has not finished after TIMEOUT_S is taken as hung: LclayoutHang
# stops the build (dulow/build.py does not fall back on it), so a slow machine cannot turn an
# lclayout layout into a klayout.db one. The cells lclayout is run on finish in seconds.
TIMEOUT_S = int(os.environ.get("DULOW_LCLAYOUT_TIMEOUT", "600"))


class LclayoutError(RuntimeError):
    """lclayout cannot lay the cell out (refused device, lclayout failure, bad result): the
    build falls back to the klayout.db generator."""


class LclayoutHang(RuntimeError):
    """lclayout ran past the hang guard TIMEOUT_S: not a result, the build stops."""


# ----------------------------------------------------------------------------- netlist


def _fmt_um(v: float) -> str:
    return f"{v:.4f}".rstrip("0").rstrip(".") + "u"


def lclayout_netlist(cell, tech=None) -> tuple:
    """(netlist text, {lclayout device name: CDL device name}) for `cell`.
    Raises LclayoutError when lclayout cannot draw a device of the cell."""
    if tech is None:
        from dulow.tech import sg13g2 as tech
    where = f"{cell.cdl}" if cell.cdl else cell.name
    if not cell.mos:
        raise LclayoutError(f"{where}: {cell.name} has no transistors (lclayout draws transistor cells only)")
    for p in ("VDD", "VSS"):
        if p not in cell.pins:
            raise LclayoutError(f"{where}: {cell.name} has no {p} pin (lclayout needs VDD and VSS)")
    gp = tech.GATE_PITCH / 1000
    max_l = gp - (tech.CONT + 2 * tech.rule("Cnt.f")) / 1000
    max_w = _max_finger_w(tech)
    lines = [f"* lclayout input for {cell.name}, from {where}",
             f".SUBCKT {cell.name} {' '.join(cell.pins)}"]
    names = {}
    for t in cell.mos:
        if t.model not in MODEL_MAP:
            raise LclayoutError(f"{where}: {t.name}: model {t.model} is not drawn by lclayout "
                                f"(only {', '.join(MODEL_MAP)}; thick oxide needs the klayout.db generator)")
        if t.l > max_l + 1e-9:
            raise LclayoutError(f"{where}: {t.name}: L={t.l} um does not fit lclayout's fixed gate pitch "
                                f"{gp} um (max L {max_l:.3f} um = pitch - Cnt.a - 2*Cnt.f)")
        n = max(1, t.ng) * max(1, t.m)
        wf = t.w / max(1, t.ng)
        lim, why = max_w["p" if t.is_p else "n"]
        if wf > lim + 1e-9:
            raise LclayoutError(f"{where}: {t.name}: finger W={wf:.3f} um exceeds {lim:.3f} um ({why}); "
                                f"add fingers (ng=)")
        for k in range(n):
            nm = t.name if n == 1 else f"{t.name}_F{k}"
            names[nm] = t.name
            lines.append(f"{nm} {t.d} {t.g} {t.s} {t.b} {MODEL_MAP[t.model]} W={_fmt_um(wf)} L={_fmt_um(t.l)}")
    lines += [".ENDS", ""]
    return "\n".join(lines), names


def _max_finger_w(tech) -> dict:
    """Widest finger per type, um: lclayout puts NMOS Activ at transistor_offset_y above VSS and
    PMOS Activ as far below VDD; the other edge must stay inside the post-pass's bands
    (dulow.layout.geom: n_top_max, p_bot_min) or, without it, NW.d/NW.c off lclayout's NWell
    edge at half the row."""
    off, H = tech.transistor_offset_y, tech.unit_cell_height
    try:
        from dulow.layout.geom import geom
        g = geom()
        n_top, p_bot, why = g.n_top_max, g.p_bot_min, "post-pass band split, dulow.layout.geom"
    except ImportError:
        n_top, p_bot = H // 2 - tech.rule("NW.d"), H // 2 + tech.rule("NW.c")
        why = "NW.d / NW.c from the NWell edge at half the row"
    return {"n": ((n_top - off) / 1000, why), "p": ((H - off - p_bot) / 1000, why)}


# ----------------------------------------------------------------------------- lclayout run


def run_lclayout(cell_name: str, netlist: Path, workdir: Path, log: Path,
                 place_candidates: int = 2, route_iter: int = 300) -> float:
    """Run lclayout on an lclayout netlist (models nmos/pmos) -> <workdir>/<cell_name>.gds (raw,
    lclayout layers mapped by the tech module). Returns the run time in s; LclayoutError with
    the reason from lclayout's log on failure."""
    if not LCL_PYTHON.exists():
        raise LclayoutError(f"{LCL_PYTHON} missing: run `make venvs` (lclayout 0.0.18 + klayout 0.29.12)")
    env = dict(os.environ)
    env["PYTHONHASHSEED"] = "0"   # lclayout iterates over sets of net names: make runs repeatable
    env["PYTHONPATH"] = str(REPO) + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    cmd = [str(LCL_PYTHON), str(Path(__file__).resolve()), "--run",
           "--cell", cell_name, "--netlist", str(netlist), "--tech", str(TECH_FILE),
           "--output-dir", str(workdir), "--log", str(log),
           "--place-max-candidates", str(place_candidates), "--route-max-iter", str(route_iter)]
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=workdir, env=env, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        # the work folder is temporary: the end of lclayout's log goes into the message
        tail = log.read_text(errors="replace").splitlines()[-5:] if log.exists() else []
        raise LclayoutHang(
            f"{cell_name}: lclayout still running after {TIMEOUT_S} s, taken as hung (hang guard "
            f"DULOW_LCLAYOUT_TIMEOUT; the cells it lays out take seconds). Not a fallback to the "
            f"klayout.db generator: set generator = \"klayout\" in the cell's recipe.toml if "
            f"lclayout cannot do this cell. End of lclayout's log:\n  " + "\n  ".join(tail)) from None
    dt = time.monotonic() - t0
    gds = workdir / f"{cell_name}.gds"
    if r.returncode != 0 or not gds.exists():
        raise LclayoutError(f"{cell_name}: lclayout failed (exit {r.returncode}): {_reason(log, r)}")
    return dt


def _reason(log: Path, r) -> str:
    text = (log.read_text(errors="replace") if log.exists() else "") + "\n" + (r.stderr or "")
    keep = [ln.strip() for ln in text.splitlines()
            if any(k in ln for k in ("ERROR", "Error", "Exception", "failed", "Failed", "assert"))
            and "Routing iteration" not in ln]
    if not keep:
        keep = [ln.strip() for ln in text.splitlines() if ln.strip()][-5:]
    # unique, in order, short
    seen, out = set(), []
    for ln in keep:
        if ln not in seen:
            seen.add(ln)
            out.append(ln[:300])
    return " | ".join(out[-6:])


# ----------------------------------------------------------------------------- conversion


def _convert(raw: Path, out: Path, cell, tech, n_devices: int) -> dict:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(raw))
    top = ly.cell(cell.name)
    if top is None:
        raise LclayoutError(f"{raw}: no cell {cell.name}")
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        ly.delete_cell(c.cell_index())
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LclayoutError(f"{raw}: dbu {ly.dbu} um, expected 0.001")
    L = {k: ly.layer(*v) for k, v in (
        ("m1", tech.output_map[tech.l_metal1]), ("m1pin", tech.output_map[tech.l_metal1_pin]),
        ("m1txt", tech.output_map[tech.l_metal1_label]), ("nwell", tech.output_map[tech.l_nwell]),
        ("bnd", tech.output_map[tech.l_abutment_box]), ("act", tech.output_map[tech.l_ndiffusion]),
        ("poly", tech.output_map[tech.l_poly]))}
    # Only the pin labels on Metal1.text stay; lclayout leaves net texts on every layer.
    for li in ly.layer_indexes():
        if li == L["m1txt"]:
            continue
        s = top.shapes(li)
        for sh in [sh for sh in s.each() if sh.is_text()]:
            s.erase(sh)
    bnd = [sh.box for sh in top.shapes(L["bnd"]).each() if sh.is_box()]
    if len(bnd) != 1:
        raise LclayoutError(f"{raw}: expected one prBoundary box, found {len(bnd)}")
    b = bnd[0]
    H, site = tech.unit_cell_height, tech.SITE_WIDTH
    if b.left != 0 or b.bottom != 0 or b.height() != H:
        raise LclayoutError(f"{raw}: prBoundary {b} is not (0, 0; W, {H})")
    w0 = b.width()
    w = -(-w0 // site) * site
    if w != w0:
        # Widen on the right: prBoundary, both rails (drawing and pin), upper NWell half.
        hw = tech.POWER_RAIL_WIDTH // 2
        top.shapes(L["bnd"]).clear()
        top.shapes(L["bnd"]).insert(db.Box(0, 0, w, H))
        for key in ("m1", "m1pin"):
            for y in (0, H):
                top.shapes(L[key]).insert(db.Box(0, y - hw, w, y + hw))
            r = db.Region(top.shapes(L[key]))
            r.merge()
            top.shapes(L[key]).clear()
            top.shapes(L[key]).insert(r)
        nw = db.Region(top.shapes(L["nwell"]))
        nw += db.Region(db.Box(w0 - 1, H // 2, w, H))
        nw.merge()
        top.shapes(L["nwell"]).clear()
        top.shapes(L["nwell"]).insert(nw)
    # Checks.
    px, py = tech.PIN_GRID
    labels = {}
    for sh in top.shapes(L["m1txt"]).each():
        if sh.is_text():
            labels.setdefault(sh.text.string, []).append(sh.text.trans.disp)
    pins_m1 = db.Region(top.shapes(L["m1pin"]))
    pin_report = {}
    for p in cell.inputs + cell.outputs:
        pts = labels.get(p)
        if not pts:
            raise LclayoutError(f"{cell.name}: pin {p} has no label on Metal1.text")
        pt = pts[0]
        if pt.x % px or pt.y % py:
            raise LclayoutError(f"{cell.name}: pin {p} at ({pt.x / 1000}, {pt.y / 1000}) um is off the "
                                f"LEF grid ({px / 1000} x {py / 1000} um)")
        if pins_m1.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).is_empty():
            raise LclayoutError(f"{cell.name}: pin {p} label is not on a Metal1.pin shape")
        pin_report[p] = [pt.x / 1000, pt.y / 1000]
    for p in ("VDD", "VSS"):
        if p not in labels:
            raise LclayoutError(f"{cell.name}: rail {p} has no label")
    gates = (db.Region(top.shapes(L["poly"])) & db.Region(top.shapes(L["act"]))).merged()
    if gates.count() != n_devices:
        raise LclayoutError(f"{cell.name}: {gates.count()} gate regions drawn, {n_devices} devices expected")
    ly.write(str(out))
    return {"width_um": w / 1000, "lclayout_width_um": w0 / 1000, "pins": pin_report}


# ----------------------------------------------------------------------------- API


def generate(cell, outdir, place_candidates: int = 2, route_iter: int = 300) -> Path:
    """Layout of `cell` by lclayout -> <outdir>/<cell>.gds (kit layers, top cell = cell name,
    before the post-pass). Raises LclayoutError with the reason; leaves nothing on failure."""
    from dulow.tech import sg13g2 as tech
    outdir = Path(outdir)
    text, names = lclayout_netlist(cell, tech)
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"lcl_{cell.name}_", dir=outdir) as tmp:
        tmp = Path(tmp)
        net = tmp / f"{cell.name}.sp"
        net.write_text(text)
        dt = run_lclayout(cell.name, net, tmp, tmp / "lclayout.log", place_candidates, route_iter)
        conv = tmp / f"{cell.name}.conv.gds"
        info = _convert(tmp / f"{cell.name}.gds", conv, cell, tech, len(names))
        side = {
            "cell": cell.name, "generator": "lclayout", "lclayout": "0.0.18",
            "tech": str(TECH_FILE.relative_to(REPO)), "run_s": round(dt, 2),
            "models": MODEL_BACK, "devices": names, **info,
        }
        meta = tmp / f"{cell.name}.lclayout.json"
        meta.write_text(json.dumps(side, indent=1) + "\n")
        final_gds = outdir / f"{cell.name}.gds"
        final_meta = outdir / f"{cell.name}.lclayout.json"
        os.replace(conv, final_gds)
        os.replace(meta, final_meta)
    return final_gds


# ----------------------------------------------------------------------------- lclayout side
# Runs inside .venv-lclayout (``python lclayout_driver.py --run <lclayout args>``).


def _lclayout_main(argv):
    import lclayout.router as lrouter
    import lclayout.routing_graph as lgraph
    import lclayout.standalone as lstand
    from dulow.tech import sg13g2 as tech

    orig = lgraph.create_virtual_terminal_nodes
    px, py = tech.PIN_GRID

    def pins_on_grid(G, terminals_by_net, io_pins, tech_):
        nodes = lgraph._get_routing_node_locations_per_layer(G)[tech_.pin_layer]
        virt = orig(G, terminals_by_net, [], tech_)
        ok = sorted(p for p in nodes if p[0] % px == 0 and p[1] % py == 0)
        if not ok:
            raise RuntimeError(f"no {tech_.pin_layer} routing node on the LEF pin grid")
        for i, pin in enumerate(sorted(io_pins)):
            v = ("virtual_pin", pin, i)
            virt[pin].append(v)
            for (x, y) in ok:
                G.add_edge(v, (tech_.pin_layer, (x, y)),
                           weight=10000000 + abs(y - tech_.unit_cell_height // 2) // tech_.routing_grid_pitch_y)
        return virt

    lrouter.create_virtual_terminal_nodes = pins_on_grid
    # The ties under the rails are drawn by the post-pass.
    lstand.LcLayout._08_2_insert_well_taps = lambda self, vdd_net, gnd_net: None
    lstand.LcLayout._08_03_connect_well_taps = lambda self, gnd_net, vdd_net: None
    sys.argv = ["lclayout"] + argv
    lstand.main()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "--run":
        sys.path.insert(0, str(REPO))
        return _lclayout_main(argv[1:])
    import argparse
    from dulow import cells
    ap = argparse.ArgumentParser(description="lclayout one Dulow cell")
    ap.add_argument("cell")
    ap.add_argument("outdir", nargs="?", default=str(REPO / "build" / "lclayout"))
    a = ap.parse_args(argv)
    try:
        p = generate(cells.load(a.cell), a.outdir)
    except (LclayoutError, LclayoutHang, cells.CellError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
