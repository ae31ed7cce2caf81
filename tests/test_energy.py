"""Energy bench (brief P5; dulow/energy.py); the full `make energy` run is too slow for CI.

* The Dulow schematic the bench simulates before the macro layout exists is the tiler's netlist
  (equal to macro/dulow_acc16_gl.v): 16 full adders, 16 flip-flops, 8 buffers.
* The bench's solver setting is the fix for the kit reference bench: one kit sg13g2_dfrbpq_1 with
  its bit-0 feedback (xor2, nand2 on sum), the bench's sources and step, captures the right value
  at each clock edge in ngspice (with the default chgtol it captured 0 instead of 1).
"""
import re

import pytest

from dulow import energy, kit, library, spice

GL = kit.REPO / "macro" / "dulow_acc16_gl.v"


@pytest.mark.brief("P5")
def test_schematic_is_the_gate_level_netlist():
    text, ports, srcs = energy.dulow_schematic(GL)
    body = text[text.index(".SUBCKT dulow_acc16_sch"):]
    cells = re.findall(r"^X\S+ .* (dulow_\w+)$", body, re.M)
    assert sorted(set(cells)) == ["dulow_buf_2", "dulow_dfrbp_1", "dulow_fa_1"]
    assert (cells.count("dulow_fa_1"), cells.count("dulow_dfrbp_1"), cells.count("dulow_buf_2")) \
        == (16, 16, 8)
    assert ports[:2] == ["clk", "rst_n"] and ports[-2:] == ["VDD", "VSS"] and len(ports) == 36


@pytest.mark.brief("P5")
def test_kit_flop_slice_captures_with_bench_options(tmp_path):
    vdd, p = 1.2, energy.PERIOD
    tr = 1e-8
    clk = " ".join(f"{k * p + p / 2:.9g} 0 {k * p + p / 2 + tr:.9g} {vdd} "
                   f"{(k + 1) * p - p / 10:.9g} {vdd} {(k + 1) * p - p / 10 + tr:.9g} 0"
                   for k in range(3))
    deck = f"""* kit dfrbpq_1 bit-0 slice with the energy bench's options
{spice.lib_lines('tt')}.temp {library.TEMP}
.include {kit.stdcell('spice', 'sg13g2_stdcell.spice')}
VSUP vdd 0 {vdd}
.option {energy.OPTION_SETS[0]}
VCLK clk 0 PWL(0 0 {clk})
VRST rst_n 0 PWL(0 0 {p:.9g} 0 {p + tr:.9g} {vdd})
VX x 0 PWL(0 0 {p:.9g} 0 {p + tr:.9g} {vdd} {2 * p:.9g} {vdd} {2 * p + tr:.9g} 0)
X1 d x sum vdd 0 sg13g2_xor2_1
X2 n x sum vdd 0 sg13g2_nand2_1
X3 sum clk d rst_n vdd 0 sg13g2_dfrbpq_1
CL sum 0 1f
.tran {p / 200:.3g} {3 * p:.9g} 0 {p / 200:.3g}
.meas tran s1 FIND v(sum) AT={1.95 * p:.9g}
.meas tran s2 FIND v(sum) AT={2.95 * p:.9g}
.end
"""
    m = spice.measures(spice.run(deck, tmp_path, name="slice"))
    # cycle 1: x=1 -> sum 1; cycle 2: x=0 -> sum stays 1
    assert m["s1"] > 0.9 * vdd and m["s2"] > 0.9 * vdd, m
