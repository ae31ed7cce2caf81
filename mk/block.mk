# The block (brief P3, K5): OpenROAD block with the Dulow cells mixed with sg13g2_stdcell.
# Not in ALL_TARGETS: tests/test_block.py runs it (within `make test`).
#   make block             kit + Dulow (needs `make cells lib`), writes reports/block.md
#   make block-kit-only    kit cells only (plumbing check)
block: venvs
	$(PY) -m dulow.block

block-kit-only: venvs
	$(PY) -m dulow.block --kit-only --variant kit --no-report

.PHONY: block block-kit-only
