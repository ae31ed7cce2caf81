# Cell checks of issue 3: kit DRC (cells alone, abutment array), kit LVS per cell, XOR vs kit.
# Not in ALL_TARGETS: tests/test_checks.py runs the same checks in `make test`.
# The abutment array lives in build/checks/, not build/gds/ (mk/lib.mk depends on build/gds/*.gds).
CHECK_JOBS ?= $(NPROC)

$(BUILD)/checks/abut.gds: $(BUILD)/gds/dulow.gds $(wildcard $(BUILD)/gds/dulow_*.gds) dulow/abut.py dulow/checks.py
	$(PY) -m dulow.abut --dulow $(BUILD)/gds --out $@

check-cells: $(BUILD)/gds/dulow.gds $(BUILD)/checks/abut.gds
	mkdir -p $(BUILD)/checks reports
	$(PY) -m dulow.checks --jobs $(CHECK_JOBS) --abut $(BUILD)/checks/abut.gds --out $(BUILD)/checks --report reports/checks.md

.PHONY: check-cells
