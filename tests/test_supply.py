"""Supply rule: real ngspice FO4 benches; the reported VDD is within 1 mV of 20 us at ss."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dulow import supply

REPO = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def rows():
    """The rule as this run's build applied it (build/supply/rows.pkl, written with
    reports/supply.md); test_reported_vdd_is_lowest_to_1mv re-simulates its figure apart."""
    return supply.load_rows()


@pytest.mark.brief("S2")
def test_committed_report_equals_build(rows):
    assert supply.report(rows) == (REPO / "reports" / "supply.md").read_text()


@pytest.mark.brief("S2")
def test_reported_vdd_is_lowest_to_1mv(rows, tmp_path):
    """Fresh deck at the reported VDD and 1 mV below: delay(V) <= 20 us < delay(V - 1 mV)."""
    text = (REPO / "reports" / "supply.md").read_text()
    pts = []
    for r in rows:
        m = re.search(rf"^\| {r['inv'].name} \| [^|]+ \| ([0-9.]+) \|", text, re.M)
        assert m, r["inv"].name
        v = float(m.group(1))
        pts += [(r["inv"], v), (r["inv"], round(v - 0.001, 3))]
    d = supply.delays(pts, "ss", tmp_path, half=supply.FINE_HALF_T, tmax=supply.FINE_TMAX)
    for k in range(0, len(pts), 2):
        assert supply.tfo4(d[k]) <= supply.TARGET, pts[k]
        assert supply.tfo4(d[k + 1]) > supply.TARGET, pts[k + 1]


@pytest.mark.brief("S2")
def test_corners_order(rows):
    for r in rows:
        ff, tt, ss = (supply.tfo4(r["at_lib"][c]) for c in ("ff", "tt", "ss"))
        assert ff < tt < ss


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


@pytest.mark.brief("S2")
def test_library_vdd_is_the_rule_on_dulow_inv_1(rows):
    """The library VDD is dulow_inv_1's VDD_min(ss) rounded up to 10 mV (reports/sizing.md)."""
    import math
    from dulow import library
    (r,) = [r for r in rows if r["inv"].name == "dulow_inv_1"]
    assert library.VDD == math.ceil(round(r["vdd"] * 100, 6)) / 100
