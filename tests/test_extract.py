"""The extracted netlist is canonical: the same layout gives the same text whatever order
kpex lists its devices and numbers its anonymous nets in (ngspice's Monte Carlo draws mismatch
per device in netlist order, so the order is part of the circuit a sample simulates)."""
import random
import re

import pytest

from dulow import cells, extract


def _raw(name):
    p = extract.PEX / f"{name}.kpex" / "netlist.spice"
    assert p.exists(), f"{p} missing: the build (make all) extracts {name}"
    return p.read_text()


def _scramble(text, seed):
    """The same circuit as kpex listed it in another run (measured on dulow_dfrbp_tg): devices
    and capacitors in another order, anonymous nets numbered otherwise, lines broken elsewhere.
    (kpex kept each MOS's drain/source orientation; a swapped one is not covered.)"""
    rnd = random.Random(seed)
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    anon = sorted({m for l in lines for m in re.findall(r"\\\$\d+", l)})
    new = rnd.sample(range(1000, 1000 + len(anon)), len(anon))
    ren = dict(zip(anon, (f"\\${k}" for k in new)))
    xs = [l for l in lines if l.startswith("X")]
    cs = [l for l in lines if l.startswith("C")]
    rnd.shuffle(xs)
    rnd.shuffle(cs)
    # one space more or less where kpex broke the line
    out_x = [re.sub(r" (?=ps=)", "  ", l) if rnd.random() < 0.5 else l for l in xs]
    body = iter(out_x + cs)
    out = [next(body) if (l.startswith("X") or l.startswith("C")) else l for l in lines]
    return "\n".join(re.sub(r"\\\$\d+", lambda m: ren[m.group(0)], l) for l in out) + "\n"


@pytest.mark.parametrize("name", ["dulow_dfrbp_1", "dulow_fa_1", "dulow_mux2_1"])
def test_canonical_netlist_ignores_kpex_order(name):
    assert name in cells.names()
    raw = _raw(name)
    want = extract._safe(raw)
    assert want == (extract.PEX / f"{name}.spice").read_text()
    for seed in range(3):
        other = _scramble(raw, seed)
        assert other != raw
        assert extract._safe(other) == want, f"{name}: scrambled copy {seed} gives another text"


def test_unknown_element_named_with_line():
    with pytest.raises(extract.ExtractError, match=r"unexpected element line.*R1 x y 5"):
        extract._safe(".SUBCKT a x y\nX1 x y x y sg13_lv_nmos w=1e-06 l=1.3e-07\nR1 x y 5\n.ENDS a\n")
