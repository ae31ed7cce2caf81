# The tiler (brief M1): dulow_acc16, a 16-bit running-sum accumulator macro of Dulow cells.
#   make macro   netlists (macro/dulow_acc16{.v,_gl.v}), LVS schematic (macro/dulow_acc16.cdl),
#                abstract (macro/dulow_acc16.lef) and build/macro/dulow_acc16.gds
MACRO_BITS  := 16
MACRO       := dulow_acc$(MACRO_BITS)
MACRO_SRC   := dulow/tile.py dulow/tile_layout.py dulow/cells.py dulow/kit.py dulow/library.py dulow/operating_point.toml
MACRO_CELLS := dulow_fa_1 dulow_dfrbp_1 dulow_buf_2
MACRO_GDS   := $(MACRO_CELLS:%=$(BUILD)/gds/%.gds)
MACRO_CDL   := $(wildcard lib/cdl/dulow.cdl) $(foreach c,$(MACRO_CELLS),$(wildcard cells/$(c)/$(c).cdl)) \
               $(if $(LIB_OUT),$(LIB_OUT)/.stamp)

MACRO_NETLISTS := macro/$(MACRO)_gl.v macro/$(MACRO).v
MACRO_LAYOUT   := macro/$(MACRO).cdl macro/$(MACRO).lef $(BUILD)/macro/$(MACRO).gds

$(MACRO_NETLISTS) &: $(MACRO_SRC) | $(VENV)/.stamp
	$(PY) -m dulow.tile --bits $(MACRO_BITS) --netlist-only

# the tiler leaves an unchanged file's time stamp alone; the touch marks the group as made,
# so that a second `make` does not tile again
$(MACRO_LAYOUT) &: $(MACRO_SRC) $(MACRO_GDS) $(MACRO_CDL) $(MACRO_NETLISTS) | $(VENV)/.stamp
	$(PY) -m dulow.tile --bits $(MACRO_BITS)
	touch $(MACRO_LAYOUT)

macro: $(MACRO_NETLISTS) $(MACRO_LAYOUT)
ALL_TARGETS += $(MACRO_NETLISTS)
# The layout joins `make all` once the cells it tiles are library cells (CELL_NAMES, mk/cells.mk) (their GDS come from the
# layout stage); until then tests/test_macro.py fails on the missing views.
ifneq ($(filter $(MACRO_CELLS),$(CELL_NAMES)),)
ifeq ($(sort $(filter $(MACRO_CELLS),$(CELL_NAMES))),$(sort $(MACRO_CELLS)))
ALL_TARGETS += $(MACRO_LAYOUT)
endif
endif
.PHONY: macro

# Two chained slices, extracted and simulated against the Liberty tables (brief P2):
# reports/slice.md. tests/test_slice.py runs the same in `make test`.
slice: | $(VENV)/.stamp
	$(PY) -m dulow.slice
.PHONY: slice
