# duffel-clock

CONFIG := signoff/duffel_clock.toml
CORNER ?= tt
BENCH ?= loop

# Run every Python step in build/venv
# A distribution's python3 refuses pip (externally managed), and the benches run whatever
# python3 comes first on the path, so the environment goes first on the path of every recipe.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv loop sim test unit lint signoff pending plots flow layout swaps cases wires crossings flicker clean

all: lint unit

# Create the environment with the pinned packages
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "== python environment in $(VENV)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@echo "$$($(PYTHON) --version) with $$(grep -c '==' requirements.txt) pinned packages"
	touch $@

# Closed loop at the typical corner
loop: venv
	signoff sim $(CONFIG) loop --corner tt

# One bench at one corner
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Everything that CI runs
test: lint unit pending signoff

lint:
	@echo "== lint: logic in Verilator, Icarus and Yosys"
	verilator --lint-only -Wall --top-module duffel_clock_logic rtl/*.sv
	iverilog -g2012 -Wall -s duffel_clock_logic -o /dev/null rtl/*.sv
	iverilog -g2012 -o /dev/null rtl/modulator.sv benches/loop/modulator_cosim.sv
	cd /tmp && TMPDIR=/tmp yosys -q -p "read_slang $(abspath $(wildcard rtl/*.sv)) --top duffel_clock_logic; synth -top duffel_clock_logic" > /dev/null

unit: venv
	@echo "== unit tests"
	$(PYTHON) -m pytest -q tests

# Run a bench for every two cores, two at least
# A bench's CPU time grows with the benches beside it (eight at once took two to three times its
# time alone, four at once a quarter to a half more), so a run on eight cores prints CPU minutes
# above a two-core machine's. Two at a time on eight cores took 110 minutes of wall time for the
# benches alone, too close to CI's two hours.
JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 4 ? 2 : cores / 2 > 4 ? 4 : cores / 2 )))
signoff: venv
	@echo "== sign-off: $(JOBS) benches at a time on $(shell nproc) cores"
	signoff run -j $(JOBS) $(CONFIG)

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# Plots from the last sign-off or bench runs
plots: venv
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py
	$(PYTHON) scripts/plot_phase_noise.py

# Logic through ORFS on ASAP7, in build/flow
flow: venv
	flow/run.sh

# Image of the routed logic from the last flow run
# FLOW_WORK names the flow's work folder: build/flow for make flow, or a flow bench's folder.
FLOW_WORK ?= build/flow
layout:
	klayout -zz -rd results=$(FLOW_WORK)/results/asap7/duffel_clock_logic/base -r scripts/plot_layout.py

# Every bench at twice the wire load, against the last sign-off run's figures
wires: venv
	signoff run -j 4 -D cwire=0.30f --only spec --out build/wires $(CONFIG)
	$(PYTHON) scripts/results_table.py --wires build/signoff/duffel_clock/spec/values.csv build/wires/spec/values.csv

# Jitter at ss with every device's flicker noise power ten times the kit's defaults, from scaled
# copies of the cards for this run alone; the study's rows miss, so its figures are printed instead
FLICKER ?= 10
flicker: venv
	-signoff sim $(CONFIG) noise --corner ss -D flicker=$(FLICKER) --out build/flicker
	@grep -E "^(flicker_scale|jitter_rms_ps|ring_ps|r1_ps|pump_ps|dtc_ps|quantization_ps) = " \
		build/flicker/spec/noise/ss/command.log

# Shortest bench of each block and the model's gain mode at the crossings of the ranges
CORES ?= 4
CROSSING_BENCHES ?= bias ring ring_start dtc divider pump pfd_cp clock_gate spur model_gain sampler
crossings: venv
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) -j $(CORES) --corner ss --at temp=-40 --out build/crossings/ss_cold
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) -j $(CORES) --corner ff --at vdd=0.665 --at temp=125 --out build/crossings/ff_hot_low
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) -j $(CORES) --corner ss --at rscale=0.8 --at cscale=0.8 --out build/crossings/ss_passives_low
	-signoff sim $(CONFIG) $(CROSSING_BENCHES) -j $(CORES) --corner ff --at rscale=1.2 --at cscale=1.2 --out build/crossings/ff_passives_high
	$(PYTHON) scripts/results_table.py --crossings build/crossings

# Loop with behavioural stand-ins, one block swapped at a time
swaps: venv
	$(PYTHON) scripts/swaps.py

# Lock-window cases that the count and drift rows must fail, behavioural loop after a tt loop run
cases: venv
	$(PYTHON) scripts/swaps.py --cases

clean:
	rm -rf build spec
