"""The slice (brief P2): two chained slices of the accumulator, laid out by the
tiler, extracted by klayout-pex and simulated in ngspice at tt and ss at the library VDD. The
flip-flops must capture the running sum every cycle, and the sum and carry arrival times must
agree with the Liberty tables (propagated as STA does) within 10 % (dulow.slice.TOL), and so
must every single stage of the carry path at its simulated input transition."""
import pytest

from dulow import slice as slc

from .committed import committed


@pytest.fixture(scope="module")
def res():
    return slc.run(("tt", "ss"))


@pytest.mark.brief("C16", "P2")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flipflops_capture_every_cycle(res, corner):
    caps = res["corners"][corner]["captures"]
    assert len(caps) >= 4
    assert all(want == got for _, want, got in caps), caps


@pytest.mark.brief("P2")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sum_and_carry_timing_matches_liberty(res, corner):
    arr = res["corners"][corner]["arrivals"]
    # every edge reaches sum[0]; the carry c1 and both sum inputs d0, d1 are timed at some edge
    assert {"clk_g0", "sum[0]", "c1", "d0", "d1"} <= {a["net"] for a in arr}, arr
    assert len({a["edge"] for a in arr}) >= 4
    bad = [a for a in arr if not a["ok"]]
    assert not bad, bad


@pytest.mark.brief("P2", "K7")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_carry_path_matches_liberty(res, corner):
    rows = res["corners"][corner]["stages"]
    kinds = {r["stage"] for r in rows}
    # the clock buffer, the flip-flop, the carry (A->CO), the sum of slice 0 and slice 1 (CI->S)
    assert {"clkbuf_0 A->X", "s0_ff CLK->Q", "s0_fa A->CO", "s0_fa A->S", "s1_fa CI->S"} <= kinds, kinds
    bad = [r for r in rows if not r["ok"]]
    assert not bad, bad


def test_report_equals_committed(res):
    """reports/slice.md is this run's report (`make slice` runs the same; no run times, the
    extraction is canonical, ngspice single-threaded): the committed one must equal it."""
    text = slc.report(res)
    out = slc.OUT / "slice.md"
    out.write_text(text)
    assert text == committed("reports/slice.md"), \
        f"reports/slice.md differs from this run's {out}: `make slice` and commit"


def test_liberty_lookup_interpolates():
    """The table lookup reproduces grid points and interpolates linearly between them."""
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0]
    t = [[1.0, 2.0], [3.0, 5.0], [7.0, 11.0]]
    assert slc._interp(xs, ys, t, 2.0, 20.0) == 5.0
    assert slc._interp(xs, ys, t, 3.0, 15.0) == pytest.approx((3.0 + 5.0 + 7.0 + 11.0) / 4)
    assert slc._interp(xs, ys, t, 8.0, 20.0) == pytest.approx(11.0 + (11.0 - 5.0) * 2)
