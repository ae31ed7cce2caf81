"""Device study: real ngspice runs on a reduced sweep; physical facts the report relies on."""
from pathlib import Path

import pytest

from dulow import devices
from dulow.devices import Dev, W_REF

REPO = Path(__file__).resolve().parent.parent
VDDS = (0.2, 0.25, 0.3, 0.35, 0.4)
L0 = devices.LS[0]


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    devs = []
    for t in ("n", "p"):
        devs += [Dev(t, W_REF, L0, stack=s) for s in (1, 2, 3)]
        devs += [Dev(t, W_REF, 1.0)]
    return devices.study(("tt", "ss"), VDDS, devs, tmp_path_factory.mktemp("dev"))


@pytest.mark.brief("S1")
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("t", ["n", "p"])
def test_stack_lowers_ioff_and_ion(res, corner, t):
    r = res[corner]
    for k in range(len(VDDS)):
        one, two, three = (Dev(t, W_REF, L0, stack=s) for s in (1, 2, 3))
        assert r[(two, False)][k] < r[(one, False)][k]
        assert r[(three, False)][k] < r[(two, False)][k]
        assert r[(two, True)][k] < r[(one, True)][k]
        assert r[(one, False)][k] < r[(one, True)][k]


@pytest.mark.brief("S1")
def test_ion_p_over_n_falls_with_vdd(res):
    for c in ("tt", "ss"):
        n, p = res[c][(Dev("n", W_REF, L0), True)], res[c][(Dev("p", W_REF, L0), True)]
        ratio = [a / b for a, b in zip(p, n)]
        assert all(x > y for x, y in zip(ratio, ratio[1:])), ratio
        assert ratio[0] > 1.0          # PMOS is the stronger device deep in subthreshold


@pytest.mark.brief("S1")
def test_long_l_lowers_pmos_ioff_not_nmos(res):
    r = res["tt"]
    for k in range(len(VDDS)):
        assert r[(Dev("p", W_REF, 1.0), False)][k] < r[(Dev("p", W_REF, L0), False)][k]
        assert r[(Dev("n", W_REF, 1.0), False)][k] > r[(Dev("n", W_REF, L0), False)][k]


@pytest.mark.brief("S1")
def test_committed_report_equals_build(tmp_path):
    committed = (REPO / "reports" / "devices.md").read_text()
    out = tmp_path / "devices.md"
    assert devices.main(["--out", str(out), "--plots", str(tmp_path / "plots")]) == 0
    assert out.read_text() == committed
