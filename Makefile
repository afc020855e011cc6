# HACIF build and test targets

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup sim test pytest layout signoff pending crossings offset-parts gmid plots datasheet clean

all: sim

# Python packages the scripts and tests import, into the Python that runs them (a virtual
# environment's too); pip runs only when one of them is missing
setup:
	@$(PYTHON) -c "import numpy, matplotlib, pytest, gdstk" 2>/dev/null || \
	  { echo "installing requirements.txt into $$($(PYTHON) -c 'import sys; print(sys.prefix)')"; \
	    $(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt; }

# filter AC response at typical (tt, 1.2 V, 27 C) alone, without the crossings and mismatch
# samples: prints the figures, plots the response to build/ac_tt.png, and exits 0 once both are
# done, whether or not every row is met
sim: setup layout
	signoff sim signoff/hacif.toml ac --corner tt --samples 0 --at temp=27 --at vdd=1.2 --out build/sim_ac || \
	  echo "signoff sim ended non-zero: a row above is missed or not measured"
	$(PYTHON) tools/plot_ac.py build/sim_ac/spec/ac/tt*/ac_response.txt build/ac_tt.png

# what CI runs
test: setup pytest signoff pending

pytest: setup
	$(PYTHON) -m pytest -v tests

# gm_main's drawing, from its script (the GDS is built, never committed)
layout: setup
	$(PYTHON) layout/gm_main.py build/gds/gm_main.gds

# every configuration whole; only SIGNOFF PASS or SIGNOFF OPEN (all that fails is pending) passes
signoff: layout
	@mkdir -p build; set -eo pipefail; for config in $(SIGNOFF_CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config did not sign off"; exit 1; }; \
	done

pending:
	@echo "== signoff/pending (rows and parts not met or not built yet)"
	@cat signoff/pending

# the blocks' shortest benches at the crossings of the specification's ranges, once and outside CI;
# the table is written whatever the verdict, and the target then fails as the run did
crossings: layout
	@mkdir -p build; set -o pipefail; status=0; \
	signoff run crossings/hacif_crossings.toml -j 2 | tee build/crossings.log || status=$$?; \
	$(PYTHON) tools/crossings_table.py build/signoff/hacif_crossings doc/crossings.md || status=1; \
	exit $$status

# the oscillation's offset split into its parts at tt, ss_cold and ff_hot, outside CI, at the
# review's point (V_ctr 0.70 V, code 3): the table "Parts of the offset" in doc/notes/calibration.md
offset-parts: layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim studies/offset_parts.toml offset_parts offset_mid --corner $$corner \
	    --at vctr_set=0.70 --at code=3 --out build/offset_parts/$$corner || exit 1; \
	done

# gm/ID tables of the kit's devices, into build/gmid
gmid:
	$(PYTHON) tools/gmid.py

# the README's plots from fresh typical runs (the datasheet's own come with make datasheet)
plots: layout
	signoff sim signoff/hacif.toml gm_dc --corner tt
	signoff sim signoff/hacif.toml ac --corner tt
	$(PYTHON) tools/plot_gm.py
	$(PYTHON) tools/plot_ac.py
	$(PYTHON) tools/plot_layout.py

# doc/datasheet.md and its plots from the finished run in build/signoff/hacif (outside make test);
# COMMIT names the commit that run was made on
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) tools/datasheet.py --run build/signoff/hacif --commit $(COMMIT)

clean:
	rm -rf build
