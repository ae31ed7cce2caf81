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
