VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: all sim test rtl venv own-tests signoff layout picture crossings model-sweep model-params plots touchstone switching flow iref-sweep

all: venv rtl

venv: $(VENV)/done
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Icarus images of the sequencers for the decks' d_cosim
rtl: build/ug_seq_cosim.vvp build/ug_seq4_cosim.vvp
build/ug_seq_cosim.vvp: rtl/ug_seq.sv benches/ug_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -s ug_seq_cosim -o $@ rtl/ug_seq.sv benches/ug_seq_cosim.sv
build/ug_seq4_cosim.vvp: rtl/ug_seq.sv rtl/ug_seq4.sv benches/ug_seq4_cosim.sv
	mkdir -p build
	iverilog -g2012 -s ug_seq4_cosim -o $@ rtl/ug_seq.sv rtl/ug_seq4.sv benches/ug_seq4_cosim.sv

# Drawn shunt cell, rebuilt every time because a planted fault patches its script
layout:
	$(PYTHON_EXE) layout/ug_shunt.py

picture: layout
	$(PYTHON_EXE) layout/ug_shunt_png.py

# Sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# Headline S-parameters at the typical corner
sim: all layout
	signoff sim signoff/ullgate.toml sparam --corner typical

own-tests: venv
	$(PYTHON) -m pytest -q tests

# Touchstone files of the extracted macro, one for each corner and state, at each corner's own temperature
touchstone: all layout
	rm -rf build/touchstone build/touchstone-runs
	$(PYTHON) scripts/touchstone.py signoff/ullgate.toml build/touchstone

# Every configuration in signoff/ runs whole and must end in PASS or OPEN. The configurations
# run side by side, so that one's last long runs overlap the next one's, and their logs are
# printed in turn once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout
	for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# The main function may never stand on the pending list
test: own-tests signoff
	! grep -Eq '^\S*route_typical' signoff/pending

# Crossings of the specification's ranges, outside CI. Every crossing runs even when one misses a
# row, and the target fails at the end if any binding row was missed or not measured.
CROSSINGS := slow slow_cold_split fast_hot_low slow_bcs_cold slow_bcs_hot fast_wcs_cold fast_wcs_hot slow_hot_iref
CROSS_JOBS ?= 2
CROSSING_BENCHES := drive loop ripple wake sparam ls_supply pgate railgood raildip

crossings: all layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim crossings/ullgate_crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSS_JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || { status=1; echo "  failed, see build/crossings/$$corner.log"; }; \
	  grep -E '^row ' build/crossings/$$corner.log | sed 's/^/  /'; \
	done; \
	python3 scripts/crossings_tables.py crossings/ullgate_crossings.toml build/crossings $(CROSSINGS) > build/crossings/tables.md || status=1; \
	echo "tables for doc/crossings.md in build/crossings/tables.md"; exit $$status

# Capacitance on the iref pin at the three corners, outside CI (about 15 minutes on 2 cores). The
# table marks every missed row, and the target fails only when a value is missing.
IREF_CAPS ?= 0,2,5,10,20,50
iref-sweep: all layout
	rm -rf build/iref-sweep
	-signoff sim signoff/ullgate.toml wake drive ripple loop --corner typical,slow,fast --samples 0 \
	  --at iref_cap_pf=$(IREF_CAPS) -j 2 --out build/iref-sweep > build/iref-sweep.log 2>&1
	$(PYTHON) scripts/iref_sweep_table.py signoff/ullgate.toml build/iref-sweep/spec/values.csv | tee build/iref-sweep/table.md

# Rail ripple from 100 kHz to 100 MHz through the shipped model at the typical corner (CORNER=slow for another),
# beside fresh transistor runs at 1, 10 and 100 MHz (about 4 minutes on 2 cores)
model-sweep: all layout
	$(PYTHON) model/sweep.py build/model-sweep

# Parameters of every corner at -40, 27 and 125 C, outside CI (about 5 minutes on 2 cores). The model
# bench in CI holds the shipped model against fresh transistor runs.
model-params: all layout
	rm -rf build/model-params
	signoff sim signoff/ullgate.toml model_fit --corner typical,slow,fast --at temp=-40,27,125 --samples 0 -j 2 \
	  --out build/model-params
	$(PYTHON) model/fit.py build/model-params/spec/model_fit/* --source "make model-params on commit $$(git rev-parse --short HEAD)" \
	  --out model/ug_model_params.svh

# Switching time at the three corners, from the bias_loss and route benches, outside CI (about 7 minutes on 6 cores)
switching: all layout
	rm -rf build/switching
	$(PYTHON) scripts/switching_corners.py build/switching

# The datasheet's curves from a whole signoff run of the macro (make signoff leaves one) and the model sweep
RUN ?= build/signoff/ullgate
plots:
	$(PYTHON) scripts/datasheet_plots.py $(RUN) build/model-sweep/ripple_sweep.csv --out doc
