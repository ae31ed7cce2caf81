"""Characterisation and views (brief K6, K7, F3, F7; the C rows' views): the committed lib/ files equal the regenerated ones,
the tables agree with separate simple benches, planted faults are caught, and the tools
(OpenSTA, Yosys, Icarus) read the views."""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dulow import cells as cellsmod
from dulow import characterise, kit, library, spice
from dulow.views import liberty

from .committed import committed
from . import rows

REPO = kit.REPO
OUT = REPO / "build" / "dulow-lib"        # what `make lib` regenerated in this run
LIBDIR = REPO / "lib"
TOL = 0.10


def lib_path(corner, root=LIBDIR):
    return root / "lib" / library.liberty_name(corner)


# ---------------------------------------------------------------- byte for byte

def regenerated_files():
    files = sorted(p for p in OUT.rglob("*") if p.is_file() and p.suffix in (".lib", ".v", ".lef", ".cdl", ".md")
                   and p.name != "characterisation.md")
    return files


@pytest.mark.brief(*rows.WITH_VIEWS, "C20", "K6")
def test_regenerated_equal_committed():
    assert (OUT / ".stamp").exists(), "run `make lib` first (make test does)"
    files = regenerated_files()
    assert any(f.suffix == ".lib" for f in files)
    bad = []
    for f in files:
        rel = "lib/" + str(f.relative_to(OUT))
        if f.read_text() != committed(rel):
            bad.append(rel)
    assert not bad, f"regenerated views differ from the committed ones: {bad}"
    # and nothing committed that is no longer generated
    ls = subprocess.run(["git", "ls-files", "lib"], cwd=REPO, capture_output=True, text=True).stdout.split()
    gen = {"lib/" + str(f.relative_to(OUT)) for f in files}
    # the always-on Liberty set is make aon's (build/dulow-lib-aon), checked by tests/test_aon.py
    aon = {f"lib/lib/{library.liberty_name(c, t)}" for t in library.AON_TEMPS for c in library.CORNERS}
    stale = [x for x in ls if x not in gen and x not in aon and not x.endswith(".gitkeep")]
    assert not stale, f"committed views no longer generated: {stale}"


def test_characterisation_report_equals_committed():
    """reports/characterisation.md is what `make lib` wrote in this run (no run times, no core
    count: those are in build/dulow-lib/times.json)."""
    assert (OUT / ".stamp").exists(), "run `make lib` first (make test does)"
    assert (OUT / "characterisation.md").read_text() == committed("reports/characterisation.md"), \
        f"reports/characterisation.md differs from this run's {OUT / 'characterisation.md'}: commit the rebuild"


COST_KINDS = {"probe", "combinational timing", "leakage", "flip-flop clock-to-Q",
              "flip-flop constraints", "flip-flop leakage"}


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_build_writes_cost_per_corner_and_entry_type():
    """build/dulow-lib/cost.json: per (corner, temperature) point of `make lib` (the 25 C set,
    library.BUILD_TEMPS: "ss 25 C"; make aon writes its own) and entry type the ngspice CPU seconds, decks,
    simulations and timepoints of this run's characterisation; the simulations of the
    combinational timing decks are the instances the tables need (every arc group, input
    transition and load)."""
    import json
    cost = json.loads((OUT / "cost.json").read_text())
    want = {characterise.point_label(c, t) for t in library.BUILD_TEMPS for c in library.CORNERS}
    assert set(cost) == want and len(want) == 3 * len(library.BUILD_TEMPS), sorted(cost)
    groups = 0
    for n in cellsmod.names():
        arcs = characterise.arcs_of(cellsmod.load(n))
        for k, a in enumerate(arcs):
            a.key = k
        groups += len(characterise.instances(arcs, 0, 0))
    for c, rows_ in cost.items():
        kinds = set(rows_) - {"total", "by cell"}
        assert kinds == COST_KINDS, f"{c}: entry types {sorted(kinds)}"
        for k in kinds:
            r = rows_[k]
            assert r["ngspice CPU s"] > 0 and r["decks"] >= 1 and r["simulations"] >= 1, (c, k, r)
            if k not in ("leakage", "probe"):
                assert r["timepoints"] > 0, (c, k, r)
        # every instance once; a deck rerun with another method (listed in the report) runs its
        # instances again
        reruns = "rerun with another integration method" in (OUT / "characterisation.md").read_text()
        want = groups * characterise.NSLEW * characterise.NLOAD
        got = rows_["combinational timing"]["simulations"]
        assert got == want or (reruns and got > want), (c, rows_["combinational timing"], want)
        tot = rows_["total"]["ngspice CPU s"]
        assert abs(tot - sum(rows_[k]["ngspice CPU s"] for k in kinds)) < 0.1 * len(kinds), (c, tot)


# ---------------------------------------------------------------- independent benches

_LOGS = {}


def _run(deck: str, workdir: Path, name: str) -> str:
    """spice.run, once per deck text in this test session: the planted-fault tests (a halved
    delay, a leakage x10) compare their damaged tables with the same independent benches that
    test_delays_agree_with_bench[tt], test_leakage_agrees_with_op[tt] and
    tests/test_ff_leakage.py ran, instead of simulating the identical decks again."""
    if deck not in _LOGS:
        _LOGS[deck] = spice.run(deck, workdir, name)
    return _LOGS[deck]


def _bench_delay(cell, inp, out, state, sense, slew_us, load_ff, edge, corner, workdir):
    """One cell, one input edge, one load: the 50 % delay in us. A plain bench of its own."""
    v = library.VDD
    full = slew_us / 0.6
    t0 = 10 * slew_us + 0.1
    if edge == "rise":
        src = f"PWL(0 0 {t0}u 0 {t0 + full}u {v})"
    else:
        src = f"PWL(0 {v} {t0}u {v} {t0 + full}u 0)"
    nets = {p: p.lower() for p in cell.pins}
    nets["VSS"] = "0"
    lines = [f"* bench {cell.name} {inp}->{out}", spice.lib_lines(corner).strip(),
             f".option temp={library.TEMP} tnom={library.TEMP}", characterise.spice_subckt(cell),
             f"Vdd vdd 0 {v}"]
    for p in cell.inputs:
        lines.append(f"V{p} {nets[p]} 0 {src if p == inp else (v if state[p] else 0)}")
    lines.append("X1 " + " ".join(nets[p] for p in cell.pins) + f" {cell.name}")
    lines.append(f"C1 {nets[out]} 0 {load_ff}f")
    out_rises = (edge == "rise") == (sense == "positive_unate")
    lines.append(f".meas tran d TRIG v({nets[inp]}) VAL={v / 2} {edge.upper()}=1 "
                 f"TARG v({nets[out]}) VAL={v / 2} {'RISE' if out_rises else 'FALL'}=1")
    lines += [f".tran {slew_us / 50}u {t0 + full + 200 * slew_us}u", ".end"]
    m = spice.measures(_run("\n".join(lines) + "\n", workdir / f"bench_{cell.name}_{edge}",
                                 "bench"))
    return m["d"] * 1e6, out_rises


def _timing_groups(lib, cname):
    c = liberty.groups(lib, "cell", cname)[0]
    out = []
    for pin in liberty.groups(c, "pin"):
        for t in liberty.groups(pin, "timing"):
            if t["attrs"].get("timing_type", "combinational") == "combinational":
                out.append((pin["name"], t))
    return out


def check_delays(lib_file: Path, corner: str, workdir: Path) -> list:
    """For every cell with arcs: its first arc at the middle table point, both edges, re-simulated
    in a separate bench. Returns failure messages naming cell, arc, edge."""
    lib = liberty.read(lib_file)
    tmpl = liberty.groups(lib, "lu_table_template")[0]["attrs"]
    slews = [float(x) for x in tmpl["index_1"][0].split(",")]
    loads = [float(x) for x in tmpl["index_2"][0].split(",")]
    i, j = len(slews) // 2, len(loads) // 2
    jobs = []
    for c in liberty.groups(lib, "cell"):
        tg = _timing_groups(lib, c["name"])
        if not tg:
            continue
        cell = cellsmod.load(c["name"])
        out, t = tg[0]
        inp = t["attrs"]["related_pin"]
        others = [p for p in cell.inputs if p != inp]
        when = t["attrs"].get("when", "")
        if when:
            state = {}
            for lit in when.split("&"):
                state[lit.lstrip("!")] = 0 if lit.startswith("!") else 1
        else:   # the only sensitising state
            arc = [a for a in characterise.arcs_of(cell) if a.inp == inp and a.out == out][0]
            state = arc.state
        assert set(state) == set(others)
        tabs = {g["type"]: liberty.values(g) for g in t["groups"]}
        for edge in ("rise", "fall"):
            jobs.append((cell, inp, out, state, t["attrs"]["timing_sense"], edge, tabs, when))
    fails = []

    def one(job):
        cell, inp, out, state, sense, edge, tabs, when = job
        d, out_rises = _bench_delay(cell, inp, out, state, sense, slews[i], loads[j], edge, corner, workdir)
        table = tabs["cell_rise" if out_rises else "cell_fall"][i][j]
        if abs(table - d) > TOL * d:
            return (f"{cell.name} {inp}->{out}{' when ' + when if when else ''} input {edge}: table "
                    f"{table:.4g} us, bench {d:.4g} us (slew {slews[i]} us, load {loads[j]} fF)")
        return None

    with cf.ThreadPoolExecutor(max_workers=4) as ex:
        fails = [r for r in ex.map(one, jobs) if r]
    return fails, len(jobs)


def check_leakage(lib_file: Path, corner: str, workdir: Path, seq=None) -> list:
    """Every leakage_power state of every cell, by .op in a separate deck (one per cell);
    flip-flops by a transient bench. seq: None every cell, False combinational only, True
    flip-flops only (tests/test_ff_leakage.py)."""
    lib = liberty.read(lib_file)
    v = library.VDD
    fails, n = [], 0
    for c in liberty.groups(lib, "cell"):
        lps = liberty.groups(c, "leakage_power")
        if not lps:
            continue
        cell = cellsmod.load(c["name"])
        if seq is not None and (cell.kind == "seq") != seq:
            continue
        if cell.kind == "seq":
            f, k = _check_ff_leakage(cell, lps, corner, workdir)
            fails += f
            n += k
            continue
        lines = [f"* leakage {cell.name}", spice.lib_lines(corner).strip(),
                 f".option temp={library.TEMP} tnom={library.TEMP}", characterise.spice_subckt(cell)]
        ctl = []
        for k, lp in enumerate(lps):
            when = lp["attrs"].get("when", "")
            state = {lit.lstrip("!"): 0 if lit.startswith("!") else 1 for lit in when.split("&") if lit}
            lines.append(f"Vdd{k} vdd{k} 0 {v}")
            nets = {p: f"{p.lower()}_{k}" for p in cell.pins}
            nets["VSS"], nets["VDD"] = "0", f"vdd{k}"
            for p in cell.inputs:
                lines.append(f"V{p}_{k} {nets[p]} 0 {v if state[p] else 0}")
            lines.append(f"X{k} " + " ".join(nets[p] for p in cell.pins) + f" {cell.name}")
            ctl += [f"let leak{k} = -i(vdd{k})*{v}", f"print leak{k}"]
        lines += [".control", "op"] + ctl + [".endc", ".end"]
        m = spice.measures(_run("\n".join(lines) + "\n", workdir / f"leak_{cell.name}", "leak"))
        for k, lp in enumerate(lps):
            n += 1
            val = float(lp["attrs"]["value"])
            sim = m[f"leak{k}"] * 1e12
            if abs(val - sim) > TOL * abs(sim):
                fails.append(f"{cell.name} leakage when {lp['attrs'].get('when', '(always)')}: table "
                             f"{val:.4g} pW, .op {sim:.4g} pW")
    return fails, n


def _check_ff_leakage(cell, lps, corner, workdir):
    """Flip-flop leakage per state (when over D, CLK, RESET_B and Q): a transient bench of its
    own, every state reached by the characteriser's documented sequence
    (characterise.ff_leak_sequence) on a time unit of 200 us with 10 us edges, then held to
    2 ms; supply current averaged over the last 10 %, Q read at the end (a bench that did not
    reach the state is a failure, not a leakage value). Its time step is ngspice's error control
    with chgtol 1e-18 C: at the default 1e-14 C (above every node charge of the cell) the
    control does not act, 5 us steps crossed the edges and, at ff, the latch lost its stored 1
    when D fell (the bench then read the !Q state's 43.1 pW for !D&!CLK&RESET_B&Q)."""
    U, EDGE, TEND = 200.0, 10.0, 10000.0
    v = library.VDD
    ck, d, rb, q, qn = characterise.ff_pins(cell)
    lines = [f"* ff leakage {cell.name}", spice.lib_lines(corner).strip(),
             f".option temp={library.TEMP} tnom={library.TEMP}", characterise.spice_subckt(cell)]
    meas = []
    states = []
    for k, lp in enumerate(lps):
        when = lp["attrs"]["when"]
        lit = {x.lstrip("!"): 0 if x.startswith("!") else 1 for x in when.split("&")}
        st = {p: lit[p] for p in cell.inputs}
        st["Q"] = lit[q]
        states.append(st)
        nets = {p: f"{p.lower()}_{k}" for p in cell.pins}
        nets["VSS"], nets["VDD"] = "0", f"vdd{k}"
        lines.append(f"Vdd{k} vdd{k} 0 {v}")
        for p, (init, events) in characterise.ff_leak_sequence(cell, st).items():
            pts, lvl = [(0, init)], init
            for t, new in events:
                pts += [(t * U, lvl), (t * U + EDGE, new)]
                lvl = new
            lines.append(f"V{p}_{k} {nets[p]} 0 PWL(" + " ".join(f"{t:g}u {x * v:g}" for t, x in pts) + ")")
        lines.append(f"X{k} " + " ".join(nets[p] for p in cell.pins) + f" {cell.name}")
        meas.append(f".meas tran leak{k} AVG i(vdd{k}) FROM={0.9 * TEND:g}u TO={TEND:g}u")
        meas.append(f".meas tran q{k} FIND v({nets[q]}) AT={TEND:g}u")
    lines += meas + [".option chgtol=1e-18 abstol=1e-14 trtol=1", f".tran 0.2u {TEND:g}u 0 10u", ".end"]
    m = spice.measures(_run("\n".join(lines) + "\n", workdir / f"leak_{cell.name}", "leak"))
    fails = []
    for k, lp in enumerate(lps):
        if abs(m[f"q{k}"] - states[k]["Q"] * v) > 0.1 * v:
            fails.append(f"{cell.name}: the bench did not reach {lp['attrs']['when']} "
                         f"(Q at {m[f'q{k}']:.4g} V)")
            continue
        val = float(lp["attrs"]["value"])
        sim = -m[f"leak{k}"] * v * 1e12
        if abs(val - sim) > TOL * abs(sim):
            fails.append(f"{cell.name} leakage when {lp['attrs']['when']}: table "
                         f"{val:.4g} pW, transient bench {sim:.4g} pW")
    return fails, len(lps)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    os.environ["OMP_NUM_THREADS"] = "1"
    return tmp_path_factory.mktemp("libbench")


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_every_cell_has_arc_and_leakage():
    lib = liberty.read(lib_path("tt"))
    names = [c["name"] for c in liberty.groups(lib, "cell")]
    assert names == cellsmod.names()
    for n in names:
        cell = cellsmod.load(n)
        if cell.kind in ("logic", "seq"):
            assert _timing_groups(lib, n) or cell.kind == "seq", f"{n}: no timing arc"
        if cell.kind in ("logic", "tie", "seq"):
            assert liberty.groups(liberty.groups(lib, "cell", n)[0], "leakage_power"), f"{n}: no leakage"


@pytest.mark.brief(*rows.WITH_VIEWS, "K7")
@pytest.mark.parametrize("corner", library.CORNERS)
def test_delays_agree_with_bench(corner, work):
    fails, n = check_delays(lib_path(corner), corner, work)
    assert n > 0
    assert not fails, "\n".join(fails)


@pytest.mark.brief(*rows.WITH_VIEWS)
@pytest.mark.parametrize("corner", library.CORNERS)
def test_leakage_agrees_with_op(corner, work):
    # combinational cells here; the flip-flop's states in tests/test_ff_leakage.py
    fails, n = check_leakage(lib_path(corner), corner, work, seq=False)
    assert n > 0
    assert not fails, "\n".join(fails)


def _planted(tmp, mutate):
    """Copy of the tt Liberty with one number changed; returns (path, description)."""
    text = lib_path("tt").read_text()
    new, what = mutate(text)
    assert new != text
    p = tmp / "planted.lib"
    p.write_text(new)
    return p, what


@pytest.mark.brief("F7", "K7")
def test_halved_delay_is_caught(work):
    lib = liberty.read(lib_path("tt"))
    cname = next(c["name"] for c in liberty.groups(lib, "cell") if _timing_groups(lib, c["name"]))
    out, t = _timing_groups(lib, cname)[0]
    tabs = {g["type"]: liberty.values(g) for g in t["groups"]}
    cr = tabs["cell_rise"]
    i = len(cr) // 2
    row = cr[i]
    j = len(row) // 2

    def mutate(text):
        # the first cell_rise table of that cell: halve its middle entry
        start = text.index(f"cell ({cname})")
        k = text.index("cell_rise", start)
        rs = text.index('"', text.index("values", k))
        lines = text[rs:].split("\n")
        vals = lines[i].strip().strip('", \\').split(", ")
        vals[j] = liberty.fmt(float(vals[j]) / 2)
        lines[i] = lines[i].split('"')[0] + '"' + ", ".join(vals) + '"' + lines[i].split('"')[-1]
        return text[:rs] + "\n".join(lines), f"{cname} cell_rise"

    p, what = _planted(work, mutate)
    fails, _ = check_delays(p, "tt", work)
    assert len(fails) == 1, fails
    assert fails[0].startswith(f"{cname} {t['attrs']['related_pin']}->{out}"), fails


@pytest.mark.brief("F3")
def test_leakage_times_ten_is_caught(work):
    lib = liberty.read(lib_path("tt"))
    c = next(c for c in liberty.groups(lib, "cell") if len(liberty.groups(c, "leakage_power")) > 1)
    lp = liberty.groups(c, "leakage_power")[1]
    when = lp["attrs"]["when"]

    def mutate(text):
        start = text.index(f"cell ({c['name']})")
        k = text.index(f'when : "{when}";', start)
        vs = text.index("value : ", k) + len("value : ")
        ve = text.index(";", vs)
        return text[:vs] + liberty.fmt(float(text[vs:ve]) * 10) + text[ve:], when

    p, _ = _planted(work, mutate)
    fails, _ = check_leakage(p, "tt", work)
    assert len(fails) == 1, fails
    assert fails[0].startswith(f"{c['name']} leakage when {when}:"), fails


# ---------------------------------------------------------------- tools read the views

@pytest.mark.brief(*rows.WITH_VIEWS, "K5")
def test_opensta_reads_and_times(tmp_path):
    if not shutil.which("sta"):
        pytest.fail("OpenSTA (sta) not installed")
    names = cellsmod.names()
    logic = [cellsmod.load(n) for n in names if cellsmod.load(n).kind == "logic"]
    # a chain: every logic cell, first input from the previous output, other inputs from ports
    L, prev, k = ["module top(input a, input b, output y);"], "a", 0
    for c in logic:
        out = c.outputs[0]
        conns = []
        for p in c.inputs:
            conns.append(f".{p}({prev if p == c.inputs[0] else 'b'})")
        L.append(f"  wire n{k};")
        conns.append(f".{out}(n{k})")
        for o in c.outputs[1:]:
            L.append(f"  wire u{k}_{o};")
            conns.append(f".{o}(u{k}_{o})")
        L.append(f"  {c.name} u{k} ({', '.join(conns)});")
        prev = f"n{k}"
        k += 1
    L += [f"  assign y = {prev};", "endmodule"]
    (tmp_path / "top.v").write_text("\n".join(L) + "\n")
    for corner in library.CORNERS:
        tcl = tmp_path / f"{corner}.tcl"
        tcl.write_text(f"read_liberty {lib_path(corner)}\nread_verilog {tmp_path / 'top.v'}\n"
                       "link_design top\ncreate_clock -name v -period 10000\n"
                       "set_input_delay 0 -clock v [all_inputs]\nset_output_delay 0 -clock v [all_outputs]\n"
                       "set_load 2 [all_outputs]\nreport_checks -digits 4\nexit\n")
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                           text=True, timeout=120)
        text = p.stdout + p.stderr
        assert p.returncode == 0, text
        assert "Warning" not in text and "Error" not in text, text
        assert "data arrival time" in text and "slack (MET)" in text, text
        assert f"u{k - 1}/" in text, text


def test_yosys_maps_onto_dulow(tmp_path):
    lib = lib_path("tt")
    has_ff = any(liberty.groups(c, "ff") for c in liberty.groups(liberty.read(lib), "cell"))
    src = tmp_path / "d.v"
    if has_ff:
        src.write_text("module d(input clk, input rst_n, input [1:0] a, input [1:0] b, output reg [1:0] q);\n"
                       "always @(posedge clk or negedge rst_n) if (!rst_n) q <= 0; else q <= a ^ (b & q);\n"
                       "endmodule\n")
        script = (f"read_verilog {src}; synth -top d -flatten; dfflibmap -liberty {lib}; "
                  f"abc -liberty {lib}; opt_clean; stat -liberty {lib}")
    else:
        src.write_text("module d(input [2:0] a, input [2:0] b, output [2:0] y);\n"
                       "assign y = ~(a & b) ^ {a[0], b[2:1]};\nendmodule\n")
        script = f"read_verilog {src}; synth -top d -flatten; abc -liberty {lib}; opt_clean; stat -liberty {lib}"
    lib_cells = liberty.groups(liberty.read(lib), "cell")
    bufs = [c["name"] for c in lib_cells for p in liberty.groups(c, "pin")
            if p["attrs"].get("function") in ("A", "(A)")]
    assert bufs, "no buffer cell in the Liberty: ABC cannot map without one"
    p = subprocess.run(["yosys", "-q", "-p", script + "; select -assert-none t:$*; "
                        "select -assert-any t:dulow_*"], capture_output=True, text=True, timeout=300)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text
    assert "Warning" not in text and "ERROR" not in text, text


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_verilog_compiles_in_icarus(tmp_path):
    v = LIBDIR / "verilog" / f"{library.NAME}.v"
    tb = tmp_path / "tb.v"
    inv = "dulow_inv_1"
    tb.write_text("`timescale 1ns/1ps\nmodule tb; reg a; wire y;\n"
                  f"{inv} u (.A(a), .Y(y));\n"
                  "initial begin a = 0; #100000; if (y !== 1) $fatal(1, \"inv0\"); a = 1; #10;\n"
                  "  if (y !== 1) $fatal(1, \"no specify delay\"); #200000; if (y !== 0) $fatal(1, \"inv1\");\n"
                  "  $display(\"PASS\"); $finish; end\nendmodule\n")
    p = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(v), str(tb)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    assert "PASS" in r.stdout, r.stdout + r.stderr


def test_lef_reproduces_kit_cell():
    """The LEF writer on a kit cell gives the kit LEF's pin geometry and antenna areas."""
    from dulow.views import lef
    gds = kit.stdcell("gds", "sg13g2_stdcell.gds")
    f = lef.macro_facts(gds, "sg13g2_nand2_1")
    assert f["w"] * f["dbu"] == pytest.approx(1.92) and f["h"] * f["dbu"] == pytest.approx(3.78)
    assert f["pins"]["A"]["gate"] == pytest.approx(0.2418, abs=1e-4)
    assert f["pins"]["Y"]["diff"] == pytest.approx(0.6772, abs=1e-4)
    assert [tuple(round(x * f["dbu"], 3) for x in r) for r in f["pins"]["A"]["rects"]] == [(1.27, 1.47, 1.6, 1.9)]
    area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in f["pins"]["Y"]["rects"]) * f["dbu"] ** 2
    # kit LEF Y: 0.83 1.06 1.6 1.245 / 1.34 0.62 1.6 1.245 / 0.83 1.06 1.09 3.16 (overlapping)
    assert area == pytest.approx(0.77 * 0.185 + 0.26 * 0.44 + 0.26 * 1.915, abs=1e-3)


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_lef_has_every_laid_out_cell():
    lef = (LIBDIR / "lef" / f"{library.NAME}.lef").read_text()
    from dulow.views import gds_path
    for n in cellsmod.names():
        if gds_path(n).exists():
            assert f"MACRO {n}\n" in lef, n


# ---------------------------------------------------------------- flip-flop characterisation

FF_NAME = "dulow_dfrbp_1"


@pytest.fixture(scope="module")
def ff_tt():
    """dulow_dfrbp_1 as this run's `make lib` characterised it at tt (its extracted netlist):
    the characteriser's numbers and the Liberty written from them."""
    return (kit.load_build_result(OUT / "results_tt.pkl", "make lib"),
            OUT / "lib" / library.liberty_name("tt"))


@pytest.mark.brief("C16")
def test_flipflop_values_sane(ff_tt):
    r, _ = ff_tt
    c = r["cells"][FF_NAME]
    ff = c["ff"]
    P = r["ff_period"]
    for o, (pol, t) in ff["tables"].items():
        for key in ("ck_rise", "ck_fall", "clr"):
            for i, row in enumerate(t[key]):
                for j, x in enumerate(row):
                    # positive, well inside the window, and growing with the load (the
                    # flip-flop's own inverters are not the library inverter's sizes, so the
                    # library inverter's delay is no lower bound)
                    assert 0 < x < P, (o, key, i, j, x)
                    assert j == 0 or x >= row[j - 1], (o, key, i, j, row)
        for key in ("ck_rise_tr", "ck_fall_tr", "clr_tr"):
            assert all(0 < x < P for row in t[key] for x in row), (o, key)
    k = ff["constraints"]
    assert all(abs(x) < P / 2 for x in k.values()), k
    # one edge, two verdicts: a D edge setup_x before CLK is captured, one hold_x after it is
    # not, so the edge's uncertain window [-setup_x, hold_x] cannot be negative (else an edge
    # inside it would be both); the same for the RESET_B release (recovery, removal). Mixed
    # pairs (setup_f + hold_r: a 0 held from its falling to its rising edge) may be negative in
    # a flip-flop whose rising and falling D paths differ: dulow_dfrbp_1 (contention-less) at
    # tt, setup_r 0.840 / hold_r -0.504, setup_f 0.336 / hold_f 0.168 us: a rising D needs
    # 0.84 us to be captured, so one 0.504 us before the edge is not, and the 0 stays.
    assert k["setup_r"] + k["hold_r"] > 0 and k["setup_f"] + k["hold_f"] > 0, k
    assert k["recovery"] + k["removal"] > 0, k
    assert min(k["mpwh"], k["mpwl"], k["mpwr"]) > 0, k
    assert all(0 < cr < 20 and 0 < cf < 20 for cr, cf in ff["caps"].values()), ff["caps"]
    assert len(c["leakage"]) == 12 and all(x > 0 for _, x in c["leakage"]), c["leakage"]


@pytest.mark.brief("C16", "K5")
def test_flipflop_liberty_read_by_opensta_and_mapped_by_yosys(ff_tt, tmp_path):
    _, lib = ff_tt
    v = tmp_path / "ff.v"
    v.write_text(f"module top(input clk, input rst_n, input d, output q);\n"
                 f"  wire q1, q1n, q2n, n;\n"
                 f"  {FF_NAME} f1 (.D(d), .CLK(clk), .RESET_B(rst_n), .Q(q1), .Q_N(q1n));\n"
                 f"  dulow_inv_1 u (.A(q1), .Y(n));\n"
                 f"  {FF_NAME} f2 (.D(n), .CLK(clk), .RESET_B(rst_n), .Q(q), .Q_N(q2n));\n"
                 "endmodule\n")
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {v}\nlink_design top\n"
                   "create_clock -name clk -period 100 [get_ports clk]\n"
                   "set_input_delay 0 -clock clk [list [get_ports d] [get_ports rst_n]]\n"
                   "set_output_delay 0 -clock clk [get_ports q]\nset_load 2 [all_outputs]\n"
                   "report_checks -path_delay min_max -digits 4\n"
                   "report_check_types -max_slew -max_capacitance -min_pulse_width -verbose\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=120)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text
    assert "Warning" not in text and "Error" not in text, text
    # the register-to-register path through the inverter, with its setup and hold checks
    assert "f2/D" in text and "library setup time" in text and "library hold time" in text, text
    src = tmp_path / "d.v"
    src.write_text("module d(input clk, input rst_n, input a, output reg q);\n"
                   "always @(posedge clk or negedge rst_n) if (!rst_n) q <= 0; else q <= a;\n"
                   "endmodule\n")
    p = subprocess.run(["yosys", "-p", f"read_verilog {src}; synth -top d; dfflibmap -liberty {lib}; "
                        f"select -assert-none t:$_DFF_*; select -assert-count 1 t:{FF_NAME}"],
                       capture_output=True, text=True, timeout=300)
    text = p.stdout + p.stderr
    assert p.returncode == 0, text
    assert "Warning" not in text and "ERROR" not in text, text


# ---------------------------------------------------------------- every view of every cell

DELAY_ARCS = ("combinational", "rising_edge", "falling_edge", "clear", "preset")
KIT_VDDS = (f"{library.VDD:g} V", "1.2 V")


_PARSED = {}


def _liberty_cells(path: Path) -> dict:
    """{cell name: group} of a Liberty file, parsed once per text (copies share the parse)."""
    text = Path(path).read_text()
    if text not in _PARSED:
        _PARSED[text] = {c["name"]: c for c in liberty.groups(liberty.read(path), "cell")}
    return _PARSED[text]


def view_gaps(name: str) -> list:
    """What the cell's committed views (lib/) lack, as messages naming the file: the LEF macro
    with every pin; in every corner's Liberty the cell, its pins and leakage per input state
    (every state of its inputs, `when`); the Verilog module with its ports and, for each delay
    arc of the Liberty, a specify path; the CDL subcircuit; the one-page datasheet with the
    nearest sg13g2_stdcell cell simulated at the library VDD and at 1.2 V."""
    c = cellsmod.load(name)
    sig = c.inputs + c.outputs
    gaps = []
    lef_f = LIBDIR / "lef" / f"{library.NAME}.lef"
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", lef_f.read_text(), re.S | re.M)
    if not m:
        gaps.append(f"lib/lef/{lef_f.name}: no MACRO {name}")
    else:
        gaps += [f"lib/lef/{lef_f.name}: MACRO {name} has no PIN {p}" for p in sig + ["VDD", "VSS"]
                 if not re.search(rf"^\s*PIN {re.escape(p)}\n", m.group(1), re.M)]
        if not re.search(r"^\s*SIZE [\d.]+ BY [\d.]+", m.group(1), re.M):
            gaps.append(f"lib/lef/{lef_f.name}: MACRO {name} has no SIZE")
    arcs = set()
    for corner in library.CORNERS:
        lf = lib_path(corner, LIBDIR)
        where = f"lib/lib/{lf.name}"
        cg = _liberty_cells(lf).get(name)
        cg = [cg] if cg else []
        if not cg:
            gaps.append(f"{where}: no cell {name}")
            continue
        pins = {p["name"]: p for p in liberty.groups(cg[0], "pin")}
        gaps += [f"{where}: {name} has no pin {p}" for p in sig if p not in pins]
        for p in pins.values():
            for t in liberty.groups(p, "timing"):
                if t["attrs"].get("timing_type", "combinational") in DELAY_ARCS:
                    arcs.add((t["attrs"]["related_pin"], p["name"]))
        whens = [g["attrs"].get("when") for g in liberty.groups(cg[0], "leakage_power")]
        if c.kind in ("logic", "seq"):
            states = set()
            for w in whens:
                lits = dict((x.lstrip("!"), not x.startswith("!")) for x in (w or "").split("&") if x)
                states.add(tuple(lits.get(p) for p in c.inputs))
            need = 2 ** len(c.inputs)
            have = len({s for s in states if None not in s})
            if have != need:
                gaps.append(f"{where}: {name} leakage covers {have} of the {need} states of "
                            f"{', '.join(c.inputs)} (leakage_power with `when`)")
        elif c.kind == "tie" and not whens and "cell_leakage_power" not in cg[0]["attrs"]:
            gaps.append(f"{where}: {name} has no leakage")
    v = (LIBDIR / "verilog" / f"{library.NAME}.v").read_text()
    m = re.search(rf"^module {name} \(([^)]*)\);\n(.*?)^endmodule", v, re.S | re.M)
    if not m:
        gaps.append(f"lib/verilog/{library.NAME}.v: no module {name}")
    else:
        ports = {p.strip() for p in m.group(1).split(",")} - {""}
        if ports != set(sig):
            gaps.append(f"lib/verilog/{library.NAME}.v: module {name} ports {sorted(ports)}, "
                        f"the cell's {sorted(sig)}")
        paths = set(re.findall(r"\(\s*(?:posedge\s+|negedge\s+)?(\w+)\s*[*=]>\s*\(?\s*(\w+)",
                               (re.search(r"specify(.*?)endspecify", m.group(2), re.S) or [None, ""])[1]))
        gaps += [f"lib/verilog/{library.NAME}.v: module {name} has no specify path {a} -> {b} "
                 "(a delay arc of its Liberty)" for a, b in sorted(arcs - paths)]
    cdl = (LIBDIR / "cdl" / f"{library.NAME}.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {name} (.*)$", cdl, re.M | re.I)
    if not m or m.group(1).split() != c.pins:
        gaps.append(f"lib/cdl/{library.NAME}.cdl: no .SUBCKT {name} {' '.join(c.pins)}")
    ds = LIBDIR / "doc" / f"{name}.md"
    if not ds.exists():
        return gaps + [f"lib/doc/{ds.name}: missing (the cell's datasheet)"]
    text = ds.read_text()
    kit_part = text.split("## Nearest sg13g2_stdcell cell", 1)
    if len(kit_part) < 2:
        return gaps + [f"lib/doc/{ds.name}: no 'Nearest sg13g2_stdcell cell' section"]
    for vdd in KIT_VDDS:
        row = re.search(rf"^\| (sg13g2_\w+)[^|]* \| {re.escape(vdd)} \|(.*)\|$", kit_part[1], re.M)
        if not row:
            gaps.append(f"lib/doc/{ds.name}: no sg13g2_stdcell cell compared at {vdd} "
                        f"({' '.join(kit_part[1].split())[:80]})")
            continue
        cols = [x.strip() for x in row.group(2).split("|")]      # transition, load, rise, fall, leakage
        want = {"logic": ("rise delay", "fall delay", "mean leakage"), "seq": ("rise delay", "fall delay", "mean leakage"),
                "tie": ("mean leakage",)}.get(c.kind, ())
        for what in want:
            k = {"rise delay": 2, "fall delay": 3, "mean leakage": 4}[what]
            if k >= len(cols) or not re.match(r"[-+]?\d", cols[k]):
                gaps.append(f"lib/doc/{ds.name}: the {row.group(1)} row at {vdd} gives no {what} "
                            f"({cols[k] if k < len(cols) else 'no column'!r})")
    return gaps


@pytest.mark.parametrize("name", rows.cell_params(cellsmod.names()))
def test_every_view_of_the_cell(name):
    gaps = view_gaps(name)
    assert not gaps, f"{name}: " + "; ".join(gaps)


def test_view_check_names_what_is_missing(tmp_path, monkeypatch):
    """The view check on copies of lib/ each with one planted gap, in one cell: it names that
    cell, file and item, and the other cells of the same copy pass."""
    src = LIBDIR

    def damaged(rel, old, new):
        root = tmp_path / rel.replace("/", "_")
        shutil.copytree(src, root)
        p = root / rel
        text = p.read_text()
        assert old in text, (rel, old)
        p.write_text(text.replace(old, new, 1))
        return root
    cases = [
        ("verilog/dulow.v", "    (A2 => Y) = (", "    (A3 => Y) = (", "dulow_aoi21_1",
         "module dulow_aoi21_1 has no specify path A2 -> Y"),
        ("lib/" + library.liberty_name("ss"), 'leakage_power () {\n      when : "!A&B";',
         'leakage_power () {\n      when : "!A";', "dulow_nand2_1",
         f"lib/lib/{library.liberty_name('ss')}: dulow_nand2_1 leakage covers 3 of the 4 states"),
        ("doc/dulow_nor2_1.md", "| 1.2 V |", "| 1.3 V |", "dulow_nor2_1",
         "lib/doc/dulow_nor2_1.md: no sg13g2_stdcell cell compared at 1.2 V"),
        ("lef/dulow.lef", "MACRO dulow_inv_2\n", "MACRO dulow_inv_2x\n", "dulow_inv_2",
         "lib/lef/dulow.lef: no MACRO dulow_inv_2"),
    ]
    for rel, old, new, cell, msg in cases:
        monkeypatch.setattr(sys.modules[__name__], "LIBDIR", damaged(rel, old, new))
        got = {n: view_gaps(n) for n in cellsmod.names()}
        assert any(msg in g for g in got[cell]), (rel, got[cell])
        others = {n: g for n, g in got.items() if g and n != cell and n not in NO_KIT_COMPARISON}
        assert not others, (rel, others)


# cells whose datasheet has no simulated kit comparison yet (rows C12 and C16 of the unmet list)
NO_KIT_COMPARISON = ("dulow_fa_1", "dulow_dfrbp_1")


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_a_transient_stopped_early_is_an_error(tmp_path):
    """ngspice ends a transient that stops early inside a .control block with exit code 0 and
    a short raw file: the characteriser takes the log's "Timestep too small" as an error (and
    reruns with another method), and a raw file that ends short of the window as an error
    naming where it stops; one that ends at the window passes."""
    log = ('doAnalyses: TRAN:  Timestep too small; time = 0.00314059, timestep = 2.6e-16: '
           'trouble with node "x.n_1"\ntran simulation(s) aborted\n')
    with pytest.raises(spice.SpiceError, match=r"Timestep too small; time = 0.00314059"):
        spice.check_complete(log, "deck")
    assert spice.check_complete("Transient analysis done\n", "deck")
    deck = ("* rc\n.temp 25\nV1 a 0 PWL(0 0 1u 1)\nR1 a b 1k\nC1 b 0 1n\n.save v(b)\n.control\n"
            "set filetype=binary\ntran 0.1u 22u\nwrite rc.raw\n.endc\n.end\n")
    spice.run(deck, tmp_path, "rc")
    t = spice.read_raw(tmp_path / "rc.raw")["time"]
    characterise._covers(tmp_path / "rc.raw", t, 22.0)          # the whole window: passes
    with pytest.raises(characterise.CharError, match=r"rc.raw: the transient stops at 22 us of 22.0001 us"):
        characterise._covers(tmp_path / "rc.raw", t, 22.0001)


@pytest.mark.brief(*rows.WITH_VIEWS)
def test_dense_region_check_catches_what_falls_outside(tmp_path, monkeypatch):
    """A timing transient keeps the maximum step only in a dense region after each input edge
    (characterise.deck_dense); check_dense fails unless the region holds every output crossing,
    the supply current above DENSE_CURRENT of its peak and no step longer than the maximum one.
    On a real run (dulow_inv_1 at tt, fastest slew, largest load, a region far longer than its
    edge): a region ending just after the last crossing passes and just before it fails; a
    current limit just above the measured ratio passes and just below fails; a maximum step
    just above the longest step inside passes and just below fails, each naming its reason."""
    r = kit.load_build_result(OUT / "results_tt.pkl", "make lib")
    slews, loads, pr = r["slews"], r["loads"], r["probe"]
    cell = cellsmod.load("dulow_inv_1")
    arcs = characterise.arcs_of(cell)
    for k, a in enumerate(arcs):
        a.key = k
    x = characterise.instances(arcs, 0, len(loads) - 1)[0]
    w, step = characterise.deck_timing(slews, 0, pr, [cell])
    dense = 0.5 * w
    deck = characterise.build_deck("tt", {cell.name: cell}, [x], [], slews, loads, w, "dense check",
                                   step=step, raw="d.raw", dense=dense)
    characterise.run_deck(deck, tmp_path, "d")
    R = spice.read_raw(tmp_path / "d" / "d.raw")
    t, v = R["time"], library.VDD
    outs = [(a.out, R[f"v({characterise._inst_net(a.out, x.key)})"]) for a, _ in x.measured()]
    idd = R[f"i(vdd_{x.key})"]
    t0, te = 0.1 * w, 1.1 * w
    lk = float(np.mean(idd[(t >= 1.05 * w * 1e-6) & (t <= te * 1e-6)]))

    def check(span, st=step):
        characterise.check_dense("planted", t, t0, te, span, st, outs, idd, lk, v)

    check(dense)                                  # the region as simulated: passes
    tc = characterise.dense_ratios(t, t0, te, dense, step, outs, idd, lk, v)["crossing"][0] * 1e6
    span = (tc - t0) * 1.001
    monkeypatch.setattr(characterise, "DENSE_CURRENT", 1.0)
    check(span)
    with pytest.raises(characterise.CharError, match=r"planted: output Y crosses \d+ % of VDD at .* after the dense region"):
        check((tc - t0) * 0.999)
    cur = characterise.dense_ratios(t, t0, te, span, step, outs, idd, lk, v)["current"]
    assert 0 < cur < 1
    monkeypatch.setattr(characterise, "DENSE_CURRENT", cur * 1.01)
    check(span)
    monkeypatch.setattr(characterise, "DENSE_CURRENT", cur * 0.99)
    with pytest.raises(characterise.CharError, match=r"planted: the supply current over its leakage is .* of its peak after the dense region"):
        check(span)
    monkeypatch.setattr(characterise, "DENSE_CURRENT", 1.0)
    gap = characterise.dense_ratios(t, t0, te, dense, step, outs, idd, lk, v)["gap"] * step
    assert gap <= step * (1 + 1e-6)
    check(dense, gap * 1.001)
    with pytest.raises(characterise.CharError, match=r"planted: a time step of .* inside the dense region"):
        check(dense, gap * 0.998)
