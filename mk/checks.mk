# Cell checks of issue 3: kit DRC (cells alone, abutment array), kit LVS per cell, XOR vs kit.
# Not in ALL_TARGETS: tests/test_checks.py runs the same checks in `make test`.
CHECK_JOBS ?= $(NPROC)

$(BUILD)/gds/abut.gds: $(BUILD)/gds/dulow.gds dulow/abut.py dulow/checks.py
	$(PY) -m dulow.abut --dulow $< --out $@

check-cells: $(BUILD)/gds/dulow.gds $(BUILD)/gds/abut.gds
	mkdir -p $(BUILD)/checks reports
	$(PY) -m dulow.checks --jobs $(CHECK_JOBS) --abut $(BUILD)/gds/abut.gds --out $(BUILD)/checks --report reports/checks.md

.PHONY: check-cells
