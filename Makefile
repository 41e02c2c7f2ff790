SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))

.PHONY: all thresholds test pytest signoff pending montecarlo crossings layout readout flow trim trim-flow production model model-drift yield waveform plots characteristics trimmed4
JOBS ?= 4

all: thresholds

# Whole circuit at the typical corner, no mismatch, every block extracted
# The target fails unless all seven thresholds are printed, whatever the exit status of
# signoff sim, which reports a bench that gave no value in its output.
thresholds: layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/tiq_window.toml thresholds --corner tt --samples 0 --at temp=27 --out build/thresholds > build/thresholds.log 2>&1 \
	  || { cat build/thresholds.log; exit 1; }
	@grep '^thresholds tt temp=27\(\.0\)\?:' build/thresholds.log | tr ',' '\n' | sed -n 's/^ *\(t[1-7]_mv=.*\)/\1/p' > build/thresholds.txt
	@test "$$(wc -l < build/thresholds.txt)" -eq 7 || { cat build/thresholds.log; echo "make: T1 to T7 were not all printed" >&2; exit 1; }
	@cat build/thresholds.txt

# LAYOUT
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/tiq_bank.gds build/layout/tiq_shifter.gds build/layout/tiq_regulator.gds build/layout/tiq_test_mux.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -f $@ || { tail build/layout/$*.log; exit 1; }

# READOUT LOGIC
# Icarus benches, a synthesis check, and the stock flow under build/flow
readout:
	sh tb/run.sh readout
	sh tb/run.sh reset
	yosys -q -p 'read_slang rtl/tiq_readout.sv; synth -top tiq_readout; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_*'

flow:
	$(PYTHON) flow/flow.py

# TRIM REGISTER OF THE 4-BIT QUANTIZER
# Icarus benches of the register and of the readout at 15 bits, a synthesis check, and the
# stock flow under build/flow-trim
trim:
	sh tb/run.sh trim
	sh tb/run.sh trim_reset
	sh tb/run.sh readout15
	yosys -q -p 'read_slang rtl/tiq_trim.sv; synth -top tiq_trim; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_*'
	yosys -q -p 'read_slang rtl/tiq_readout.sv -G WIDTH=15; synth -top tiq_readout; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH_*'

trim-flow:
	$(PYTHON) flow/flow.py trim

# PRODUCTION PROCEDURE AND MODEL AT ONE CORNER
CORNER ?= tt
production:
	$(SIGNOFF) sim signoff/tiq_window.toml production --corner tt --out build/production

model:
	$(SIGNOFF) sim signoff/tiq_window.toml model --corner $(CORNER) --out build/model/$(CORNER)

# CI
test: pending pytest signoff

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending || echo "none"

pytest:
	$(PYTHON) -m pytest -q tests

# Each configuration's CPU time (user and system, its simulations included) is printed
# beside its wall time, so that runs on different machines compare by work done.
signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  TIMEFORMAT="== $$config: user %U s, system %S s, wall %R s"; \
	  time $(SIGNOFF) run $$config || exit 1; \
	done

# RECORDED RUNS, OUTSIDE CI
# 200 mismatch samples at the worst corner and temperature of the gap row
MONTECARLO_CORNER ?= sf
MONTECARLO_TEMP ?= -40
montecarlo:
	@mkdir -p build
	$(SIGNOFF) sim signoff/tiq_window.toml thresholds --corner $(MONTECARLO_CORNER) --at temp=$(MONTECARLO_TEMP) \
	  --samples 200 -j $(JOBS) --out build/montecarlo > build/montecarlo.log
	$(PYTHON) benches/montecarlo.py build/montecarlo/spec/thresholds --samples 200

# Each block's shortest bench, and the supply-rejection benches, at the crossings that the
# sign-off corners miss
crossings:
	$(SIGNOFF) sim benches/crossings.toml thresholds hysteresis delay startup loop mux psrr ripple line_step -j $(JOBS) --out build/crossings

# The model's thresholds at -40, 27 and 125 C against the drift bench, at one corner
model-drift: model
	$(SIGNOFF) sim signoff/tiq_window.toml drift --corner $(CORNER) --out build/drift/$(CORNER)
	$(PYTHON) model/against_drift.py build/model/$(CORNER)/spec/model/$(CORNER)/model.json \
	  build/drift/$(CORNER)/spec/drift/$(CORNER)/run.log

# Gap yield from the recorded 200-sample run, drawn by the model
yield:
	$(PYTHON) model/yield_gap.py model/montecarlo_200.json --parts 200000

# Codes of the model for a 1 ms buck-loop SENSE waveform, at one corner
waveform: model
	$(PYTHON) model/buck_waveform.py build/model/$(CORNER)/spec/model/$(CORNER)/model.json

# DATASHEET
# Curves from a whole sign-off run and the 200-sample run, in a venv of their own
PLOTS_VENV := build/venv-plots
plots: $(PLOTS_VENV)/installed
	$(PLOTS_VENV)/bin/python doc/plots.py build/signoff/tiq_window/spec build/montecarlo/spec/thresholds --samples 200

$(PLOTS_VENV)/installed:
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install matplotlib==3.11.2 numpy==2.4.6
	touch $@

# Table of characteristics in the datasheet and the README, from a whole sign-off run of
# every configuration; RUN names that run
characteristics:
	@test -n "$(RUN)" || { echo "RUN must name the sign-off run" >&2; exit 1; }
	$(PYTHON) doc/characteristics.py --run "$(RUN)"

# 4-BIT QUANTIZER
# Trim search and trimmed rows with 200 mismatch samples at the corner where the trimmed
# gap is narrowest, recorded outside CI
TRIMMED4_CORNER ?= sf
trimmed4:
	@mkdir -p build
	$(SIGNOFF) sim signoff/tiq_window4.toml search --corner $(TRIMMED4_CORNER) --samples 200 -j $(JOBS) \
	  --out build/trimmed4 > build/trimmed4.log
