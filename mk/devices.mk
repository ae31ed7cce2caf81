# Device study, supply rule and sizing (issues 2 and 4). Outputs: reports/devices.md,
# reports/supply.md, reports/sizing.md; plots in build/.
DULOW_CORE := dulow/__init__.py dulow/kit.py dulow/spice.py dulow/library.py

reports/devices.md: dulow/devices.py $(DULOW_CORE) | $(VENV)/.stamp
	$(PY) -m dulow.devices --out $@ --plots $(BUILD)/devices

devices: reports/devices.md
ALL_TARGETS += reports/devices.md
.PHONY: devices

SUPPLY_DEPS := dulow/supply.py dulow/cells.py $(DULOW_CORE) cells/dulow_inv_1/dulow_inv_1.cdl \
               $(wildcard dulow/sizing.py dulow/sizing_choice.toml)
reports/supply.md: $(SUPPLY_DEPS) | $(VENV)/.stamp
	$(PY) -m dulow.supply --report $@ --workdir $(BUILD)/supply

supply: reports/supply.md
ALL_TARGETS += reports/supply.md
.PHONY: supply

# Sizing: the full search (minutes) is `make sizing`; it rewrites dulow/sizing_choice.toml.
# The build regenerates reports/sizing.md from a rerun of the candidates stored there.
SIZING_DEPS := dulow/sizing.py dulow/supply.py dulow/sizing_choice.toml $(DULOW_CORE)
reports/sizing.md: $(SIZING_DEPS) | $(VENV)/.stamp
	$(PY) -m dulow.sizing --report $@ --workdir $(BUILD)/sizing

sizing: | $(VENV)/.stamp
	$(PY) -m dulow.sizing --search --workdir $(BUILD)/sizing
	$(MAKE) --no-print-directory reports/sizing.md reports/supply.md

# Not in ALL_TARGETS yet: the rerun of the stored candidates takes ~10 min (gate energy deck);
# it must be cut before it can join the CI build.
.PHONY: sizing
