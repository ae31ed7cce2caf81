"""lclayout technology module for IHP SG13G2 (Dulow rows: 3.78 um high, 0.48 um CoreSite).

lclayout loads this file by path (``lclayout --tech dulow/tech/sg13g2.py``) inside
``.venv-lclayout``; the repository root must be on PYTHONPATH (the driver
``dulow/layout/lclayout_driver.py`` sets it). All lengths are integers in nm (db_unit = 1 nm).

Where the values come from -- read from the kit, not retyped:
  * rule values: the kit's DRC rule values (``libs.tech/klayout/tech/drc/rule_decks/
    sg13g2_tech_default.json``) through ``dulow.tech.rules.rule``. Each value names its rule.
  * GDS layer numbers: the kit's layer properties ``libs.tech/klayout/tech/sg13g2.lyp``
    through ``dulow.tech.rules.layer``.
  * row height, routing pitches: ``libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`` (Metal1
    PITCH/OFFSET, Metal2 PITCH); SITE CoreSite and the power-rail width of the kit's own
    ``sg13g2_inv_1`` from ``sg13g2_stdcell.lef`` (the rails must abut with the kit cells).

Design choices (not kit rules; each is checked against the rules it depends on at import time):
  * GATE_PITCH = 0.72 um (lclayout's unit_cell_width). It must hold one diffusion contact between
    two minimum gates: Gat.a + Cnt.a + 2*Cnt.f = 0.51 um, and two contacted Metal1 pads:
    (Cnt.a + 2*M1.c1) + M1.b = 0.44 um. The next site-compatible pitches are 0.48 (< 0.51, does
    not fit) and 0.72.  lclayout makes a cell (columns + 1) * GATE_PITCH wide, which is a multiple
    of 0.48 only for an odd number of columns; the driver widens the others by one half pitch.
  * Routing grid: x every 0.24 um (half the Metal1/Metal2 X track pitch of the kit's
    ``tracks.info``/LEF Metal2 PITCH 0.48, so every gate column and every 0.48 track is a node), y
    on the LEF Metal1 horizontal tracks (PITCH 0.42, OFFSET 0) including the two under the rails
    (the rails are reached through them), plus the contact rows lclayout adds itself. The driver only lets I/O pins sit on nodes that are on both LEF grids (x = k*0.48,
    y = j*0.42), so OpenROAD finds them on its tracks.
  * TRANSISTOR_OFFSET_Y = 0.48 um from the row edge to the nearest Activ: room for the post-pass
    taps under the rails: a tap Activ of Cnt.a + 2*Cnt.c (0.30) centred on the edge, its pSD
    (pSD.c1 0.03 beyond it) kept pSD.j = 0.30 from the NFET gate; on the PMOS side the PFET pSD
    (pSD.i = 0.30 beyond the gate) kept pSD.d1 = 0.03 from the n+ tie.

What lclayout's output contains and what it does not (for dulow/layout/postpass.py):
  * Rails: Metal1 boxes (0, -w/2; W, w/2) (VSS) and (0, H - w/2; W, H + w/2) (VDD), w =
    POWER_RAIL_WIDTH (0.44, as the kit cells), H = 3.78, also drawn on Metal1.pin with the
    labels VSS/VDD on Metal1.text at (W/2, 0) and (W/2, H).
  * NWell: y from H/2 to H (the upper half) plus NW.c around each PMOS Activ; it does NOT reach
    beyond the row edge (the post-pass must extend it over the n+ tie: NW.e).
  * Activ, GatPoly, Cont, Metal1 (+ pin/text), prBoundary (189/4) = (0, 0; W, H).
  * NOT drawn: pSD (PMOS and the VSS tie), the ties under the rails, Metal1 minimum area (M1.d)
    is not guaranteed (lclayout's SMT fix logs "UNSAT"; the post-pass lengthens the islands).
    lclayout's own well-tap step is switched off by the driver.
  * Activ bands: NMOS Activ from TRANSISTOR_OFFSET_Y up, PMOS Activ from H - TRANSISTOR_OFFSET_Y
    down (= dulow.layout.geom n_bot / p_top); the driver refuses fingers that would cross the
    post-pass's band split (geom n_top_max / p_bot_min).
  * Texts: lclayout writes net names on every layer; the driver keeps only Metal1.text pin labels.
"""
import re
from functools import lru_cache

try:
    from lclayout.layout.layers import *  # noqa: F401,F403  (l_* layer names, via_layers)
    from lclayout.writer.gds_writer import GdsWriter
except ImportError:
    # Imported from the project venv (no lclayout) for the numbers only: lclayout's layer names.
    GdsWriter = None
    (l_ndiffusion, l_pdiffusion, l_nwell, l_pwell, l_nplus, l_pplus, l_poly, l_pdiff_contact,
     l_ndiff_contact, l_poly_contact, l_metal1, l_metal1_label, l_metal1_pin, l_via1, l_metal2,
     l_metal2_label, l_metal2_pin, l_abutment_box, l_border_horizontal, l_border_vertical) = (
        "ndiffusion", "pdiffusion", "nwell", "pwell", "nplus", "pplus", "poly", "pdiff_contact",
        "ndiff_contact", "poly_contact", "metal1", "metal1_label", "metal1_pin", "via1", "metal2",
        "metal2_label", "metal2_pin", "abutment_box", "neighbour_cells_horizontal",
        "neighbour_cells_vertical")

from dulow import kit
from dulow.tech import rules as R

# ----------------------------------------------------------------------------- kit readers
# Rule values, layer numbers and LEF values come from dulow.tech.rules (the kit's own files).


class TechError(R.TechError):
    pass


def nm(um: float) -> int:
    v = int(round(um * 1000))
    if abs(v - um * 1000) > 1e-6:
        raise TechError(f"{um} um is not on the 1 nm data-base grid")
    return v


def _rule_um(name: str) -> float:
    """Kit rule `name` (e.g. 'Act.b') in um."""
    return R.rule(name)


def rule(name: str) -> int:
    """Kit rule value in nm."""
    return nm(R.rule(name))


def _layer(name: str):
    return R.layer(name)


@lru_cache(maxsize=None)
def lef_values() -> dict:
    """CoreSite size and routing pitches (dulow.tech.rules.lef: sg13g2_tech.lef and
    sg13g2_stdcell.lef); the rail width of the kit's own sg13g2_inv_1 (sg13g2_stdcell.lef), so
    that Dulow rails continue into kit cells."""
    out = {}
    out["site_w"], out["site_h"] = R.lef()["SITE CoreSite"]["SIZE"]
    for lay in ("Metal1", "Metal2"):
        out[lay] = (R.lef_value(lay, "PITCH"), R.lef().get(lay, {}).get("OFFSET", 0.0))
    cells_lef = kit.stdcell("lef", "sg13g2_stdcell.lef")
    ctext = cells_lef.read_text()
    m = re.search(r"MACRO\s+sg13g2_inv_1\s*\n(.*?)END\s+sg13g2_inv_1", ctext, re.S)
    v = m and re.search(r"PIN\s+VSS\b.*?LAYER\s+Metal1\s*;\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)",
                        m.group(1), re.S)
    if not v:
        raise TechError(f"{cells_lef}: no Metal1 VSS rail in MACRO sg13g2_inv_1")
    out["rail_w"] = float(v.group(4)) - float(v.group(2))
    return out


_lef = lef_values()

# Physical size of one data base unit in metres.
db_unit = 1e-9
transistor_channel_width_sizing = 1.0

SITE_WIDTH = nm(_lef["site_w"])                       # 480 (LEF SITE CoreSite)
unit_cell_height = nm(_lef["site_h"])                 # 3780 (LEF SITE CoreSite)
M1_PITCH_Y, M1_OFFSET_Y = nm(_lef["Metal1"][0]), nm(_lef["Metal1"][1])   # 420, 0
TRACK_PITCH_X = nm(_lef["Metal2"][0])                 # 480 (LEF Metal2 PITCH; tracks.info Metal1 X)
POWER_RAIL_WIDTH = nm(_lef["rail_w"])                 # 440 (kit sg13g2_inv_1 rails)

# Contacted-pad sizes derived from rules.
CONT = rule("Cnt.a")                                  # Cont width (min = max)
M1_PAD = CONT + 2 * max(rule("M1.c"), rule("M1.c1"))  # Metal1 over Cont, endcap on all sides
POLY_PAD = CONT + 2 * rule("Cnt.d")                   # GatPoly over Cont

GATE_PITCH = 720
_min_pitch = max(rule("Gat.a") + CONT + 2 * rule("Cnt.f"), M1_PAD + rule("M1.b"))
if GATE_PITCH < _min_pitch or GATE_PITCH % (SITE_WIDTH // 2):
    raise TechError(f"GATE_PITCH {GATE_PITCH} nm: needs >= {_min_pitch} nm (Gat.a+Cnt.a+2*Cnt.f, "
                    f"M1 pad + M1.b) and a multiple of half a site")
unit_cell_width = GATE_PITCH

# Routing grid.
routing_grid_pitch_x = SITE_WIDTH // 2                # 240
grid_offset_x = routing_grid_pitch_x
routing_grid_pitch_y = M1_PITCH_Y                     # 420
grid_offset_y = M1_OFFSET_Y
# All Metal1 horizontal tracks of the row, the rails' tracks (0 and H) included: the rails are
# reached through their nodes.
grid_ys = list(range(grid_offset_y, unit_cell_height + 1, M1_PITCH_Y))
# Pins only where both LEF grids meet (enforced by the driver).
PIN_GRID = (TRACK_PITCH_X, M1_PITCH_Y)

# Tie sizes and the transistor offset from the row edge (see docstring).
TAP_HALF = (CONT + 2 * rule("Cnt.c")) // 2            # 150
transistor_offset_y = max(
    TAP_HALF + rule("pSD.c1") + rule("pSD.j"),        # VSS side: tie pSD to NFET gate
    TAP_HALF + rule("pSD.d1") + rule("pSD.i"),        # VDD side: PFET pSD to n+ tie
    (rule("Act.b") + 1) // 2,
    rule("Gat.c") + (rule("Gat.b") + 1) // 2,
)
transistor_offset_y = -(-transistor_offset_y // 5) * 5   # 5 nm kit grid

# Gate length: not set, so lclayout takes each transistor's L from the netlist.
gate_extension = rule("Gat.c")                        # GatPoly end cap over Activ
minimum_gate_width_nfet = rule("Act.a")               # min Activ width = min channel W
minimum_gate_width_pfet = rule("Act.a")
minimum_pin_width = rule("M1.a")
power_rail_width = POWER_RAIL_WIDTH

# GDS layers of the kit.
_ACTIV = _layer("Activ.drawing")
output_map = {
    l_ndiffusion: _ACTIV,
    l_pdiffusion: _ACTIV,
    l_nwell: _layer("NWell.drawing"),
    l_pplus: _layer("pSD.drawing"),
    l_poly: _layer("GatPoly.drawing"),
    l_pdiff_contact: _layer("Cont.drawing"),
    l_ndiff_contact: _layer("Cont.drawing"),
    l_poly_contact: _layer("Cont.drawing"),
    l_metal1: _layer("Metal1.drawing"),
    l_metal1_label: _layer("Metal1.text"),
    l_metal1_pin: _layer("Metal1.pin"),
    l_via1: _layer("Via1.drawing"),
    l_metal2: _layer("Metal2.drawing"),
    l_metal2_label: _layer("Metal2.text"),
    l_metal2_pin: _layer("Metal2.pin"),
    l_abutment_box: _layer("prBoundary.boundary"),
}
# l_pwell, l_nplus and the border helper layers have no kit layer and are not written.

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)] if GdsWriter else []

# Routing: GatPoly and Metal1 only (pins and rails on Metal1, Metal2 is left to the router).
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}
pin_layer = l_metal1
power_layer = [l_metal1]

_act_b = rule("Act.b")


def _half_up(v: int) -> int:
    """Half of a spacing, rounded up to the 5 nm kit grid (each side of an abutment)."""
    h = -(-v // 2)
    return -(-h // 5) * 5


min_spacing = {
    (l_ndiffusion, l_ndiffusion): _act_b,                          # Act.b
    (l_pdiffusion, l_pdiffusion): _act_b,                          # Act.b
    (l_ndiffusion, l_pdiffusion): rule("NW.c") + rule("NW.d"),     # across the well edge
    (l_nwell, l_nwell): rule("NW.b"),
    (l_nwell, l_pwell): 0,
    (l_poly, l_poly): rule("Gat.b"),
    (l_poly, l_ndiffusion): rule("Gat.d"),
    (l_poly, l_pdiffusion): rule("Gat.d"),
    (l_poly, l_ndiff_contact): rule("Cnt.f"),
    (l_poly, l_pdiff_contact): rule("Cnt.f"),
    (l_poly_contact, l_ndiffusion): rule("Cnt.e"),
    (l_poly_contact, l_pdiffusion): rule("Cnt.e"),
    (l_poly_contact, l_poly_contact): rule("Cnt.b"),
    (l_poly_contact, l_ndiff_contact): rule("Cnt.b"),
    (l_poly_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_ndiff_contact, l_ndiff_contact): rule("Cnt.b"),
    (l_pdiff_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_ndiff_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_metal1, l_metal1): rule("M1.b"),
    (l_via1, l_via1): rule("V1.b"),
    (l_metal2, l_metal2): rule("M2.b"),
    # Half spacings to the left/right neighbour cell (abutment).
    (l_ndiffusion, l_border_horizontal): _half_up(_act_b),
    (l_pdiffusion, l_border_horizontal): _half_up(_act_b),
    (l_poly, l_border_horizontal): _half_up(rule("Gat.b")),
    # No Metal1 entry: the rails run through the border on purpose; lclayout keeps every routing
    # layer half its largest spacing inside the outline anyway.
}

connectable_layers = {l_nwell}

wire_width = {
    l_poly: rule("Gat.a"),     # GatPoly route = min gate width; Cont pads are drawn by lclayout
    # Metal1 route = M1.a; lclayout draws the M1_PAD around each Cont itself. A route of M1_PAD
    # width (0.26) left dulow_aoi21_1 unroutable (both Euler placements); M1.a routes it.
    l_metal1: rule("M1.a"),
    l_metal2: rule("M2.a"),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: CONT,
    l_ndiff_contact: CONT,
    l_pdiff_contact: CONT,
    l_via1: rule("V1.a"),
}

minimum_width = {
    l_poly: rule("Gat.a"),
    l_metal1: rule("M1.a"),
    l_metal2: rule("M2.a"),
}

_m1_cont = max(rule("M1.c"), rule("M1.c1"))
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule("Cnt.c"),
    (l_pdiffusion, l_pdiff_contact): rule("Cnt.c"),
    (l_nplus, l_ndiff_contact): rule("Cnt.c"),
    (l_pplus, l_pdiff_contact): rule("Cnt.c"),
    (l_poly, l_poly_contact): rule("Cnt.d"),
    (l_metal1, l_ndiff_contact): _m1_cont,
    (l_metal1, l_pdiff_contact): _m1_cont,
    (l_metal1, l_poly_contact): _m1_cont,
    (l_metal1, l_via1): rule("V1.c1"),
    (l_metal2, l_via1): rule("M2.c"),
    (l_nwell, l_pdiffusion): rule("NW.c"),
}

minimum_notch = {
    l_ndiffusion: _act_b,
    l_pdiffusion: _act_b,
    l_poly: rule("Gat.b"),
    l_metal1: rule("M1.b"),
    l_metal2: rule("M2.b"),
    l_nwell: rule("NW.b"),
}

# Minimum areas (nm^2): lclayout tries, the post-pass guarantees.
min_area = {
    l_metal1: int(round(_rule_um("M1.d") * 1e6)),
}

# Routing costs.
orientation_change_penalty = 100
weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 1}
weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 2}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
