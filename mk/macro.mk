# The tiler (issue 9): dulow_acc16, a 16-bit running-sum accumulator macro of Dulow cells.
# Committed: macro/dulow_acc16{.v,_gl.v} (netlists). Layout views: see MACRO_LAYOUT below.
MACRO_BITS := 16
MACRO      := dulow_acc$(MACRO_BITS)
MACRO_SRC  := dulow/tile.py dulow/cells.py dulow/kit.py dulow/library.py

macro/$(MACRO)_gl.v macro/$(MACRO).v &: $(MACRO_SRC) | $(VENV)/.stamp
	$(PY) -m dulow.tile --bits $(MACRO_BITS) --netlist-only

MACRO_NETLISTS := macro/$(MACRO)_gl.v macro/$(MACRO).v
macro: $(MACRO_NETLISTS)
ALL_TARGETS += $(MACRO_NETLISTS)
.PHONY: macro
