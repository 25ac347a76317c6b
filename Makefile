# Sumvane build and checks

PYTHON ?= python3
VENV ?= build/venv
SIGNOFF ?= signoff
CORE ?= signoff/core.toml
SHELL := /bin/bash

ifneq ($(wildcard $(VENV)/bin/python),)
PYTHON := $(VENV)/bin/python
endif

.PHONY: library install design size views commit-views layout stages test signoff pending check clean

# main job: install the package and build every cell
library: install
	$(MAKE) views

install:
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	time $(VENV)/bin/python -m pip install --quiet -e ".[test]"

# Write the generated views to build/views only. make check signs off the committed views
# against these, so this target must not copy them over.
views:
	time $(PYTHON) -m sumvane all

# rebuild, then copy build/views over the committed views
commit-views: views
	$(PYTHON) -m sumvane commit

design:
	$(PYTHON) -m sumvane design

# the mismatch search, outside CI: writes design/sizes.toml and doc/mismatch.rst to commit
size:
	time $(PYTHON) -m sumvane size

layout:
	$(PYTHON) -m sumvane layout

# one line per test, and the slowest listed at the end, so a slow CI step can be found in its log
test:
	time $(PYTHON) -m pytest -v --durations=15 tests

# the two-stage test cell, drawn from its description and judged by the kit's DRC and LVS
stages:
	$(PYTHON) -m sumvane describe tests/cases/two_buffers.toml
	time $(SIGNOFF) run signoff/two_buffers.toml --only drc,lvs

signoff:
	time $(SIGNOFF) run $(CORE)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# tests, then the views from source, the test cell of stages, the open items, and sign-off
# on what was just built
check: install
	$(MAKE) test views stages pending signoff

clean:
	rm -rf build/views build/design build/size build/fit build/magic build/gds build/mag build/lef build/extracted build/signoff \
		build/described build/loop
