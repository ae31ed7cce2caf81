# Cell checks (brief K2, K3, K8): kit DRC (cells alone, abutment array), kit LVS per cell,
# XOR vs kit.
#   make check-cells   -> build/checks/ (runs, results.json, abut.gds) and reports/checks.md
# Not in ALL_TARGETS (about 1.5-2 min on 2 cores): tests/test_checks.py runs the same checks in
# `make test`. The abutment array is build/checks/abut.gds, not in build/gds/ (mk/lib.mk depends
# on build/gds/*.gds). Exits non-zero when any check fails or a cell is not built.
CHECK_JOBS ?= $(NPROC)

check-cells: | $(VENV)/.stamp
	mkdir -p $(BUILD)/checks reports
	$(PY) -m dulow.checks --jobs $(CHECK_JOBS) --abut $(BUILD)/checks/abut.gds --out $(BUILD)/checks --report reports/checks.md

.PHONY: check-cells
