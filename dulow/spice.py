"""A thin ngspice driver: one deck, one batch run, measurements parsed back.

Decks get the kit's .spiceinit copied beside them and PDK=ihp-sg13g2 in the environment,
as the kit documents. Batch many measurements per deck: model loading dominates short runs.
"""
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kit

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(RuntimeError):
    pass


def lib_lines(corner: str, hv: bool = False) -> str:
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; one of {CORNERS}")
    s = f".lib cornerMOSlv.lib mos_{corner}\n"
    if hv:
        s += f".lib cornerMOShv.lib mos_{corner}\n"
    return s


def prepare_dir(workdir: Path) -> Path:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir() / ".spiceinit", workdir / ".spiceinit")
    return workdir


def env() -> dict:
    e = dict(os.environ)
    e["PDK_ROOT"] = str(kit.pdk_root().parent)
    e["PDK"] = "ihp-sg13g2"
    return e


def run(deck: str, workdir=None, name="deck", timeout=1800) -> str:
    """Run `deck` (full netlist text, ending in .end) in batch mode; return the log text."""
    tmp = None
    if workdir is None:
        tmp = tempfile.mkdtemp(prefix="dulow_spice_")
        workdir = tmp
    wd = prepare_dir(Path(workdir))
    cir = wd / f"{name}.cir"
    log = wd / f"{name}.log"
    cir.write_text(deck)
    p = subprocess.run(["ngspice", "-b", cir.name], cwd=wd, env=env(), capture_output=True,
                       text=True, timeout=timeout)
    text = p.stdout + p.stderr
    log.write_text(text)
    if p.returncode != 0 or re.search(r"^\s*(Error|error):(?!\s*measure)", text, re.M):
        tail = "\n".join(text.splitlines()[-30:])
        raise SpiceError(f"ngspice failed on {cir} (exit {p.returncode}):\n{tail}")
    if tmp:
        shutil.rmtree(tmp, ignore_errors=True)
    return text


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(log: str) -> dict:
    """Parse `name = value` lines (.meas results and `print` of scalars) from a log."""
    out = {}
    for m in _MEAS.finditer(log):
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return out
