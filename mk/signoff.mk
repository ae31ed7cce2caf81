# Sign-off of the macro (brief P4): kit metal fill, full kit DRC with density, kit antenna deck,
# placement-grid check; reports/signoff.md. Not in ALL_TARGETS: tests/test_signoff.py runs it.
#   make signoff                                    on build/macro/dulow_acc16.gds + macro/dulow_acc16.lef
#   make signoff SIGNOFF_GDS=x.gds SIGNOFF_LEF=x.lef  on another layout of the same macro
# It exits non-zero when any verdict fails (the report is written either way).
SIGNOFF_GDS ?= $(BUILD)/macro/$(MACRO).gds
SIGNOFF_LEF ?= macro/$(MACRO).lef
SIGNOFF_DIR ?= $(BUILD)/signoff
SIGNOFF_REPORT ?= reports/signoff.md

signoff: $(SIGNOFF_GDS) $(SIGNOFF_LEF) dulow/signoff.py | $(VENV)/.stamp
	$(PY) -m dulow.signoff --top $(MACRO) --gds $(SIGNOFF_GDS) --lef $(SIGNOFF_LEF) \
	    --out-dir $(SIGNOFF_DIR) --report $(SIGNOFF_REPORT)
.PHONY: signoff

# Liberty timing abstract of the macro per corner (OpenSTA write_timing_model on the cells'
# Liberty and the gate-level netlist): macro/dulow_acc16_<corner>_<VDD>_<T>C.lib.
# MACRO_LIB_EXTRA: further CORNER=FILE Liberty files (e.g. stand-in cells while developing).
MACRO_LIB_EXTRA ?=
# kit-style voltage tag of the library VDD (dulow/operating_point.toml: vdd = 0.28 -> 0p28V)
LIB_VTAG   := $(shell sed -n 's/^vdd *= *\([0-9.]*\).*/\1/p' dulow/operating_point.toml | sed 's/\./p/')V
MACRO_LIBS := $(foreach c,tt ss ff,macro/$(MACRO)_$(c)_$(LIB_VTAG)_25C.lib)
$(MACRO_LIBS) &: macro/$(MACRO)_gl.v dulow/macro_lib.py $(LIB_OUT)/.stamp | $(VENV)/.stamp
	$(PY) -m dulow.macro_lib --top $(MACRO) --bits $(MACRO_BITS) $(if $(MACRO_LIB_EXTRA),--extra-lib $(MACRO_LIB_EXTRA))
macro-lib: $(MACRO_LIBS)
ALL_TARGETS += $(MACRO_LIBS)
.PHONY: macro-lib

# Energy per cycle at 1 kHz, Dulow macro vs sg13g2_stdcell (reports/energy.md; slow: six
# transistor-level runs of a few 1 ms cycles, ~4-6 min each, 2 at a time). Not in ALL_TARGETS.
# The Dulow side is extracted (klayout-pex of the whole macro, ~9 min) when the macro layout is
# part of the build (or exists), else the schematic from the tiler's netlist and the cells' CDL.
ENERGY_CELL_CDL := $(foreach c,$(MACRO_CELLS),cells/$(c)/$(c).cdl)
ENERGY_LAYOUT   := $(if $(filter $(BUILD)/macro/$(MACRO).gds,$(ALL_TARGETS)),$(BUILD)/macro/$(MACRO).gds macro/$(MACRO).cdl,$(wildcard $(BUILD)/macro/$(MACRO).gds))
energy: $(ENERGY_LAYOUT) $(ENERGY_CELL_CDL) macro/$(MACRO).v macro/$(MACRO)_gl.v dulow/energy.py | $(VENV)/.stamp
	$(PY) -m dulow.energy
.PHONY: energy
