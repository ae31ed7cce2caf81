"""Energy per cycle of the accumulator at 1 kHz (issue 9; reported only, not a pass mark).

    python -m dulow.energy [--cycles 8] [--gds G --cdl C]  -> reports/energy.md

Dulow: the macro extracted with klayout-pex (dulow.extract.extract on build/macro/dulow_acc16.gds
against macro/dulow_acc16.cdl), transistor level. Reference: the behavioural macro/dulow_acc16.v
synthesised by Yosys onto the kit's sg13g2_stdcell (typ 1.2 V Liberty), netlisted from Yosys' JSON
with the kit's own subcircuits (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, no parasitics).

Bench (same for both): ideal PWL sources on clk, rst_n, x; period 1 ms; cycle 0 holds rst_n low,
then `cycles` random x words (seeded), x changing at the cycle start, clk rising at mid-cycle.
Energy per cycle = VDD x charge drawn from the VDD source over cycles 1..N, divided by N: dynamic
plus leakage over each 1 ms period. The source energy charging input pins is not included (same for
both). sum is sampled at each cycle end and compared with the running sum (reported).
"""
import argparse
import json
import random
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import extract, kit, library, spice

OUT = kit.BUILD / "energy"
TOP = "dulow_acc16"
BITS = 16
PERIOD = 1e-3
SEED = 9


class EnergyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------- reference design
def _subckt_ports(text: str) -> dict:
    text = re.sub(r"\n\+", " ", text)
    return {m.group(1): m.group(2).split() for m in
            re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def synth_stdcell(wd: Path) -> tuple:
    """(spice text with .SUBCKT <TOP>_std, port list, cell count) from Yosys on sg13g2_stdcell."""
    wd.mkdir(parents=True, exist_ok=True)
    lib = kit.stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    beh = kit.REPO / "macro" / f"{TOP}.v"
    if not beh.exists():
        raise EnergyError(f"{beh}: behavioural model missing (make macro)")
    ys = wd / "syn.ys"
    ys.write_text(f"""read_verilog {beh}
read_liberty -lib {lib}
hierarchy -top {TOP}
synth -top {TOP} -flatten
dfflibmap -liberty {lib}
abc -liberty {lib}
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
stat -liberty {lib}
write_json {wd / 'syn.json'}
""")
    p = subprocess.run(["yosys", "-q", "-l", str(wd / "syn.log"), str(ys)], capture_output=True, text=True)
    if p.returncode:
        raise EnergyError(f"yosys failed on {ys}; log {wd / 'syn.log'}")
    spf = kit.stdcell("spice", "sg13g2_stdcell.spice")
    kitports = _subckt_ports(spf.read_text())
    mod = json.loads((wd / "syn.json").read_text())["modules"][TOP]
    names = {}
    for n, d in mod["netnames"].items():
        for k, b in enumerate(d["bits"]):
            if isinstance(b, int) and (b not in names or not n.startswith("$")):
                names[b] = n if len(d["bits"]) == 1 else f"{n}_{k}"
    def net(b):
        if b in ("0", "1"):
            raise EnergyError(f"{wd / 'syn.json'}: constant {b} left after hilomap")
        return re.sub(r"[^\w]", "_", names[b])
    ports = ["clk", "rst_n"] + [f"x_{i}" for i in range(BITS)] + [f"sum_{i}" for i in range(BITS)]
    lines = [f".SUBCKT {TOP}_std {' '.join(ports)} VDD VSS"]
    count = 0
    for iname, c in mod["cells"].items():
        if c["type"] not in kitports:
            raise EnergyError(f"{wd / 'syn.json'}: cell {c['type']} ({iname}) not in {spf}")
        conn = []
        for p in kitports[c["type"]]:
            if p in ("VDD", "VSS"):
                conn.append(p)
            elif p in c["connections"]:
                conn.append(net(c["connections"][p][0]))
            else:
                raise EnergyError(f"{spf}: {c['type']} pin {p} unconnected in the Yosys netlist")
        count += 1
        lines.append(f"X{count} {' '.join(conn)} {c['type']}")
    lines.append(".ENDS")
    body = "\n".join(lines) + "\n"
    if not all(re.search(rf"\b{p}\b", body.split("\n", 1)[1]) for p in ports):
        raise EnergyError(f"{wd}: some ports of the synthesised netlist are unconnected")
    return f".include {spf}\n" + body, ports + ["VDD", "VSS"], count


# ---------------------------------------------------------------------------------- the bench
def stream(cycles: int, seed: int = SEED) -> list:
    rnd = random.Random(seed)
    return [rnd.randrange(1 << BITS) for _ in range(cycles)]


def bench(sub: str, subname: str, ports: list, vdd: float, corner: str, xs: list) -> str:
    tr = 1e-6 if vdd < 0.6 else 1e-8
    n = len(xs) + 1                                   # cycle 0: reset
    tend = n * PERIOD
    def pwl(levels):                                  # one level per cycle, changing at cycle start
        pts, prev = [], None
        for k, lv in enumerate(levels):
            v = vdd * lv
            if prev is None:
                pts.append(f"0 {v}")
            elif v != prev:
                pts += [f"{k * PERIOD:.9g} {prev}", f"{k * PERIOD + tr:.9g} {v}"]
            prev = v
        return f"PWL({' '.join(pts)})"
    L = [f"* {subname} energy bench, {corner}, VDD={vdd}", spice.lib_lines(corner), sub,
         f"VSUP vdd 0 {vdd}", ".option method=gear"]
    clk = " ".join(f"{k * PERIOD + PERIOD / 2:.9g} 0 {k * PERIOD + PERIOD / 2 + tr:.9g} {vdd} "
                   f"{(k + 1) * PERIOD - PERIOD / 10:.9g} {vdd} {(k + 1) * PERIOD - PERIOD / 10 + tr:.9g} 0"
                   for k in range(n))
    L.append(f"VCLK clk 0 PWL(0 0 {clk})")
    L.append(f"VRST rst_n 0 {pwl([0] + [1] * len(xs))}")
    for i in range(BITS):
        L.append(f"VX{i} x_{i} 0 {pwl([0] + [(x >> i) & 1 for x in xs])}")
    conn = []
    for p in ports:
        q = p.replace("[", "_").replace("]", "")
        conn.append("vdd" if p == "VDD" else "0" if p in ("VSS", "VSUBS") else q)
    for i in range(BITS):
        L.append(f"CL{i} sum_{i} 0 1f")
    L.append(f"XDUT {' '.join(conn)} {subname}")
    L.append(f".meas tran qsup INTEG i(VSUP) FROM={PERIOD:.9g} TO={tend:.9g}")
    for k in range(1, n):
        for i in range(BITS):
            L.append(f".meas tran s_{k}_{i} FIND v(sum_{i}) AT={(k + 1) * PERIOD - PERIOD / 20:.9g}")
    # ngspice caps the step at tstep when no tmax is given: tstep sets the output grid only,
    # tmax = PERIOD/200 bounds the step between edges (the PWL corners are breakpoints)
    L.append(f".tran {PERIOD / 200:.3g} {tend:.9g} 0 {PERIOD / 200:.3g}")
    L.append(".end")
    return "\n".join(L) + "\n"


def simulate(sub, subname, ports, vdd, corner, xs, tag) -> dict:
    t = time.time()
    log = spice.run(bench(sub, subname, ports, vdd, corner, xs), OUT / tag, name="bench", timeout=3000)
    m = spice.measures(log)
    if "qsup" not in m:
        raise EnergyError(f"{OUT / tag}: no charge measurement")
    e = -m["qsup"] * vdd / len(xs)
    acc, bad = 0, 0
    for k, x in enumerate(xs, 1):
        acc = (acc + x) % (1 << BITS)
        got = 0
        for i in range(BITS):
            v = m.get(f"s_{k}_{i}")
            if v is None or 0.1 * vdd < v < 0.9 * vdd:
                got = None
                break
            got |= (v > vdd / 2) << i
        bad += got != acc
    return dict(energy=e, wrong=bad, seconds=time.time() - t, vdd=vdd, corner=corner)


def dulow_netlist(gds: Path, cdl: Path) -> tuple:
    out = OUT / "pex" / f"{TOP}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    t = time.time()
    p = extract.extract(TOP, gds=gds, cdl=cdl, out=out)
    text = p.read_text()
    text = re.sub(rf"^(\.SUBCKT\s+){TOP}\b", rf"\g<1>{TOP}_pex", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ENDS)\s+{TOP}\b", r"\1", text, flags=re.M | re.I)
    return text, extract.subckt_ports(p, TOP), time.time() - t


def report(rows, info) -> str:
    L = ["# Energy per cycle at 1 kHz (reported, not a pass mark)", "",
         __doc__.split("\n\n", 2)[2].strip(), "",
         f"Stream: {info['cycles']} random 16-bit words (seed {SEED}) after one reset cycle; "
         f"{info['cycles']} cycles of 1 ms simulated per run (fewer than a long stream, to bound run time).",
         f"Dulow layout: `{info['gds']}` against `{info['cdl']}`; extraction {info['pex_s']:.0f} s. {info['note']}",
         f"Reference: Yosys on sg13g2_stdcell, {info['std_cells']} cells.", "",
         "| design | corner | VDD (V) | energy per cycle (pJ) | mean power at 1 kHz (nW) | sum correct | ngspice (s) |",
         "|---|---|---:|---:|---:|---|---:|"]
    for name, r in rows:
        L.append(f"| {name} | {r['corner']} | {r['vdd']:.2f} | {r['energy'] * 1e12:.4g} | "
                 f"{r['energy'] / PERIOD * 1e9:.4g} | {info['cycles'] - r['wrong']}/{info['cycles']} | {r['seconds']:.0f} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow energy", description=__doc__.split("\n")[0])
    ap.add_argument("--cycles", type=int, default=8)
    ap.add_argument("--gds", type=Path, default=kit.BUILD / "macro" / f"{TOP}.gds")
    ap.add_argument("--cdl", type=Path, default=kit.REPO / "macro" / f"{TOP}.cdl")
    ap.add_argument("--note", default="")
    ap.add_argument("--report", type=Path, default=kit.REPO / "reports" / "energy.md")
    a = ap.parse_args(argv)
    xs = stream(a.cycles)
    try:
        std, std_ports, ncells = synth_stdcell(OUT / "stdcell")
        dul, dul_ports, pex_s = dulow_netlist(a.gds, a.cdl)
        jobs = [("Dulow (extracted)", dul, f"{TOP}_pex", dul_ports, library.VDD, c) for c in ("tt", "ss")]
        jobs += [("sg13g2_stdcell", std, f"{TOP}_std", std_ports, v, c)
                 for v in (library.VDD, 1.2) for c in ("tt", "ss")]
        with ThreadPoolExecutor(2) as ex:
            res = list(ex.map(lambda j: (j[0], simulate(*j[1:], xs, f"{j[0].split()[0]}_{j[5]}_{j[4]:.2f}")), jobs))
    except (EnergyError, extract.ExtractError, spice.SpiceError, kit.KitError, OSError) as e:
        print(f"dulow energy: error: {e}", file=sys.stderr)
        return 1
    info = dict(cycles=a.cycles, gds=_rel(a.gds), cdl=_rel(a.cdl), pex_s=pex_s, note=a.note, std_cells=ncells)
    text = report(res, info)
    tmp = a.report.with_name(a.report.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(a.report)
    print(text)
    return 0


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(kit.REPO))
    except ValueError:
        return str(p)


if __name__ == "__main__":
    sys.exit(main())
