# Cell layouts (issues 3, 4). `make cells` builds build/gds/<cell>.gds (+ .json) for every
# cells/<name>/recipe.toml (lclayout first, klayout.db generator as fallback: dulow/build.py),
# merges build/gds/dulow.gds and writes reports/cells.md. Per-cell rules: a cell is rebuilt only
# when its CDL/recipe or the generator sources change.
# Cells whose recipe says status = "candidate" are under study and not in the library.
CELL_NAMES := $(sort $(notdir $(patsubst %/recipe.toml,%,$(filter-out \
                $(shell grep -l '^status *= *"candidate"' cells/*/recipe.toml),$(wildcard cells/*/recipe.toml)))))
CELLS_GDS  := $(CELL_NAMES:%=$(BUILD)/gds/%.gds)
CELLS_SRC  := dulow/build.py dulow/cells.py dulow/kit.py $(wildcard dulow/layout/*.py) \
              $(wildcard dulow/tech/*.py)

define CELL_RULE
$(BUILD)/gds/$(1).gds: cells/$(1)/$(1).cdl cells/$(1)/recipe.toml $(CELLS_SRC) | $(VENV)/.stamp
	$(PY) -m dulow.build $(1)
endef
$(foreach c,$(CELL_NAMES),$(eval $(call CELL_RULE,$(c))))

$(BUILD)/gds/dulow.gds: $(CELLS_GDS)
	$(PY) -m dulow.build --merge-only $(CELL_NAMES)

reports/cells.md: $(CELLS_GDS)
	$(PY) -m dulow.build --report $@ $(CELL_NAMES)

cells: $(BUILD)/gds/dulow.gds reports/cells.md
ALL_TARGETS += $(BUILD)/gds/dulow.gds reports/cells.md
.PHONY: cells
