"""Parasitic extraction of cell layouts with klayout-pex (2.5D engine, in .venv-kpex).

`extract(cell)` runs `kpex --pdk ihp-sg13g2 --2.5D` on build/gds/<cell>.gds against the
cell's hand-written CDL and leaves build/pex/<cell>.spice: one .SUBCKT named like the cell,
device lines as sg13_lv_* subcircuit calls with the extracted capacitances, node names made
ngspice-safe. Extraction output stays in build/.
"""
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, kit

KPEX = kit.REPO / ".venv-kpex" / "bin" / "kpex"
GDS = kit.BUILD / "gds"
PEX = kit.BUILD / "pex"


class ExtractError(RuntimeError):
    pass


def _safe(text: str) -> str:
    """kpex writes KLayout's anonymous nets as \\$6 and instances as X$1. The anonymous net
    numbers, and with them the order of the capacitor lines, vary from run to run on the same
    layout (measured on dulow_fa_1), which reorders ngspice's matrix and moved a Liberty value in
    its 4th digit. So the text is made canonical: anonymous nets renumbered in order of first
    appearance on the device lines (whose order is stable), capacitors written in sorted order of
    their net pair, and the header's date dropped. The same layout gives the same netlist text."""
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    order = {}
    for l in lines:
        if l[:1].upper() == "X":
            for m in re.finditer(r"\\\$(\d+)\b", l):
                order.setdefault(m.group(1), len(order) + 1)
    for l in lines:
        for m in re.finditer(r"\\\$(\d+)\b", l):
            order.setdefault(m.group(1), len(order) + 1)
    ren = [re.sub(r"\\\$(\d+)\b", lambda m: f"n_{order[m.group(1)]}", l).replace("$", "_")
           for l in lines if "Date:" not in l]
    caps = []
    out = []
    for l in ren:
        t = l.split()
        if t and t[0].upper().startswith("C") and len(t) >= 4:
            a, b = sorted(t[1:3])
            caps.append((a, b, t[3]))
            continue
        if t and t[0].upper() == ".ENDS" and caps:
            out += [f"Cext_{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(caps), 1)]
            caps = []
        out.append(l)
    return "\n".join(out) + "\n"


def extract(name: str, gds: Path = None, cdl: Path = None, out: Path = None) -> Path:
    gds = Path(gds or GDS / f"{name}.gds")
    cdl = Path(cdl or cells.CELLS / name / f"{name}.cdl")
    out = Path(out or PEX / f"{name}.spice")
    if not gds.exists():
        raise ExtractError(f"{gds}: layout missing (run `make cells`)")
    if not KPEX.exists():
        raise ExtractError(f"{KPEX}: klayout-pex missing (run `make venvs`)")
    run = out.parent / f"{out.stem}.kpex"
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    tmp = run / "netlist.spice"
    cmd = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--gds", str(gds),
           "--schematic", str(cdl), "--cell", name, "--out-dir", str(run),
           "--out-netlist", str(tmp), "--cache-lvs", "False", "--threads", "1"]
    env = dict(**__import__("os").environ)
    env["PDK"] = "ihp-sg13g2"
    p = subprocess.run(cmd, capture_output=True, text=True, env=env)
    (run / "kpex.cmd").write_text(" ".join(cmd) + "\n")
    (run / "kpex.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not tmp.exists():
        raise ExtractError(f"kpex failed on {gds} (exit {p.returncode}); log {run / 'kpex.out'}")
    text = _safe(tmp.read_text())
    if not re.search(rf"^\.SUBCKT {re.escape(name)}\b", text, re.M | re.I):
        raise ExtractError(f"{tmp}: no .SUBCKT {name} in the extracted netlist")
    out.write_text(text)
    return out


def flat_copy(gds: Path, top: str, out: Path) -> Path:
    """A flat copy of a block layout for extraction, without the cells' own pin labels.
    klayout-pex keeps a hierarchical layout's cells as subcircuits but writes parasitic
    capacitance only for the top cell's nets, so the cells come out without their capacitors
    (measured: dulow_buf_2 in the accumulator, 41 us against 59 us for its cell-level extraction,
    same bench, ss); flat, every wire and cell-internal net gets its capacitance. The cells'
    Metal1 pin texts are dropped, or their names would join the block's net names."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ExtractError(f"{gds}: no cell {top}")
    cell.flatten(True)
    li = ly.find_layer(8, 25)
    if li is not None:
        cell.shapes(li).clear()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def subckt_ports(path: Path, name: str) -> list:
    """Port order of .SUBCKT `name` in a netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\.SUBCKT\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ExtractError(f"{path}: no .SUBCKT {name}")
    return [t for t in m.group(1).split() if "=" not in t]


def total_caps(path: Path) -> dict:
    """Sum of extracted capacitance (fF) attached to each net."""
    caps = {}
    for line in Path(path).read_text().splitlines():
        t = line.split()
        if t and t[0].upper().startswith("C") and len(t) >= 4:
            v = t[3].lower()
            val = float(v[:-1]) if v.endswith("f") else float(v) * 1e15
            for n in t[1:3]:
                caps[n] = caps.get(n, 0.0) + val
    return caps


def extract_all(names=None, jobs=None) -> dict:
    names = names or cells.names()
    jobs = jobs or max(1, min(len(names), __import__("os").cpu_count() or 2))
    with ThreadPoolExecutor(jobs) as ex:
        return dict(zip(names, ex.map(extract, names)))


if __name__ == "__main__":
    for n, p in extract_all(sys.argv[1:] or None).items():
        print(n, p)
