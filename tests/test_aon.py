"""Brief M6: the always-on Liberty set, tt, ss and ff at -40 and 85 C beside the 25 C set, built
by `make aon` (its six points in one pass, build/dulow-lib-aon/; `make lib` builds the 25 C set).

- The nine committed Liberty files equal the ones the builds wrote (as tests/test_lib.py checks
  every view): the 25 C set from `make lib`, the always-on set from `make aon`, which `make` (and
  so the landing check) does not run: its six points cost about 2350 ngspice CPU-s, which the
  60-minute landing on two CPUs cannot hold today; in a run without it this test fails, and the
  unmet list says so (row M6). Each file states its temperature in its header.
- OpenSTA reads each of the nine without a warning or an error.
- An independent re-simulation of the six always-on points: for every cell with a delay arc,
  one delay table entry (its arc, edge and table point rotate with the cell and the point), and
  for every cell with leakage one leakage state, each re-simulated in a bench of this file's own
  within 10 % (TOL). The benches share no deck with the characteriser: the cell's extracted
  netlist (build/pex/<cell>.spice) instantiated in its own port order, the operating point at
  `.temp`, a linear input ramp whose 20-80 % time is the table's input transition, a load
  capacitor of the table's load on the measured output only (the Liberty's meaning of index_2;
  a flip-flop's Q and Q_N both, as its header states), the delay from ngspice's .meas on the
  waveform; leakage from `.op` (the flip-flop's state guided by a .nodeset on Q and Q_N and
  checked at the solution). Planted: one entry of one point's Liberty scaled by 1.11 or by 0.89
  is caught, naming the cell, the entry and the point, and nothing else is.
"""
import concurrent.futures as cf
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dulow import cells as cellsmod
from dulow import characterise, extract, kit, library, spice
from dulow.views import evaluate, liberty, parse, states

from .committed import committed

REPO = kit.REPO
OUT = REPO / "build" / "dulow-lib"          # what `make lib` wrote in this run (the 25 C set)
AON_OUT = REPO / "build" / "dulow-lib-aon"  # what `make aon` wrote (the always-on set)
LIBDIR = REPO / "lib" / "lib"
POINTS = [(c, t) for t in library.TEMPS for c in library.CORNERS]
AON = [(c, t) for c, t in POINTS if t != library.TEMP]     # the always-on set: six points
TOL = 0.10
DELAY_TYPES = ("combinational", "rising_edge")


def label(c, t) -> str:
    return characterise.point_label(c, t)


def lib_file(c, t, root=LIBDIR) -> Path:
    return Path(root) / library.liberty_name(c, t)


# ---------------------------------------------------------------- the nine files

@pytest.mark.brief("M6")
def test_nine_liberty_files_regenerated_equal_committed():
    """tt, ss and ff at each of library.TEMPS: written by the builds, committed, equal."""
    assert (OUT / ".stamp").exists(), "run `make lib` first (make test does)"
    assert (AON_OUT / ".stamp").exists() and (AON_OUT / ".stamp").stat().st_mtime >= \
        (OUT / ".stamp").stat().st_mtime, (
        "M6: the always-on Liberty set was not regenerated with this build: `make aon` is not part "
        "of `make` (its six points cost about 2350 ngspice CPU-s, over the 60-minute landing on "
        "two CPUs); run `make aon`")
    want = {library.liberty_name(c, t) for c, t in POINTS}
    assert len(want) == 3 * len(library.TEMPS) == 9, sorted(want)
    built = {p.name for p in (OUT / "lib").glob("*.lib")} | {p.name for p in (AON_OUT / "lib").glob("*.lib")}
    assert built == want, f"the builds wrote {sorted(built)}, not {sorted(want)}"
    ls = subprocess.run(["git", "ls-files", "lib/lib"], cwd=REPO, capture_output=True, text=True).stdout.split()
    assert {Path(x).name for x in ls if x.endswith(".lib")} == want, ls
    where = {n: (OUT if (OUT / "lib" / n).exists() else AON_OUT) for n in want}
    bad = [n for n in sorted(want) if (where[n] / "lib" / n).read_text() != committed(f"lib/lib/{n}")]
    assert not bad, f"regenerated Liberty files differ from the committed ones: {bad}"
    assert (AON_OUT / "characterisation.md").read_text() == committed("reports/characterisation-aon.md"), \
        "reports/characterisation-aon.md differs from the one make aon wrote"


@pytest.mark.brief("M6")
def test_make_builds_the_stated_temperatures():
    """mk/lib.mk's temperatures are dulow/library.py's: make lib BUILD_TEMPS, make aon AON_TEMPS,
    together every one of TEMPS once."""
    mk = (REPO / "mk" / "lib.mk").read_text()

    def temps(var):
        m = re.search(rf"^{var}\s*:=\s*(.*)$", mk, re.M)
        assert m, f"mk/lib.mk: no {var}"
        return tuple(int(x) for x in re.findall(r"--temp (-?\d+)", m.group(1)))

    def tags(var):
        return tuple(re.search(rf"^{var}\s*:=\s*(.*)$", mk, re.M).group(1).split())
    assert temps("LIB_TEMP_ARGS") == library.BUILD_TEMPS
    assert temps("AON_TEMP_ARGS") == library.AON_TEMPS
    assert tags("LIB_TTAGS") == tuple(library.ttag(t) for t in library.BUILD_TEMPS)
    assert tags("AON_TTAGS") == tuple(library.ttag(t) for t in library.AON_TEMPS)
    assert sorted(library.BUILD_TEMPS + library.AON_TEMPS) == sorted(library.TEMPS)


def header_problems(path: Path, t) -> list:
    """What the header of the Liberty `path` (at t deg C) does not state: the temperature in
    the leading comment, nom_temperature, the operating_conditions (its name's kit-style tag
    and its temperature) and the library name (the file's stem). Messages name the file."""
    text = Path(path).read_text()
    head = text[:text.find("  lu_table_template")]
    name = Path(path).name
    out = []
    if not re.search(rf"^ Dulow .*, {re.escape(f'{t:g}')} C\.$", head, re.M):
        out.append(f"{name}: the header comment does not state {t:g} C")
    if not re.search(rf"^  nom_temperature : {re.escape(f'{t:g}')};$", head, re.M):
        out.append(f"{name}: nom_temperature is not {t:g}")
    m = re.search(r"^  operating_conditions \((\w+)\) \{\n(.*?)^  \}", head, re.M | re.S)
    if not m or not re.search(rf"^    temperature : {re.escape(f'{t:g}')};$", m.group(2), re.M):
        out.append(f"{name}: operating_conditions temperature is not {t:g}")
    elif not m.group(1).endswith("_" + library.ttag(t)):
        out.append(f"{name}: operating_conditions {m.group(1)} is not tagged {library.ttag(t)}")
    if f"library ({Path(path).stem}) {{" not in head:
        out.append(f"{name}: the library is not named {Path(path).stem}")
    return out


@pytest.mark.brief("M6")
def test_every_header_states_its_temperature():
    bad = [p for c, t in POINTS for p in header_problems(lib_file(c, t), t)]
    assert not bad, "\n".join(bad)


@pytest.mark.brief("M6")
@pytest.mark.parametrize("old,new,why", [
    ("  nom_temperature : -40;", "  nom_temperature : 25;", "nom_temperature is not -40"),
    ("    temperature : -40;", "    temperature : 25;", "operating_conditions temperature is not -40"),
    (", -40 C.\n", ", 25 C.\n", "the header comment does not state -40 C"),
], ids=["nom_temperature", "operating_conditions", "comment"])
def test_header_check_names_a_wrong_temperature(tmp_path, old, new, why):
    src = lib_file("ss", -40)
    p = tmp_path / src.name
    text = src.read_text()
    assert text.count(old) == 1, old
    p.write_text(text.replace(old, new))
    assert header_problems(p, -40) == [f"{src.name}: {why}"]


# ---------------------------------------------------------------- OpenSTA

def sta_problems(paths, workdir: Path) -> list:
    """OpenSTA (`sta`) reads each Liberty file alone; every warning or error it prints, a
    non-zero exit and a cell count other than the library's, as messages naming the file."""
    assert shutil.which("sta"), "OpenSTA (sta) not installed"
    n_cells = len(cellsmod.names())
    out = []
    for p in map(Path, paths):
        tcl = Path(workdir) / f"{p.stem}.sta.tcl"
        tcl.write_text(f"read_liberty {p}\n"
                       f"puts \"dulow cells: [llength [get_lib_cells {p.stem}/*]]\"\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                           text=True, timeout=300)
        text = r.stdout + r.stderr
        out += [f"{p.name}: {ln.strip()}" for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]
        if r.returncode != 0:
            out.append(f"{p.name}: sta exit {r.returncode}")
        m = re.search(r"^dulow cells: (\d+)$", text, re.M)
        if not m or int(m.group(1)) != n_cells:
            out.append(f"{p.name}: OpenSTA read {m.group(1) if m else 'no'} cells, the library has {n_cells}")
    return out


@pytest.mark.brief("M6", "K5")
def test_opensta_reads_the_nine_files_cleanly(tmp_path):
    bad = sta_problems([lib_file(c, t) for c, t in POINTS], tmp_path)
    assert not bad, "\n".join(bad)


@pytest.mark.brief("M6")
def test_opensta_check_names_a_broken_copy(tmp_path):
    """A copy of the nine with one cell_rise row one column short in one file: OpenSTA's
    warning is reported for that file only."""
    paths = []
    for c, t in POINTS:
        paths.append(tmp_path / library.liberty_name(c, t))
        shutil.copy(lib_file(c, t), paths[-1])
    broken = tmp_path / library.liberty_name("ff", 85)
    text = broken.read_text()
    m = re.search(r'cell_rise \(delay_4x4\) \{\n\s*values \( \\\n\s*"([^"]*)"', text)
    row = m.group(1).split(", ")
    broken.write_text(text[:m.start(1)] + ", ".join(row[:-1]) + text[m.end(1):])
    bad = sta_problems(paths, tmp_path)
    assert len(bad) == 1, bad
    assert bad[0].startswith(f"{broken.name}: Warning") and \
        f"cell_rise row has {len(row) - 1} columns but axis has {len(row)}" in bad[0], bad


# ---------------------------------------------------------------- independent benches

_LOGS = {}


def _run(deck: str, workdir: Path, name: str) -> dict:
    """ngspice on a bench deck, once per deck text in this session (the planted cases judge
    their damaged copies against the very benches test_aon_set_agrees_with_benches ran: a
    bench depends on the Liberty's axes only, never on its values); its measurements. An
    operating point ngspice reached only by its 'Transient op' fallback (Newton, gmin and
    source stepping failed) is no DC solution: no measurements."""
    if deck not in _LOGS:
        log = spice.run(deck, workdir / name, name)
        _LOGS[deck] = {} if re.search(r"^op$", deck, re.M) and "Transient op" in log else spice.measures(log)
    return _LOGS[deck]


def _netlist(cell) -> tuple:
    """The cell's extracted netlist (text) and its port order, as build/pex holds them."""
    path = extract.PEX / f"{cell.name}.spice"
    assert path.exists(), f"{path}: missing (make lib extracts every cell)"
    return path.read_text(), extract.subckt_ports(path, cell.name)


def _inst(cell, k, nets: dict) -> str:
    text, ports = _netlist(cell)
    return f"X{k} " + " ".join(nets[p] for p in ports) + f" {cell.name}"


def _head(title, corner, t, cells) -> list:
    seen, subs = set(), []
    for c in cells:
        if c.name not in seen:
            seen.add(c.name)
            subs.append(_netlist(c)[0])
    return [f"* {title}", spice.lib_lines(corner).strip(), f".temp {t:g}",
            ".option chgtol=1e-18 abstol=1e-15 reltol=1e-4"] + subs


def _state_of(when: str) -> dict:
    return {x.lstrip("!"): 0 if x.startswith("!") else 1 for x in when.split("&") if x}


def _sensitising(cell, inp, out) -> dict:
    """The one state of the other inputs in which `inp` moves `out` (an arc without `when`)."""
    ast = parse(cell.function[out])
    found = [st for st in states([x for x in cell.inputs if x != inp])
             if evaluate(ast, {**st, inp: 0}) != evaluate(ast, {**st, inp: 1})]
    assert len(found) == 1, (cell.name, inp, out, found)
    return found[0]


def _ramp(t0, slew, v0, v1) -> str:
    full = slew / 0.6                      # 20-80 % in `slew`
    return f"{t0:.6g}u {v0} {t0 + full:.6g}u {v1}"


def comb_delay(corner, t, cell, inp, out, state, sense, table, slew, load, slews, workdir) -> float:
    """50 % delay (us) of `table` (cell_rise / cell_fall of `out`) for an input edge of 20-80 %
    time `slew` into `load` fF: the cell alone, other inputs at `state`, VDD from a source."""
    v = library.VDD
    out_rises = table == "cell_rise"
    in_rises = out_rises == (sense == "positive_unate")
    t0 = slews[0]
    tend = t0 + slew / 0.6 + 6 * slews[-1]
    nets = {p: p.lower() for p in cell.pins}
    nets["VSS"] = "0"
    L = _head(f"aon bench {cell.name} {inp}->{out} {table} {label(corner, t)}", corner, t, [cell])
    L.append(f"Vdd vdd 0 {v}")
    for p in cell.inputs:
        if p == inp:
            a, b = (0, v) if in_rises else (v, 0)
            L.append(f"V{p} {nets[p]} 0 PWL(0 {a} {_ramp(t0, slew, a, b)})")
        else:
            L.append(f"V{p} {nets[p]} 0 {v if state[p] else 0}")
    L.append(_inst(cell, 1, nets))
    L.append(f"Cload {nets[out]} 0 {load:g}f")
    L.append(f".meas tran d TRIG v({nets[inp]}) VAL={v / 2} {'RISE' if in_rises else 'FALL'}=1 "
             f"TARG v({nets[out]}) VAL={v / 2} {'RISE' if out_rises else 'FALL'}=1")
    L += [f".tran {slews[0] / 10:.6g}u {tend:.6g}u 0 {slews[0] / 10:.6g}u", ".end"]
    m = _run("\n".join(L) + "\n", workdir, f"aon_{corner}_{library.ttag(t)}_{cell.name}")
    assert "d" in m, f"{label(corner, t)}: {cell.name} {inp}->{out}: the output did not cross 50 % " \
                     f"in the bench's {tend:g} us ({workdir})"
    return m["d"] * 1e6


def ff_delay(corner, t, cell, out, table, slew, load, slews, workdir) -> float:
    """CLK->`out` delay (us) of a flip-flop: cleared, released, D = 1, a CLK edge (Q rises), CLK
    low, D = 0, a second CLK edge (Q falls); CLK edges of 20-80 % time `slew`, the other edges
    at the table's smallest transition; Q and Q_N each loaded with `load` fF."""
    v = library.VDD
    ck, d, rb, q, qn = characterise.ff_pins(cell)
    U = 4 * slews[-1]
    fast = slews[0]
    nets = {p: p.lower() for p in cell.pins}
    nets["VSS"] = "0"
    L = _head(f"aon bench {cell.name} CLK->{out} {table} {label(corner, t)}", corner, t, [cell])
    L.append(f"Vdd vdd 0 {v}")
    L.append(f"V{rb} {nets[rb]} 0 PWL(0 0 {_ramp(U, fast, 0, v)})")
    L.append(f"V{d} {nets[d]} 0 PWL(0 {v} {_ramp(3.5 * U, fast, v, 0)})")
    L.append(f"V{ck} {nets[ck]} 0 PWL(0 0 {_ramp(2 * U, slew, 0, v)} {_ramp(3 * U, slew, v, 0)} "
             f"{_ramp(4 * U, slew, 0, v)})")
    L.append(_inst(cell, 1, nets))
    for o in (q, qn):
        if o:
            L.append(f"C{o} {nets[o]} 0 {load:g}f")
    # Q rises at the first edge, falls at the second; Q_N the other way
    first = (out == q) == (table == "cell_rise")
    edge = 1 if first else 2
    L.append(f".meas tran d TRIG v({nets[ck]}) VAL={v / 2} RISE={edge} "
             f"TARG v({nets[out]}) VAL={v / 2} {'RISE' if table == 'cell_rise' else 'FALL'}=1")
    tend = 5 * U
    L += [f".tran {fast / 10:.6g}u {tend:.6g}u 0 {fast / 10:.6g}u", ".end"]
    m = _run("\n".join(L) + "\n", workdir, f"aon_{corner}_{library.ttag(t)}_{cell.name}")
    assert "d" in m, f"{label(corner, t)}: {cell.name} CLK->{out}: no {table} edge in the bench ({workdir})"
    return m["d"] * 1e6


def leakage(corner, t, picks, slews, workdir) -> dict:
    """{cell: pW, or None without a DC solution}: each picked (cell, when) state of a
    combinational or tie cell alone in a deck, its inputs DC, its supply's current at `.op`; a
    flip-flop's by ff_leakage."""
    v = library.VDD
    out = {}
    for cell, when in picks:
        if cell.kind == "seq":
            out[cell.name] = ff_leakage(corner, t, cell, when, slews, workdir)
            continue
        st = _state_of(when)
        nets = {p: p.lower() for p in cell.pins}
        nets["VSS"] = "0"
        L = _head(f"aon leakage {cell.name} {when} {label(corner, t)}", corner, t, [cell])
        L.append(f"Vdd vdd 0 {v}")
        L += [f"V{p} {nets[p]} 0 {v if st[p] else 0}" for p in cell.inputs]
        L.append(_inst(cell, 1, nets))
        L += [".control", "op", f"let leak = -i(vdd)*{v}", "print leak", ".endc", ".end"]
        m = _run("\n".join(L) + "\n", workdir, f"aon_leak_{corner}_{library.ttag(t)}_{cell.name}")
        out[cell.name] = m["leak"] * 1e12 if "leak" in m else None
    return out


def ff_leakage(corner, t, cell, when, slews, workdir):
    """A flip-flop's leakage (pW) in the state `when` (D, CLK, RESET_B, stored Q), or None when
    the bench does not hold that state (or finds no DC solution). A transient of this bench's own reaches the state
    (unit U = 4 x the table's largest transition, edges at its smallest: cleared until U, D at
    the Q to store, CLK rises at 2U and, for CLK = 0 states, falls at 3U, D moves to the state's
    at 3.5U, RESET_B falls at 4.5U for RESET_B = 0 states, held to 5.5U); its last sample of
    every node seeds (.nodeset) the DC operating point at the state's inputs, whose supply
    current is the leakage (a stack node held only by leakage takes ms to settle: the
    operating point is the settled level); Q is read back at that point."""
    v = library.VDD
    ck, d, rb, q, qn = characterise.ff_pins(cell)
    st = _state_of(when)
    U, fast = 4 * slews[-1], slews[0]
    nets = {p: p.lower() for p in cell.pins}
    nets["VSS"] = "0"
    tag = f"aon_ffleak_{corner}_{library.ttag(t)}_{cell.name}"
    # the transient that reaches the state
    rb_w = f"PWL(0 0 {_ramp(U, fast, 0, v)}" + ("" if st[rb] else f" {_ramp(4.5 * U, fast, v, 0)}") + ")"
    d_w = f"PWL(0 {v * st[q]}" + (f" {_ramp(3.5 * U, fast, v * st[q], v * st[d])}" if st[d] != st[q] else "") + ")"
    ck_w = f"PWL(0 0 {_ramp(2 * U, fast, 0, v)}" + ("" if st[ck] else f" {_ramp(3 * U, fast, v, 0)}") + ")"
    L = _head(f"aon flip-flop leakage sequence {cell.name} {when} {label(corner, t)}", corner, t, [cell])
    L += [f"Vdd vdd 0 {v}", f"V{rb} {nets[rb]} 0 {rb_w}", f"V{d} {nets[d]} 0 {d_w}",
          f"V{ck} {nets[ck]} 0 {ck_w}", _inst(cell, 1, nets),
          ".control", "set filetype=binary", f"tran {fast / 10:.6g}u {5.5 * U:.6g}u 0 {fast / 10:.6g}u",
          f"write {tag}.raw", ".endc", ".end"]
    deck = "\n".join(L) + "\n"
    _run(deck, workdir, tag)
    raw = spice.read_raw(workdir / tag / f"{tag}.raw")
    seeds = {k[2:-1]: float(x[-1]) for k, x in raw.items() if k.startswith("v(") and k.endswith(")")}
    # the operating point at the state's inputs, seeded with the sequence's last sample
    L = _head(f"aon flip-flop leakage {cell.name} {when} {label(corner, t)}", corner, t, [cell])
    L += [f"Vdd vdd 0 {v}"] + [f"V{p} {nets[p]} 0 {v * st[p]}" for p in cell.inputs] + [_inst(cell, 1, nets)]
    L += [".nodeset " + " ".join(f"v({n})={x:.6g}" for n, x in sorted(seeds.items())
                                 if n not in {nets[p] for p in cell.inputs} | {"vdd"})]
    L += [".control", "op", f"let q = v({nets[q]})", "print q", f"let leak = -i(vdd)*{v}", "print leak",
          ".endc", ".end"]
    m = _run("\n".join(L) + "\n", workdir, tag + "_op")
    if "q" not in m or abs(m["q"] - v * st[q]) > 0.1 * v:
        return None
    return m["leak"] * 1e12


def _delay_arcs(cellg) -> list:
    return [(p["name"], tg) for p in liberty.groups(cellg, "pin") for tg in liberty.groups(p, "timing")
            if tg["attrs"].get("timing_type", "combinational") in DELAY_TYPES]


def sample(c, t, lib) -> tuple:
    """The entries checked at point (c, t): ([delay jobs], [(cell, when)]). Cell k (library
    order) at point p of AON: arc p mod (its arcs), table point ((k + p) mod 4, (k + 2p + 2) mod
    4), cell_rise when k + (p // 3) is even else cell_fall; leakage state (k + p) mod (its
    states). The same for every copy of the files: the entries depend on the order only."""
    p = AON.index((c, t))
    tmpl = liberty.groups(lib, "lu_table_template")[0]["attrs"]
    slews = [float(x) for x in tmpl["index_1"][0].split(",")]
    loads = [float(x) for x in tmpl["index_2"][0].split(",")]
    delays, leaks = [], []
    for k, cellg in enumerate(liberty.groups(lib, "cell")):
        arcs = _delay_arcs(cellg)
        if arcs:
            out, tg = arcs[p % len(arcs)]
            i, j = (k + p) % len(slews), (k + 2 * p + 2) % len(loads)
            table = "cell_rise" if (k + p // 3) % 2 == 0 else "cell_fall"
            delays.append((cellg["name"], out, tg, table, i, j, slews, loads))
        lps = liberty.groups(cellg, "leakage_power")
        if lps:
            leaks.append((cellg["name"], lps[(k + p) % len(lps)]["attrs"].get("when", "")))
    return delays, leaks


def check_aon(root: Path, workdir: Path) -> tuple:
    """Every sampled entry of the six always-on Liberty files under `root` against its bench:
    (failure messages naming point, cell and entry; [(point, entry, Liberty, bench)])."""
    jobs, leak_jobs = [], []
    for c, t in AON:
        lib = liberty.read(lib_file(c, t, root))
        delays, leaks = sample(c, t, lib)
        for name, out, tg, table, i, j, slews, loads in delays:
            jobs.append((c, t, name, out, tg, table, i, j, slews, loads))
        leak_jobs.append((c, t, lib, leaks, delays[0][6]))

    def one(job):
        c, t, name, out, tg, table, i, j, slews, loads = job
        cell = cellsmod.load(name)
        inp = tg["attrs"]["related_pin"]
        when = tg["attrs"].get("when", "")
        lib_v = liberty.values(next(g for g in tg["groups"] if g["type"] == table))[i][j]
        entry = (f"{name} {out} related_pin {inp}{' when ' + when if when else ''} "
                 f"{tg['attrs'].get('timing_type', 'combinational')} {table}[{i}][{j}]")
        if cell.kind == "seq":
            sim = ff_delay(c, t, cell, out, table, slews[i], loads[j], slews, workdir)
        else:
            state = _state_of(when) if when else _sensitising(cell, inp, out)
            sim = comb_delay(c, t, cell, inp, out, state, tg["attrs"]["timing_sense"], table,
                             slews[i], loads[j], slews, workdir)
        return (label(c, t), entry, lib_v, sim, "us")

    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        rows = list(ex.map(one, jobs))
        sims = list(ex.map(lambda lj: leakage(lj[0], lj[1], [(cellsmod.load(n), w) for n, w in lj[3]],
                                               lj[4], workdir), leak_jobs))
    fails = []
    for (c, t, lib, leaks, _), got in zip(leak_jobs, sims):
        cells_ = {g["name"]: g for g in liberty.groups(lib, "cell")}
        for name, when in leaks:
            lp = next(g for g in liberty.groups(cells_[name], "leakage_power")
                      if g["attrs"].get("when", "") == when)
            entry = f"{name} leakage_power when {when or '(always)'}"
            if got[name] is None:
                fails.append(f"{label(c, t)}: {entry}: the bench found no DC operating point in that state")
                continue
            rows.append((label(c, t), entry, float(lp["attrs"]["value"]), got[name], "pW"))
    for pt, entry, lib_v, sim, unit in rows:
        dev = (lib_v - sim) / abs(sim)
        if not abs(dev) <= TOL:
            fails.append(f"{pt}: {entry}: Liberty {lib_v:.4g} {unit}, bench {sim:.4g} {unit} "
                         f"({dev * 100:+.1f} %, over the {TOL * 100:g} % bound)")
    return fails, rows


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    os.environ["OMP_NUM_THREADS"] = "1"
    return tmp_path_factory.mktemp("aonbench")


def _n_entries():
    lib = liberty.read(lib_file(*AON[0]))
    cells_ = liberty.groups(lib, "cell")
    return len(AON) * (sum(1 for g in cells_ if _delay_arcs(g)) +
                       sum(1 for g in cells_ if liberty.groups(g, "leakage_power")))


@pytest.mark.brief("M6")
def test_aon_set_agrees_with_benches(work):
    fails, rows = check_aon(LIBDIR, work)
    assert len(rows) + len(fails) >= _n_entries() and len(rows) >= _n_entries() - len(fails), len(rows)
    worst = max(rows, key=lambda r: abs(r[2] - r[3]) / abs(r[3]))
    print(f"{len(rows)} entries; largest deviation {abs(worst[2] - worst[3]) / abs(worst[3]) * 100:.2f} % "
          f"at {worst[0]}: {worst[1]}")
    assert not fails, "\n".join(fails)


# the planted entries: (point, cell, kind, factor), each one entry of one point's Liberty. Each
# agrees with its bench within BASELINE untouched (test_planted_value_is_caught checks it), so
# x1.11 and x0.89 put it 10.4-11.6 % off: just past the 10 % bound on either side.
PLANTED = [(("tt", -40), "dulow_inv_1", "delay", 1.11), (("ff", 85), "dulow_inv_1", "delay", 0.89),
           (("ss", 85), "dulow_nand2_1", "leakage", 1.11), (("ss", -40), "dulow_nand2_1", "leakage", 0.89)]
BASELINE = 0.005


def _scaled_copy(root, point, name, kind, factor) -> str:
    """Copies of the six always-on files under root with the entry sample() checks for `name`
    at `point` scaled by `factor`; returns that entry's name as check_aon writes it."""
    for c, t in AON:
        shutil.copy(lib_file(c, t), lib_file(c, t, root))
    p = lib_file(*point, root)
    text = p.read_text()
    lib = liberty.read(p)
    delays, leaks = sample(*point, lib)
    start = text.index(f"cell ({name})")
    end = text.find("\n  cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    if kind == "leakage":
        when = dict(leaks)[name]
        k = block.index(f'when : "{when}";')
        vs = block.index("value : ", k) + len("value : ")
        ve = block.index(";", vs)
        block = block[:vs] + liberty.fmt(float(block[vs:ve]) * factor) + block[ve:]
        what = f"{name} leakage_power when {when}"
    else:
        _, out, tg, table, i, j, _, _ = next(d for d in delays if d[0] == name)
        inp, when = tg["attrs"]["related_pin"], tg["attrs"].get("when", "")
        assert not when, "plant on an arc without `when`"
        k = block.index(f"pin ({out})")
        k = block.index(f'related_pin : "{inp}";', k)
        k = block.index(f"{table} (", k)
        rs = block.index('"', block.index("values", k))
        lines = block[rs:].split("\n")
        vals = lines[i].strip().strip('", \\').split(", ")
        vals[j] = liberty.fmt(float(vals[j]) * factor)
        lines[i] = lines[i].split('"')[0] + '"' + ", ".join(vals) + '"' + lines[i].split('"')[-1]
        block = block[:rs] + "\n".join(lines)
        what = f"{name} {out} related_pin {inp} {tg['attrs'].get('timing_type', 'combinational')} {table}[{i}][{j}]"
    p.write_text(text[:start] + block + text[end:])
    return what


@pytest.mark.brief("M6")
@pytest.mark.parametrize("point,name,kind,factor", PLANTED,
                         ids=[f"{k}-x{f}-{c}{t}" for (c, t), _, k, f in PLANTED])
def test_planted_value_is_caught(work, tmp_path, point, name, kind, factor):
    what = _scaled_copy(tmp_path, point, name, kind, factor)
    # the untouched entry against its bench (the same benches: run once in this session)
    _, rows = check_aon(LIBDIR, work)
    base = [(lv - sim) / abs(sim) for pt, entry, lv, sim, _ in rows if pt == label(*point) and entry == what]
    assert len(base) == 1 and abs(base[0]) < BASELINE, \
        f"{label(*point)}: {what}: untouched {base} off its bench, not within {BASELINE:%}: " \
        f"x{factor} would not land just past the bound; plant on another entry"
    fails, _ = check_aon(tmp_path, work)
    assert len(fails) == 1, fails
    assert fails[0].startswith(f"{label(*point)}: {what}: Liberty "), fails
    assert "over the 10 % bound" in fails[0], fails


@pytest.mark.brief("M6")
def test_an_operating_point_without_dc_solution_is_an_error():
    """ngspice ends an `op` whose Newton iteration, gmin and source stepping all failed with its
    'Transient op' fallback and "finished successfully": the characteriser takes that as no
    result (OpFallback; a leakage deck is then rerun one state a deck), found on dulow_fa_1's
    leakage deck at ss, -40 C (4.4 pW read where the DC solution is 0.009 pW). The same log
    under a transient deck, and an op that converged, pass."""
    fell = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n"
            "Note: Transient op started\nNote: Transient op finished successfully\n")
    op_deck = "* leakage\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(characterise.OpFallback, match=r"^deck_x: ngspice found no DC operating point"):
        characterise._dc(fell, op_deck, "deck_x")
    assert characterise._dc("Note: Starting dynamic gmin stepping\nv(a) = 1\n", op_deck, "deck_x")
    assert characterise._dc(fell, op_deck.replace("\nop\n", "\ntran 1u 10u\n"), "deck_x")
