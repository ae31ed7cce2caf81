"""Library-wide decisions. The VDD is set by the supply rule (brief S2) applied to the extracted
dulow_inv_1 (reports/supply.md); the supply stage writes it to dulow/operating_point.toml and
every later stage reads it from here."""
import tomllib
from pathlib import Path

NAME = "dulow"
OPERATING_POINT = Path(__file__).with_name("operating_point.toml")


def _read_op(path: Path = OPERATING_POINT) -> dict:
    try:
        with open(path, "rb") as f:
            d = tomllib.load(f)
    except FileNotFoundError:
        raise RuntimeError(f"{path}: missing (the supply stage writes it: make reports/supply.md)") from None
    except tomllib.TOMLDecodeError as e:
        raise RuntimeError(f"{path}: {e}") from None
    v = d.get("vdd")
    if not isinstance(v, float) or not 0.1 <= v <= 1.5:
        raise RuntimeError(f"{path}: vdd must be a number of volts in 0.1..1.5, has {v!r}")
    t = d.get("temp_1khz_ss")
    if t is not None and not isinstance(t, (int, float)):
        raise RuntimeError(f"{path}: temp_1khz_ss must be a temperature in deg C, has {t!r}")
    return d


def _read_vdd(path: Path = OPERATING_POINT) -> float:
    return _read_op(path)["vdd"]


_OP = _read_op()
VDD = _OP["vdd"]    # volts: extracted dulow_inv_1 VDD_min(ss, 25 C) rounded up to 10 mV
# deg C: the lowest temperature at which 1 kHz (the supply rule's depth-250 chain) holds at ss
# and VDD (reports/supply.md); None before the rule ran
TEMP_1KHZ_SS = _OP.get("temp_1khz_ss")
TEMP = 25           # deg C: the nominal temperature (the 25 C Liberty set)
TEMPS = (-40, 25, 85)   # deg C of the Liberty sets: 25 C plus the always-on set (brief M6)
BUILD_TEMPS = (TEMP,)   # deg C `make` (make lib) characterises; `make aon` the others (AON_TEMPS)
AON_TEMPS = tuple(t for t in TEMPS if t not in BUILD_TEMPS)
CORNERS = ("tt", "ss", "ff")
ROW_HEIGHT = 3.78   # um, sg13g2 CoreSite
SITE_WIDTH = 0.48   # um


def vtag(v: float = None) -> str:
    """0.27 -> '0p27V' (kit-style voltage tag)."""
    v = VDD if v is None else v
    return f"{v:.2f}".replace(".", "p") + "V"


def ttag(t: float = None) -> str:
    """-40 -> 'm40C', 25 -> '25C' (kit-style temperature tag, as sg13g2_stdcell_fast_1p32V_m40C)."""
    t = TEMP if t is None else t
    s = f"{t:g}"
    return ("m" + s[1:] if s.startswith("-") else s) + "C"


def liberty_name(corner: str, temp: float = None) -> str:
    return f"{NAME}_{corner}_{vtag()}_{ttag(temp)}.lib"
