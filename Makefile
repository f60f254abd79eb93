# ============================================================================
# Makefile
# Build, simulate and sign off hailin
# ============================================================================
PY      ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := main thd ol stb_dm stb_cm settle noise offset startup startup_hold op gain recover resnoise \
           mode_change pd_current wakeup char_ac char_vocm model

.PHONY: all typ test pytest gmid split layout signoff crossings sweeps datasheet clean model-params model-edge model-speed

# ---- typical corner, one run a bench --------------------------------------------
all: typ
typ: layout
	@failed=""; for b in $(BENCHES); do signoff sim signoff/hailin.toml $$b --corner tt || failed="$$failed $$b"; done; \
	  $(PY) sizing/results.py build/signoff/hailin.sim.*/spec/values.csv; \
	  if [ -n "$$failed" ]; then echo "make: signoff sim ended nonzero for:$$failed"; exit 1; fi

# ---- CI -------------------------------------------------------------------------
test: gmid pytest layout signoff

pytest:
	$(PY) -m pytest -q tests

# ---- gm/Id table (CI holds the committed copy to it) ------------------------------
gmid: build/sizing/gmid_table.csv
build/sizing/gmid_table.csv: sizing/characterise.py sizing/gmid.sp
	$(PY) sizing/characterise.py $@

# ---- split search ---------------------------------------------------------------
split: gmid layout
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

# ---- crossings, outside CI ------------------------------------------------------
# A missed row does not stop the target: the record lists it.
CROSSINGS_CONFIG  := crossings/hailin.toml
CROSSINGS_CORNERS := tt,ss_cold,ff_hot,ss_cold_rlow,ff_hot_lowv_rlow,ff_hot_lowv_rhigh,ff_hot_rhigh,ss_cold_highv_rlow,sf_cold,sf_hot,fs_cold,fs_hot
CROSSINGS_BENCHES := op startup ol stb_dm stb_cm gain settle recover
CROSSINGS_JOBS    ?= 4
crossings: layout
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 \
	  -j $(CROSSINGS_JOBS) --out build/crossings/corners
	-signoff sim $(CROSSINGS_CONFIG) offset --corner tt --samples 300 --at vicm=0.0,0.2,0.4 \
	  -j $(CROSSINGS_JOBS) --out build/crossings/offset
	-signoff sim $(CROSSINGS_CONFIG) recover_ramp --corner tt,ss_cold,ff_hot --samples 0 \
	  -j $(CROSSINGS_JOBS) --out build/crossings/recover
	$(PY) crossings/report.py build/crossings/corners build/crossings/offset build/crossings/recover \
	  doc/crossings.md

# ---- THD sweeps on the model, outside CI -------------------------------------------
# The model bench fits the model and compares it with the transistors at each corner;
# the sweeps run only on that fit, and only if every compared point holds.
SWEEP_RUNS := build/sweeps/fit
sweeps: layout
	-signoff sim signoff/hailin.toml model --corner tt,ss_cold,ff_hot -j 6 --out $(SWEEP_RUNS)
	$(PY) model/sweeps.py $(SWEEP_RUNS) doc --command "make sweeps"

# ---- datasheet, outside CI ------------------------------------------------------
# It reads what `make test` and `make crossings` leave in build/ and runs no
# simulation. The curves need matplotlib.
datasheet:
	$(PY) doc/datasheet.py

# ---- model ---------------------------------------------------------------------
# One parameter file a corner and setting for integrators, from the model
# model bench of a sign-off run (the full setting, and lp 1 for the lower).
MODEL_RUN      ?= build/signoff/hailin
MODEL_RUN_MADE ?= signoff run signoff/hailin.toml
model-params:
	$(PY) model/params.py $(MODEL_RUN) model/params --described "$(MODEL_RUN_MADE)"

# The model's self-checking bench of its limits and modes, on the committed tt files.
model-edge:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/hailin_edge_tb.vvp model/hailin_edge_tb.sv model/hailin.sv
	vvp -n build/model/hailin_edge_tb.vvp

# The model's wall time over 100 us of held steps, on the committed tt files.
model-speed:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/hailin_speed_tb.vvp model/hailin_speed_tb.sv model/hailin.sv
	time vvp -n build/model/hailin_speed_tb.vvp +t_end_ns=100000 +hold_ns=5000

clean:
	rm -rf build
