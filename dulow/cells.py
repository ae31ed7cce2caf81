"""Cell sources: cells/<name>/<name>.cdl (hand-written CDL) and cells/<name>/recipe.toml.

recipe.toml keys:
  kind      = "logic" | "seq" | "tie" | "fill"
  function  = { Y = "!A" }          # Liberty function per output (logic, tie)
  generator = "auto" | "klayout"    # auto: lclayout first, klayout.db fallback
  sites     = 0                     # optional fixed width in 0.48 um sites (fill cells)
  status    = "candidate" | "study" # optional, not (yet) a library cell: "candidate" is not
                                    # built; "study" is built and checked (make cells, make
                                    # check-cells) but stays out of the library views
  [layout]                          # optional generator hints

Errors name the file and line.
"""
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import REPO

CELLS = REPO / "cells"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class CellError(ValueError):
    pass


@dataclass
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float          # um, total width (all fingers)
    l: float          # um
    ng: int = 1
    m: int = 1

    @property
    def is_p(self):
        return self.model.endswith("pmos")


@dataclass
class Cell:
    name: str
    pins: list                      # subckt port order
    mos: list = field(default_factory=list)
    recipe: dict = field(default_factory=dict)
    cdl: Path = None

    @property
    def kind(self):
        return self.recipe.get("kind", "logic")

    @property
    def function(self):
        return self.recipe.get("function", {})

    @property
    def outputs(self):
        return [p for p in self.pins if p in self.function] or self.recipe.get("outputs", [])

    @property
    def inputs(self):
        return [p for p in self.pins if p not in ("VDD", "VSS") and p not in self.outputs]


_UNIT = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def _um(text: str, where: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip().lower())
    if not m:
        raise CellError(f"{where}: cannot read length {text!r}")
    v = float(m.group(1))
    # bare SI numbers (e.g. 1.2e-06) are metres
    if m.group(2) == "" and v < 1e-3:
        return v * 1e6
    return v * _UNIT[m.group(2)]


def parse_cdl(path: Path) -> dict:
    """All subcircuits in a CDL file -> {name: Cell}. Continuation lines (+) joined."""
    path = Path(path)
    if not path.exists():
        raise CellError(f"{path}: no such netlist")
    lines, cells, cur = [], {}, None
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((no, raw))
    for no, line in lines:
        where = f"{path}:{no}"
        s = line.split("*")[0].split("$")[0].strip() if not line.lstrip().startswith("*") else ""
        if not s:
            continue
        tok = s.split()
        key = tok[0].upper()
        if key == ".SUBCKT":
            if cur:
                raise CellError(f"{where}: .SUBCKT inside .SUBCKT {cur.name}")
            if len(tok) < 2:
                raise CellError(f"{where}: .SUBCKT without a name")
            cur = Cell(tok[1], tok[2:], cdl=path)
        elif key == ".ENDS":
            if not cur:
                raise CellError(f"{where}: .ENDS without .SUBCKT")
            cells[cur.name] = cur
            cur = None
        elif key[0] == "M":
            if not cur:
                raise CellError(f"{where}: device outside a subcircuit")
            if len(tok) < 6:
                raise CellError(f"{where}: MOS needs D G S B MODEL: {s}")
            model = tok[5]
            if model not in MOS_MODELS:
                raise CellError(f"{where}: unknown device model {model!r} (expected one of {MOS_MODELS})")
            params = {}
            for t in tok[6:]:
                if "=" not in t:
                    raise CellError(f"{where}: bad parameter {t!r}")
                k, v = t.split("=", 1)
                params[k.lower()] = v
            for k in ("w", "l"):
                if k not in params:
                    raise CellError(f"{where}: MOS {tok[0]} has no {k.upper()}=")
            cur.mos.append(Mos(tok[0], tok[1], tok[2], tok[3], tok[4], model,
                               _um(params["w"], where), _um(params["l"], where),
                               int(params.get("ng", 1)), int(params.get("m", 1))))
        elif key in (".END", ".GLOBAL", ".PARAM") or key.startswith(".INCLUDE"):
            continue
        elif key[0] == "X":
            if not cur:
                raise CellError(f"{where}: instance outside a subcircuit")
        else:
            raise CellError(f"{where}: unsupported line {s!r}")
    if cur:
        raise CellError(f"{path}: .SUBCKT {cur.name} never ends (.ENDS missing)")
    return cells


STATUSES = ("library", "study", "candidate")


def status(name: str) -> str:
    """recipe `status`: "library" (no status line), "study" or "candidate"."""
    rec = CELLS / name / "recipe.toml"
    text = rec.read_text()
    m = re.search(r'^status\s*=(.*)$', text, re.M)
    if m is None:
        return "library"
    v = re.fullmatch(r'\s*"([^"]*)"\s*(#.*)?', m.group(1))
    if v is None or v.group(1) not in STATUSES[1:]:
        no = text[:m.start()].count("\n") + 1
        raise CellError(f"{rec}:{no}: status must be \"study\" or \"candidate\" (or absent), "
                        f"not {m.group(1).strip()!r}")
    return v.group(1)


def is_candidate(name: str) -> bool:
    """A cell under study whose layout is not built (recipe: status = "candidate")."""
    return status(name) == "candidate"


def names(candidates: bool = False, study: bool = False) -> list:
    """Library cells (every cells/<name>/recipe.toml without a status); with study=True also
    the cells with status = "study" (laid out and checked, not in the library views); with
    candidates=True also those with status = "candidate" (not laid out)."""
    want = {"library"} | ({"study"} if study else set()) | ({"candidate"} if candidates else set())
    return sorted(p.name for p in CELLS.iterdir() if (p / "recipe.toml").exists()
                  and status(p.name) in want)


def load(name: str) -> Cell:
    d = CELLS / name
    rec = d / "recipe.toml"
    cdl = d / f"{name}.cdl"
    if not rec.exists():
        raise CellError(f"unknown cell {name!r}: {rec} not found")
    try:
        recipe = tomllib.loads(rec.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"{rec}: {e}") from None
    subs = parse_cdl(cdl)
    if name not in subs:
        raise CellError(f"{cdl}: no .SUBCKT {name}")
    c = subs[name]
    c.recipe = recipe
    return c
