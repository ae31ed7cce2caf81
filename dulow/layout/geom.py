"""Row geometry of Dulow cells, derived from the kit's rule values (dulow.tech.rules).

All lengths are integer nanometres (GDS database unit 1 nm; kit grid 5 nm).
Every number below is a rule value or a sum of rule values, named by the rule; the only
library decisions are the row/site (from the kit LEF), the rail width (the kit cells' rail, so
that rails continue when a Dulow cell abuts a sg13g2_stdcell cell) and the split of the row
between the NMOS band, the gate-contact channel and the PMOS band.
"""
from dataclasses import dataclass
from functools import lru_cache

from ..tech import rules as R


def nm(um: float) -> int:
    return int(round(um * 1000))


def up5(v: float) -> int:
    """round up to the 5 nm manufacturing grid"""
    return -(-int(round(v)) // 5) * 5


@dataclass(frozen=True)
class Geom:
    # kit rules (nm)
    act_a: int; act_b: int
    gat_a: int; gat_b: int; gat_c: int; gat_d: int
    cnt: int; cnt_b: int; cnt_c: int; cnt_d: int; cnt_e: int; cnt_f: int; cnt_g1: int; cnt_g2: int
    m1_a: int; m1_b: int; m1_e: int; m1_c1: int; m1_area: float
    v1: int; v1_b: int; v1_c: int; v1_c1: int
    m2_a: int; m2_b: int; m2_c: int; m2_c1: int; m2_area: float
    nw_c: int; nw_d: int; nw_e: int; nw_f: int
    psd_c: int; psd_c1: int; psd_d: int; psd_d1: int; psd_i: int; psd_j: int
    # row
    height: int; site: int
    m1_pitch: int; m1_offset: int; m2_pitch: int; m2_offset: int
    rail_hw: int          # half width of the Metal1 rails (centred on the row edges)

    # ---- derived ----
    @property
    def tie_hw(self):     # Activ tie under a rail: Cont enclosed by Cnt.c
        return self.cnt // 2 + self.cnt_c

    @property
    def psd_tie_hw(self):  # pSD over the VSS tie: pSD.c1 enclosure of P+Activ in PWell
        return self.tie_hw + self.psd_c1

    @property
    def psd_top(self):    # pSD of the PMOS band stops pSD.d1 below the VDD n+ tie
        return self.height - self.tie_hw - self.psd_d1

    @property
    def n_bot(self):      # lowest NMOS Activ edge
        return up5(max(self.tie_hw + self.act_b,                     # Act.b to the tie
                       self.psd_tie_hw + self.psd_j,                 # pSD.j tie pSD to NFET gate
                       self.psd_tie_hw + self.psd_d,                 # pSD.d
                       self.tie_hw + self.gat_d + self.gat_c))       # Gat.c end cap, Gat.d to the tie

    @property
    def p_top(self):      # highest PMOS Activ edge
        h = self.height
        return min(h - self.tie_hw - self.act_b,
                   h - self.tie_hw - self.gat_d - self.gat_c,
                   self.psd_top - self.psd_i)                        # pSD.i enclosure of PFET gate

    # library decision: band split (max device width per finger)
    n_top_max: int = 1150
    p_bot_min: int = 2400

    # library decision: the NWell lower edge of sg13g2_stdcell rows (sg13g2_inv_1, nand2_1,
    # fill_2: y = 1.750 um), so that a Dulow cell between kit cells leaves no NWell notch
    # (NW.b: a 25 nm step at 1.775 um around dulow_fill_2 failed the abutment array)
    kit_nwell_bot: int = 1750

    @property
    def nwell_bot(self):  # between NW.d (to N+Activ) and NW.c (enclosure of P+Activ)
        lo, hi = self.n_top_max + self.nw_d, self.p_bot_min - self.nw_c
        assert lo <= self.kit_nwell_bot <= hi, "the kit's NWell edge violates NW.d/NW.c in our row split"
        return self.kit_nwell_bot

    # library decision: the pSD lower edge of sg13g2_stdcell rows (y = 1.760 um), so that a
    # Dulow cell between kit cells leaves no pSD notch (pSD.b: a 15 nm step at 1.775 um around
    # dulow_fill_1 between sg13g2_a21o_2 and sg13g2_or2_1 failed the routed block)
    kit_psd_bot: int = 1760

    @property
    def psd_bot(self):    # between pSD.j (to NFET gate) and pSD.i (enclosure of PFET gate)
        lo, hi = self.n_top_max + max(self.psd_j, self.psd_d), self.p_bot_min - max(self.psd_i, self.psd_c)
        assert lo <= self.kit_psd_bot <= hi, "the kit's pSD edge violates pSD.j/pSD.i in our row split"
        return self.kit_psd_bot

    @property
    def nwell_top(self):  # NW.e enclosure of the VDD n+ tie
        return self.height + self.tie_hw + self.nw_e

    @property
    def nwell_ext(self):  # NWell beyond the cell's left/right edge: NW.e around the tie Activ
        return self.nw_e

    @property
    def psd_ext(self):    # pSD band beyond the cell edge so that it encloses P+Activ at the edge
        return up5(self.psd_c - self.edge_act)

    @property
    def edge_act(self):   # Activ keeps half of Act.b from the cell edge
        return up5(self.act_b / 2)

    @property
    def edge_poly(self):
        return up5(self.gat_b / 2)

    @property
    def edge_m1(self):
        return up5(self.m1_b / 2)

    @property
    def pad(self):        # GatPoly pad around a gate contact (Cnt.d)
        return self.cnt + 2 * self.cnt_d

    @property
    def sd_len(self):     # gate edge to the far side of a contact: Cnt.f + Cont
        return self.cnt_f + self.cnt


@lru_cache(None)
def geom() -> Geom:
    r = lambda n: nm(R.rule(n))
    site_w, row_h = R.lef()["SITE CoreSite"]["SIZE"]
    return Geom(
        act_a=r("Act.a"), act_b=r("Act.b"),
        gat_a=r("Gat.a"), gat_b=r("Gat.b"), gat_c=r("Gat.c"), gat_d=r("Gat.d"),
        cnt=r("Cnt.a"), cnt_b=r("Cnt.b"), cnt_c=r("Cnt.c"), cnt_d=r("Cnt.d"), cnt_e=r("Cnt.e"),
        cnt_f=r("Cnt.f"), cnt_g1=r("Cnt.g1"), cnt_g2=r("Cnt.g2"),
        m1_a=r("M1.a"), m1_b=r("M1.b"), m1_e=r("M1.e"), m1_c1=r("M1.c1"), m1_area=R.rule("M1.d"),
        v1=r("V1.a"), v1_b=r("V1.b"), v1_c=r("V1.c"), v1_c1=r("V1.c1"),
        m2_a=r("M2.a"), m2_b=r("M2.b"), m2_c=r("M2.c"), m2_c1=r("M2.c1"), m2_area=R.rule("M2.d"),
        nw_c=r("NW.c"), nw_d=r("NW.d"), nw_e=r("NW.e"), nw_f=r("NW.f"),
        psd_c=r("pSD.c"), psd_c1=r("pSD.c1"), psd_d=r("pSD.d"), psd_d1=r("pSD.d1"),
        psd_i=r("pSD.i"), psd_j=r("pSD.j"),
        height=nm(row_h), site=nm(site_w),
        m1_pitch=nm(R.lef_value("Metal1", "PITCH")), m1_offset=nm(R.lef_value("Metal1", "OFFSET")),
        m2_pitch=nm(R.lef_value("Metal2", "PITCH")), m2_offset=nm(R.lef_value("Metal2", "OFFSET")),
        rail_hw=220,   # sg13g2_stdcell rail: Metal1 0.44 um centred on the row edge
    )


LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "Via1", "Metal2",
          "Metal2.pin", "Metal2.text", "pSD", "NWell", "prBoundary.boundary", "Metal1.nofill")


@lru_cache(None)
def layer_numbers() -> dict:
    return {n: R.layer(n) for n in LAYERS if n != "Metal1.nofill"}
