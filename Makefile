# hailin: make targets. Every simulation goes through ngspice with one thread.
PY      ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := main thd ol stb_dm stb_cm settle noise offset startup op recover resnoise

.PHONY: all typ test pytest gmid split signoff crossings clean

# The main job: every bench once at the typical corner, then the results table.
all: typ
typ:
	@for b in $(BENCHES); do signoff sim signoff/hailin.toml $$b --corner tt || exit 1; done
	@$(PY) sizing/results.py build/signoff/hailin.sim.*/spec/values.csv

# What CI runs: the generated table, the project's tests, then signoff on every configuration.
test: gmid pytest signoff

pytest:
	$(PY) -m pytest -q tests

# gm/Id table of nfet_01v8 and pfet_01v8 (tt, ss, ff); CI holds the committed copy to it.
gmid: build/sizing/gmid_table.csv
build/sizing/gmid_table.csv: sizing/characterise.py sizing/gmid.sp
	$(PY) sizing/characterise.py $@

# The split search: candidates simulated at tt, record in docs/sizing.md.
split: gmid
	$(PY) sizing/search.py --table build/sizing/gmid_table.csv --out docs/sizing.md

signoff:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "signoff run $$c did not end PASS or OPEN"; exit 1; }; \
	done

# Crossings of the specification's ranges, outside CI; record in docs/crossings.md.
# A missed row does not stop the target: the record lists it.
CROSSINGS_CONFIG  := crossings/hailin.toml
CROSSINGS_CORNERS := tt,ss_cold,ff_hot,ss_cold_rlow,ff_hot_lowv_rlow,ff_hot_lowv_rhigh,ff_hot_rhigh,ss_cold_highv_rlow,sf_cold,sf_hot,fs_cold,fs_hot
CROSSINGS_BENCHES := op startup ol stb_dm stb_cm gain settle recover
CROSSINGS_JOBS    ?= 4
crossings:
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 \
	  -j $(CROSSINGS_JOBS) --out build/crossings/corners
	-signoff sim $(CROSSINGS_CONFIG) offset --corner tt --samples 300 --at vicm=0.0,0.2,0.4 \
	  -j $(CROSSINGS_JOBS) --out build/crossings/offset
	-signoff sim $(CROSSINGS_CONFIG) recover_ramp --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(CROSSINGS_JOBS) --out build/crossings/recover
	$(PY) crossings/report.py build/crossings/corners build/crossings/offset build/crossings/recover \
	  docs/crossings.md

clean:
	rm -rf build
