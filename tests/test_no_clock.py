"""No clock decides a result: the rip-up router tries a count of spreads (gen.SPREAD_TRIES),
whatever the time; lclayout's and ngspice's timeouts are hang guards that stop the build
(LclayoutHang, SpiceHang), never a fallback or a failed-simulation result. Real runs: the
klayout.db generator, lclayout in .venv-lclayout, ngspice."""
import textwrap
import types

import klayout.db as db
import pytest

from dulow import build, cells, spice
from dulow.layout import gen
from dulow.layout import lclayout_driver as drv

# Small, meaningless, but hard for the rip-up router: spreads 0, 160, 200 and 220 fail (0.4-1.1 s
# each), 240 routes; the negotiated router routes it at spread 0 in under a second. The former
# 8 s budget therefore gave the rip-up layout at 240 nm on a fast machine and the negotiated one
# at 0 nm on a slow one.
JAM = """\
    .SUBCKT t_jam A B C VDD VSS
    MN0 VSS A B VSS sg13_lv_nmos W=0.3u L=0.13u
    MP0 C A A VDD sg13_lv_pmos W=0.3u L=0.13u
    MN1 A B C VSS sg13_lv_nmos W=0.3u L=0.13u
    MP1 n1 A n2 VDD sg13_lv_pmos W=0.3u L=0.13u
    MN2 B C C VSS sg13_lv_nmos W=0.3u L=0.13u
    MP2 n0 A n2 VDD sg13_lv_pmos W=0.3u L=0.13u
    .ENDS
    """


def _jam(tmp_path):
    f = tmp_path / "t_jam.cdl"
    f.write_text(textwrap.dedent(JAM))
    c = cells.parse_cdl(f)["t_jam"]
    c.recipe = {"kind": "logic"}
    return c


def _shapes(ly, top) -> dict:
    out = {}
    for li in ly.layer_indexes():
        r = db.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            info = ly.get_info(li)
            out[(info.layer, info.datatype)] = sorted(str(p) for p in r.merged().each())
    return out


def _run(c, monkeypatch, clock):
    """Lay out `c` with gen's clock replaced by `clock`; -> (spreads the rip-up router tried,
    whether the negotiated router was reached, info, shapes)."""
    tried, neg = [], []
    route, negotiated = gen.Gen.route, gen._negotiated

    def counting_route(self):
        tried.append(self.spread)
        return route(self)

    def counting_negotiated(cell, last=None):
        neg.append(str(last))
        return negotiated(cell, last)

    monkeypatch.setattr(gen, "time", types.SimpleNamespace(time=clock))
    monkeypatch.setattr(gen.Gen, "route", counting_route)
    monkeypatch.setattr(gen, "_negotiated", counting_negotiated)
    ly, top, info = gen.generate(c)
    monkeypatch.undo()
    return tried, neg, info, _shapes(ly, top)


def _frozen():
    return 1000.0


def _jumping():
    _jumping.t += 1000.0          # every look at the clock: 1000 s later
    return _jumping.t


_jumping.t = 0.0


def test_ripup_tries_a_count_whatever_the_clock(tmp_path, monkeypatch):
    c = _jam(tmp_path)
    runs = [_run(c, monkeypatch, clock) for clock in (_frozen, _jumping)]
    for tried, neg, info, _ in runs:
        assert tried == list(gen.SPREADS[:gen.SPREAD_TRIES])
        assert len(neg) == 1 and f"{gen.SPREAD_TRIES} spreads tried (SPREAD_TRIES)" in neg[0]
    assert runs[0][2] == runs[1][2] and runs[0][3] == runs[1][3]      # the same layout
    assert runs[0][2]["spread"] == 0          # the negotiated router's, at the narrowest pitch


def test_spread_tries_is_the_count_used(tmp_path, monkeypatch):
    """Raised to 5, the rip-up router reaches 240 nm and routes there: SPREAD_TRIES is what
    bounds the tries."""
    c = _jam(tmp_path)
    monkeypatch.setattr(gen, "SPREAD_TRIES", 5)
    tried, neg, info, _ = _run(c, monkeypatch, _jumping)
    assert tried == list(gen.SPREADS[:5]) and not neg and info["spread"] == gen.SPREADS[4]


def test_lclayout_hang_guard_stops_the_build(tmp_path, monkeypatch):
    """lclayout past its hang guard: BuildError naming the guard, no klayout.db fallback, no
    file written."""
    if not drv.LCL_PYTHON.exists():
        pytest.fail(f"{drv.LCL_PYTHON} missing: run `make venvs`")
    monkeypatch.setattr(drv, "TIMEOUT_S", 0.05)      # far below lclayout's start-up time
    with pytest.raises(build.BuildError, match=r"dulow_tiehi: .*hang guard") as e:
        build.build_cell("dulow_tiehi", outdir=tmp_path)
    assert "Not a fallback" in str(e.value)
    assert list(tmp_path.iterdir()) == []


def test_lclayout_hang_is_not_a_layout_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(drv, "TIMEOUT_S", 0.05)
    with pytest.raises(drv.LclayoutHang) as e:
        drv.generate(cells.load("dulow_tiehi"), tmp_path)
    assert not isinstance(e.value, drv.LclayoutError)     # build.py falls back on LclayoutError only
    assert list(tmp_path.iterdir()) == []


def test_ngspice_hang_guard_is_not_a_spice_error(tmp_path):
    """A deck that runs far past the guard (a 1 s transient in 1 ps steps): SpiceHang, which is
    not a SpiceError (no bench takes it as a failed simulation), with the partial log kept."""
    deck = (".title hang guard\n.temp 25\nV1 a 0 SIN(0 1 1meg)\nR1 a b 1k\nC1 b 0 1p\n"
            ".control\ntran 1p 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceHang, match=r"still running after 1 s") as e:
        spice.run(deck, tmp_path, name="hang", timeout=1)
    assert not isinstance(e.value, spice.SpiceError)
    assert "stopped by the hang guard" in (tmp_path / "hang.log").read_text()
