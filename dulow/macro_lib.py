"""Liberty timing abstract of the macro, one per corner (brief M1).

    python -m dulow.macro_lib                       # every corner of dulow.library.CORNERS
    python -m dulow.macro_lib --corners tt ss --extra-lib tt=x.lib ...

OpenSTA (`sta`) reads the cells' Liberty (lib/lib/<dulow.library.liberty_name(corner)>, plus any
--extra-lib) and the macro's gate-level netlist (macro/dulow_acc16_gl.v, power pins dropped),
and writes the extracted timing model with `write_timing_model`: setup/hold of x[15:0] and rst_n
to clk through the carry chain and the clock buffers, clk->sum[15:0] (rising_edge tables over
output load), the clock tree insertion delay as min/max_clock_tree_path on clk, pin capacitances;
x and sum are buses. We add cell_leakage_power: the total leakage `report_power` gives for the
netlist (the cells' state-averaged leakage). The written file must read back into OpenSTA with no
warning and must have every arc above, else nothing is written.

Output: macro/dulow_acc16_<corner>_<VDD>_<T>C.lib, library named like the file stem.
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import kit, library

TOP = "dulow_acc16"
MACRO = kit.REPO / "macro"
LIBDIR = kit.REPO / "lib" / "lib"


class MacroLibError(RuntimeError):
    pass


def lib_name(corner: str, top: str = TOP) -> str:
    return f"{top}_{corner}_{library.vtag()}_{library.TEMP}C"


def strip_power(gl: Path, out: Path) -> Path:
    text = Path(gl).read_text()
    text = re.sub(r"`ifdef USE_POWER_PINS.*?`endif\n", "", text, flags=re.S)
    out.write_text(text)
    return out


def _cells_in(libs) -> set:
    s = set()
    for f in libs:
        s |= set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", Path(f).read_text(), re.M))
    return s


def _used_cells(gl: Path) -> dict:
    used = {}
    for no, line in enumerate(Path(gl).read_text().splitlines(), 1):
        m = re.match(r"\s*(\w+)\s+(\w+)\s*\($", line)
        if m and m.group(1) not in ("module", "input", "output", "wire"):
            used.setdefault(m.group(1), no)
    return used


def _sta(script: str, wd: Path) -> str:
    f = wd / "run.tcl"
    f.write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(f)], capture_output=True,
                       text=True, cwd=wd, timeout=600)
    out = p.stdout + p.stderr
    (wd / "sta.log").write_text(out)
    if p.returncode != 0 or re.search(r"^Error", out, re.M):
        raise MacroLibError(f"sta failed on {f} (exit {p.returncode}):\n" + "\n".join(out.splitlines()[-20:]))
    return out


def build(corner: str, libs: list, gl: Path, wd: Path, top: str = TOP, bits: int = 16) -> str:
    """The Liberty text of the macro at `corner` (not yet written to macro/)."""
    for f in libs:
        if not Path(f).exists():
            raise MacroLibError(f"{f}: cell Liberty missing (make lib)")
    have = _cells_in(libs)
    missing = {c: no for c, no in _used_cells(gl).items() if c not in have}
    if missing:
        raise MacroLibError(f"{gl}: cells without Liberty in {[str(l) for l in libs]}: "
                            + ", ".join(f"{c} (line {no})" for c, no in missing.items()))
    wd.mkdir(parents=True, exist_ok=True)
    net = strip_power(gl, wd / "gl.v")
    name = lib_name(corner, top)
    reads = "\n".join(f"read_liberty {Path(l).resolve()}" for l in libs)
    out = _sta(f"""{reads}
read_verilog {net}
link_design {top}
create_clock -name clk -period 1000 [get_ports clk]
write_timing_model -library_name {name} -cell_name {top} {wd / 'model.lib'}
report_power -digits 6
""", wd)
    if re.search(r"^Warning", out, re.M):
        raise MacroLibError(f"sta warned while reading the cells or netlist at {corner} (log {wd / 'sta.log'}):\n"
                            + "\n".join(l for l in out.splitlines() if l.startswith("Warning"))[:3000])
    m = re.search(r"^Total\s+\S+\s+\S+\s+([-+0-9.eE]+)", out, re.M)
    if not m:
        raise MacroLibError(f"{wd / 'sta.log'}: no report_power total")
    leak_w = float(m.group(1))
    text = (wd / "model.lib").read_text()
    unit = re.search(r"leakage_power_unit\s*:\s*\"?1(\w+)\"?", text)
    scale = {"pW": 1e12, "nW": 1e9, "uW": 1e6, "mW": 1e3}.get(unit.group(1) if unit else "", None)
    if scale is None:
        raise MacroLibError(f"{wd / 'model.lib'}: unknown leakage_power_unit")
    # STA writes "area : X" without the semicolon; add it and the leakage after it
    text, n = re.subn(r"^(\s*)area\s*:\s*([\d.]+)\s*;?\s*$",
                      lambda mm: f"{mm.group(1)}area : {mm.group(2)};\n{mm.group(1)}cell_leakage_power : "
                                 f"{leak_w * scale:.6g};", text, count=1, flags=re.M)
    if n != 1:
        raise MacroLibError(f"{wd / 'model.lib'}: no area statement in the macro cell")
    head = (f"/* {name}: timing abstract of {top} at corner {corner}, VDD {library.VDD} V, "
            f"{library.TEMP} C.\n   Written by dulow.macro_lib with OpenSTA write_timing_model from\n"
            + "".join(f"     {Path(l).name}\n" for l in libs)
            + f"   and {Path(gl).name}; leakage = OpenSTA report_power total ({leak_w:.4g} W).\n"
            "   clk->sum arcs exclude the clock buffer; its insertion delay is on clk as "
            "min/max_clock_tree_path. */\n")
    text = head + text
    check(text, corner, wd, bits)
    return text


def check(text: str, corner: str, wd: Path, bits: int = 16):
    """The model has every arc we promise and OpenSTA reads it without a warning."""
    f = wd / "check.lib"
    f.write_text(text)
    def pin_block(p):
        m = re.search(rf'pin\("{re.escape(p)}"\)\s*\{{(.*?)\n    \}}', text, re.S)
        return m.group(1) if m else ""
    bad = []
    for b in ("x", "sum"):
        if not re.search(rf'bus\("{b}"\)', text):
            bad.append(f"no bus {b}")
    for i in range(bits):
        blk = pin_block(f"x[{i}]")
        for tt in ("setup_rising", "hold_rising"):
            if tt not in blk:
                bad.append(f"x[{i}]: no {tt}")
        if "rising_edge" not in pin_block(f"sum[{i}]"):
            bad.append(f"sum[{i}]: no clk->sum arc")
    if "setup_rising" not in pin_block("rst_n") and "recovery_rising" not in pin_block("rst_n"):
        bad.append("rst_n: no constraint to clk")
    if "clock_tree_path" not in pin_block("clk"):
        bad.append("clk: no clock tree insertion delay")
    if bad:
        raise MacroLibError(f"timing model at {corner} incomplete ({wd / 'model.lib'}): " + "; ".join(bad))
    out = _sta(f"read_liberty {f}\n", wd)
    if re.search(r"Warning|Error", out):
        raise MacroLibError(f"sta does not read {f} cleanly:\n{out[-3000:]}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow macro-lib", description=__doc__.split("\n")[0])
    ap.add_argument("--top", default=TOP)
    ap.add_argument("--bits", type=int, default=16)
    ap.add_argument("--corners", nargs="*", default=list(library.CORNERS))
    ap.add_argument("--gl", type=Path, default=None)
    ap.add_argument("--extra-lib", nargs="*", default=[], metavar="CORNER=FILE",
                    help="further Liberty files for a corner (e.g. stand-in cells)")
    ap.add_argument("--out-dir", type=Path, default=MACRO)
    a = ap.parse_args(argv)
    gl = a.gl or MACRO / f"{a.top}_gl.v"
    extra = {}
    for e in a.extra_lib:
        if "=" not in e:
            print(f"dulow macro-lib: error: --extra-lib {e!r}: want CORNER=FILE", file=sys.stderr)
            return 1
        c, f = e.split("=", 1)
        extra.setdefault(c, []).append(Path(f))
    texts = {}
    try:
        if not gl.exists():
            raise MacroLibError(f"{gl}: gate-level netlist missing (make macro)")
        for c in a.corners:
            libs = [LIBDIR / library.liberty_name(c)] + extra.get(c, [])
            texts[c] = build(c, libs, gl, kit.BUILD / "macro_lib" / c, a.top, a.bits)
    except (MacroLibError, kit.KitError, OSError, subprocess.TimeoutExpired) as e:
        print(f"dulow macro-lib: error: {e}", file=sys.stderr)
        return 1
    a.out_dir.mkdir(parents=True, exist_ok=True)
    for c, t in texts.items():       # all corners built and checked before any is written
        p = a.out_dir / f"{lib_name(c, a.top)}.lib"
        tmp = p.with_name(p.name + ".tmp")
        tmp.write_text(t)
        tmp.replace(p)
        print(f"dulow macro-lib: {p}")
    # abstracts of another library VDD or temperature (a moved operating point) are not views
    # of this library any more
    written = {f"{lib_name(c, a.top)}.lib" for c in texts}
    if set(a.corners) == set(library.CORNERS):
        for old in a.out_dir.glob(f"{a.top}_*_*V_*C.lib"):
            if old.name not in written:
                old.unlink()
                print(f"dulow macro-lib: removed {old} (another VDD or temperature)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
