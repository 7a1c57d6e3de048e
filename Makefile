# FLATCH LIBRARY
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
export FLATCH_PYTHON := $(abspath $(VENV))/bin/python
FLATCH := target/release/flatch
SIGNOFF ?= signoff
CONFIG := signoff/flatch.toml
# A schematic whose cell stands in signoff/pending as todo:cell is not built into the library.
UNBUILT := $(shell sed -n 's/^todo:cell:\([^ ]*\).*/\1/p' signoff/pending)
SCHEMATICS := $(basename $(notdir $(wildcard cells/*.spice)))
CELLS := $(filter-out $(UNBUILT),$(SCHEMATICS))
ATTEMPTS := $(filter $(UNBUILT),$(SCHEMATICS))
CASES_DIR := tests/cases/width
CASES := $(basename $(notdir $(wildcard $(CASES_DIR)/*.spice)))
SCALE_DIR := tests/cases/scale
RANDOM_DIR := tests/fixtures/random
REPLAY_DIR := tests/fixtures/replay
REPLAY := $(basename $(notdir $(wildcard $(REPLAY_DIR)/*.spice)))

.PHONY: all library venv flatch cells char char-report extract-ours cases views report scale test unit proofs signoff pending fault-cell fault-standin extract-kit studies study-point clean

all: library

library: cells build/lef/site.lef build/template/tracks.tcl char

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

# CHARACTERISATION
# Liberty at tt and ss from the netlists that signoff extracts, and the Verilog models from the
# typical Liberty. fl_tap goes into the Liberty as a cell with no logic.
EXTRACTED_CELLS := fl_inv_1 fl_xnor2_1 fl_dly4_1 fl_dlhq_1

extract-ours: cells
	$(SIGNOFF) extract $(CONFIG) $(EXTRACTED_CELLS)

char: extract-ours
	$(FLATCH) char
	$(FLATCH) verilog

# The same run, with our figures beside the kit's Liberty written to reports/characterisation.md.
char-report: extract-ours
	$(FLATCH) char --report reports/characterisation.md
	$(FLATCH) verilog

# WIDTH CASES
# Drawn by the same generator and held to the kit's drc, lvs and lef in a configuration of their own,
# with the M1.e cases that tests/wide_lines.rs draws and the netlists of tests/fixtures/replay.
# make test builds the library once and passes BUILT=1 to the stages after it.
AFTER_LIBRARY := $(if $(BUILT),,library)

cases: $(AFTER_LIBRARY)
	$(FLATCH) cells --source $(CASES_DIR) --build build/cases $(CASES)
	cargo test --release --locked --test wide_lines
	$(SIGNOFF) run $(CASES_DIR)/signoff.toml --only drc,lvs,lef
	$(FLATCH) cells --source $(REPLAY_DIR) --build build/cases/replay $(REPLAY)
	$(SIGNOFF) run tests/cases/replay/signoff.toml --only drc,lvs,lef

# COMMITTED VIEWS
views: library
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# REPORT
# The library, the schematics not built yet, the scale cases and both solvers on the same models.
# A cell that the search does not decide is a row of the scale tables, so those runs may fail.
REPORT := build/report
report: venv flatch extract-kit
	rm -rf $(REPORT) && mkdir -p $(REPORT)
	$(FLATCH_PYTHON) benches/study.py point --out $(REPORT)/study
	$(FLATCH) cells $(CELLS) --build $(REPORT)/library --report $(REPORT)/cells.md
	$(if $(ATTEMPTS),-$(FLATCH) cells $(ATTEMPTS) --build $(REPORT)/attempts --scale-report $(REPORT)/attempts.md,echo 'Every schematic in `cells/` is built.' > $(REPORT)/attempts.md)
	-$(FLATCH) cells --source $(SCALE_DIR) --build $(REPORT)/scale --scale-report $(REPORT)/scale.md
	-$(FLATCH) cells --source $(RANDOM_DIR) --build $(REPORT)/random --scale-report $(REPORT)/random.md
	FLATCH_BENCH=$(abspath $(REPORT))/solvers cargo bench --locked --bench solver > /dev/null
	{ cat $(REPORT)/cells.md; \
	  printf '\n## Schematics not built yet\n\n'; cat $(REPORT)/attempts.md; \
	  printf '\n## Scale\n\nThe cases of `tests/cases/scale`, each searched with the cell budget on one core.\n\n'; cat $(REPORT)/scale.md; \
	  printf '\n### Random netlists\n\nThe netlists of `tests/fixtures/random`, run the same way.\n\n'; cat $(REPORT)/random.md; \
	  printf '\n## Solvers\n\nEach model solved by both solvers through the driver, wall time included (`cargo bench --bench solver`).\n\n'; cat $(REPORT)/solvers/table.md; \
	  printf '\n## Central circuits on the schematic\n\nThe committed schematics at tt and ss with the kit'"'"'s extracted cells in the same decks (`benches/study.py point`).\n\n'; cat $(REPORT)/study/point.md; } > reports/cells.md

# CIRCUIT STUDIES
# The kit's cells that the benches compare against, as signoff extracts them.
KIT_CELLS := sg13g2_dlhq_1 sg13g2_xnor2_1 sg13g2_buf_2 sg13g2_dlygate4sd3_1
STUDY := build/study

extract-kit:
	$(SIGNOFF) extract $(CONFIG) $(KIT_CELLS)

# The sweeps behind the sizes in cells/, one after another, each on every core.
studies: venv extract-kit
	$(FLATCH_PYTHON) benches/study.py sweep controller --out $(STUDY)
	$(FLATCH_PYTHON) benches/study.py sweep latch --out $(STUDY)
	$(FLATCH_PYTHON) benches/study.py sweep delay --out $(STUDY)

# The committed schematics at both corners with the kit beside them and the second checks.
study-point: venv extract-kit
	$(FLATCH_PYTHON) benches/study.py point --out $(STUDY)

# SCALE CASES
# A benchmark, not part of make test. Both sets run before a miss in either fails the target.
scale: venv flatch
	status=0; \
	$(FLATCH) cells --source $(SCALE_DIR) --build build/scale --scale-report build/scale/scale.md || status=1; \
	$(FLATCH) cells --source $(RANDOM_DIR) --build build/random --scale-report build/random/scale.md || status=1; \
	exit $$status

# ONE CELL, FOR A FAULT BUILD
fault-cell: venv flatch
	$(FLATCH) cells --no-proof $(CELL)

# FAULT STAND-IN
# signoff's faults check cannot catch drop_cnt_f while cells are missing, so the
# patched copy is built here and its contacts are measured against Cnt.f.
FAULT_COPY := build/fault/drop_cnt_f
fault-standin: $(AFTER_LIBRARY)
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 --batch --forward < tests/faults/drop_cnt_f.patch
	cd $(FAULT_COPY) && CARGO_TARGET_DIR=../target cargo build --release --locked --quiet
	cd $(FAULT_COPY) && ../target/release/flatch cells --no-proof fl_inv_1
	$(FLATCH_PYTHON) tests/faults/contact_to_gate.py build/gds/fl_inv_1.gds --expect clean
	$(FLATCH_PYTHON) tests/faults/contact_to_gate.py $(FAULT_COPY)/build/gds/fl_inv_1.gds --expect violation

# TESTS
test:
	@start=$$(date +%s); stage() { now=$$(date +%s); echo "== stage $$1: $$((now - start)) s"; start=$$now; }; \
	set -e; \
	$(MAKE) --no-print-directory unit; stage "unit tests"; \
	$(MAKE) --no-print-directory library; stage "cells with proofs"; \
	$(MAKE) --no-print-directory study-point; stage "circuit studies"; \
	$(MAKE) --no-print-directory cases BUILT=1; stage "width cases"; \
	$(MAKE) --no-print-directory proofs; stage "proof records"; \
	$(MAKE) --no-print-directory fault-standin BUILT=1; stage "fault stand-in"; \
	$(MAKE) --no-print-directory signoff; stage "signoff run"

unit: venv
	cargo test --release --locked
	$(FLATCH_PYTHON) tests/solver/test_solve.py -v
	$(FLATCH_PYTHON) tests/faults/test_contact_to_gate.py -v
	$(FLATCH_PYTHON) tests/cases/scale/logic.py
	$(FLATCH_PYTHON) tests/benches/test_study.py -v

# Every record replayed in one run, side by side: hashes, every solve again as it was made, and
# every order of a small cell refuted one site narrower.
proofs:
	$(FLATCH) check-proof --all-rows --source cells --source $(CASES_DIR) --source $(REPLAY_DIR) \
	  $(addprefix build/proof/,$(addsuffix .json,$(CELLS))) \
	  $(addprefix build/cases/proof/,$(addsuffix .json,$(CASES))) \
	  $(addprefix build/cases/replay/proof/,$(addsuffix .json,$(REPLAY)))

pending:
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending

signoff:
	@set -o pipefail; $(SIGNOFF) run $(CONFIG) | tee build/signoff.txt; status=$$?; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' && exit $$status; exit 1

clean:
	rm -rf build
