# Dulow: low-leakage subthreshold cells for IHP SG13G2.
#   make        set up the venvs, build the library (and the macro)
#   make test   everything CI checks, with a per-stage time summary
SHELL := /bin/bash
.DEFAULT_GOAL := all
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

PY311  ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.*/bin/python3) python3.11)
PY312  ?= $(firstword $(wildcard /root/.pyenv/versions/3.12.*/bin/python3) python3.12)
VENV   := .venv
PY     := $(VENV)/bin/python
LCL_PY := .venv-lclayout/bin/python
KPEX   := .venv-kpex/bin/kpex
BUILD  := build
NPROC  ?= $(shell nproc)

# Each stage adds its own rules, and its outputs to ALL_TARGETS, in mk/*.mk.
ALL_TARGETS := docs/references/.stamp

venvs: $(VENV)/.stamp .venv-lclayout/.stamp .venv-kpex/.stamp

$(VENV)/.stamp: requirements.txt
	$(PY311) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

.venv-lclayout/.stamp: requirements-lclayout.txt
	$(PY311) -m venv .venv-lclayout
	$(LCL_PY) -m pip install -q -r requirements-lclayout.txt
	touch $@

.venv-kpex/.stamp: requirements-kpex.txt
	$(PY312) -m venv .venv-kpex
	.venv-kpex/bin/python -m pip install -q -r requirements-kpex.txt
	touch $@

# The references, copied unchanged (index included) from ../shared/references beside the
# checkout. Nothing in the build reads them: a checkout without that folder (a clone elsewhere)
# builds and tests as usual, with a note saying where the papers were looked for.
REFS_SRC := $(wildcard ../shared/references/*)
docs/references/.stamp: $(REFS_SRC)
ifeq ($(REFS_SRC),)
	@echo "note: $(abspath ..)/shared/references not found: the method's papers are not copied to docs/references/" >&2
else
	mkdir -p docs/references
	cp $(REFS_SRC) docs/references/
	touch $@
endif
docs: docs/references/.stamp docs/brief.md

# The brief (every row, cell and fault the library owes), copied unchanged from ../shared/brief.md
# and committed as docs/brief.md: tests/brief_map.toml maps its rows to tests, tests/unmet.toml
# lists the rows not yet met (python -m dulow.brief). tests/test_brief.py fails when the
# committed copy differs from ../shared/brief.md. Without ../shared the committed copy is kept.
ifneq ($(wildcard ../shared/brief.md),)
docs/brief.md: ../shared/brief.md
	mkdir -p docs
	cp $< $@
ALL_TARGETS += docs/brief.md
else
docs/brief.md:
	@echo "note: $(abspath ..)/shared/brief.md not found: docs/brief.md (committed) is kept as it is" >&2
endif

include $(sort $(wildcard mk/*.mk))

all: venvs $(ALL_TARGETS)

test: venvs
	$(PY) -m dulow.ci

# No release (tag, version) while the unmet list (tests/unmet.toml) holds a row: refused, naming
# the rows. With an empty list: make release VERSION=x.y tags vX.Y.
release: venvs
	$(PY) -m dulow.brief release
	@test -n "$(VERSION)" || { echo "make release: give VERSION=x.y" >&2; exit 1; }
	git tag -a v$(VERSION) -m "Dulow $(VERSION)"

clean:
	rm -rf $(BUILD)

.PHONY: all test venvs docs clean release
