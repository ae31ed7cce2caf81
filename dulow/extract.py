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


def _canonical_devices(devs, named):
    """Device lines of one subcircuit in a canonical order, with anonymous nets renamed.

    kpex lists the same layout's devices in varying orders from run to run (measured on
    dulow_dfrbp_tg: a fresh clone's extraction listed the same 31 devices in another order,
    with other continuation-line breaks). Order matters beyond the text: ngspice's Monte Carlo
    draws mismatch per device in netlist order, so the same sample number was another circuit
    (the flip-flop report's verdict changed with it). kpex kept each device's drain/source
    orientation; its order, net numbers and line breaks varied. So devices are ordered by what
    they connect to, not by kpex's listing: each anonymous net is coloured by the devices around it
    (model, parameters, terminal) and the colours refined a few rounds (Weisfeiler-Lehman), each
    device keyed by its model, parameters and its nets' colours; ties keep kpex's order. A MOS
    lists drain and source by colour (with as/ad, ps/pd), the anonymous nets are then numbered
    in order of first appearance. devs: [(tokens before the model, model, params)]."""
    import hashlib

    def h(x):
        return hashlib.sha1(repr(x).encode()).hexdigest()[:16]

    color = {n: ("=" + n if n in named else "?") for _, nodes, _, _ in devs for n in nodes}
    for _ in range(6):
        sig = [h((model, params, tuple(color[n] for n in nodes))) for _, nodes, model, params in devs]
        around = {n: [] for n in color}
        for k, (_, nodes, _, _) in enumerate(devs):
            for pos, n in enumerate(nodes):
                # drain and source (positions 0 and 2 of a MOS) are one kind of terminal
                around[n].append((sig[k], 0 if pos == 2 else pos))
        color = {n: (c if c.startswith("=") else h((c, sorted(around[n])))) for n, c in color.items()}
    out = []
    for _, nodes, model, params in devs:
        nodes, params = list(nodes), dict(params)
        if len(nodes) == 4 and color[nodes[2]] < color[nodes[0]]:      # MOS: d g s b
            nodes[0], nodes[2] = nodes[2], nodes[0]
            for a, b in (("as", "ad"), ("ps", "pd")):
                if a in params and b in params:
                    params[a], params[b] = params[b], params[a]
        key = h((model, sorted(params.items()), [color[n] for n in nodes]))
        out.append((key, nodes, model, params))
    order = sorted(range(len(out)), key=lambda k: out[k][0])
    return [out[k][1:] for k in order]


def _safe(text: str) -> str:
    """kpex writes KLayout's anonymous nets as \\$6 and instances as X$1; their numbers, the
    devices' order (see _canonical_devices), the capacitor lines' order and where lines wrap
    vary from run to run on the same layout (a moved net numbering moved a Liberty value of
    dulow_fa_1 in its 4th digit). So the text is made canonical: devices in canonical order,
    numbered X_1.., anonymous nets n_1.. in order of first appearance on them, capacitors
    sorted by net pair, single spaces, the header's date dropped. The same layout gives the same
    netlist text."""
    text = re.sub(r"\n\+", " ", text)
    out, devs, caps, sub = [], [], [], None
    for line in text.splitlines():
        t = line.split()
        if not t:
            out.append(line)
            continue
        if t[0].upper() == ".SUBCKT":
            sub = [x for x in t[2:] if "=" not in x]
            out.append(" ".join(t))
        elif sub is not None and t[0][:1].upper() == "X":
            nodes = [x for x in t[1:] if "=" not in x]
            model, nodes = nodes[-1], nodes[:-1]
            params = [tuple(x.split("=", 1)) for x in t[1:] if "=" in x]
            devs.append((t[0], nodes, model, params))
        elif sub is not None and t[0][:1].upper() == "C" and len(t) >= 4:
            caps.append((t[1], t[2], t[3]))
        elif sub is not None and t[0][:1].isalpha():
            # an element kind this canonical form does not number (kpex 2.5D writes X and C)
            raise ExtractError(f"kpex netlist: unexpected element line in a subcircuit: {line}")
        elif t[0].upper() == ".ENDS":
            named = {n for n in sub or [] if not n.startswith("\\$")} | \
                    {n for _, nodes, _, _ in devs for n in nodes if not n.startswith("\\$")}
            canon = _canonical_devices(devs, named)
            num = {}
            for nodes, _, _ in canon:
                for n in nodes:
                    if n not in named:
                        num.setdefault(n, f"n_{len(num) + 1}")
            for a, b, _ in caps:
                for n in (a, b):
                    if n not in named:
                        num.setdefault(n, f"n_{len(num) + 1}")
            ren = lambda n: num.get(n, n)
            for k, (nodes, model, params) in enumerate(canon, 1):
                out.append(" ".join([f"X_{k}"] + [ren(n) for n in nodes] + [model]
                                    + [f"{a}={v}" for a, v in params.items()]))
            cs = sorted((*sorted((ren(a), ren(b))), v) for a, b, v in caps)
            out += [f"Cext_{k} {a} {b} {v}" for k, (a, b, v) in enumerate(cs, 1)]
            out.append(" ".join(t))
            devs, caps, sub = [], [], None
        elif "Date:" not in line:
            out.append(line)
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


def subckts(path: Path) -> dict:
    """{name: port order} of every .SUBCKT in a netlist (continuation lines joined, parameters
    dropped)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    return {m.group(1): [t for t in m.group(2).split() if "=" not in t]
            for m in re.finditer(r"^\s*\.SUBCKT\s+(\S+)([^\n]*)$", text, re.M | re.I)}


def subckt_ports(path: Path, name: str) -> list:
    """Port order of .SUBCKT `name` in a netlist (the name in any case, as SPICE reads it)."""
    found = [p for n, p in subckts(path).items() if n.lower() == name.lower()]
    if not found:
        raise ExtractError(f"{path}: no .SUBCKT {name}")
    return found[0]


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
