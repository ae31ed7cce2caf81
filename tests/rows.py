"""The brief rows (docs/brief.md) of the cells, for the tests' marks: a test that proves a row
says so where it is written, `@pytest.mark.brief("C05")`; a test parametrized over cells marks
each cell's parameter with its own row (`cell_params`). tests/test_brief.py checks this table
against the brief's Cells section (a cell named there has that row) and against cells/."""
import pytest

CELL_ROWS = {
    "dulow_inv_1": "C01", "dulow_inv_2": "C02", "dulow_inv_4": "C03", "dulow_buf_2": "C04",
    "dulow_nand2_1": "C05", "dulow_nand3_1": "C06", "dulow_nor2_1": "C07",
    "dulow_aoi21_1": "C08", "dulow_oai21_1": "C09", "dulow_xor2_1": "C10",
    "dulow_mux2_1": "C11", "dulow_fa_1": "C12",
    "dulow_dfrbp_saff": "C13",      # sense-amplifier flip-flop with PMOS input (study)
    "dulow_dfrbp_tg": "C14",        # transmission-gate flip-flop (study)
    "dulow_dfrbp_clff": "C15",      # contention-less flip-flop (study)
    "dulow_dfrbp_1": "C16",
    "dulow_tiehi": "C17", "dulow_tielo": "C18",
    "dulow_fill_1": "C19", "dulow_fill_2": "C19", "dulow_fill_4": "C19", "dulow_fill_8": "C19",
}

# the library cells' rows (every view, the block), the logic cells' rows (a Verilog function)
LIBRARY = ("C01", "C02", "C03", "C04", "C05", "C06", "C07", "C08", "C09", "C10", "C11", "C12",
           "C16", "C17", "C18", "C19")
WITH_VIEWS = tuple(r for r in LIBRARY if r != "C19")       # fills: no Liberty arcs, no model
LOGIC = ("C01", "C02", "C03", "C04", "C05", "C06", "C07", "C08", "C09", "C10", "C11", "C12", "C16")
STUDY = ("C13", "C14", "C15")


def row(name: str) -> str:
    try:
        return CELL_ROWS[name]
    except KeyError:
        raise LookupError(f"cells/{name}: no brief row for this cell in tests/rows.py CELL_ROWS "
                       "(add it: the row of docs/brief.md that owes the cell)") from None


def cell_params(names, *more):
    """pytest.param per cell, marked with the cell's row (and `more` rows)."""
    return [pytest.param(n, marks=pytest.mark.brief(row(n), *more), id=n) for n in names]
