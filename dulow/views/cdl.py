"""lib/cdl/dulow.cdl: the hand-written cell CDLs gathered, in name order, unchanged."""
from pathlib import Path

from .. import cells as cellsmod
from .. import library


def write(path: Path, names=None) -> str:
    names = names or cellsmod.names()
    parts = [f"* {library.NAME}: cell netlists (CDL), gathered from cells/<name>/<name>.cdl by "
             "dulow.views.cdl; do not edit\n"]
    for n in names:
        c = cellsmod.load(n)
        parts.append(f"\n* ---- {n} (cells/{n}/{n}.cdl)\n" + c.cdl.read_text().rstrip("\n") + "\n")
    text = "".join(parts)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return text
