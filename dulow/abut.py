"""Abutment array for DRC: build/checks/abut.gds (not build/gds/: mk/lib.mk depends on build/gds/*.gds), top cell dulow_abut.

Every Dulow cell and the kit cells KIT_CELLS form the set S. Row 0 is an Eulerian circuit of
the complete directed graph on S with self-loops, so every ordered pair (a, b) of S, a == b
included, appears exactly once as "a abutted to the left of b". Row 1 holds the reversed
sequence, mirrored about x (MX) and placed on top of row 0 so that the two rows share the
VDD rail. Cells are placed by their prBoundary (189/4): each starts where the previous
prBoundary ends; the kit cells come from the kit GDS read into the same layout.

  python -m dulow.abut [--dulow build/gds | build/gds/dulow.gds] [--out build/checks/abut.gds]
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import cells as cellsrc
from .checks import CheckError, import_cell, kit_gds, pr_box, _write
from .kit import BUILD

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1")
TOP = "dulow_abut"


def euler_sequence(names) -> list:
    """Hierholzer on the complete digraph with loops: n*n + 1 entries, each ordered pair once."""
    names = list(names)
    out_edges = {a: list(reversed(names)) for a in names}
    stack, seq = [names[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def build(dulow_src, out_gds, dulow_cells=None, kit_cells=KIT_CELLS) -> list:
    """dulow_src: build/gds/dulow.gds (all cells) or the folder build/gds/ (one <cell>.gds per
    cell). Writes the array; returns the placements [(cell, row, x0_um, x1_um)]."""
    dulow_src = Path(dulow_src)
    if not dulow_src.exists():
        raise CheckError(f"{dulow_src}: no such layout or folder (run `make cells` first)")
    ours = list(dulow_cells) if dulow_cells is not None else cellsrc.names()
    ly = db.Layout()
    ly.dbu = 0.001
    for n in ours:
        import_cell(ly, dulow_src / f"{n}.gds" if dulow_src.is_dir() else dulow_src, n)
    for n in kit_cells:
        import_cell(ly, kit_gds(), n)
    if ly.cell(TOP) is not None:
        raise CheckError(f"{dulow_src}: holds a cell named {TOP}")
    names = ours + list(kit_cells)
    boxes = {n: pr_box(ly.cell(n)) for n in names}
    heights = {b.height() for b in boxes.values()}
    if len(heights) != 1:
        raise CheckError("cells of different prBoundary heights: "
                         + ", ".join(f"{n}={b.height() * ly.dbu:g}" for n, b in boxes.items()))
    h = heights.pop()
    top = ly.create_cell(TOP)
    seq = euler_sequence(names)
    placed = []
    for row, order in ((0, seq), (1, seq[::-1])):
        x = 0
        for n in order:
            b = boxes[n]
            if row == 0:
                t = db.Trans(db.Trans.R0, x - b.left, -b.bottom)
            else:   # MX: y -> -y; prBoundary [bottom, top] -> [h, 2h], the VDD edge at y = h
                t = db.Trans(db.Trans.M0, x - b.left, h + b.top)
            top.insert(db.CellInstArray(ly.cell(n).cell_index(), t))
            placed.append((n, row, x * ly.dbu, (x + b.width()) * ly.dbu))
            x += b.width()
    _write(ly, out_gds)
    return placed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dulow", default=str(BUILD / "gds"),
                    help="dulow.gds or the folder of <cell>.gds (default build/gds)")
    ap.add_argument("--out", default=str(BUILD / "checks" / "abut.gds"))
    a = ap.parse_args(argv)
    try:
        placed = build(a.dulow, a.out)
    except (CheckError, cellsrc.CellError) as e:
        print(f"abut: {e}", file=sys.stderr)
        return 1
    print(f"abut: {a.out}: {len(placed)} cells in 2 rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
