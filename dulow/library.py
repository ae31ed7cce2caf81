"""Library-wide decisions. VDD is set by the supply rule applied to the chosen inverter
(reports/supply.md, reports/sizing.md); every later stage reads it from here."""
NAME = "dulow"
VDD = 0.28          # volts; decided by sizing: dulow_inv_1 VDD_min(ss) 0.279 V rounded up (reports/sizing.md)
TEMP = 25           # deg C
CORNERS = ("tt", "ss", "ff")
ROW_HEIGHT = 3.78   # um, sg13g2 CoreSite
SITE_WIDTH = 0.48   # um


def vtag(v: float = None) -> str:
    """0.27 -> '0p27V' (kit-style voltage tag)."""
    v = VDD if v is None else v
    return f"{v:.2f}".replace(".", "p") + "V"


def liberty_name(corner: str) -> str:
    return f"{NAME}_{corner}_{vtag()}_{TEMP}C.lib"
