"""Supply rule (brief S2): real ngspice FO4 benches on the schematics and on the klayout-pex
extractions; the reported VDD_min is the lowest to 1 mV, re-simulated here by a bench written
apart from dulow/supply.py; the library VDD follows the extracted dulow_inv_1."""
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dulow import extract, library, spice, supply

REPO = Path(__file__).resolve().parent.parent
REPORT = REPO / "reports" / "supply.md"


@pytest.fixture(scope="module")
def rows():
    """The rule as this run's build applied it (build/supply/rows.pkl, written with
    reports/supply.md); the tests below re-simulate its figures apart."""
    return supply.load_rows()


def table(text: str, heading: str) -> list:
    """Rows (lists of cells) of the Markdown table under `## heading`."""
    sec = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    lines = [ln for ln in sec.splitlines() if ln.startswith("|")][2:]
    return [[c.strip() for c in ln.strip("|").split("|")] for ln in lines]


def reported_vmin(text=None) -> dict:
    """{(cell, view): {temp: V or None (below the range)}} from the committed report."""
    text = text or REPORT.read_text()
    out = {}
    for c in table(text, "VDD_min at ss per temperature [V]"):
        out[(c[0], c[1])] = {t: (None if v.startswith("<") else float(v))
                             for t, v in zip(supply.TEMPS, c[3:])}
    return out


def fo4_deck(netlist: Path, cell: str, vdd: float, temp: float, tag: str, half=150e-6) -> str:
    """An FO4 bench written here, apart from supply.bench: the extracted netlist included as it
    is, a driver stage loaded FO4, the cell under test loaded with four copies, 50 % delays."""
    ports = [p.upper() for p in extract.subckt_ports(netlist, cell)]

    def x(name, a, y):
        m = {"A": a, "Y": y, "VDD": "vd", "VSS": "0"}
        return f"X{name} " + " ".join(m[p] for p in ports) + f" {cell}"
    h, step = vdd / 2, half / 750
    lines = [f"* independent FO4 bench {tag}", spice.lib_lines("ss").rstrip(), f".temp {temp:g}",
             ".option abstol=1e-15 chgtol=1e-19 gmin=1e-15", f".include {netlist}",
             f"vd vd 0 {vdd:g}",
             f"vs s 0 pwl(0 0 1u 0 2u {vdd:g} {1e-6 + half:g} {vdd:g} {2e-6 + half:g} 0)",
             x("drv", "s", "a")] + [x(f"dl{k}", "a", f"dn{k}") for k in range(3)] + \
            [x("dut", "a", "y")] + [x(f"ld{k}", "y", f"ln{k}") for k in range(4)] + \
            [f".nodeset v(a)={vdd:g} v(y)=0",
             f".meas tran tr trig v(a) val={h:g} fall=1 targ v(y) val={h:g} rise=1",
             f".meas tran tf trig v(a) val={h:g} rise=1 targ v(y) val={h:g} fall=1",
             f".tran {step:g} {2e-6 + 2 * half:g} 0 {step:g}", ".end", ""]
    return "\n".join(lines)


def t_fo4(netlist, cell, vdd, temp, wd, tag, half=150e-6):
    m = spice.measures(spice.run(fo4_deck(netlist, cell, vdd, temp, tag, half), wd, name=tag))
    tr, tf = m.get("tr", math.nan), m.get("tf", math.nan)
    return (tr + tf) / 2 if tr > 0 and tf > 0 else math.inf


PEX = {"sg13g2_inv_1": supply.KIT_PEX, "dulow_inv_1": supply.DULOW_PEX}


@pytest.mark.brief("S2")
def test_committed_report_equals_build(rows):
    assert supply.report(rows) == REPORT.read_text()


@pytest.mark.brief("S2")
def test_library_vdd_is_the_rule_on_extracted_dulow_inv_1(rows):
    """The library VDD is the extracted dulow_inv_1's VDD_min(ss, 25 C) rounded up to 10 mV, and
    dulow/operating_point.toml (which every stage reads) holds what the build's rule wrote."""
    v = reported_vmin()[supply.RULE_INV][library.TEMP]
    assert v == rows["vmin"][library.TEMP]["dulow_inv_1_pex"]["vdd"]
    assert library.VDD == math.ceil(round(v * 100, 6)) / 100 == rows["vdd"]
    assert library.OPERATING_POINT.read_text() == supply.operating_point_text(rows)
    op = tomllib.loads(library.OPERATING_POINT.read_text())
    assert op["temp_1khz_ss"] == rows["hold"]["dulow_inv_1_pex"]["temp"]


@pytest.mark.brief("S2")
@pytest.mark.parametrize("temp", supply.TEMPS)
def test_post_layout_vdd_min_resimulated(temp, tmp_path):
    """At every temperature of the table, each extracted inverter re-simulated by the bench
    above: at the reported VDD_min t_FO4 <= 20 us, 1 mV below it > 20 us (below the range: it
    meets 20 us at the floor)."""
    rep = reported_vmin()
    for cell, net in PEX.items():
        v = rep[(cell, "extracted")][temp]
        if v is None:
            t = t_fo4(net, cell, supply.VDD_RANGE[0], temp, tmp_path, f"{cell}_floor")
            assert t <= supply.TARGET, (cell, temp, t)
            continue
        at = t_fo4(net, cell, v, temp, tmp_path, f"{cell}_at")
        below = t_fo4(net, cell, round(v - 0.001, 3), temp, tmp_path, f"{cell}_below")
        assert at <= supply.TARGET, f"{cell} extracted at {v} V, {temp} C: {at * 1e6:.3f} us"
        assert below > supply.TARGET, f"{cell} extracted at {v - 0.001:.3f} V, {temp} C: {below * 1e6:.3f} us"


@pytest.mark.brief("S2")
def test_schematic_vdd_min_lowest_to_1mv(tmp_path):
    """The schematic column at 25 C: fresh decks at the reported VDD and 1 mV below."""
    rep = reported_vmin()
    invs = {i.cell: i for i in (supply.kit_inv1(), supply.dulow_inv1())}
    pts = []
    for cell, inv in invs.items():
        v = rep[(cell, "schematic")][library.TEMP]
        pts += [(inv, v), (inv, round(v - 0.001, 3))]
    d = supply.delays(pts, "ss", tmp_path, half=supply.FINE_HALF_T, tmax=supply.FINE_TMAX,
                      temp=library.TEMP)
    for k in range(0, len(pts), 2):
        assert supply.tfo4(d[k]) <= supply.TARGET, pts[k]
        assert supply.tfo4(d[k + 1]) > supply.TARGET, pts[k + 1]


@pytest.mark.brief("S2")
def test_hold_temperature_resimulated(rows, tmp_path):
    """At the library VDD and ss, each extracted inverter meets 20 us at the temperature the
    report names and not one degree colder (the independent bench)."""
    for cell, net in PEX.items():
        h = rows["hold"][f"{cell}_pex"]
        assert h["temp"] is not None, cell
        at = t_fo4(net, cell, library.VDD, h["temp"], tmp_path, f"{cell}_hold")
        assert at <= supply.TARGET, (cell, h["temp"], at)
        if not h["below_range"]:
            below = t_fo4(net, cell, library.VDD, h["temp"] - 1, tmp_path, f"{cell}_hold_below")
            assert below > supply.TARGET, (cell, h["temp"] - 1, below)


@pytest.mark.brief("S2")
def test_rule_at_the_coldest_library_temperature(rows, tmp_path):
    """The rule checked at the coldest Liberty temperature (library.TEMPS): the extracted
    dulow_inv_1 at ss and the library VDD must meet 20 us there too."""
    cold = min(library.TEMPS)
    # a window long enough to read the delay, not only that it is above 20 us
    t = t_fo4(supply.DULOW_PEX, "dulow_inv_1", library.VDD, cold, tmp_path, "cold", half=3e-3)
    assert t <= supply.TARGET, (
        f"S2 at the coldest library temperature: extracted dulow_inv_1 at ss, {cold} C, "
        f"{library.VDD:.2f} V: t_FO4 = {t * 1e6:.1f} us > 20 us (1 kHz at ss holds from "
        f"{supply.hold_text(rows['hold']['dulow_inv_1_pex'])})")


@pytest.mark.brief("S2")
def test_corners_order(rows):
    for i in rows["invs"]:
        ff, tt, ss = (supply.tfo4(rows["at_lib"][i.name][c]) for c in ("ff", "tt", "ss"))
        assert ff < tt < ss, i.name


@pytest.mark.brief("S2")
def test_cold_is_slow(rows):
    """In subthreshold VDD_min rises as the temperature falls, for every inverter and view."""
    for i in rows["invs"]:
        vs = [rows["vmin"][t][i.name] for t in supply.TEMPS]
        got = [v["vdd"] if v else 0.0 for v in vs]
        assert got == sorted(got, reverse=True), (i.name, got)


def test_bad_netlist_names_file_and_line(tmp_path):
    bad = tmp_path / "bad.cdl"
    bad.write_text(".SUBCKT inv A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nfet W=1u L=0.13u\n.ENDS\n")
    with pytest.raises(Exception, match=rf"{re.escape(str(bad))}:2"):
        supply.load(bad)
    pins = tmp_path / "pins.cdl"
    pins.write_text(".SUBCKT inv A B Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n.ENDS\n")
    with pytest.raises(supply.SupplyError, match=re.escape(str(pins))):
        supply.load(pins)
    p = subprocess.run([sys.executable, "-m", "dulow", "supply", "--cell", str(bad)],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2 and f"{bad}:2" in p.stderr


def test_missing_extraction_names_the_file(tmp_path):
    gone = tmp_path / "dulow_inv_1.spice"
    with pytest.raises(supply.SupplyError, match=re.escape(str(gone)) + ": extracted netlist missing"):
        supply.extracted(gone, "dulow_inv_1")
    unended = tmp_path / "cut.spice"
    unended.write_text("* cut\n.SUBCKT dulow_inv_1 Y VDD A VSS\nX_1 VDD A Y VDD sg13_lv_pmos w=1u l=1u\n")
    with pytest.raises(supply.SupplyError, match=re.escape(str(unended)) + ":2: .subckt dulow_inv_1 never ends"):
        supply.extracted(unended, "dulow_inv_1")


def test_operating_point_errors_name_the_file(tmp_path):
    bad = tmp_path / "op.toml"
    bad.write_text("vdd = 'high'\n")
    with pytest.raises(RuntimeError, match=re.escape(str(bad)) + ": vdd must be"):
        library._read_vdd(bad)
    with pytest.raises(RuntimeError, match=re.escape(str(tmp_path / "none.toml")) + ": missing"):
        library._read_vdd(tmp_path / "none.toml")


def test_every_deck_states_its_temperature(tmp_path):
    """ngspice's default temperature is 27 C, which nothing states: spice.run refuses a deck
    that sets none (`.temp` or `.option temp=`), and every bench template carries one."""
    body = "V1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match=re.escape(str(tmp_path / "bare.cir"))
                       + ": the deck sets no temperature"):
        spice.run("* bare\n" + body, tmp_path, name="bare")
    # a comment or another option naming temp is not a temperature
    with pytest.raises(spice.SpiceError, match="sets no temperature"):
        spice.run("* .temp 25 in a comment\n.option gmin=1e-15 tempx\n" + body, tmp_path, name="c")
    assert spice.run("* t\n.temp -40\n" + body, tmp_path, name="t")
    assert spice.run("* o\n.option gmin=1e-15 temp=85 tnom=85\n" + body, tmp_path, name="o")
    benches = [sp for sp in sorted((REPO / "benches").glob("*.sp"))
               if re.search(r"^\.end\s*$", sp.read_text(), re.M | re.I)]    # not the included parts
    assert len(benches) >= 3
    for sp in benches:
        spice.check_temp(sp.read_text(), str(sp))
