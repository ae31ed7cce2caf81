"""Energy per cycle of the accumulator at 1 kHz (brief P5; reported only, not a pass mark).

    python -m dulow.energy [--cycles 4] [--gds G --cdl C]  -> reports/energy.md

Dulow: transistor level. When the macro layout build/macro/dulow_acc16.gds exists, the macro
extracted with klayout-pex (dulow.extract.extract against macro/dulow_acc16.cdl); otherwise the
schematic: the CDL dulow.tile writes from the gate-level netlist (the same generator as
macro/dulow_acc16_gl.v, checked equal) with the cells' CDL, no wiring parasitics. The report says
which. Reference: the behavioural macro/dulow_acc16.v synthesised by Yosys onto the kit's
sg13g2_stdcell (typ 1.2 V Liberty), netlisted from Yosys' JSON with the kit's own subcircuits
(libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, no parasitics).

Bench (same for both): ideal PWL sources on clk, rst_n, x; period 1 ms; cycle 0 holds rst_n low,
then `cycles` random x words (seeded), x changing at the cycle start, clk rising at mid-cycle,
edges 10 ns at 1.2 V and 1 us at 0.28 V; 1 fF on each sum output.
Energy per cycle = VDD x charge drawn from the VDD source over cycles 1..N, divided by N: dynamic
plus leakage over each 1 ms period. The source energy charging input pins is not included (same for
both). sum is sampled at 95 % of each cycle and compared with the running sum.

Solver: `.option method=gear chgtol=1e-17`; if ngspice still stops on "Timestep too small",
the run is repeated with `method=gear maxord=1 chgtol=1e-17` (backward Euler, ~3x slower), then
`method=gear chgtol=1e-19 abstol=1e-15`, then `method=gear chgtol=1e-18 abstol=1e-15
reltol=1e-4` (OPTION_SETS; the report gives the setting each run used; the kit's deck at ss,
1.2 V, 25 C stopped at a clock edge with the first three and ran with the fourth). Why: ngspice's default chgtol (1e-14 C) is the floor of its charge
truncation-error test, and the charges on these nodes are 1e-16..1e-15 C, so with the default
the step control ignores them: ngspice crosses a clock edge in ~2 ns steps and the integration
error flips the master latch of the kit's sg13g2_dfrbpq_1 (one flip-flop with its xor feedback
at 1.2 V tt captures 0 instead of 1 with chgtol 1e-14 or 1e-15, and correctly with 1e-16 or
below), and in the full deck Newton then fails at an edge ("Timestep too small ... node sum_N").
With abstol=1e-15 A added, the 1.2 V deck still stopped at an edge with chgtol
1e-17 (t=1.5 ms, even with itl4=100) and 1e-18 (t=4.9 ms), but ran with 1e-19 (likely: that
current tolerance is below the numerical noise of the capacitive currents at small steps), hence
the default abstol first. At ss, gear order 2 stopped at an edge on every deck
so far (both designs, both VDD; e.g. the stdcell deck at 1.2 V at t=1 ms, where rst_n rises
together with x: the node voltages there are ordinary, and with rst_n released 0.2 us later, or
with trap, or with backward Euler, it gets past that edge - checked to 1.05 ms; KLU and
pivrel=1e-2 did not help; cause not found). Backward Euler ran them all. On
the 4-cycle tt stdcell decks the settings agree in energy: 1.2 V 19.94 (gear, chgtol 1e-17),
19.94 (chgtol 1e-19 abstol 1e-15), 19.93 pJ (backward Euler); 0.28 V 1.123 and 1.125 pJ (the
first two); the
sums are the same. Other setting changes (trap, maxord=2,
a shunt cshunt) leave chgtol at 1e-14 and do not help. The circuit is unchanged.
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

from . import extract, kit, library, spice, tile

OUT = kit.BUILD / "energy"
TOP = "dulow_acc16"
BITS = 16
PERIOD = 1e-3
SEED = 9
# solver settings, tried in order when ngspice stops on "Timestep too small" (module docstring)
OPTION_SETS = ("method=gear chgtol=1e-17", "method=gear maxord=1 chgtol=1e-17",
               "method=gear chgtol=1e-19 abstol=1e-15",
               "method=gear chgtol=1e-18 abstol=1e-15 reltol=1e-4")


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


def bench(sub: str, subname: str, ports: list, vdd: float, corner: str, xs: list,
          options: str = OPTION_SETS[0]) -> str:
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
    L = [f"* {subname} energy bench, {corner}, VDD={vdd}, {library.TEMP} C", spice.lib_lines(corner),
         f".temp {library.TEMP}", sub,
         f"VSUP vdd 0 {vdd}", f".option {options}"]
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
    """One bench run; on "Timestep too small" the next OPTION_SETS entry is tried. When all
    stop there, the result carries `error` (the report shows it) instead of an energy."""
    t = time.time()
    tried = []
    for k, opts in enumerate(OPTION_SETS):
        try:
            log = spice.run(bench(sub, subname, ports, vdd, corner, xs, opts), OUT / tag,
                            name=f"bench{k}" if k else "bench", timeout=3000)
            break
        except spice.SpiceError as e:
            m = re.search(r"Timestep too small; time = (\S+),.*?(trouble with [^\n]*)", str(e))
            if not m:
                raise
            tried.append(f"{opts}: stopped at t={float(m.group(1).rstrip(',')) * 1e3:.6g} ms, "
                         f"timestep too small, {m.group(2).strip()}")
    else:
        return dict(energy=None, wrong=len(xs), sums=[None] * len(xs), seconds=time.time() - t,
                    vdd=vdd, corner=corner, options=None, failed=tried,
                    error=f"{OUT / tag}: every setting stopped")
    m = spice.measures(log)
    if "qsup" not in m:
        raise EnergyError(f"{OUT / tag}: no charge measurement")
    e = -m["qsup"] * vdd / len(xs)
    acc, bad, sums = 0, 0, []
    for k, x in enumerate(xs, 1):
        acc = (acc + x) % (1 << BITS)
        got = 0
        for i in range(BITS):
            v = m.get(f"s_{k}_{i}")
            if v is None or 0.1 * vdd < v < 0.9 * vdd:
                got = None
                break
            got |= (v > vdd / 2) << i
        sums.append(got)
        bad += got != acc
    return dict(energy=e, wrong=bad, sums=sums, seconds=time.time() - t, vdd=vdd, corner=corner,
                options=opts, failed=tried, error=None)


def dulow_netlist(gds: Path, cdl: Path) -> tuple:
    """(spice text with .SUBCKT <TOP>_pex, port list, extraction seconds) from klayout-pex."""
    out = OUT / "pex" / f"{TOP}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    t = time.time()
    if not Path(cdl).exists():
        raise EnergyError(f"{cdl}: macro LVS schematic missing (make macro)")
    flat = extract.flat_copy(gds, TOP, OUT / "pex" / f"{TOP}_flat.gds")   # see extract.flat_copy
    p = extract.extract(TOP, gds=flat, cdl=cdl, out=out)
    text = p.read_text()
    text = re.sub(rf"^(\.SUBCKT\s+){TOP}\b", rf"\g<1>{TOP}_pex", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ENDS)\s+{TOP}\b", r"\1", text, flags=re.M | re.I)
    return text, extract.subckt_ports(p, TOP), time.time() - t


def dulow_schematic(gl: Path) -> tuple:
    """(spice text with .SUBCKT <TOP>_sch, port list, CDL sources) from the tiler's netlist and the
    cells' CDL; the netlist must be the one in `gl` (macro/dulow_acc16_gl.v)."""
    from .postlayout import cdl_to_spice
    wd = OUT / "schematic"
    wd.mkdir(parents=True, exist_ok=True)
    try:
        nl = tile.build_netlist(BITS)
        tile.write_gl_verilog(nl, wd / gl.name)
        if not gl.exists():
            raise EnergyError(f"{gl}: gate-level netlist missing (make macro)")
        if (wd / gl.name).read_text() != gl.read_text():
            raise EnergyError(f"{gl}: differs from the tiler's netlist {wd / gl.name} (make macro)")
        lib = tile.Lib()
        srcs = [kit.REPO / "cells" / c / f"{c}.cdl" for c in lib.cells()]
        missing = [str(f) for f in srcs if not f.exists()]
        if missing:
            raise EnergyError(f"cell CDL missing: {missing}")
        (wd / f"{TOP}.cdl").write_text(tile.cdl_text(nl, srcs, lib))
    except tile.TileError as e:
        raise EnergyError(str(e)) from None
    text = cdl_to_spice(wd / f"{TOP}.cdl")
    text, n = re.subn(rf"^(\.SUBCKT\s+){TOP}\b", rf"\g<1>{TOP}_sch", text, flags=re.M | re.I)
    if n != 1:
        raise EnergyError(f"{wd / (TOP + '.cdl')}: no .SUBCKT {TOP}")
    return text, nl.ports(), [_rel(f) for f in srcs]


def report(rows, info, xs) -> str:
    L = ["# Energy per cycle at 1 kHz (reported, not a pass mark)", "",
         "Written by `python -m dulow.energy` (`make energy`).", "",
         __doc__.split("\n\n", 2)[2].strip(), "",
         f"Stream: {len(xs)} random 16-bit words (seed {SEED}) after one reset cycle, "
         f"{len(xs) + 1} ms simulated per run (a few cycles, to bound the run time).", "",
         f"Dulow netlist: **{info['dulow_kind']}** -- {info['dulow_src']}",
         f"Reference: Yosys on sg13g2_stdcell, {info['std_cells']} cells.",
         f"ngspice at {library.TEMP} C: {info['ngspice']}; {info['jobs']} runs, 2 at a time (run times: "
         f"build/energy/times.json).", "",
         "| design | netlist | corner | VDD (V) | energy per cycle (pJ) | mean power at 1 kHz (nW) "
         "| sum correct | .option |",
         "|---|---|---|---:|---:|---:|---|---|"]
    for name, kind, r in rows:
        if r["error"]:
            L.append(f"| {name} | {kind} | {r['corner']} | {r['vdd']:.2f} | -- | -- | ngspice failed | "
                     f"{'; '.join(r['failed'])} |")
            continue
        L.append(f"| {name} | {kind} | {r['corner']} | {r['vdd']:.2f} | {r['energy'] * 1e12:.4g} | "
                 f"{r['energy'] / PERIOD * 1e9:.4g} | {len(xs) - r['wrong']}/{len(xs)} | "
                 f"{r['options']}"
                 + "".join(f" (after {f})" for f in r["failed"]) + " |")
    ok = {(n, r["corner"], round(r["vdd"], 2)): r["energy"] for n, _, r in rows
          if not r["error"] and not r["wrong"]}
    for c in ("tt", "ss"):
        d = ok.get(("Dulow", c, round(library.VDD, 2)))
        same, hi = ok.get(("sg13g2_stdcell", c, round(library.VDD, 2))), ok.get(("sg13g2_stdcell", c, 1.2))
        if d and (same or hi):
            L.append("")
            L.append(f"{c}: Dulow uses " + " and ".join(
                f"{d / ref:.3g}x the energy per cycle of sg13g2_stdcell at {v:.2f} V"
                for ref, v in ((same, library.VDD), (hi, 1.2)) if ref) + ".")
    L += ["", "sum sampled at 95 % of each cycle (hex; `?` = a bit between 10 % and 90 % of VDD):", "",
          "| cycle | x | running sum | " + " | ".join(f"{n} {r['corner']} {r['vdd']:.2f} V"
                                                  for n, _, r in rows) + " |",
          "|---:|---|---|" + "---|" * len(rows)]
    acc = 0
    for k, x in enumerate(xs):
        acc = (acc + x) % (1 << BITS)
        L.append(f"| {k + 1} | {x:04x} | {acc:04x} | " + " | ".join(
            ("--" if r["error"] else "?") if r["sums"][k] is None else f"{r['sums'][k]:04x}"
            for _, _, r in rows) + " |")
    return "\n".join(L) + "\n"


def _ngspice_version() -> str:
    # timeout: a hang guard (`ngspice -v` answers at once); TimeoutExpired stops the run
    # (main reports it) instead of a report that names no version
    p = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    m = re.search(r"ngspice-\S+", p.stdout + p.stderr)
    return m.group(0) if m else "ngspice"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow energy", description=__doc__.split("\n")[0])
    ap.add_argument("--cycles", type=int, default=4)
    ap.add_argument("--gds", type=Path, default=kit.BUILD / "macro" / f"{TOP}.gds",
                    help="macro layout; when it exists the Dulow side is extracted from it")
    ap.add_argument("--cdl", type=Path, default=kit.REPO / "macro" / f"{TOP}.cdl",
                    help="LVS schematic for the extraction")
    ap.add_argument("--gl", type=Path, default=kit.REPO / "macro" / f"{TOP}_gl.v")
    ap.add_argument("--schematic", action="store_true",
                    help="simulate the Dulow schematic even when the layout exists")
    ap.add_argument("--report", type=Path, default=kit.REPO / "reports" / "energy.md")
    a = ap.parse_args(argv)
    if a.cycles < 1:
        print(f"dulow energy: error: --cycles must be at least 1, got {a.cycles}", file=sys.stderr)
        return 1
    xs = stream(a.cycles)
    t0 = time.time()
    try:
        std, std_ports, ncells = synth_stdcell(OUT / "stdcell")
        if a.gds.exists() and not a.schematic:
            dul, dul_ports, pex_s = dulow_netlist(a.gds, a.cdl)
            kind, sub = "extracted", f"{TOP}_pex"
            src = f"klayout-pex (2.5D) of `{_rel(a.gds)}` against `{_rel(a.cdl)}`."
        else:
            dul, dul_ports, cdls = dulow_schematic(a.gl)
            kind, sub = "schematic", f"{TOP}_sch"
            why = "--schematic given" if a.gds.exists() else f"`{_rel(a.gds)}` does not exist yet"
            src = (f"schematic ({why}): the tiler's netlist (equal to `{_rel(a.gl)}`) with the cells' "
                   f"CDL from {', '.join(f'`{c}`' for c in cdls)}; no wiring parasitics. "
                   f"Rerun once the macro layout exists to get the extracted figures.")
        jobs = [("Dulow", kind, dul, sub, dul_ports, library.VDD, c) for c in ("tt", "ss")]
        jobs += [("sg13g2_stdcell", "kit schematic", std, f"{TOP}_std", std_ports, v, c)
                 for v in (library.VDD, 1.2) for c in ("tt", "ss")]
        def one(j):
            r = simulate(*j[2:], xs, f"{j[0].split('_')[0]}_{j[1].split()[-1]}_{j[6]}_{j[5]:.2f}")
            what = (f"ngspice failed ({'; '.join(r['failed'])})" if r["error"] else
                    f"{r['energy'] * 1e12:.4g} pJ, {len(xs) - r['wrong']}/{len(xs)} sums right")
            print(f"dulow energy: {j[0]} {j[1]} {j[6]} {j[5]:.2f} V: {what}, {r['seconds']:.0f} s",
                  flush=True)
            return j[0], j[1], r
        with ThreadPoolExecutor(2) as ex:
            res = list(ex.map(one, jobs))
        ngspice = _ngspice_version()
    except (EnergyError, extract.ExtractError, spice.SpiceError, spice.SpiceHang, kit.KitError, OSError,
            subprocess.SubprocessError) as e:
        print(f"dulow energy: error: {e}", file=sys.stderr)
        return 1
    info = dict(dulow_kind=kind, dulow_src=src, std_cells=ncells, ngspice=ngspice,
                jobs=len(jobs))
    # run times vary with the machine and its load: kept in build/, not in the report
    kit.write_times(OUT / "times.json", {
        "wall s (whole command)": round(time.time() - t0, 1),
        "extraction s": round(pex_s, 1) if kind == "extracted" else None,
        "ngspice s": {f"{n} {r['corner']} {r['vdd']:.2f} V": round(r["seconds"], 1) for n, _, r in res}})
    text = report(res, info, xs)
    a.report.parent.mkdir(parents=True, exist_ok=True)
    tmp = a.report.with_name(a.report.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(a.report)
    print(text)
    failed = [f"{n} {r['corner']} {r['vdd']:.2f} V" for n, _, r in res if r["error"]]
    if failed:
        print(f"dulow energy: error: ngspice stopped on {failed} with every setting; "
              f"the report shows it ({a.report})", file=sys.stderr)
        return 1
    return 0


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(kit.REPO))
    except ValueError:
        return str(p)


if __name__ == "__main__":
    sys.exit(main())
