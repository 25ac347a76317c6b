# Sumvane build and checks

PYTHON ?= python3
VENV ?= build/venv
SIGNOFF ?= signoff
CORE ?= signoff/core.toml
SHELL := /bin/bash

ifneq ($(wildcard $(VENV)/bin/python),)
PYTHON := $(VENV)/bin/python
endif

.PHONY: library install design views commit-views layout test signoff pending check clean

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

layout:
	$(PYTHON) -m sumvane layout

test:
	time $(PYTHON) -m pytest -q tests

signoff:
	time $(SIGNOFF) run $(CORE)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# tests, then the views from source, the open items, and sign-off on what was just built
check: install
	$(MAKE) test views pending signoff

clean:
	rm -rf build/views build/design build/fit build/magic build/gds build/mag build/lef build/extracted build/signoff
