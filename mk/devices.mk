# Device study, supply rule and sizing (brief S1-S3). Outputs: reports/devices.md,
# reports/supply.md, reports/sizing.md; plots in build/.
DULOW_CORE := dulow/__init__.py dulow/kit.py dulow/spice.py dulow/library.py
# The library VDD: written by the supply rule below (committed; every later stage reads it).
OP_POINT   := dulow/operating_point.toml

reports/devices.md: dulow/devices.py $(DULOW_CORE) $(OP_POINT) | $(VENV)/.stamp
	$(PY) -m dulow.devices --out $@ --plots $(BUILD)/devices

devices: reports/devices.md
ALL_TARGETS += reports/devices.md
.PHONY: devices

# The supply rule (brief S2) runs on the schematics and on the klayout-pex extractions of
# dulow_inv_1 (the cells stage's build/pex) and of the kit's sg13g2_inv_1 (from the kit GDS).
KIT_INV_PEX := $(BUILD)/pex/kit/sg13g2_inv_1.spice
$(KIT_INV_PEX): dulow/extract.py dulow/supply.py | $(VENV)/.stamp .venv-kpex/.stamp
	$(PY) -m dulow.supply --extract-kit
SUPPLY_DEPS := dulow/supply.py dulow/cells.py $(DULOW_CORE) cells/dulow_inv_1/dulow_inv_1.cdl \
               $(BUILD)/pex/dulow_inv_1.spice $(KIT_INV_PEX)
# The build's rule results (build/supply/rows.pkl, which tests/test_supply.py reads) are the
# target, as for sizing below: a fresh clone has none, so every clean build applies the rule.
# The same run rewrites dulow/operating_point.toml (the library VDD): when the rule moves the
# VDD, everything downstream follows it and the changed file shows in `git status`.
SUPPLY_ROWS := $(BUILD)/supply/rows.pkl
$(SUPPLY_ROWS) $(OP_POINT) &: $(SUPPLY_DEPS) | $(VENV)/.stamp
	$(PY) -m dulow.supply --report reports/supply.md --workdir $(BUILD)/supply
reports/supply.md: $(SUPPLY_ROWS)

supply: reports/supply.md
ALL_TARGETS += $(SUPPLY_ROWS) reports/supply.md
.PHONY: supply

# Sizing: the full search (`make sizing`, about an hour on 2 cores) rewrites dulow/sizing_choice.toml
# (chosen sizes + every candidate's numbers); `python -m dulow.sizing --cdls` writes the chosen
# sizes into the logic cells' CDLs. The build re-simulates only the chosen cells (from their
# CDLs) and the kit's nearest cells for reports/sizing.md (a few CPU-minutes). The full adder's
# stack rule alone: `python -m dulow.sizing --search-fa` (about 8 min on 2 cores), then --cdls.
SIZED_CDLS := $(foreach c,inv_1 nand2_1 nor2_1 nand3_1 aoi21_1 oai21_1 fa_1,cells/dulow_$(c)/dulow_$(c).cdl)
SIZING_DEPS := dulow/sizing.py dulow/supply.py dulow/cells.py dulow/sizing_choice.toml $(SIZED_CDLS) $(DULOW_CORE) \
               $(OP_POINT)
# The build's numbers (build/sizing/report/eval.pkl, which tests/test_sizing.py checks) are the
# target: a fresh clone's committed report is never older than its sources, the numbers are
# always missing there, so every clean build re-simulates and rewrites the report.
SIZING_EVAL := $(BUILD)/sizing/report/eval.pkl
$(SIZING_EVAL): $(SIZING_DEPS) | $(VENV)/.stamp
	$(PY) -m dulow.sizing --report reports/sizing.md --workdir $(BUILD)/sizing
reports/sizing.md: $(SIZING_EVAL)

sizing: | $(VENV)/.stamp
	$(PY) -m dulow.sizing --search --workdir $(BUILD)/sizing
	$(PY) -m dulow.sizing --cdls
	$(MAKE) --no-print-directory reports/sizing.md reports/supply.md

ALL_TARGETS += $(SIZING_EVAL) reports/sizing.md
.PHONY: sizing
