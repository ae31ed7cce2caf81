"""Issue 9: every single stage of the extracted two-slice carry path against its Liberty table
at the simulated input transition, within 10 % (stricter than the arrival check of
tests/test_slice.py: a stage's delay also depends on the shape of its input edge)."""
import pytest

from dulow import slice as slc


@pytest.fixture(scope="module")
def res():
    return slc.run(("tt", "ss"))


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_carry_path_matches_liberty(res, corner):
    rows = res["corners"][corner]["stages"]
    kinds = {r["stage"] for r in rows}
    # the clock buffer, the flip-flop, the carry (A->CO), the sum of slice 0 and slice 1 (CI->S)
    assert {"clkbuf_0 A->X", "s0_ff CLK->Q", "s0_fa A->CO", "s0_fa A->S", "s1_fa CI->S"} <= kinds, kinds
    bad = [r for r in rows if not r["ok"]]
    assert not bad, bad
