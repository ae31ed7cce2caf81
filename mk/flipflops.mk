# Flip-flops with asynchronous reset compared (issue 6): SAFF-PMOS, transmission-gate and
# contention-less flip-flops; ngspice benches in dulow/flipflops.py -> reports/flipflops.md.
# Area comes from build/gds/<cell>.json when the layouts exist (order-only: a failed layout
# does not block the schematic comparison; the report is remade when the json files change).
FLOP_NAMES := dulow_dfrbp_saff dulow_dfrbp_tg dulow_dfrbp_clff
FLOP_DEPS  := dulow/flipflops.py dulow/cells.py dulow/kit.py dulow/spice.py dulow/library.py \
              $(foreach f,$(FLOP_NAMES),cells/$(f)/$(f).cdl cells/$(f)/recipe.toml) \
              $(wildcard $(FLOP_NAMES:%=$(BUILD)/gds/%.json))

reports/flipflops.md: $(FLOP_DEPS) | $(VENV)/.stamp $(filter $(FLOP_NAMES:%=$(BUILD)/gds/%.gds),$(CELLS_GDS) $(STUDY_GDS))
	$(PY) -m dulow.flipflops report

flipflops: reports/flipflops.md
# Not in ALL_TARGETS yet: a full run takes ~15 min and its CLFF Monte Carlo deck does not
# converge (issue 6); `make flipflops` runs it.
.PHONY: flipflops
