PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tolzq.toml
SER_NETLIST := build/ser8to4/ser8to4.sp

.PHONY: all venv synth lane read blocks zq dqs duty-decision logic sta unit test signoff pending crosstalk deemphasis-off delay-sweep dcc-sweep crossed plots training-plot clean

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

blocks: synth
	$(SIGNOFF) sim $(CONFIG) blocks --corner tt

zq: synth
	$(SIGNOFF) sim $(CONFIG) zq --corner tt

dqs: synth
	$(SIGNOFF) sim $(CONFIG) dqs --corner tt

duty-decision: synth
	$(SIGNOFF) sim $(CONFIG) duty_decision --corner tt

# The logic around the real-number model, with the reset test (no corners)
logic: $(VENV)/ready
	$(SIGNOFF) sim $(CONFIG) logic

# The kit's stock synthesis of the logic and the serialisers, timed before placement at slow and fast
sta: $(VENV)/ready
	$(PY) flow/sta.py

unit: $(VENV)/ready synth
	$(PY) -m pytest -q -n 8 tests

signoff: synth
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

test: unit signoff

# RECORDED SWEEPS (outside CI)
OFFSETS := 0 0.25 0.5
crosstalk: $(addprefix crosstalk-,$(OFFSETS))
	@grep -h "^lane ss" $(foreach offset,$(OFFSETS),build/crosstalk/$(offset).out)

crosstalk-%: synth
	mkdir -p build/crosstalk
	-TOLZQ_AGGRESSOR_OFFSET_UI=$* $(SIGNOFF) sim $(CONFIG) lane --corner ss --out build/crosstalk/$* > build/crosstalk/$*.out 2>&1

deemphasis-off: synth
	mkdir -p build/deemphasis
	-TOLZQ_DEEMPHASIS=0 $(SIGNOFF) sim $(CONFIG) lane --corner ss --out build/deemphasis/off > build/deemphasis/off.out 2>&1
	@grep -h "^lane ss" build/deemphasis/off.out

# Every code of the strobe delay line at both rates; CI's blocks bench sweeps the changes of tap
delay-sweep: $(addprefix delay-sweep-,tt ss ff)
	@grep -h "delay_" $(foreach corner,tt ss ff,build/delay_sweep/$(corner).out)

delay-sweep-%: synth
	mkdir -p build/delay_sweep
	-TOLZQ_DELAY_SWEEP=full $(SIGNOFF) sim $(CONFIG) blocks --corner $* --out build/delay_sweep/$* > build/delay_sweep/$*.out 2>&1

# Every code of the phase trim on phi2, and phi1 and phi3 at both end codes; CI's blocks bench
# takes the end codes and the changes of the two top bits on phi2
dcc-sweep: $(addprefix dcc-sweep-,tt ss ff)
	@grep -h "dcc_" $(foreach corner,tt ss ff,build/dcc_sweep/$(corner).out)

dcc-sweep-%: synth
	mkdir -p build/dcc_sweep
	-TOLZQ_DCC_SWEEP=full $(SIGNOFF) sim $(CONFIG) blocks --corner $* --out build/dcc_sweep/$* > build/dcc_sweep/$*.out 2>&1

# Crossed corners: slow and cold, fast and hot at low supply, passives against transistors
CROSSINGS := ss_cold ff_hot_low ff_passives_high ss_passives_low
CROSSED_BENCHES := blocks zq lane read dqs
crossing_ss_cold := --corner ss --at temp=0
crossing_ff_hot_low := --corner ff --at temp=100 --at vdd=0.665
crossing_ff_passives_high := --corner ff --at rspread=1.15 --at cspread=1.15 --at rref=242.4
crossing_ss_passives_low := --corner ss --at rspread=0.85 --at cspread=0.85 --at rref=237.6

crossed: $(foreach crossing,$(CROSSINGS),$(addprefix crossed-$(crossing).,$(CROSSED_BENCHES)))
	@grep -h "^row" $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(crossing).$(bench).out))

crossed-%: synth
	mkdir -p build/crossed
	-$(SIGNOFF) sim $(CONFIG) $(word 2,$(subst ., ,$*)) $(crossing_$(word 1,$(subst ., ,$*))) \
	  --out build/crossed/$* > build/crossed/$*.out 2>&1

# The lane run exits non-zero while a row of the lane is unmet, and the plot is wanted all the same
plots: synth
	$(PY) scripts/plot_channel.py
	-$(SIGNOFF) sim $(CONFIG) lane --corner tt
	$(PY) scripts/plot_eye.py build/signoff/tolzq.sim.lane/spec/lane/tt doc/plots/eye_tt.png \
	  --title "Write eye at the DRAM input: lane, tt, schematic, tap on, 160 bits"
	-$(SIGNOFF) sim $(CONFIG) blocks --corner tt
	$(PY) scripts/plot_driver_impedance.py build/signoff/tolzq.sim.blocks/spec/blocks/tt doc/plots/driver_impedance_tt.png \
	  --vdd 0.7 --title "Driver output impedance, blocks bench at tt (schematic), pad forced at VDDQ/2"

# Codes against word clocks, one model run at tt from power-up to the first wake
training-plot: $(VENV)/ready
	$(PY) scripts/plot_training.py

clean:
	rm -rf build
