"""A thin ngspice driver: one deck, one batch run, measurements parsed back.

Decks get the kit's .spiceinit copied beside them and PDK=ihp-sg13g2 in the environment,
as the kit documents. Batch many measurements per deck: model loading dominates short runs.
"""
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

from . import kit

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class SpiceError(RuntimeError):
    pass


class SpiceHang(RuntimeError):
    """ngspice ran past run()'s hang guard. Not a SpiceError: no caller may take it as a
    simulation result (a failed bench, a retry with other options); it stops the stage."""


def lib_lines(corner: str, hv: bool = False) -> str:
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}; one of {CORNERS}")
    s = f".lib cornerMOSlv.lib mos_{corner}\n"
    if hv:
        s += f".lib cornerMOShv.lib mos_{corner}\n"
    return s


def prepare_dir(workdir: Path, threads: int = 1) -> Path:
    """The kit's .spiceinit beside the deck. threads: ngspice's OpenMP device-evaluation
    threads (`set num_threads`; ngspice takes 2 when unset, whatever OMP_NUM_THREADS says).
    One by default: the parallelism is in running decks side by side, and OpenMP threads spin
    while they wait for each other: measured on 2 cores with four 2-thread runs of the Liberty
    bench of tests/test_lib.py, 65 s of CPU for a deck that takes 2.6 s with one thread."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir() / ".spiceinit", workdir / ".spiceinit")
    if threads:
        with open(workdir / ".spiceinit", "a") as f:
            f.write(f"\nset num_threads={int(threads)}\n")
    return workdir


def env() -> dict:
    e = dict(os.environ)
    e["PDK_ROOT"] = str(kit.pdk_root().parent)
    e["PDK"] = "ihp-sg13g2"
    e["OMP_WAIT_POLICY"] = "PASSIVE"       # waiting OpenMP threads sleep instead of spinning
    return e


_TEMP_RE = re.compile(r"^[ \t]*(\.temp[ \t]+\S|\.options?\b[^\n]*\btemp[ \t]*=)", re.I | re.M)


def check_temp(deck: str, where: str):
    """Every bench states its temperature (`.temp T` or `.option temp=T`): ngspice's default is
    27 C, which no report or Liberty file states."""
    if not _TEMP_RE.search(deck):
        raise SpiceError(f"{where}: the deck sets no temperature (.temp or .option temp=)")


def run(deck: str, workdir=None, name="deck", timeout=1800, threads=1, cost=None) -> str:
    """Run `deck` (full netlist text, ending in .end) in batch mode; return the log text.
    A deck without a stated temperature is refused (check_temp).
    A deck that wants its waveforms writes them itself (.control: run, write <name>.raw;
    ngspice does no .meas in batch mode with -r) and reads them back with read_raw.
    cost: a callable given the run's own CPU seconds (user + system of this ngspice process,
    from wait4: exact with other runs side by side)."""
    tmp = None
    if workdir is None:
        tmp = tempfile.mkdtemp(prefix="dulow_spice_")
        workdir = tmp
    wd = prepare_dir(Path(workdir), threads)
    cir = wd / f"{name}.cir"
    log = wd / f"{name}.log"
    check_temp(deck, str(cir))
    cir.write_text(deck)
    # timeout: a hang guard for a stuck ngspice, far above any deck's run time; it raises
    # SpiceHang, which no caller takes as a result
    hung = threading.Event()
    with open(log, "w") as f:
        p = subprocess.Popen(["ngspice", "-b", cir.name], cwd=wd, env=env(), stdout=f,
                             stderr=subprocess.STDOUT, text=True)

        def guard():
            hung.set()
            p.kill()
        timer = threading.Timer(timeout, guard)
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if hung.is_set():
        log.write_text(text + f"\n*** stopped by the hang guard after {timeout} s\n")
        raise SpiceHang(f"ngspice on {cir} still running after {timeout} s, taken as hung "
                        f"(hang guard, not a result); partial log {log}")
    if cost is not None:
        cost(ru.ru_utime + ru.ru_stime)
    if p.returncode != 0 or re.search(r"^\s*(Error|error):(?!\s*measure)", text, re.M):
        tail = "\n".join(text.splitlines()[-30:])
        why = [ln.strip() for ln in text.splitlines()
               if re.search(r"Timestep too small|^\s*(Error|error):(?!\s*measure)", ln)]
        raise SpiceError(f"ngspice failed on {cir} (exit {p.returncode}):\n" +
                         "".join(f"{w}\n" for w in why[:5]) + tail)
    if tmp:
        shutil.rmtree(tmp, ignore_errors=True)
    return text


ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")


def check_complete(text: str, where) -> str:
    """A transient that stops early inside a .control block (`tran`/`run`: "Timestep too
    small", "simulation(s) aborted") leaves ngspice's exit code 0 and a truncated raw file. For a
    deck that never expects that (the characteriser's), it is an error: SpiceError naming the
    lines. (A deck that retries inside its own .control loop, the flip-flop Monte Carlo, reads
    its log itself.)"""
    why = [ln.strip() for ln in text.splitlines() if ABORTED.search(ln)]
    if why:
        raise SpiceError(f"ngspice stopped a transient early in {where}:\n" + "\n".join(why[:5]))
    return text


def read_raw(path) -> dict:
    """Vectors of an ngspice binary raw file (one real transient plot): {name: numpy array},
    names lower case as ngspice writes them (time, v(node), i(source))."""
    import numpy as np
    path = Path(path)
    b = path.read_bytes()
    mark = b"Binary:\n"
    at = b.find(mark)
    if at < 0:
        raise SpiceError(f"{path}: not a binary ngspice raw file")
    hdr = b[:at].decode(errors="replace")
    try:
        nv = int(re.search(r"^No\. Variables:\s*(\d+)", hdr, re.M).group(1))
        npts = int(re.search(r"^No\. Points:\s*(\d+)", hdr, re.M).group(1))
    except AttributeError:
        raise SpiceError(f"{path}: raw header without variable/point counts") from None
    if "complex" in re.search(r"^Flags:(.*)$", hdr, re.M).group(1):
        raise SpiceError(f"{path}: complex raw data (not a transient)")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", hdr.split("\nVariables:", 1)[1], re.M)
    if len(names) != nv:
        raise SpiceError(f"{path}: {len(names)} variable names, header says {nv}")
    body = b[at + len(mark):]
    if len(body) < nv * npts * 8:
        raise SpiceError(f"{path}: truncated ({len(body)} bytes for {npts} points of {nv} vectors)")
    data = np.frombuffer(body[:nv * npts * 8], dtype="<f8").reshape(npts, nv)
    return {n.lower(): data[:, k].copy() for k, n in enumerate(names)}


def raw_points(path) -> int:
    """The number of points (timepoints of a transient) in the header of an ngspice raw file."""
    with open(path, "rb") as f:
        head = f.read(4096).decode(errors="replace")
    m = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not m:
        raise SpiceError(f"{path}: raw header without a point count")
    return int(m.group(1))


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
