# Characterisation and views (brief K6, K7; the C rows' Liberty and views). `make lib` characterises
# every cell at every corner (tt, ss, ff) at the library's temperature (dulow/library.py
# BUILD_TEMPS: the 25 C set) in one pass (python -m dulow.characterise --build: one thread a
# point, at most LIB_JOBS ngspice processes) into $(BUILD)/dulow-lib/ and copies the views to
# lib/ (committed); tests/test_lib.py checks the committed files equal the regenerated ones.
# `make aon` characterises the always-on set (brief M6: tt, ss, ff at -40 and 85 C, AON_TEMPS)
# the same way into $(BUILD)/dulow-lib-aon/ and copies its six Liberty files to lib/lib/
# (dulow_ss_0p30V_m40C.lib and so on); tests/test_aon.py checks them. It is not part of `make`:
# its six points cost about 2350 ngspice CPU-s, which the 60-minute landing on two CPUs cannot
# hold today (the unmet list, row M6).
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
# the temperatures of make lib and make aon: dulow/library.py BUILD_TEMPS and AON_TEMPS
# (tests/test_aon.py checks these lines against them)
LIB_TEMP_ARGS := --temp 25
LIB_TTAGS     := 25C
AON_TEMP_ARGS := --temp -40 --temp 85
AON_TTAGS     := m40C 85C

$(LIB_OUT)/.stamp: $(LIB_DEPS) | $(VENV)/.stamp
	rm -rf $(LIB_OUT).tmp
	$(PY) -m dulow.characterise --build $(LIB_OUT).tmp -j $(LIB_JOBS) --report $(LIB_OUT).tmp/characterisation.md $(LIB_TEMP_ARGS)
	rm -rf $(LIB_OUT) && mv $(LIB_OUT).tmp $(LIB_OUT)
	mkdir -p lib/lib lib/verilog lib/lef lib/cdl lib/doc reports
	rm -f $(foreach t,$(LIB_TTAGS),lib/lib/*_$(t).lib) lib/doc/*.md
	cp $(LIB_OUT)/lib/*.lib lib/lib/
	cp $(LIB_OUT)/verilog/dulow.v lib/verilog/
	cp $(LIB_OUT)/cdl/dulow.cdl lib/cdl/
	if [ -f $(LIB_OUT)/lef/dulow.lef ]; then cp $(LIB_OUT)/lef/dulow.lef lib/lef/; fi
	if ls $(LIB_OUT)/doc/*.md >/dev/null 2>&1; then cp $(LIB_OUT)/doc/*.md lib/doc/; fi
	cp $(LIB_OUT)/characterisation.md reports/characterisation.md
	touch $@

lib: $(LIB_OUT)/.stamp
ALL_TARGETS += $(LIB_OUT)/.stamp

# the always-on set (brief M6): make aon, not in ALL_TARGETS
AON_OUT := $(BUILD)/dulow-lib-aon
$(AON_OUT)/.stamp: $(LIB_DEPS) $(LIB_OUT)/.stamp | $(VENV)/.stamp
	rm -rf $(AON_OUT).tmp
	$(PY) -m dulow.characterise --build $(AON_OUT).tmp -j $(LIB_JOBS) --report $(AON_OUT).tmp/characterisation.md $(AON_TEMP_ARGS)
	rm -rf $(AON_OUT) && mv $(AON_OUT).tmp $(AON_OUT)
	rm -f $(foreach t,$(AON_TTAGS),lib/lib/*_$(t).lib)
	cp $(AON_OUT)/lib/*.lib lib/lib/
	cp $(AON_OUT)/characterisation.md reports/characterisation-aon.md
	touch $@

aon: $(AON_OUT)/.stamp
.PHONY: lib aon

# The LEF alone (cell abstracts from build/gds, no characterisation): for layout changes that
# leave the electrical views alone. `make lib` writes the same lib/lef/dulow.lef.
lef: $(CELLS_GDS) dulow/views/lef.py | $(VENV)/.stamp
	$(PY) -m dulow.views.lef lib/lef/dulow.lef
.PHONY: lef
