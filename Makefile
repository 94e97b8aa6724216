# slot-tune: the user's verbs.
#   make build           build what the benches need from source (the logic for d_cosim)
#   make cal             the main job: the whole core calibrating with its logic, at typical
#   make bench BENCH=array_ac CORNER=tt   one bench at one corner
#   make signoff         `signoff run`, whole, on each configuration in signoff/
#   make test            the measurements' tests and the logic's own bench
#   make check           test, then signoff: the README's test command, which CI runs
#   make coil-sweep      recorded sweep: the coil moved so the best code visits 0..31 (long)
#   make tone-phase      recorded run: cal_top at a second tone phase (long)
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt
BENCH ?= array_ac
CONFIG := signoff/slot_tune.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/slot_tune_cal.sv
BUILD := build

.PHONY: build rtl cal bench signoff test test-python test-logic check coil-sweep tone-phase clean

build: rtl

rtl: $(BUILD)/rtl/slot_tune_cal.vvp

$(BUILD)/rtl/slot_tune_cal.vvp: rtl/slot_tune_cal_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_slot_tune_cal.vvp: tests/logic/tb_slot_tune_cal.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

cal: build
	signoff sim $(CONFIG) cal_top --corner tt

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: $(BUILD)/rtl/tb_slot_tune_cal.vvp
	vvp -n $<

check: build test signoff

coil-sweep: build
	$(PYTHON) benches/sweeps.py coil

tone-phase: build
	$(PYTHON) benches/sweeps.py phase

clean:
	rm -rf $(BUILD)
