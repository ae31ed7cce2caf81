# Characterisation and views (brief K6, K7; the C rows' Liberty and views). `make lib` characterises every cell at every corner
# (tt, ss, ff) and every temperature of dulow/library.py TEMPS (-40, 25, 85 C: the 25 C set and
# the always-on set of brief M6) in one pass (python -m dulow.characterise --build: one thread a
# point, at most LIB_JOBS ngspice processes over all nine) into $(BUILD)/dulow-lib/ and copies
# the views to lib/ (committed: one Liberty per corner and temperature, dulow_ss_0p28V_m40C.lib
# and so on); tests/test_lib.py and tests/test_aon.py check the committed files equal the
# regenerated ones. `make aon` is the same target (the always-on set is written with the rest).
# The layout (GDS from the cells stage, CELLS_GDS/CELL_NAMES from mk/cells.mk) is a dependency:
# LEF and area come from it, and every cell is extracted by dulow.extract (klayout-pex 2.5D,
# the same build/pex/<cell>.spice the post-layout proof uses); the characteriser simulates
# those extracted netlists and names them in the Liberty header. The accuracy against a fine-step
# reference: reports/characterisation-reference.md (python -m dulow.reference; tests/test_reference.py
# regenerates it in `make test`).
LIB_OUT  := $(BUILD)/dulow-lib
LIB_PEX  := $(CELL_NAMES:%=$(BUILD)/pex/%.spice)
LIB_DEPS := dulow/characterise.py $(wildcard dulow/views/*.py) dulow/cells.py dulow/kit.py \
            dulow/spice.py dulow/library.py dulow/operating_point.toml $(wildcard cells/*/*) $(CELLS_GDS) $(LIB_PEX)

LIB_JOBS ?= $(NPROC)

$(LIB_OUT)/.stamp: $(LIB_DEPS) | $(VENV)/.stamp
	rm -rf $(LIB_OUT).tmp
	$(PY) -m dulow.characterise --build $(LIB_OUT).tmp -j $(LIB_JOBS) --report $(LIB_OUT).tmp/characterisation.md
	rm -rf $(LIB_OUT) && mv $(LIB_OUT).tmp $(LIB_OUT)
	mkdir -p lib/lib lib/verilog lib/lef lib/cdl lib/doc reports
	rm -f lib/lib/*.lib lib/doc/*.md
	cp $(LIB_OUT)/lib/*.lib lib/lib/
	cp $(LIB_OUT)/verilog/dulow.v lib/verilog/
	cp $(LIB_OUT)/cdl/dulow.cdl lib/cdl/
	if [ -f $(LIB_OUT)/lef/dulow.lef ]; then cp $(LIB_OUT)/lef/dulow.lef lib/lef/; fi
	if ls $(LIB_OUT)/doc/*.md >/dev/null 2>&1; then cp $(LIB_OUT)/doc/*.md lib/doc/; fi
	cp $(LIB_OUT)/characterisation.md reports/characterisation.md
	touch $@

lib aon: $(LIB_OUT)/.stamp
ALL_TARGETS += $(LIB_OUT)/.stamp
.PHONY: lib aon

# The LEF alone (cell abstracts from build/gds, no characterisation): for layout changes that
# leave the electrical views alone. `make lib` writes the same lib/lef/dulow.lef.
lef: $(CELLS_GDS) dulow/views/lef.py | $(VENV)/.stamp
	$(PY) -m dulow.views.lef lib/lef/dulow.lef
.PHONY: lef
