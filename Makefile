VENV := build/venv
PYTHON := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all sim test rtl venv own-tests signoff

all: venv rtl

venv: $(VENV)/done
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Icarus image of the sequencer for the route bench's d_cosim
rtl: build/ug_seq_cosim.vvp
build/ug_seq_cosim.vvp: rtl/ug_seq.sv benches/ug_seq_cosim.sv
	mkdir -p build
	iverilog -g2012 -s ug_seq_cosim -o $@ rtl/ug_seq.sv benches/ug_seq_cosim.sv

# Headline S-parameters at the typical corner
sim: all
	signoff sim signoff/ullgate.toml sparam --corner typical

own-tests: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ullgate.toml | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The main function may never stand on the pending list
test: own-tests signoff
	! grep -Eq '^\S*route_typical' signoff/pending
