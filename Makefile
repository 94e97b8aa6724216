# slot-tune: the user's verbs.
#   make build           build what the benches need from source (the logic for d_cosim)
#   make cal             the main job: the whole core calibrating with its logic, at typical
#   make bench BENCH=array_ac CORNER=tt   one bench at one corner
#   make signoff         `signoff run`, whole, on each configuration in signoff/
#   make test            the measurements' tests and the logic's own bench
#   make check           test, then signoff: the README's test command, which CI runs
#   make coil-sweep      recorded sweep: the coil moved so the best code visits 0..31 (long)
#   make tone-phase      recorded run: cal_top at a second tone phase (long)
#   make cal-mismatch    recorded run: cal_top at slow over 8 fixed mismatch seeds (long)
#   make crossings       recorded run: cal_top and array_hd3 at ss hot 1.98 V and ff cold 1.62 V (long)
#   make read-pair-solver recorded run: read_pair under a second solver setting (runs/read_pair_solver.csv)
#   make hd3-step        recorded run: array_hd3 at fast at half the step ceiling (runs/hd3_step.csv)
#   make layout          draws the array in Magic (build/layout/)
# `make cal` and `make check` install what they need first (target deps): the README's two set-up commands.
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
BENCH ?= array_ac
CONFIG := signoff/slot_tune.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/slot_tune_cal.sv
BUILD := build

.PHONY: deps layout build rtl cal bench signoff test test-python test-logic check coil-sweep tone-phase cal-mismatch crossings hd3-step read-pair-solver clean

# What the project imports from outside the machine's image: NumPy and pytest for the measurements.
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

build: rtl

rtl: $(BUILD)/rtl/slot_tune_cal.vvp

$(BUILD)/rtl/slot_tune_cal.vvp: rtl/slot_tune_cal_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_slot_tune_cal.vvp: tests/logic/tb_slot_tune_cal.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The array's layout, drawn by layout/dtc_array.tcl with the kit's Magic generators (signoff/dtc_array.toml
# reads it; never committed).
layout: $(BUILD)/layout/dtc_array.gds

$(BUILD)/layout/dtc_array.gds: layout/dtc_array.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc_array.tcl > $(@D)/dtc_array.magic.log 2>&1
	test -s $@

cal: deps build layout
	signoff sim $(CONFIG) cal_top --corner tt

bench: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

test: deps test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: $(BUILD)/rtl/tb_slot_tune_cal.vvp
	vvp -n $<

check: deps build test signoff

coil-sweep: build
	$(PYTHON) benches/sweeps.py coil

tone-phase: build
	$(PYTHON) benches/sweeps.py phase

# The recorded runs below write runs/NAME.csv through benches/recorded.py, failures too.
cal-mismatch: deps build
	$(PYTHON) benches/recorded.py cal_mismatch runs/cal_mismatch.toml cal_top slow --samples 8

read-pair-solver: deps build
	$(PYTHON) benches/solver_check.py

hd3-step: deps build
	$(PYTHON) runs/hd3_step.py

crossings: deps build
	$(PYTHON) benches/recorded.py crossings_cal runs/crossings.toml cal_top ss_hot_hv,ff_cold_lv
	$(PYTHON) benches/recorded.py crossings_hd3_ss runs/crossings.toml array_hd3 ss_hot_hv --at temp=85 --at vdd=1.98
	$(PYTHON) benches/recorded.py crossings_hd3_ff runs/crossings.toml array_hd3 ff_cold_lv --at temp=-40 --at vdd=1.62

clean:
	rm -rf $(BUILD)
