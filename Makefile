# Dulow: low-leakage subthreshold cells for IHP SG13G2.
#   make        set up the venvs, build the library (and the macro)
#   make test   everything CI checks, with a per-stage time summary
SHELL := /bin/bash
.DEFAULT_GOAL := all
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

VENV   := .venv
PY     := $(VENV)/bin/python
LCL_PY := .venv-lclayout/bin/python
KPEX   := .venv-kpex/bin/kpex
BUILD  := build
NPROC  ?= $(shell nproc)

# Each stage adds its own rules, and its outputs to ALL_TARGETS, in mk/*.mk.
ALL_TARGETS := docs/references/.stamp

# External tools (ngspice, KLayout, OpenROAD, the kit, the venvs' Pythons, ...): listed once, in
# tools.toml. `make tools` checks them all, installs the missing ones that Debian provides
# (apt-get, as root) and stops naming any other; with everything present it touches nothing.
# dulow/tools.py runs on the system's python3 (standard library only), before any venv exists.
TOOLS_PY := $(firstword $(wildcard /usr/bin/python3) python3)
TOOLS    := $(TOOLS_PY) dulow/tools.py
tools:
	@command -v $(TOOLS_PY) >/dev/null || { echo "make tools: python3 missing: apt-get install python3" >&2; \
	  [ "$$(id -u)" = 0 ] && apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends python3; }
	@$(TOOLS) check --install --quiet

# The venvs' interpreters: [tool.python3-11] / [tool.python3-12] of tools.toml (PY311=/PY312= to
# choose one), looked up when a venv is made, after `make tools`.
PY311 ?= $(shell $(TOOLS) where python3-11)
PY312 ?= $(shell $(TOOLS) where python3-12)

# Every package pinned, pip included (requirements-pip.txt); a venv is made anew when its pins
# change, and `tools.py pins` stops the build when it holds anything its files do not pin.
export PIP_DISABLE_PIP_VERSION_CHECK := 1
define VENV_RULE
$(1)/.stamp: $(2) requirements-pip.txt | tools
	rm -rf $(1)
	$$($(3)) -m venv $(1)
	$(1)/bin/python -m pip install -q -r requirements-pip.txt
	$(1)/bin/python -m pip install -q -r $(2)
	$(TOOLS) pins $(1) requirements-pip.txt $(2)
	touch $$@
endef
$(eval $(call VENV_RULE,$(VENV),requirements.txt,PY311))
$(eval $(call VENV_RULE,.venv-lclayout,requirements-lclayout.txt,PY311))
$(eval $(call VENV_RULE,.venv-kpex,requirements-kpex.txt,PY312))

venvs: tools $(VENV)/.stamp .venv-lclayout/.stamp .venv-kpex/.stamp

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

all: tools venvs $(ALL_TARGETS)

# The unmet list is printed at the end whatever happens: when the tools or the venvs cannot be
# set up, the system's python3 prints it (dulow/brief.py needs the standard library only).
# DULOW_CI_T0 (when make test started) and DULOW_CI_FRESH (1: no build/ then) let dulow/ci.py judge
# K1 and K9 on the whole run, tools and venvs included.
test:
	@export DULOW_CI_T0=$$(date +%s.%N) DULOW_CI_FRESH=$$([ -e $(BUILD) ] && echo 0 || echo 1); \
	rc=0; $(MAKE) --no-print-directory -j3 tools venvs || rc=$$?; \
	if [ $$rc = 0 ]; then $(PY) -m dulow.ci || rc=$$?; \
	else echo "make test: the tools or the venvs could not be set up (above)"; \
	     $(TOOLS_PY) -m dulow.brief list; fi; exit $$rc

# tests/brief_map.toml (each row's tests, from their @pytest.mark.brief marks) and
# tests/collected.txt (every collected test id), regenerated from a `pytest --collect-only`;
# commit both. `make test` fails when either differs from the run's marks and collection.
test-lists: venvs
	$(PY) -m dulow.brief map

# No release (tag, version) while the unmet list as committed at HEAD holds a row, the work tree
# has changes, or the last make test (build/ci-result.json) did not pass on HEAD in a CI run:
# refused, naming every reason. make release VERSION=x.y tags vX.Y.
release: venvs
	$(PY) -m dulow.brief release --version "$(VERSION)"

clean:
	rm -rf $(BUILD)

.PHONY: all test test-lists tools venvs docs clean release
