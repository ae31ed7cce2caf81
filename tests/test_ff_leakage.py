"""Issue 5: the flip-flop's leakage per state in the Liberty files against a transient bench of
its own (tests/test_lib.py check_leakage, flip-flops only), at every corner.

Listed in tests/conftest.py PENDING: at ff one state (!D&!CLK&RESET_B&Q) reads 50.2 pW in the
Liberty and 43.1 pW in the bench, the same after lengthening the characteriser's leakage window
from 9 P to 2 ms: the level depends on the state's history (a node held only by leakage, e.g.
the stack node between the master feedback's two off PMOS), which neither deck pins down.
"""
import pytest

from tests.test_lib import check_leakage, lib_path


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_flipflop_leakage_agrees_with_bench(corner, tmp_path):
    fails, n = check_leakage(lib_path(corner), corner, tmp_path, seq=True)
    assert n > 0
    assert not fails, "\n".join(fails)
