"""Two chained bit slices of the accumulator, extracted and simulated (brief P2).

    python -m dulow.slice [--corners tt ss]      -> reports/slice.md, work in build/slice/

1. The tiler lays out `dulow_acc2` (two slices, the same cells, tiler and router as dulow_acc16)
   into build/slice/, with its internal nets named on Metal3 so the extraction keeps their names.
2. klayout-pex (2.5D) extracts it against the tiler's CDL (written from the gate-level netlist).
3. ngspice at the library VDD: rst_n low, then x = 01 on every rising clk edge (period 1 ms):
   sum goes 1, 2, 3, 0, 1. Every cycle's sum is checked (the flip-flops capture at that corner),
   and on the carry path the 50 % delays of each stage are measured where the stage alone
   switches: clock buffer clk -> clk_g0, flip-flop CLK -> Q (sum[0]), slice 0 A -> CO (c1) and
   A -> S (d0), slice 1 CI -> S (d1).
4. Each stage is looked up in the Liberty tables of the same corner: the arc with the same
   related pin, `when` state and output edge, at the input slew measured in the same run (20-80 %)
   and the load = the receivers' Liberty pin capacitances + the net's wire capacitance (the
   extracted capacitance of the macro net less that of the cell pins in the cells' own
   extractions). Table and simulation must agree within 10 %.
5. Sum and carry timing: the arrival times, from the clk pin's 50 % crossing, at the sum[0],
   carry (c1) and sum-input (d0, d1) nets at every edge, simulated, against the same arrivals
   propagated through the Liberty tables as a static timing analyser does (each stage's delay
   and output transition from its tables, the next stage's input transition being the table's
   transition, only the clk pin's transition taken from the bench). They must agree within 10 %.
   A stage's delay also depends on the shape of its input edge, which NLDM tables describe by
   the 20-80 % transition alone (measured on the extracted provisional dulow_fa_1 at tt, A->S:
   -4 % to +9 % between a linear ramp, a flip-flop's Q and an inverter's output of equal
   transition): single stages scatter more than arrivals.
"""
import argparse
import math
import re
import sys
import time
from pathlib import Path

from . import cells as cellsmod, extract, kit, library, spice, tile
from .views import liberty

OUT = kit.BUILD / "slice"
BITS = 2
TOP = f"dulow_acc{BITS}"
PERIOD = 1e-3
TOL = 0.10
REPORT = kit.REPO / "reports" / "slice.md"


class SliceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------- layout, pex
def build_layout(out: Path = OUT) -> dict:
    """Tile and extract dulow_acc2; -> paths."""
    mdir = out / "macro"
    gds = out / f"{TOP}.gds"
    cdls = [str(cellsmod.CELLS / c / f"{c}.cdl") for c in tile.Lib().cells()]
    rc = tile.main(["--bits", str(BITS), "--macro-dir", str(mdir), "--out-gds", str(gds), "--label-nets",
                    "--cdl", *cdls])
    if rc:
        raise SliceError(f"the tiler failed on {TOP} (see above)")
    cdl = mdir / f"{TOP}.cdl"
    # flat: see extract.flat_copy (the hierarchical extraction drops the cells' capacitors)
    flat = extract.flat_copy(gds, TOP, out / f"{TOP}_flat.gds")
    pex = extract.extract(TOP, gds=flat, cdl=cdl, out=out / f"{TOP}.spice")
    return dict(gds=flat, cdl=cdl, pex=pex, gl=mdir / f"{TOP}_gl.v")


# ------------------------------------------------------------------------------- the stimulus
def sequence(n_edges: int = 5, x: int = 1):
    """[(sum before, sum after)] for each rising edge after reset, x constant."""
    s, out = 0, []
    for _ in range(n_edges):
        out.append((s, (s + x) % (1 << BITS)))
        s = (s + x) % (1 << BITS)
    return out


def bits(v, i):
    return (v >> i) & 1


def stages(seq, x: int = 1):
    """Stages whose input alone switches at an edge: (edge k, cell, inst, inp net, out net,
    related pin, out pin, state of the other inputs, out rises)."""
    st = []
    for k, (a, b) in enumerate(seq):
        st.append((k, "dulow_buf_2", "clkbuf_0", "clk", "clk_g0", "A", "X", {}, True))
        s0a, s0b = bits(a, 0), bits(b, 0)
        s1a, s1b = bits(a, 1), bits(b, 1)
        x0, x1 = bits(x, 0), bits(x, 1)
        if s0a != s0b:
            st.append((k, "dulow_dfrbp_1", "s0_ff", "clk_g0", "sum[0]", "CLK", "Q", {}, bool(s0b)))
            c1a, c1b = int(s0a + x0 >= 2), int(s0b + x0 >= 2)      # CI of slice 0 is VSS
            if c1a != c1b:
                st.append((k, "dulow_fa_1", "s0_fa", "sum[0]", "c1", "A", "CO", {"B": x0, "CI": 0}, bool(c1b)))
            d0a, d0b = s0a ^ x0, s0b ^ x0
            if d0a != d0b:
                st.append((k, "dulow_fa_1", "s0_fa", "sum[0]", "d0", "A", "S", {"B": x0, "CI": 0}, bool(d0b)))
            if s1a == s1b and c1a != c1b:
                d1a, d1b = s1a ^ x1 ^ c1a, s1a ^ x1 ^ c1b
                if d1a != d1b:
                    st.append((k, "dulow_fa_1", "s1_fa", "c1", "d1", "CI", "S", {"A": s1a, "B": x1}, bool(d1b)))
    return st


def _node(net):
    """ngspice name of a macro net. The labelled internal nets are ports of the extracted
    subcircuit (kpex makes every labelled net a port), so every probed net is a top-level node."""
    return net.replace("[", "_").replace("]", "").replace("\\", "")


def deck(pex: Path, corner: str, seq, slew: float, x: int = 1) -> tuple:
    vdd = library.VDD
    text = pex.read_text()
    ports = extract.subckt_ports(pex, TOP)
    n = len(seq)
    tr = slew / 0.6                                   # 0-100 % ramp of a 20-80 % slew
    t_rst = PERIOD / 4
    edges = [PERIOD / 2 + k * PERIOD for k in range(n)]
    tend = edges[-1] + PERIOD / 2
    clk = ["0 0"]
    for t in edges:
        clk += [f"{t:.9g} 0", f"{t + tr:.9g} {vdd}", f"{t + PERIOD / 2 - tr:.9g} {vdd}",
                f"{t + PERIOD / 2:.9g} 0"]
    L = [f"* {TOP} extracted, {corner}, VDD={vdd}", spice.lib_lines(corner).strip(),
         f".option temp={library.TEMP} tnom={library.TEMP} method=gear", text,
         f"VSUP vdd 0 {vdd}", f"VCLK clk 0 PWL({' '.join(clk)})",
         f"VRST rst_n 0 PWL(0 0 {t_rst:.9g} 0 {t_rst + tr:.9g} {vdd})"]
    conn = []
    for p in ports:
        if p == "VDD":
            conn.append("vdd")
        elif p in ("VSS", "VSUBS", "sub!"):
            conn.append("0")
        else:
            conn.append(_node(p))
    for i in range(BITS):
        L.append(f"VX{i} x_{i} 0 {vdd * bits(x, i)}")
    L.append(f"XDUT {' '.join(conn)} {TOP}")
    meas = []
    for k, t in enumerate(edges):
        for i in range(BITS):
            L.append(f".meas tran q_{k}_{i} FIND v(sum_{i}) AT={t + PERIOD * 0.45:.9g}")
    for j, (k, cell, inst, a, b, rp, op, state, rises) in enumerate(stages(seq, x)):
        td = edges[k] - PERIOD / 100
        ain = _node(a)
        a_rises = True if a in ("clk", "clk_g0") else None
        if a_rises is None:      # the input's own edge: it is the previous stage's output
            a_rises = next(s[8] for s in stages(seq, x) if s[0] == k and s[4] == a)
        e_in, e_out = ("RISE" if a_rises else "FALL"), ("RISE" if rises else "FALL")
        lo, hi = 0.2 * vdd, 0.8 * vdd
        L.append(f".meas tran d_{j} TRIG v({ain}) VAL={vdd / 2} TD={td:.9g} {e_in}=1 "
                 f"TARG v({_node(b)}) VAL={vdd / 2} TD={td:.9g} {e_out}=1")
        v1, v2 = (lo, hi) if a_rises else (hi, lo)
        L.append(f".meas tran s_{j} TRIG v({ain}) VAL={v1} TD={td:.9g} {e_in}=1 "
                 f"TARG v({ain}) VAL={v2} TD={td:.9g} {e_in}=1")
        meas.append(j)
    step = min(slew / 20, 2e-6)
    L += [f".tran {step:.3g} {tend:.9g} 0 {step:.3g}", ".end"]
    return "\n".join(L) + "\n", edges


# ------------------------------------------------------------------------------- Liberty side
def _interp(xs, ys, table, x, y):
    """Bilinear interpolation (linear extrapolation at the edges) as STA tools do."""
    def bracket(v, axis):
        i = max(0, min(len(axis) - 2, next((k for k in range(len(axis) - 1) if v <= axis[k + 1]), len(axis) - 2)))
        return i, (v - axis[i]) / (axis[i + 1] - axis[i])
    i, fx = bracket(x, xs)
    j, fy = bracket(y, ys)
    a = table[i][j] * (1 - fy) + table[i][j + 1] * fy
    b = table[i + 1][j] * (1 - fy) + table[i + 1][j + 1] * fy
    return a * (1 - fx) + b * fx


def _when_ok(when: str, state: dict) -> bool:
    if not when:
        return True
    for lit in when.split("&"):
        name = lit.strip().lstrip("!")
        want = 0 if lit.strip().startswith("!") else 1
        if name not in state or state[name] != want:
            return False
    return True



def pin_cap(lib, cell, pin) -> float:
    p = liberty.groups(liberty.cell(lib, cell), "pin", pin)
    if not p:
        raise SliceError(f"no pin {cell}/{pin} in the Liberty file")
    return float(p[0]["attrs"]["capacitance"])


def _lookup(lib, cell, rp, op, state, table, slew_lib, load_lib) -> float:
    """Interpolated value of one table (cell_rise, rise_transition, ...) of the arc rp->op whose
    `when` matches `state`."""
    tmpl = {t["name"]: t["attrs"] for t in liberty.groups(lib, "lu_table_template")}
    pin = liberty.groups(liberty.cell(lib, cell), "pin", op)[0]
    for t in liberty.groups(pin, "timing"):
        a = t["attrs"]
        if a.get("related_pin") != rp or not _when_ok(a.get("when", ""), state):
            continue
        g = next(g for g in t["groups"] if g["type"] == table)
        tt = tmpl[g["name"]]
        xs = [float(v) for v in (g["attrs"].get("index_1") or tt["index_1"])[0].split(",")]
        ys = [float(v) for v in (g["attrs"].get("index_2") or tt["index_2"])[0].split(",")]
        return _interp(xs, ys, liberty.values(g), slew_lib, load_lib)
    raise SliceError(f"no timing arc {cell} {rp}->{op} for state {state} in the Liberty file")


def table_delay(lib, cell, rp, op, state, rises, slew_lib, load_lib) -> float:
    return _lookup(lib, cell, rp, op, state, "cell_rise" if rises else "cell_fall", slew_lib, load_lib)


def table_transition(lib, cell, rp, op, state, rises, slew_lib, load_lib) -> float:
    return _lookup(lib, cell, rp, op, state, "rise_transition" if rises else "fall_transition",
                   slew_lib, load_lib)


def arrivals(rows, lib, clk_slew_lib) -> list:
    """Arrival times at each stage's output net per edge: simulated (sum of the measured 50 %
    stage delays from clk) and propagated through the tables (delay and transition from the
    tables, starting from the clk transition). -> [{edge, net, sim, table, err, ok}] (seconds)."""
    tu = units(lib)[0]
    out = []
    for k in sorted({r["edge"] for r in rows}):
        at = {"clk": (0.0, 0.0, clk_slew_lib)}           # net -> (sim, table, table slew)
        for r in (x for x in rows if x["edge"] == k):
            a, b = r["net"].split("->")
            if a not in at or r["sim"] is None:
                continue
            sim0, tab0, sl = at[a]
            d = table_delay(lib, r["cell"], r["rp"], r["op"], r["state"], r["rises"], sl, r["load"])
            tr = table_transition(lib, r["cell"], r["rp"], r["op"], r["state"], r["rises"], sl, r["load"])
            at[b] = (sim0 + r["sim"], tab0 + d * tu, tr)
            err = (at[b][0] - at[b][1]) / at[b][1]
            out.append(dict(edge=k, net=b, rises=r["rises"], sim=at[b][0], table=at[b][1], err=err,
                            ok=abs(err) <= TOL))
    return out


def units(lib) -> tuple:
    """(seconds per Liberty time unit, farads per capacitance unit)."""
    tu = lib["attrs"].get("time_unit", "1ns")
    m = re.fullmatch(r"1(ns|us|ps)", tu)
    t = {"ns": 1e-9, "us": 1e-6, "ps": 1e-12}[m.group(1)]
    cu = lib["attrs"].get("capacitive_load_unit", ["1", "ff"])
    c = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12}[cu[1].lower()]
    return t, c


# receivers of each probed net in dulow_acc2 (gate-level netlist: dulow.tile.build_netlist)
def receivers(nl) -> dict:
    out = {}
    for ins in nl.insts:
        cellobj = cellsmod.load(ins.cell)
        for pin, net in ins.conns.items():
            if net is not None and pin in cellobj.inputs:
                out.setdefault(net, []).append((ins.cell, ins.name, pin))
    return out


def wire_caps(pex: Path, nl) -> dict:
    """Routing capacitance (fF) of each macro net: what the flat extraction puts on the net, less
    what the cells' own extractions put on the pins it connects (the Liberty tables include
    those: the pin's own parasitics load the driver in the characterisation)."""
    tot = extract.total_caps(pex)            # the slice is extracted flat: one subcircuit
    cellcap = {c: extract.total_caps(extract.PEX / f"{c}.spice") for c in {i.cell for i in nl.insts}}
    out = {}
    for net in {n for i in nl.insts for n in i.conns.values() if n}:
        cands = [k for k in tot if k.lower() in (net.lower(), _node(net).lower())]
        if cands:
            own = sum(cellcap[i.cell].get(p, 0.0) for i in nl.insts for p, n in i.conns.items() if n == net)
            out[net] = max(0.0, tot[cands[0]] - own)
    return out


def run(corners=("tt", "ss"), out: Path = OUT, lib_dir: Path = None) -> dict:
    t0 = time.time()
    paths = build_layout(out)
    t_build = time.time() - t0
    nl = tile.build_netlist(BITS)
    rx = receivers(nl)
    wires = wire_caps(paths["pex"], nl)
    seq = sequence()
    st = stages(seq)
    res = dict(paths={k: str(v) for k, v in paths.items()}, build_s=t_build, corners={}, wires=wires)
    for corner in corners:
        lib = liberty.read(Path(lib_dir or kit.REPO / "lib" / "lib") / library.liberty_name(corner))
        tu, cu = units(lib)
        tmpl = liberty.groups(lib, "lu_table_template")[0]["attrs"]
        slews = [float(v) for v in tmpl["index_1"][0].split(",")]
        slew = slews[len(slews) // 2] * tu
        text, edges = deck(paths["pex"], corner, seq, slew)
        t = time.time()
        log = spice.run(text, out / corner, name="slice", timeout=3000)
        m = spice.measures(log)
        sim_s = time.time() - t
        caps = []
        for k, (a, b) in enumerate(seq):
            got = 0
            for i in range(BITS):
                v = m.get(f"q_{k}_{i}")
                if v is None or 0.1 * library.VDD < v < 0.9 * library.VDD:
                    got = None
                    break
                got |= (v > library.VDD / 2) << i
            caps.append((k, b, got))
        rows = []
        for j, (k, cell, inst, a, b, rp, op, state, rises) in enumerate(st):
            d, s = m.get(f"d_{j}"), m.get(f"s_{j}")
            load = sum(pin_cap(lib, c, p) for c, _, p in rx.get(b, [])) + wires.get(b, 0.0) * 1e-15 / cu
            row = dict(edge=k, stage=f"{inst} {rp}->{op}", net=f"{a}->{b}", rises=rises, state=state,
                       sim=d, slew=s, load=load, cell=cell, rp=rp, op=op)
            if d is None or s is None:
                row.update(table=None, err=None, ok=False)
            else:
                tab = table_delay(lib, cell, rp, op, state, rises, s / tu, load) * tu
                err = (d - tab) / tab
                row.update(table=tab, err=err, ok=abs(err) <= TOL)
            rows.append(row)
        arr = arrivals(rows, lib, slew / tu)
        res["corners"][corner] = dict(captures=caps, stages=rows, arrivals=arr, sim_s=sim_s, slew=slew)
    # run times stay in build/ (reports/slice.md carries none: they vary from run to run)
    kit.write_times(out / "times.json", {"layout and extraction s": round(t_build, 1),
                                         **{f"ngspice {c} s": round(r["sim_s"], 1)
                                            for c, r in res["corners"].items()}})
    return res


def report(res: dict) -> str:
    """reports/slice.md; no run times (build/slice/times.json), so a rerun gives the same text."""
    L = ["# Two chained slices of the accumulator, extracted (brief P2)", "",
         "Written by `python -m dulow.slice` (`make slice`; run by tests/test_slice.py).", "",
         __doc__.split("\n\n", 2)[2].strip(), "",
         "Wire capacitance per net (fF): " +
         ", ".join(f"{n} {v:.2f}" for n, v in sorted(res["wires"].items())) + ".", ""]
    for corner, r in res["corners"].items():
        ok_caps = all(got == want for _, want, got in r["captures"])
        L += [f"## {corner}, VDD = {library.VDD:.2f} V, {library.TEMP} C", "",
              f"clk slew (20-80 %) {r['slew'] * 1e6:.3g} us.", "",
              "Captured sum after each rising edge (expected / simulated): " +
              ", ".join(f"{w}/{g}" for _, w, g in r["captures"]) +
              f" -> **{'pass' if ok_caps else 'FAIL'}**", "",
              "Sum and carry arrival times from the clk pin (50 %), simulated and propagated through "
              "the Liberty tables:", "",
              "| edge | net | out | ngspice (us) | Liberty (us) | diff | verdict |",
              "|---:|---|---|---:|---:|---:|---|"]
        for x in r["arrivals"]:
            L.append(f"| {x['edge']} | {x['net']} | {'rise' if x['rises'] else 'fall'} | {x['sim'] * 1e6:.3f} | "
                     f"{x['table'] * 1e6:.3f} | {x['err'] * 100:+.1f} % | {'pass' if x['ok'] else 'FAIL'} |")
        L += ["", "Single stages (table at the simulated input transition):", "",
              "| edge | stage | net | out | state | input slew (us) | load (fF) | ngspice (us) | Liberty (us) | diff | verdict |",
              "|---:|---|---|---|---|---:|---:|---:|---:|---:|---|"]
        for x in r["stages"]:
            st = "&".join(f"{'' if v else '!'}{p}" for p, v in x["state"].items()) or "-"
            f = lambda v: "-" if v is None else f"{v * 1e6:.3f}"
            diff = "-" if x["err"] is None else f"{x['err'] * 100:+.1f} %"
            L.append(f"| {x['edge']} | {x['stage']} | {x['net']} | {'rise' if x['rises'] else 'fall'} | {st} | "
                     f"{f(x['slew'])} | {x['load']:.2f} | {f(x['sim'])} | {f(x['table'])} | "
                     f"{diff} | "
                     f"{'pass' if x['ok'] else 'FAIL'} |")
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dulow slice", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="*", default=["tt", "ss"])
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--lib-dir", type=Path, default=None, help="Liberty folder (default lib/lib)")
    a = ap.parse_args(argv)
    try:
        res = run(a.corners, lib_dir=a.lib_dir)
    except (SliceError, extract.ExtractError, spice.SpiceError, spice.SpiceHang, kit.KitError, liberty.LibertyError,
            tile.TileError, OSError) as e:
        print(f"dulow slice: error: {e}", file=sys.stderr)
        return 1
    text = report(res)
    tmp = a.report.with_name(a.report.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(a.report)
    print(text)
    bad = [c for c, r in res["corners"].items()
           if not all(x["ok"] for x in r["stages"] + r["arrivals"])
           or not all(w == g for _, w, g in r["captures"])]
    return 2 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
