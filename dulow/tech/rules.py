"""SG13G2 rule values and layer numbers, read from the kit's own files.

Sources (all under $PDK_ROOT/ihp-sg13g2):
  * rule values:      libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
                      (the values the kit DRC deck runs with; key "Act_b" -> rule "Act.b")
  * rule descriptions libs.tech/klayout/tech/drc/docs/{main,extra}_rules.md
  * layer numbers:    libs.tech/klayout/tech/sg13g2.lyp  ("Activ.drawing" -> 1/0)
  * routing grid:     libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef (PITCH/OFFSET/WIDTH, SITE)

Nothing here is retyped from the manual. `rule("Cnt.f")` returns the value in um and raises
TechError naming the file when the kit does not define it.
"""
import json
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache

from ..kit import kit_path, stdcell, klayout_tech


class TechError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    description: str
    source: str


def _rule_json():
    return klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


@lru_cache(None)
def _descriptions() -> dict:
    out = {}
    docs = klayout_tech() / "drc" / "docs"
    for md in ("main_rules.md", "extra_rules.md"):
        p = docs / md
        if not p.exists():
            continue
        for line in p.read_text(errors="replace").splitlines():
            cols = [c.strip() for c in line.split("|")]
            if len(cols) < 4 or not cols[1] or cols[1].startswith(("Rule", "-")):
                continue
            desc = re.sub(r"^[0-9.]+\s+\S+\s+", "", cols[2])  # drop "5.5.  Act.b " prefix
            try:
                val = float(cols[3])
            except ValueError:
                val = None
            out.setdefault(cols[1], (desc, val, str(p)))
    return out


@lru_cache(None)
def rules() -> dict:
    """{"Act.b": Rule(...), ...} for every value in the kit's DRC rule file."""
    p = _rule_json()
    try:
        data = json.loads(p.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        raise TechError(f"{p}: cannot read the kit's DRC rule values ({e})") from None
    desc = _descriptions()
    out = {}
    for key, val in data.items():
        if not isinstance(val, (int, float)):
            continue
        # NW_f1_digibnd -> NW.f1.digibnd ; Cnt_b1_nr -> Cnt.b1.nr
        name = key.replace("_", ".")
        out[name] = Rule(name, float(val), desc.get(name, ("",))[0], str(p))
    # rules the deck's value file lacks but the kit's rule tables give (e.g. M2.c1)
    for name, (d, val, src) in desc.items():
        if name not in out and val is not None:
            out[name] = Rule(name, val, d, src)
    return out


def rule(name: str) -> float:
    r = rules().get(name)
    if r is None:
        raise TechError(f"{_rule_json()}: the kit defines no rule {name!r}")
    return r.value


@lru_cache(None)
def layers() -> dict:
    """{"Activ.drawing": (1, 0), "Metal1.pin": (8, 2), ...} from the kit's .lyp."""
    p = klayout_tech() / "sg13g2.lyp"
    try:
        root = ET.parse(p).getroot()
    except (OSError, ET.ParseError) as e:
        raise TechError(f"{p}: cannot read the kit layer table ({e})") from None
    out = {}
    for prop in root.iter("properties"):
        name, src = prop.findtext("name"), prop.findtext("source")
        if not name or not src:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if m:
            out.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    return out


def layer(name: str) -> tuple:
    """layer("Activ") -> (1, 0); layer("Metal1.pin") -> (8, 2)."""
    full = name if "." in name else name + ".drawing"
    t = layers().get(full)
    if t is None:
        raise TechError(f"{klayout_tech() / 'sg13g2.lyp'}: no layer {full!r}")
    return t


@lru_cache(None)
def lef() -> dict:
    """Routing layers and sites of sg13g2_tech.lef: {"Metal1": {"PITCH":0.42,...}, "SITE CoreSite": {...}}."""
    out = {}
    for p in (stdcell("lef", "sg13g2_tech.lef"), stdcell("lef", "sg13g2_stdcell.lef")):
        _read_lef(p, out)
    return out


def _read_lef(p, out):
    cur = None
    for no, line in enumerate(p.read_text().splitlines(), 1):
        t = line.split("#")[0].split()
        if not t:
            continue
        if t[0] in ("LAYER", "SITE") and len(t) == 2:
            cur = {}
            out[t[1] if t[0] == "LAYER" else "SITE " + t[1]] = cur
        elif t[0] in ("END", "MACRO"):
            if t[0] == "MACRO" and line[:1] == "M":    # first cell macro: technology part ends
                return
            cur = None
        elif cur is not None and t[0] in ("PITCH", "OFFSET", "WIDTH", "AREA", "SPACING") and len(t) >= 2:
            try:
                cur.setdefault(t[0], float(t[1]))
            except ValueError:
                raise TechError(f"{p}:{no}: cannot read {t[0]} value {t[1]!r}") from None
        elif cur is not None and t[0] == "SIZE":
            cur["SIZE"] = (float(t[1]), float(t[3]))


def lef_value(layer_name: str, key: str) -> float:
    v = lef().get(layer_name, {}).get(key)
    if v is None:
        raise TechError(f"{stdcell('lef', 'sg13g2_tech.lef')}: no {key} for {layer_name}")
    return v
