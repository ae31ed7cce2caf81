# Cell layouts (brief K1; the cells of C01-C19). `make cells` builds build/gds/<cell>.gds
# (+ .json) for every cells/<name>/recipe.toml (lclayout first, klayout.db generator as
# fallback: dulow/build.py), merges build/gds/dulow.gds and writes reports/cells.md. Per-cell
# rules: a cell is rebuilt only when its CDL/recipe or the generator sources change.
# Recipe status (dulow/cells.py): none = a library cell (CELL_NAMES: merged into dulow.gds,
# extracted, characterised); status = "study" = laid out and checked like a library cell but
# kept out of the library views (STUDY_NAMES: the flip-flop study of C13-C15);
# status = "candidate" = not built.
_STATUS_OF = $(shell grep -l '^status *= *"$(1)"' cells/*/recipe.toml)
_NAMES_OF  = $(sort $(notdir $(patsubst %/recipe.toml,%,$(1))))
STUDY_NAMES := $(call _NAMES_OF,$(call _STATUS_OF,study))
CELL_NAMES  := $(call _NAMES_OF,$(filter-out $(call _STATUS_OF,candidate) $(call _STATUS_OF,study),\
                $(wildcard cells/*/recipe.toml)))
CELLS_GDS  := $(CELL_NAMES:%=$(BUILD)/gds/%.gds)
STUDY_GDS  := $(STUDY_NAMES:%=$(BUILD)/gds/%.gds)
CELLS_SRC  := dulow/build.py dulow/cells.py dulow/kit.py $(wildcard dulow/layout/*.py) \
              $(wildcard dulow/tech/*.py)

define CELL_RULE
$(BUILD)/gds/$(1).gds: cells/$(1)/$(1).cdl cells/$(1)/recipe.toml $(CELLS_SRC) | $(VENV)/.stamp .venv-lclayout/.stamp
	$(PY) -m dulow.build $(1)
endef
$(foreach c,$(CELL_NAMES) $(STUDY_NAMES),$(eval $(call CELL_RULE,$(c))))

# Extraction (klayout-pex 2.5D) of every built cell, library and study: build/pex/<cell>.spice
# (mk/lib.mk characterises the library cells' extractions, mk/flipflops.mk compares the study
# flip-flops' extractions).
define PEX_RULE
$(BUILD)/pex/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl dulow/extract.py | .venv-kpex/.stamp
	$(PY) -m dulow.extract $(1)
endef
$(foreach c,$(CELL_NAMES) $(STUDY_NAMES),$(eval $(call PEX_RULE,$(c))))

$(BUILD)/gds/dulow.gds: $(CELLS_GDS)
	$(PY) -m dulow.build --merge-only $(CELL_NAMES)

reports/cells.md: $(CELLS_GDS) $(STUDY_GDS)
	$(PY) -m dulow.build --report $@ $(CELL_NAMES) $(STUDY_NAMES)

cells: $(BUILD)/gds/dulow.gds reports/cells.md
ALL_TARGETS += $(BUILD)/gds/dulow.gds reports/cells.md
.PHONY: cells
