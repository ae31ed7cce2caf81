# Flip-flops with asynchronous reset compared (brief C13-C16): SAFF-PMOS, transmission-gate and
# contention-less flip-flops; ngspice benches on their extracted netlists (build/pex/, the
# cells stage's pex rule) in dulow/flipflops.py -> build/flipflops/results.json
# (the numbers), build/flipflops/flipflops.md and reports/flipflops.md (rendered from them; the
# committed report must equal the rebuilt one: tests/test_flipflops.py). Area comes from
# build/gds/<cell>.json (the three are study cells, built by `make cells`). About 3-4 CPU-minutes.
FLOP_NAMES := dulow_dfrbp_saff dulow_dfrbp_tg dulow_dfrbp_clff
FLOP_DEPS  := dulow/flipflops.py dulow/cells.py dulow/kit.py dulow/spice.py dulow/library.py dulow/operating_point.toml \
              $(foreach f,$(FLOP_NAMES),cells/$(f)/$(f).cdl cells/$(f)/recipe.toml) \
              $(FLOP_NAMES:%=$(BUILD)/gds/%.gds) $(FLOP_NAMES:%=$(BUILD)/pex/%.spice)

$(BUILD)/flipflops/results.json: $(FLOP_DEPS) | $(VENV)/.stamp
	$(PY) -m dulow.flipflops report

reports/flipflops.md: $(BUILD)/flipflops/results.json

flipflops: reports/flipflops.md
ALL_TARGETS += $(BUILD)/flipflops/results.json
.PHONY: flipflops
