"""Post-layout proof (brief K4): extracted cells against their Verilog models.

For every logic cell, the extracted netlist (build/pex/<cell>.spice) is driven in ngspice at
the library VDD, tt and ss: each input through a dulow_inv_1 (realistic slope), each output
loaded by four dulow_inv_1 (FO4-like), stepping through every input combination (sequential
cells: a capture/hold/reset sequence). The settled outputs are compared with what the cell's
Verilog model (lib/verilog/dulow.v) gives in Icarus for the same stimulus. The same bench on
the schematic CDL gives the delay difference.

Fill cells: VDD-VSS leakage below 1 fA at every corner (`dc_tests`). Tie cells: the stated test
of dulow/ties.py (benches/tie_dc.sp, tie_kick.sp): driving the inputs of 16 extracted Dulow
cells, the output stays within 1 % of its rail at tt/ss/ff/sf/fs x -40/25/85 C (DC operating
point), and at ss, 25 C a full-swing edge coupled through 1 fF moves it less than VDD/4 and it
is back within 1 % of its rail within 100 us.
"""
import itertools
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, extract, kit, library, spice, ties

OUT = kit.BUILD / "postlayout"
VERILOG = kit.REPO / "lib" / "verilog" / "dulow.v"
STEP = 200e-6          # s, hold per vector: >= 10x the FO4 delay bound at ss
SLOPE = 2e-6           # s, edge of the ideal source in front of the driver inverter


class PostLayoutError(RuntimeError):
    pass


def cdl_to_spice(cdl: Path) -> str:
    """The kit's MOS devices are subcircuits in ngspice: M-lines become X-lines."""
    out = []
    for line in Path(cdl).read_text().splitlines():
        s = line.strip()
        if s[:1].upper() == "M":
            out.append("X" + s)
        elif s.startswith("*.") or not s.startswith("*"):
            out.append(line if not s.startswith("*.") else "*" + s)
    return "\n".join(out) + "\n"


def vectors(cell) -> list:
    """Stimulus: list of {pin: 0/1} applied in order."""
    if cell.kind == "seq":
        # D, CLK, RESET_B: reset, capture 1, hold, capture 0, hold, capture 1, async reset
        seq = [(0, 0, 0), (0, 0, 1), (1, 0, 1), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1),
               (1, 1, 1), (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
        return [dict(zip(("D", "CLK", "RESET_B"), v)) for v in seq]
    ins = cell.inputs
    return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]


@dataclass
class Result:
    cell: str
    corner: str
    netlist: str
    spice: list = field(default_factory=list)      # list of {out: 0/1/None}
    delays: dict = field(default_factory=dict)     # (step, out) -> s


def _deck_body(cell, vecs, sub: str, ports: list, tag: str, vdd: float) -> tuple:
    """Netlist fragment for one cell instance `tag`; returns (text, meas names)."""
    lines, meas = [], []
    pins = {p: f"{tag}_{p}" for p in cell.inputs + cell.outputs}
    conn = []
    for p in ports:
        if p in ("VDD", "VPWR"):
            conn.append("vdd")
        elif p in ("VSS", "VGND", "VSUBS", "sub!"):
            conn.append("0")
        elif p in pins:
            conn.append(pins[p])
        else:
            conn.append(f"{tag}_nc_{p}")
    lines.append(f"XDUT_{tag} {' '.join(conn)} {sub}")
    for p in cell.inputs:
        # ideal PWL of the inverted value, through a driver inverter
        pts = []
        prev = None
        for k, v in enumerate(vecs):
            lvl = 0.0 if v[p] else vdd
            t = k * STEP
            if prev is None:
                pts.append(f"0 {lvl}")
            elif lvl != prev:
                pts.append(f"{t:.9g} {prev}")
                pts.append(f"{t + SLOPE:.9g} {lvl}")
            prev = lvl
        lines.append(f"V{tag}_{p} {tag}_{p}_b 0 PWL({' '.join(pts)})")
        lines.append(f"XDRV_{tag}_{p} {tag}_{p}_b {pins[p]} vdd 0 dulow_inv_1")
    for o in cell.outputs:
        for j in range(4):
            lines.append(f"XLD_{tag}_{o}_{j} {pins[o]} {tag}_{o}_ld{j} vdd 0 dulow_inv_1")
    for k in range(len(vecs)):
        t = (k + 1) * STEP - STEP / 20
        for o in cell.outputs:
            n = f"v_{tag}_{o}_{k}".lower()
            lines.append(f".meas tran {n} FIND v({pins[o]}) AT={t:.9g}")
            meas.append((k, o, n))
    # delays: for each step whose output changes, from the changed input's crossing
    for k in range(1, len(vecs)):
        changed = [p for p in cell.inputs if vecs[k][p] != vecs[k - 1][p]]
        if len(changed) != 1:
            continue
        for o in cell.outputs:
            n = f"d_{tag}_{o}_{k}".lower()
            lines.append(f".meas tran {n} TRIG v({pins[changed[0]]}) VAL={vdd / 2} "
                         f"TD={k * STEP:.9g} CROSS=1 TARG v({pins[o]}) VAL={vdd / 2} "
                         f"TD={k * STEP:.9g} CROSS=1")
    return "\n".join(lines), meas


GEAR = ".option method=gear"


def simulate(names, corner: str, source: str = "pex", vdd: float = None) -> dict:
    """One ngspice deck for all `names` at `corner`; source 'pex' or 'cdl'."""
    vdd = library.VDD if vdd is None else vdd
    inc, bodies, allmeas = [], [], {}
    inv = cells.load("dulow_inv_1")
    inc.append(cdl_to_spice(inv.cdl))        # drivers and loads: schematic inverters
    nsteps = 0
    for name in names:
        c = cells.load(name)
        vecs = vectors(c)
        nsteps = max(nsteps, len(vecs))
        if source == "pex":
            path = extract.PEX / f"{name}.spice"
            if not path.exists():
                raise PostLayoutError(f"{path}: extracted netlist missing (dulow.extract)")
            sub = f"{name}_pex"
            text = re.sub(rf"^(\.SUBCKT\s+){name}\b", rf"\g<1>{sub}", path.read_text(), flags=re.M | re.I)
            text = re.sub(rf"^(\.ENDS)\s+{name}\b", r"\1", text, flags=re.M | re.I)
            inc.append(text)
            ports = extract.subckt_ports(path, name)
        else:
            sub = name
            if name != "dulow_inv_1":
                inc.append(cdl_to_spice(c.cdl))
            ports = c.pins
        body, meas = _deck_body(c, vecs, sub, ports, name.replace("dulow_", ""), vdd)
        bodies.append(body)
        allmeas[name] = (c, vecs, meas)
    deck = (f"* dulow post-layout bench ({source}, {corner}, VDD={vdd})\n"
            + spice.lib_lines(corner) + f".temp {library.TEMP}\n" + "\n".join(inc) + f"\nVDD vdd 0 {vdd}\n"
            + "\n".join(bodies)
            + f"\n.tran {STEP / 400:.6g} {nsteps * STEP:.9g}\n.end\n")
    wd = OUT / f"{source}_{corner}"
    try:
        log = spice.run(deck, wd, name="bench")
    except spice.SpiceError as e:
        # trapezoidal integration now and then stops at a flip-flop's clock edge ("Timestep too
        # small", PSP, pA currents: seen on dulow_dfrbp_1's schematic at tt, 0.30 V); the deck is
        # run again with Gear, as the characteriser and the flip-flop study do
        if "Timestep too small" not in str(e):
            raise
        log = spice.run(deck.replace(f".temp {library.TEMP}\n", f".temp {library.TEMP}\n{GEAR}\n", 1),
                        wd, name="bench_gear")
    m = spice.measures(log)
    res = {}
    for name, (c, vecs, meas) in allmeas.items():
        r = Result(name, corner, source)
        r.spice = [dict() for _ in vecs]
        for k, o, n in meas:
            v = m.get(n)
            r.spice[k][o] = None if v is None else (1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else None)
        for key, val in m.items():
            mm = re.fullmatch(rf"d_{name.replace('dulow_', '')}_(\w+)_(\d+)", key)
            if mm and 0 < val < 0.9 * STEP:
                o = {x.lower(): x for x in c.outputs}.get(mm.group(1), mm.group(1))
                r.delays[(int(mm.group(2)), o)] = val
        res[name] = r
    return res


def verilog_outputs(cell, vecs) -> list:
    """Outputs of the cell's Verilog model (lib/verilog/dulow.v) in Icarus for `vecs`."""
    if not VERILOG.exists():
        raise PostLayoutError(f"{VERILOG}: Verilog models missing (make lib)")
    ins, outs = cell.inputs, cell.outputs
    tb = ["`timescale 1ns/1ps", "module tb;"]
    tb += [f"  reg {p};" for p in ins] + [f"  wire {o};" for o in outs]
    conns = ", ".join(f".{p}({p})" for p in ins + outs)
    tb.append(f"  {cell.name} dut ({conns});")
    tb.append("  initial begin")
    step = 200000   # ns, as the SPICE bench
    for v in vecs:
        tb.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins))
        tb.append(f"    #{step - 10000};")
        tb.append('    $display("OUT ' + " ".join("%b" for _ in outs) + '", ' + ", ".join(outs) + ");")
        tb.append("    #10000;")
    tb += ["    $finish;", "  end", "endmodule"]
    with tempfile.TemporaryDirectory(prefix="dulow_iv_") as d:
        tbf = Path(d) / "tb.v"
        tbf.write_text("\n".join(tb) + "\n")
        exe = Path(d) / "tb.vvp"
        p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(tbf), str(VERILOG)],
                           capture_output=True, text=True)
        if p.returncode:
            raise PostLayoutError(f"iverilog failed for {cell.name}:\n{p.stderr}")
        p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.startswith("OUT ")]
    if len(rows) != len(vecs):
        raise PostLayoutError(f"{cell.name}: Icarus gave {len(rows)} samples for {len(vecs)} vectors")
    return [{o: (int(b) if b in "01" else None) for o, b in zip(outs, r)} for r in rows]


def compare(res: Result, model: list) -> list:
    """Mismatches as strings naming the cell, corner, step, inputs and output."""
    c = cells.load(res.cell)
    vecs = vectors(c)
    bad = []
    for k, (got, want) in enumerate(zip(res.spice, model)):
        for o in c.outputs:
            if got.get(o) is None or got.get(o) != want.get(o):
                bad.append(f"{res.cell} {res.corner} step {k} inputs {vecs[k]}: {o} "
                           f"spice={got.get(o)} verilog={want.get(o)}")
    return bad


def logic_cells() -> list:
    return [n for n in cells.names() if cells.load(n).kind in ("logic", "seq")]


# ---- fill cells: stated DC test (tie cells: dulow/ties.py) --------------------------------
def dc_tests(corners=spice.CORNERS, vdd: float = None) -> dict:
    """Fill cells: VDD-VSS leakage below 1 fA, every corner.
    Returns {(cell, corner): (value, ok, text)}."""
    vdd = library.VDD if vdd is None else vdd
    out = {}
    names = [n for n in cells.names() if cells.load(n).kind == "fill"]
    jobs = []
    for corner in corners:
        inc, body, meas = [], [], []
        for name in names:
            path = extract.PEX / f"{name}.spice"
            if not path.exists():
                raise PostLayoutError(f"{path}: extracted netlist missing (dulow.extract)")
            tag = name.replace("dulow_", "")
            text = re.sub(rf"^(\.SUBCKT\s+){name}\b", rf"\g<1>{name}_pex", path.read_text(), flags=re.M | re.I)
            text = re.sub(rf"^(\.ENDS)\s+{name}\b", r"\1", text, flags=re.M | re.I)
            inc.append(text)
            ports = extract.subckt_ports(path, name)
            conn = []
            for p in ports:
                conn.append(f"vdd_{tag}" if p == "VDD" else "0" if p in ("VSS", "VSUBS") else f"{tag}_{p}")
            body.append(f"V_{tag} vdd_{tag} 0 {vdd}")
            body.append(f"X_{tag} {' '.join(conn)} {name}_pex")
            meas.append((name, f"V_{tag}"))
        deck = (f"* dulow DC tests {corner}\n" + spice.lib_lines(corner) + f".temp {library.TEMP}\n"
                + "\n".join(inc) + "\n"
                + "\n".join(body) + "\n.control\nop\n"
                + "\n".join(f"print i({n.lower()})" for _, n in meas)
                + "\n.endc\n.end\n")
        jobs.append((corner, deck, meas))

    def run(job):
        corner, deck, meas = job
        log = spice.run(deck, OUT / f"dc_{corner}", name="dc")
        vals = {}
        for m in re.finditer(r"^\s*(i\([^)]+\))\s*=\s*([-+0-9.eE]+)", log, re.M):
            vals[m.group(1).lower()] = float(m.group(2))
        r = {}
        for name, node in meas:
            i = vals.get(f"i({node.lower()})")
            if i is None:
                raise PostLayoutError(f"no DC result for {name} at {corner}")
            ok = abs(i) < 1e-15
            r[(name, corner)] = (i, ok, f"|I(VDD)| = {abs(i):.3g} A")
        return r

    with ThreadPoolExecutor(len(jobs)) as ex:
        for r in ex.map(run, jobs):
            out.update(r)
    return out


def run_all(corners=("tt", "ss")) -> dict:
    """Extracted and schematic benches at each corner, compared with the Verilog models."""
    names = logic_cells()
    jobs = [(c, s) for c in corners for s in ("pex", "cdl")]
    with ThreadPoolExecutor(len(jobs)) as ex:
        sims = dict(zip(jobs, ex.map(lambda j: simulate(names, j[0], j[1]), jobs)))
    verdict = {}
    for name in names:
        c = cells.load(name)
        model = verilog_outputs(c, vectors(c))
        for corner in corners:
            verdict[(name, corner)] = compare(sims[(corner, "pex")][name], model)
    return {"sims": sims, "verdict": verdict, "dc": dc_tests(), "corners": corners,
            "ties": ties.run_all()}


def report(res: dict) -> str:
    corners = res["corners"]
    L = ["# Post-layout proof", "",
         f"Extracted netlists (klayout-pex 2.5D, `build/pex/`) simulated in ngspice at "
         f"VDD = {library.VDD:.2f} V, every input combination (flip-flops: reset, capture 0/1, hold), "
         f"inputs through dulow_inv_1, outputs loaded by four dulow_inv_1, each vector held "
         f"{STEP * 1e6:.0f} us, {library.TEMP} C (a deck that stops with \"Timestep too small\" is "
         f"run again with `{GEAR}`); settled outputs compared with the Verilog model in Icarus. "
         "Delay difference: mean over measured arcs of (extracted - schematic) / schematic.", "",
         "| cell | " + " | ".join(corners) + " | extracted cap per net (fF) | delay diff " +
         " | ".join(corners) + " |",
         "|---|" + "---|" * len(corners) + "---|" + "---:|" * len(corners)]
    for name in logic_cells():
        verd = ["pass" if not res["verdict"][(name, c)] else f"FAIL ({len(res['verdict'][(name, c)])})" for c in corners]
        caps = extract.total_caps(extract.PEX / f"{name}.spice")
        capt = ", ".join(f"{n} {v:.2f}" for n, v in sorted(caps.items()) if n not in ("VDD", "VSS", "VSUBS"))
        diffs = []
        for c in corners:
            pex, sch = res["sims"][(c, "pex")][name].delays, res["sims"][(c, "cdl")][name].delays
            common = [k for k in pex if k in sch]
            if common:
                d = sum((pex[k] - sch[k]) / sch[k] for k in common) / len(common)
                diffs.append(f"{d * 100:+.1f} %")
            else:
                diffs.append("n/a")
        L.append(f"| {name} | " + " | ".join(verd) + f" | {capt} | " + " | ".join(diffs) + " |")
    L += ["", "## Fill and tie cells", "",
          "Fill cells: VDD-VSS leakage below 1 fA at every corner (DC operating point).", "",
          "| cell | corner | result | verdict |", "|---|---|---|---|"]
    for (name, corner), (v, ok, text) in sorted(res["dc"].items()):
        L.append(f"| {name} | {corner} | {text} | {'pass' if ok else 'FAIL'} |")
    L += [""] + tie_report(res["ties"])
    return "\n".join(L) + "\n"


def tie_report(t: dict) -> list:
    """The tie cells' stated test and its numbers (reports/postlayout.md)."""
    vdd = t["vdd"]
    band, bump = ties.BAND * vdd * 1e3, ties.BUMP * vdd * 1e3
    L = [f"Tie cells, the stated test (dulow/ties.py; benches `benches/tie_dc.sp`, "
         f"`benches/tie_kick.sp`, `benches/tie_loads.sp`). Each tie cell's extracted netlist drives "
         f"the inputs of 16 Dulow cells, extracted too (their gate and junction leakage is the DC "
         f"load, their input capacitance the node's); other inputs on a rail, outputs open; "
         f"the flip-flops out of reset hold Q = 0 (their state after a reset). At VDD = {vdd:.2f} V:",
         "",
         f"1. DC operating point at {', '.join(t['corners'])} and "
         f"{', '.join(f'{x:g}' for x in t['temps'])} C: the output stays within 1 % of its rail "
         f"(dulow_tiehi V >= 0.99 VDD = {vdd * 1e3 - band:.1f} mV, dulow_tielo V <= 0.01 VDD = "
         f"{band:.1f} mV).",
         f"2. At {ties.KICK_CORNER}, {ties.KICK_TEMP} C a full-swing aggressor edge "
         f"(0 -> VDD and VDD -> 0, {ties.TEDGE * 1e9:g} ns) coupled through "
         f"{ties.CC * 1e15:g} fF onto the output moves it less than VDD/4 = {bump:.0f} mV, and it is "
         f"back within 1 % of its rail (|V - rail| <= {band:.1f} mV) within "
         f"{ties.RECOVERY * 1e6:.0f} us after the edge (transient, {(ties.T2 - ties.T1) * 1e6:.0f} us "
         f"per edge).",
         "", "Loads (tied input; the other inputs):", "", "| # | dulow_tiehi | dulow_tielo |",
         "|---:|---|---|"]
    def fmt(row):
        cell, tied, other = row
        o = ", ".join(f"{p} = {v}" for p, v in other.items())
        return f"{cell} {'/'.join(tied)}" + (f" ({o})" if o else "")
    hi, lo = t["loads"]["dulow_tiehi"], t["loads"]["dulow_tielo"]
    for k, (a, b) in enumerate(zip(hi, lo), 1):
        L.append(f"| {k} | {fmt(a)} | {fmt(b)} |")
    L += ["", "Inputs' leakage: the current the 16 inputs draw from dulow_tiehi's output and push into "
          "dulow_tielo's (0 V ammeter between the tie and its loads).", "",
          "| cell | corner | temp (C) | V(out) (mV) | from the rail (mV) | (% of VDD) | "
          "inputs' leakage (pA) | verdict |", "|---|---|---:|---:|---:|---:|---:|---|"]
    for (name, corner, temp), d in sorted(t["dc"].items(), key=lambda kv: (kv[0][0], t["corners"].index(kv[0][1]), kv[0][2])):
        L.append(f"| {name} | {corner} | {temp:g} | {d.v * 1e3:.4f} | {d.deviation * 1e3:.4f} | "
                 f"{d.deviation / vdd * 100:.3f} | {abs(d.i_load) * 1e12:.3f} | "
                 f"{'pass' if d.ok else 'FAIL'} |")
    L += ["", "| cell | edge | before (mV) | extreme (mV) | moved (mV) | back in the band after (us) | verdict |",
          "|---|---|---:|---:|---:|---:|---|"]
    for (name, e), k in sorted(t["kick"].items()):
        ext = k.vmax if k.vmax - k.pre >= k.pre - k.vmin else k.vmin
        rec = "not within the window" if k.recovery is None else f"{k.recovery * 1e6:.2f}"
        L.append(f"| {name} | {ties.EDGES[e]} | {k.pre * 1e3:.4f} | {ext * 1e3:.4f} | "
                 f"{k.bump * 1e3:.3f} | {rec} | {'pass' if k.ok else 'FAIL'} |")
    L += [""]
    for name in sorted(t["loads"]):
        w = max((d for (n, _, _), d in t["dc"].items() if n == name), key=lambda d: d.deviation)
        ks = [k for (n, _), k in t["kick"].items() if n == name]
        recs = [k.recovery for k in ks if k.recovery is not None]
        verdict = all(d.ok for (n, _, _), d in t["dc"].items() if n == name) and all(k.ok for k in ks)
        L.append(f"{name}: worst DC level {w.deviation * 1e3:.3f} mV from its rail "
                 f"({w.deviation / vdd * 100:.3f} % of VDD, {w.corner} {w.temp:g} C); kick: moved at "
                 f"most {max(k.bump for k in ks) * 1e3:.2f} mV, back in the band after at most "
                 f"{max(recs) * 1e6 if recs else float('nan'):.2f} us; "
                 f"{'passes' if verdict else 'FAILS'} the stated test.")
    return L


RESULTS = kit.BUILD / "postlayout" / "results.pkl"


def save_results(res: dict, path: Path = RESULTS):
    """The build's results (tests/test_postlayout.py asserts on them)."""
    kit.save_build_result(res, path)


def load_results(path: Path = RESULTS) -> dict:
    return kit.load_build_result(path, "reports/postlayout.md")


def main(argv=None) -> int:
    """Writes reports/postlayout.md (the build's report, failures included); with --check
    the exit status is 1 when any cell fails (the tests are the gate in `make test`)."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    # the extracted netlists come from the lib stage's make rules (build/pex/<cell>.spice);
    # extracting again here would make them newer than the lib stamp and a second `make` rebuild
    missing = [n for n in cells.names() if not (extract.PEX / f"{n}.spice").exists()]
    if missing:
        raise PostLayoutError(f"extracted netlists missing for {missing} (make lib extracts them)")
    res = run_all()
    (kit.REPO / "reports" / "postlayout.md").write_text(report(res))
    save_results(res)
    bad = [m for v in res["verdict"].values() for m in v]
    bad += [f"{n} {c}: {t}" for (n, c), (_, ok, t) in res["dc"].items() if not ok]
    bad += [d.reason() for d in res["ties"]["dc"].values() if not d.ok]
    bad += [r for k in res["ties"]["kick"].values() for r in k.reasons()]
    for b in bad:
        print("FAIL", b)
    return 1 if bad and "--check" in argv else 0


if __name__ == "__main__":
    # through the package: what the build pickles (save_results) names dulow.postlayout classes
    from dulow import postlayout as _m
    raise SystemExit(_m.main())


def swap_labels(src_gds: Path, out_gds: Path, a: str, b: str) -> Path:
    """A damaged copy: the pin labels (texts) `a` and `b` trade places, as if the layout had
    its inputs wired the other way round."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src_gds))
    found = set()
    for cell in ly.each_cell():
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                if s.is_text() and s.text.string in (a, b):
                    t = s.text
                    t.string = b if t.string == a else a
                    s.text = t
                    found.add(t.string)
    if found != {a, b}:
        raise PostLayoutError(f"{src_gds}: labels {a} and {b} not both found")
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return out_gds
