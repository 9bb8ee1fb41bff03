PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tolzq.toml
SER_NETLIST := build/ser8to4/ser8to4.sp

.PHONY: all venv synth lane read unit test signoff pending crosstalk plots clean

all: synth

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/ready

# SER8TO4 SYNTHESIS
$(SER_NETLIST): rtl/ser8to4.sv synth/ser8to4.ys synth/netlist_to_spice.py $(VENV)/ready
	mkdir -p build/ser8to4
	TMPDIR=/tmp yosys -q -s synth/ser8to4.ys
	$(PY) synth/netlist_to_spice.py build/ser8to4/ser8to4.json $@

synth: $(SER_NETLIST)

# MAIN JOBS
lane: synth
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

read: synth
	$(SIGNOFF) sim $(CONFIG) read --corner tt

unit: $(VENV)/ready synth
	$(PY) -m pytest -q tests

signoff: synth
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

test: unit signoff

# RECORDED SWEEPS (outside CI)
crosstalk: synth
	for offset in 0 0.25 0.5; do \
	  TOLZQ_AGGRESSOR_OFFSET_UI=$$offset $(SIGNOFF) sim $(CONFIG) lane --corner ss || true; \
	done

plots: $(VENV)/ready
	$(PY) scripts/plot_channel.py

clean:
	rm -rf build
