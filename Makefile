# Sumvane build and checks

PYTHON ?= python3
VENV ?= build/venv
SIGNOFF ?= signoff
CORE ?= signoff/core.toml
SHELL := /bin/bash

ifneq ($(wildcard $(VENV)/bin/python),)
PYTHON := $(VENV)/bin/python
endif

.PHONY: library install design size views commit-views layout stages test signoff pending check clean latch-node path-sta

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

# storage-node capacitance of the latch on its schematic as built, without its
# capacitors, and with their channels on VSS, for the latch design note
LATCH_SCHEMATIC = build/views/cells/pfscl_dlhq_1.spice
latch-node:
	mkdir -p build/latch_node
	$(PYTHON) -c "from sumvane import spice; from pathlib import Path; Path('build/latch_node/.spiceinit').write_text(spice.spiceinit())"
	cp $(LATCH_SCHEMATIC) build/latch_node/built.spice
	grep -v "^XMC" $(LATCH_SCHEMATIC) > build/latch_node/bare.spice
	sed -E 's/^(XMC[0-9_]+) S_2 (\S+) S_2/\1 VSS \2 VSS/' $(LATCH_SCHEMATIC) > build/latch_node/vss.spice
	for variant in built bare vss; do for case in "Q {hi}" "Q {lo}" "XL.YN_2 {hi}" "XL.YN_2 {lo}"; do \
	  set -- $$case; \
	  sed "s/NODE/$$1/g;s/DATA/$$2/g;s#PDK_ROOT#$(PDK_ROOT)#;s#CELL#$$variant.spice#;s#\"build/#\"$(CURDIR)/build/#;s#\"benches/#\"$(CURDIR)/benches/#" \
	    benches/latch_node.sp > build/latch_node/deck.sp; \
	  echo -n "$$variant: "; (cd build/latch_node && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1 | grep -E "^node"); \
	done; done

# delay of a path of seven cells in ngspice on the extracted cells and in OpenSTA on the
# Liberty files, for the characterisation guide (Measurement); outside CI
path-sta:
	$(PYTHON) -m sumvane design
	$(PYTHON) -m sumvane schematic
	$(PYTHON) -m sumvane layout
	time $(PYTHON) benches/path_sta.py
