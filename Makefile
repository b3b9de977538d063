# ------------------------------------------------------------------------------
# Makefile                   clampcap library, proofs and checks
# ------------------------------------------------------------------------------

CORNER  ?= typ_1p2V_3p3V_25C
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
SCOPE   ?=
CORNERS := typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C slow_1p08V_3p0V_125C \
           slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C

RECORDS := build/records/$(CORNER)
PROOFS  := build/proofs/$(CORNER)
CELLDIR := build/lib/$(CORNER)
HEADER  := $(CELLDIR)/header.lib
CANDIDATE := build/lib/candidate/clampcap_$(CORNER).lib
WRITTEN := build/lib/clampcap_$(CORNER).lib
REPORT  := reports/clampcap_$(CORNER).txt

DEPS    := build/.requirements

.PHONY: library stage records cells candidate proofs gates written yosys report \
        check test sample signoff benchmark release clean

# ---- default sample ----------------------------------------------------------

library: written yosys report

$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

stage: $(DEPS)
	$(PYTHON) -m clampcap.staging

records: stage
	$(PYTHON) -m clampcap.characterise --corner $(CORNER) --jobs $(JOBS) $(SCOPE)

# ---- one file per cell, merged -----------------------------------------------

cells: records
	rm -rf $(CELLDIR) && mkdir -p $(CELLDIR)
	$(PYTHON) -m clampcap.liberty_writer header --corner $(CORNER) --out $(HEADER)
	for cell in $$($(PYTHON) -m clampcap.gates --corner $(CORNER) --list-measured); do \
	  $(PYTHON) -m clampcap.liberty_writer cell --corner $(CORNER) --cell $$cell \
	    --summary $(RECORDS)/summary.csv --out $(CELLDIR)/$$cell.cell || exit 1; \
	done

candidate: cells
	mkdir -p build/lib/candidate
	$(PYTHON) -m clampcap.liberty_writer merge --header $(HEADER) --out $(CANDIDATE) \
	  $(wildcard $(CELLDIR)/*.cell)

# ---- proofs and gates --------------------------------------------------------

proofs: candidate
	$(PYTHON) -m clampcap.ac_check --corner $(CORNER)
	$(PYTHON) -m clampcap.kit_median --corner $(CORNER)
	$(PYTHON) -m clampcap.path_check --corner $(CORNER) --liberty $(CANDIDATE)

gates: proofs
	$(PYTHON) -m clampcap.gates --corner $(CORNER) > $(PROOFS)/gates.txt

written: gates
	$(PYTHON) -m clampcap.liberty_writer merge --header $(HEADER) --out $(WRITTEN) \
	  $$(sed 's|.*|$(CELLDIR)/&.cell|' $(PROOFS)/written_cells.txt)

yosys: written
	$(PYTHON) -m clampcap.yosys_map --corner $(CORNER) --liberty $(WRITTEN)

report: written yosys
	$(PYTHON) -m clampcap.report --corner $(CORNER) --out $(REPORT)

# ---- checks ------------------------------------------------------------------

check: written
	$(PYTHON) -m clampcap.gates --corner $(CORNER) --pending signoff/pending \
	  --written $(WRITTEN)

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

sample: written
	mkdir -p liberty/candidate
	cp $(CANDIDATE) liberty/candidate/
	cp $(WRITTEN) liberty/

signoff:
	signoff run signoff/clampcap.toml

# ---- release: every cell at every corner, nothing pending --------------------

release:
	@if grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending > /dev/null; then \
	  echo "release: signoff/pending holds rows; no release"; exit 1; fi
	for corner in $(CORNERS); do \
	  $(MAKE) library check CORNER=$$corner SCOPE=--all || exit 1; done
	signoff run signoff/clampcap.toml --release | tee build/release.log
	tail -n 1 build/release.log | grep -q '^SIGNOFF PASS'

benchmark:
	$(PYTHON) scripts/benchmark.py --corner $(CORNER)

clean:
	rm -rf build
