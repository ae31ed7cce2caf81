# Post-layout proof (brief K4): klayout-pex extraction of every cell, ngspice against the
# Verilog models at tt and ss; fill cells' leakage; the tie cells' stated test (dulow/ties.py,
# benches/tie_*.sp); reports/postlayout.md. Needs the GDS and lib/verilog/dulow.v.
PEX_DIR := $(BUILD)/pex
reports/postlayout.md: dulow/postlayout.py dulow/ties.py dulow/extract.py $(wildcard benches/*.sp) \
                       $(wildcard $(BUILD)/gds/*.gds) \
                       $(wildcard cells/*/*) $(LIB_OUT)/.stamp | $(VENV)/.stamp
	$(PY) -m dulow.postlayout

postlayout: reports/postlayout.md
ALL_TARGETS += reports/postlayout.md
.PHONY: postlayout
