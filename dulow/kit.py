"""Locations in the IHP SG13G2 kit under $PDK_ROOT, with a clear error when the kit is missing."""
import os
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"IHP SG13G2 kit not found: {kit} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return kit


def kit_path(*parts) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise KitError(f"missing kit file: {p}")
    return p


def ngspice_dir() -> Path:
    return kit_path("libs.tech", "ngspice")


def stdcell(*parts) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


def klayout_tech() -> Path:
    return kit_path("libs.tech", "klayout", "tech")


def eda_python() -> str:
    """The Python that the kit's run_drc.py / run_lvs.py want (klayout, docopt, pandas)."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def portable(text: str) -> str:
    """`text` as a committed report may carry it: no machine paths. The kit's Python becomes
    $PYTHON_EXE, the kit $PDK_ROOT/ihp-sg13g2, OpenROAD-flow-scripts $FLOW_HOME, and paths in
    this checkout become repo-relative (build/..., cells/...)."""
    subs = []

    def add(path, name, resolve=True):
        for p in {str(path), str(Path(path).resolve())} if resolve else {str(path)}:
            if p not in ("", "/", "."):
                subs.append((p, name))
    py = eda_python()
    if os.path.isabs(py):
        add(py, "$PYTHON_EXE", resolve=False)
    try:
        add(pdk_root(), "$PDK_ROOT/ihp-sg13g2")
    except KitError:
        pass
    add(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "$FLOW_HOME")
    for p, name in sorted(subs, key=lambda s: -len(s[0])):   # longest first: nested locations
        text = text.replace(p, name)
    for p in sorted({str(REPO), str(REPO.resolve())}, key=len, reverse=True):
        text = text.replace(p + "/", "").replace(p, ".")
    return text


def write_text(path: Path, text: str) -> Path:
    """Write `text` to `path` atomically (a .tmp beside it, then renamed), making its folder:
    a reader never sees half a file, and a failure leaves the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def write_times(path: Path, times: dict):
    """Keep a stage's run times (wall/CPU seconds, cores, load) in build/ as JSON: they vary
    from run to run and machine to machine, so the committed reports do not carry them."""
    import json
    write_text(path, json.dumps(times, indent=1, default=str) + "\n")


def save_build_result(obj, path: Path):
    """Keep a build stage's numbers in build/ (pickle, written atomically) for the tests that
    assert on them, so `make test` does not simulate the same decks a second time."""
    import pickle
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_bytes(pickle.dumps(obj))
    tmp.replace(path)


def load_build_result(path: Path, target: str):
    """What save_build_result kept; KitError naming the make target that writes it."""
    import pickle
    path = Path(path)
    if not path.exists():
        raise KitError(f"{path} missing: `make` ({target}) writes it")
    return pickle.loads(path.read_bytes())
