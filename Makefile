# ============================================================================
# Makefile
# Build, simulate and sign off hailin
# ============================================================================
PY      ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := main thd ol stb_dm stb_cm settle noise offset startup op recover resnoise

.PHONY: all typ test pytest gmid split layout signoff clean

# ---- typical corner, one run a bench --------------------------------------------
all: typ
typ:
	@for b in $(BENCHES); do signoff sim signoff/hailin.toml $$b --corner tt || exit 1; done
	@$(PY) sizing/results.py build/signoff/hailin.sim.*/spec/values.csv

# ---- CI -------------------------------------------------------------------------
test: gmid pytest layout signoff

pytest:
	$(PY) -m pytest -q tests

# ---- gm/Id table (CI holds the committed copy to it) ------------------------------
gmid: build/sizing/gmid_table.csv
build/sizing/gmid_table.csv: sizing/characterise.py sizing/gmid.sp
	$(PY) sizing/characterise.py $@

# ---- split search ---------------------------------------------------------------
split: gmid
	$(PY) sizing/search.py --table build/sizing/gmid_table.csv --out doc/sizing.md

# ---- layout of the first stage (KLayout's Python when set) ------------------------
layout:
	$${PYTHON_EXE:-$(PY)} layout/hailin_fc.py

# ---- sign-off of every configuration ------------------------------------------
signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "signoff run $$c did not end PASS or OPEN"; exit 1; }; \
	done

clean:
	rm -rf build
