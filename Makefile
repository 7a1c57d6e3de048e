# FLATCH LIBRARY
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
export FLATCH_PYTHON := $(abspath $(VENV))/bin/python
FLATCH := target/release/flatch
SIGNOFF ?= signoff
CONFIG := signoff/flatch.toml
CELLS := $(basename $(notdir $(wildcard cells/*.spice)))
CASES_DIR := tests/cases/width
CASES := $(basename $(notdir $(wildcard $(CASES_DIR)/*.spice)))

.PHONY: all library venv flatch cells cases views report test unit proofs signoff pending fault-cell fault-standin clean

all: library

library: cells build/lef/site.lef build/template/tracks.tcl

venv: $(VENV)/.done

$(VENV)/.done: solver/requirements.txt tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r solver/requirements.txt -r tests/requirements.txt
	touch $@

flatch:
	cargo build --release --locked

cells: venv flatch
	$(FLATCH) cells $(CELLS)

build/lef/site.lef build/template/tracks.tcl &: flatch
	$(FLATCH) template --lef build/lef/site.lef --tcl build/template/tracks.tcl > build/template.md

# WIDTH CASES
# Drawn by the same generator and held to the kit's drc, lvs and lef in a configuration of their own.
cases: library
	$(FLATCH) cells --source $(CASES_DIR) --build build/cases $(CASES)
	$(SIGNOFF) run $(CASES_DIR)/signoff.toml --only drc,lvs,lef

# COMMITTED VIEWS
views: library
	mkdir -p lef
	cp build/lef/*.lef lef/

report: venv flatch
	$(FLATCH) cells $(CELLS) --report reports/cells.md

# ONE CELL, FOR A FAULT BUILD
fault-cell: venv flatch
	$(FLATCH) cells $(CELL)

# FAULT STAND-IN
# signoff's faults check cannot catch drop_cnt_f while cells are missing, so the
# patched copy is built here and its contacts are measured against Cnt.f.
FAULT_COPY := build/fault/drop_cnt_f
fault-standin: library
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 --batch --forward < tests/faults/drop_cnt_f.patch
	cd $(FAULT_COPY) && CARGO_TARGET_DIR=../target cargo build --release --locked --quiet
	cd $(FAULT_COPY) && ../target/release/flatch cells fl_inv_1
	$(FLATCH_PYTHON) tests/faults/contact_to_gate.py build/gds/fl_inv_1.gds --expect clean
	$(FLATCH_PYTHON) tests/faults/contact_to_gate.py $(FAULT_COPY)/build/gds/fl_inv_1.gds --expect violation

# TESTS
test:
	@start=$$(date +%s); stage() { now=$$(date +%s); echo "== stage $$1: $$((now - start)) s"; start=$$now; }; \
	set -e; \
	$(MAKE) --no-print-directory unit; stage "unit tests"; \
	$(MAKE) --no-print-directory library; stage "cells with proofs"; \
	$(MAKE) --no-print-directory cases; stage "width cases"; \
	$(MAKE) --no-print-directory proofs; stage "proof records"; \
	$(MAKE) --no-print-directory fault-standin; stage "fault stand-in"; \
	$(MAKE) --no-print-directory signoff; stage "signoff run"

unit: venv
	cargo test --release --locked
	$(FLATCH_PYTHON) tests/solver/test_solve.py -v
	$(FLATCH_PYTHON) tests/faults/test_contact_to_gate.py -v

# Every record replayed: hashes, the two base relaxations, fresh solves, and every order of a small cell.
proofs:
	$(FLATCH) check-proof $(addprefix build/proof/,$(addsuffix .json,$(CELLS))) --source cells
	$(FLATCH) check-proof $(addprefix build/cases/proof/,$(addsuffix .json,$(CASES))) --source $(CASES_DIR)

pending:
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

signoff:
	@set -o pipefail; $(SIGNOFF) run $(CONFIG) | tee build/signoff.txt; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' && exit $$status; exit 1

clean:
	rm -rf build
