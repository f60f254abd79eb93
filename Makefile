# hailin: make targets. Every simulation goes through ngspice with one thread.
PY      ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := main thd ol stb_dm stb_cm settle noise offset startup op recover resnoise

.PHONY: all typ test pytest gmid split layout signoff clean

# The main job: every bench once at the typical corner, then the results table.
all: typ
typ:
	@for b in $(BENCHES); do signoff sim signoff/hailin.toml $$b --corner tt || exit 1; done
	@$(PY) sizing/results.py build/signoff/hailin.sim.*/spec/values.csv

# What CI runs: the generated table, the project's tests, then signoff on every configuration.
test: gmid pytest layout signoff

pytest:
	$(PY) -m pytest -q tests

# gm/Id table of nfet_01v8 and pfet_01v8 (tt, ss, ff); CI holds the committed copy to it.
gmid: build/sizing/gmid_table.csv
build/sizing/gmid_table.csv: sizing/characterise.py sizing/gmid.sp
	$(PY) sizing/characterise.py $@

# The split search: candidates simulated at tt, record in docs/sizing.md.
split: gmid
	$(PY) sizing/search.py --table build/sizing/gmid_table.csv --out docs/sizing.md

# Layout of the first stage (klayout.db); KLayout's own Python when it is set.
layout:
	$${PYTHON_EXE:-$(PY)} layout/hailin_fc.py

signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "signoff run $$c did not end PASS or OPEN"; exit 1; }; \
	done

clean:
	rm -rf build
