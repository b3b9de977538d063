# ------------------------------------------------------------------------------
# Makefile                   clampcap library, proofs and checks
# ------------------------------------------------------------------------------

CORNER  ?= typ_1p2V_3p3V_25C
BASE_PYTHON ?= python3
JOBS    ?=
SCOPE   ?= --all
CORNERS := typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C slow_1p08V_3p0V_125C \
           slow_1p35V_3p0V_125C fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C

RECORDS := build/records
PROOFS  := build/proofs/$(CORNER)
CELLDIR := build/lib/$(CORNER)
CANDIDATE := build/lib/candidate/clampcap_$(CORNER).lib
WRITTEN := build/lib/clampcap_$(CORNER).lib
REPORT  := reports/clampcap_$(CORNER).txt

# packages in a virtual environment of the build
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
DEPS    := $(VENV)/.requirements

# modules and make name the same build folder
export CLAMPCAP_BUILD := $(CURDIR)/build

# workers default to the cores this process may use; nproc honours OMP_NUM_THREADS
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS))

# ---- refusals before any recipe runs -----------------------------------------
# An empty CORNER would name build/lib/ itself; a second build in the same
# checkout would remove the runs and records of the first.

ifeq ($(strip $(CORNER)),)
$(error CORNER is empty: name a corner, for example CORNER=typ_1p2V_3p3V_25C)
endif
ifneq ($(words $(CORNER))$(findstring /,$(CORNER)),1)
$(error CORNER '$(CORNER)' is not a corner name)
endif

LOCK     := build/build.lock
UNLOCKED := test
ifneq ($(filter-out $(UNLOCKED),$(or $(MAKECMDGOALS),library)),)
LOCK_STATE := $(shell $(BASE_PYTHON) -m clampcap.method.build_lock $(LOCK))
ifneq ($(LOCK_STATE),ok)
$(error $(or $(LOCK_STATE),the build lock $(LOCK) could not be taken))
endif
endif

.PHONY: library stage records cells candidate proofs gates written yosys report \
        check corners test sample samples signoff benchmark release \
        clean clean-cache

# ---- default sample ----------------------------------------------------------

library: written yosys report

$(DEPS): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

stage: $(DEPS)
	$(PYTHON) -m clampcap.method.staging

records: stage
	$(PYTHON) -m clampcap.method.characterise --corner $(CORNER) $(JOBS_FLAG) $(SCOPE)

# ---- one file per cell, merged -----------------------------------------------

cells: records
	$(PYTHON) -m clampcap.liberty.writer cells --corner $(CORNER) --records $(RECORDS) \
	  --out $(CELLDIR)

candidate: cells
	$(PYTHON) -m clampcap.liberty.writer candidate --cells $(CELLDIR) --out $(CANDIDATE)

# ---- proofs and gates --------------------------------------------------------

proofs: candidate
	$(PYTHON) -m clampcap.proofs.ac_check --corner $(CORNER) $(JOBS_FLAG)
	$(PYTHON) -m clampcap.proofs.kit_median --corner $(CORNER)
	$(PYTHON) -m clampcap.proofs.path_check --corner $(CORNER) --liberty $(CANDIDATE) $(JOBS_FLAG)
	$(PYTHON) -m clampcap.proofs.three_state_check --corner $(CORNER) $(JOBS_FLAG)

gates: proofs
	$(PYTHON) -m clampcap.verdict.gates --corner $(CORNER) > $(PROOFS)/gates.txt || \
	  { cat $(PROOFS)/gates.txt; exit 1; }

# the cells the gates record passes, read by the writer itself
written: gates
	$(PYTHON) -m clampcap.liberty.writer written --corner $(CORNER) --cells $(CELLDIR) \
	  --report $(REPORT) --out $(WRITTEN)

yosys: written
	$(PYTHON) -m clampcap.proofs.yosys_map --corner $(CORNER) --liberty $(WRITTEN)

report: written yosys
	$(PYTHON) -m clampcap.verdict.report --corner $(CORNER) --out $(REPORT)

# ---- checks ------------------------------------------------------------------

check: written yosys
	$(PYTHON) -m clampcap.verdict.gates --corner $(CORNER) --pending signoff/pending \
	  --written $(WRITTEN)

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

sample: written
	mkdir -p liberty/candidate
	cp $(CANDIDATE) liberty/candidate/
	cp $(WRITTEN) liberty/

# ---- the six shipped corners -------------------------------------------------

CORNER_REPORT := reports/clampcap_corners.txt

corners:
	for corner in $(CORNERS); do \
	  begin=$$(date +%s); echo "corners: $$corner"; \
	  $(MAKE) --no-print-directory library check CORNER=$$corner || exit 1; \
	  echo "corners: $$corner built in $$(( $$(date +%s) - begin )) s"; done
	$(PYTHON) -m clampcap.verdict.corners --pending signoff/pending --out $(CORNER_REPORT)

samples: corners
	for corner in $(CORNERS); do \
	  $(MAKE) --no-print-directory sample CORNER=$$corner || exit 1; done

signoff:
	@for corner in $(CORNERS); do \
	  test -f build/lib/candidate/clampcap_$$corner.lib || { \
	    echo "signoff: the candidate library of $$corner is not built" \
	         "(build/lib/candidate/clampcap_$$corner.lib); run make corners"; exit 1; }; \
	done
	signoff run signoff/clampcap.toml

clean-cache:
	rm -rf build/cache build/runs

# ---- release: every cell at every corner, nothing pending --------------------

release:
	@if grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending > /dev/null; then \
	  echo "release: signoff/pending holds rows; no release"; exit 1; fi
	for corner in $(CORNERS); do \
	  $(MAKE) library check CORNER=$$corner SCOPE=--all || exit 1; done
	signoff run signoff/clampcap.toml --release | tee build/release.log
	tail -n 1 build/release.log | grep -q '^SIGNOFF PASS'

# signoff's run needs the candidate library of every corner: run make corners first
benchmark: stage
	$(PYTHON) scripts/benchmark.py $(JOBS_FLAG)

clean:
	rm -rf build
