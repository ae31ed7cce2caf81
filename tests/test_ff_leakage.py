"""Flip-flop leakage (brief C16): the flip-flop's leakage per state in the Liberty files
against a transient bench of its own (tests/test_lib.py check_leakage, flip-flops only), at
every corner.

Both reach each state by characterise.ff_leak_sequence; the characteriser then takes the DC
operating point seeded from the sequence's end, the bench holds to 10 ms and averages the supply
current (and fails if Q is not the state's). This was PENDING on a 16 % disagreement at ff
(!D&!CLK&RESET_B&Q: Liberty 50.2 pW, bench 43.1 pW): the bench's, not the Liberty's: at ngspice's
default charge tolerance its 5 us steps lost the stored 1 when D fell, so it measured the !Q state.
"""
import pytest

from tests.test_lib import check_leakage, lib_path


@pytest.mark.brief("C16")
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_flipflop_leakage_agrees_with_bench(corner, tmp_path):
    fails, n = check_leakage(lib_path(corner), corner, tmp_path, seq=True)
    assert n > 0
    assert not fails, "\n".join(fails)
