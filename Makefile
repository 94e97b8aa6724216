# slot-tune: the user's verbs.
#   make build           build what the benches need from source (the logic for d_cosim, the model's OSDI)
#   make cal             the main job: the whole core calibrating with its logic, at typical
#   make bench BENCH=array_ac CORNER=tt   one bench at one corner
#   make signoff         `signoff run`, whole, on each configuration in signoff/
#   make test            the measurements' tests and the logic's own bench
#   make check           test, then signoff, then the model's yield from its 200 draws: the README's test command, which CI runs
#   make coil-sweep      recorded sweep: the coil moved so the best code visits 0..31 (long)
#   make tone-phase      recorded run: cal_top at a second tone phase (long)
#   make cal-mismatch    recorded run: cal_top at slow over 8 fixed mismatch seeds (long)
#   make crossings       recorded run: cal_top and array_hd3 at ss hot 1.98 V and ff cold 1.62 V (long)
#   make read-pair-solver recorded run: read_pair under its own solver setting and a finer one (runs/read_pair_solver.csv)
#   make hd3-step        recorded run: array_hd3 at fast at half the step ceiling (runs/hd3_step.csv)
#   make warp            recorded run: the bench's tank, AC against transients at five step ceilings (runs/warp.csv)
#   make cal-half-step   recorded run: cal_top at slow at its step and at half of it (long; runs/cal_half_step.csv)
#   make coil-sweep-edge recorded run: cal_top at tt and slow, AC peak at code 16.6 and 17.0 (long)
#   make model-yield     recorded run: model_cal over 200 draws at slow (runs/model_yield.csv, ~40 min at -j 3)
#   make layout          draws the array in Magic and writes its netlist for simulation (build/layout/)
#   make datasheet       doc/datasheet.md and its plots, from the recorded runs in runs/ (doc/datasheet.py)
#   make array-cq        recorded run: array_ac at tt, slow, fast, extracted and schematic (runs/array_cq.csv)
#   make hd3-power       recorded run: array_hd3 over the input power, CORNERS=tt (runs/hd3_power.csv; long)
#   make cal-transient   recorded run: cal_top at tt, code, DP - DN and EN (runs/cal_transient_tt.csv; long);
#                        FROM=a cal_top run folder COMMIT=its commit DATE=its date records an earlier run
#   make ci-values FROM=a clean clone's build   copies its spec values (runs/ci_values_*.csv)
#   make yield-report    the model's yield from the last signoff run's model_cal draws (benches/model_yield.py)
#   make logic-flow      recorded run: the logic through the stock OpenROAD flow (runs/logic_flow.csv, ~6-9 min)
# `make cal` and `make check` install what they need first (target deps): the README's two set-up commands.
SHELL := /bin/bash
PYTHON ?= python3
# KLayout's Python (the machine's PYTHON_EXE), for the drawn array's geometry
PYTHON_EXE ?= python3
CORNER ?= tt
BENCH ?= array_ac
CONFIG := signoff/slot_tune.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/slot_tune_cal.sv
BUILD := build

.PHONY: deps layout build rtl model logic-flow cal bench signoff test test-python test-logic check coil-sweep tone-phase cal-mismatch crossings hd3-step read-pair-solver warp cal-half-step coil-sweep-edge clean \
	datasheet array-cq hd3-power cal-transient ci-values yield-report model-yield

# What the project imports from outside the machine's image: NumPy and pytest for the measurements, matplotlib
# for the datasheet's plots (tests/test_datasheet.py draws them too).
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest matplotlib

build: rtl model

rtl: $(BUILD)/rtl/slot_tune_cal.vvp

# The Verilog-A model, one block a file, compiled by OpenVAF for ngspice's OSDI (pre_osdi in a deck).
MODEL_VA := $(wildcard model/*.va)
model: $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(MODEL_VA))

$(BUILD)/model/%.osdi: model/%.va
	mkdir -p $(@D)
	openvaf $< -o $@

$(BUILD)/rtl/slot_tune_cal.vvp: rtl/slot_tune_cal_cosim.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_slot_tune_cal.vvp: tests/logic/tb_slot_tune_cal.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_slot_tune_cal_reset.vvp: tests/logic/tb_slot_tune_cal_reset.sv $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The array's layout, drawn by layout/dtc_array.tcl with the kit's Magic generators (signoff/dtc_array.toml
# reads it; never committed).
layout: $(BUILD)/layout/dtc_array.gds $(BUILD)/layout/dtc_array_nf.spice $(BUILD)/layout/dtc_array_wells.json

$(BUILD)/layout/dtc_array.gds: layout/dtc_array.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dtc_array.tcl > $(@D)/dtc_array.magic.log 2>&1
	test -s $@

# The netlist that both configurations simulate: `signoff extract` with [vars] merged empty (Magic's own flat
# C-only extraction, with the schematic's net names), then each switch's fingers merged into one nf device
# (layout/merge_fingers.py).
$(BUILD)/layout/dtc_array_nf.spice: $(BUILD)/layout/dtc_array.gds layout/merge_fingers.py
	signoff extract -D merged= signoff/dtc_array.toml dtc_array
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/dtc_array.spice $@

# The drawn unit's well areas and perimeters, for the kit's junction models in port_ac (layout/kit_junctions.py).
$(BUILD)/layout/dtc_array_wells.json: $(BUILD)/layout/dtc_array.gds layout/well_geometry.py
	$(PYTHON_EXE) layout/well_geometry.py $< $@

cal: deps build layout
	signoff sim $(CONFIG) cal_top --corner tt

bench: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The configurations run side by side (CI time, architecture "CI time"), each with its own cores: the drawn
# array's (DRC, LVS, extraction, 12 AC points) takes 2, the models configuration the machine's 8, which it has to
# itself once the other is done. Each one's output is printed whole when both are done, with its wall time.
JOBS_dtc_array ?= 2
JOBS_slot_tune ?= 8
name_of = $(basename $(notdir $(1)))
signoff: build layout
	@mkdir -p $(BUILD)/logs; pids=""; \
	$(foreach c,$(CONFIGS),( start=$$(date +%s); status=0; \
	  signoff run -j $(or $(JOBS_$(call name_of,$(c))),4) $(c) > $(BUILD)/logs/$(call name_of,$(c)).log 2>&1 || status=$$?; \
	  echo "wall time of $(c): $$(( $$(date +%s) - start )) s" >> $(BUILD)/logs/$(call name_of,$(c)).log; \
	  exit $$status ) & pids="$$pids $$!"; ) \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	$(foreach c,$(CONFIGS),cat $(BUILD)/logs/$(call name_of,$(c)).log;) exit $$status

test: deps test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: $(BUILD)/rtl/tb_slot_tune_cal.vvp $(BUILD)/rtl/tb_slot_tune_cal_reset.vvp
	vvp -n $(BUILD)/rtl/tb_slot_tune_cal.vvp
	vvp -n $(BUILD)/rtl/tb_slot_tune_cal_reset.vvp

check: deps build test signoff yield-report

coil-sweep: build
	$(PYTHON) benches/sweeps.py coil

tone-phase: build
	$(PYTHON) benches/sweeps.py phase

# The recorded runs below write runs/NAME.csv through benches/recorded.py, failures too.
cal-mismatch: deps build
	$(PYTHON) benches/recorded.py cal_mismatch runs/cal_mismatch.toml cal_top slow --samples 8

read-pair-solver: deps build layout
	$(PYTHON) benches/solver_check.py

hd3-step: deps build layout
	PAIR=$(or $(PAIR),128) $(PYTHON) runs/hd3_step.py

crossings: deps build
	$(PYTHON) benches/recorded.py crossings_cal runs/crossings.toml cal_top ss_hot_hv,ff_cold_lv
	$(PYTHON) benches/recorded.py crossings_hd3_ss runs/crossings.toml array_hd3 ss_hot_hv --at temp=85 --at vdd=1.98
	$(PYTHON) benches/recorded.py crossings_hd3_ff runs/crossings.toml array_hd3 ff_cold_lv --at temp=-40 --at vdd=1.62

warp: deps
	$(PYTHON) benches/warp.py

cal-half-step: deps build layout
	$(PYTHON) runs/cal_half_step.py slow

coil-sweep-edge: deps build layout
	$(PYTHON) benches/sweeps.py edge

# The datasheet's records (benches/records.py) and the datasheet itself (doc/datasheet.py).
array-cq: deps build layout
	$(PYTHON) benches/records.py cq

hd3-power: deps build layout
	$(PYTHON) benches/records.py hd3-power $(or $(CORNERS),tt)

cal-transient: deps build layout
	$(PYTHON) benches/records.py cal-transient $(FROM) $(COMMIT) $(DATE)

ci-values:
	@test -n "$(FROM)" || { echo "make ci-values FROM=path-to-a-clean-clone's-build"; exit 1; }
	$(PYTHON) benches/records.py ci-values $(FROM)

datasheet: deps
	$(PYTHON) doc/datasheet.py

# After `make signoff`: every draw's record read back, missing, duplicated or garbled ones failing.
yield-report:
	$(PYTHON) benches/model_yield.py $(BUILD)/signoff/slot_tune/spec/model_cal --expect 200

# The model's yield over 200 draws (row model_yield) run apart from CI, its CSV from the draws' records.
YIELD_OUT := $(BUILD)/records/model_yield
model-yield: deps build layout
	status=0; signoff sim $(CONFIG) model_cal --corner slow --samples 200 -j 3 --out $(YIELD_OUT) || status=$$?; \
	$(PYTHON) benches/model_yield.py $(YIELD_OUT)/spec/model_cal --expect 200 --csv runs/model_yield.csv && exit $$status

# The logic through ORFS on sky130hd, timed at slow and fast, its power at typical (benches/logic_flow.py, the same
# script as the command bench logic_flow), failures too.
logic-flow: deps
	$(PYTHON) benches/logic_flow.py --csv runs/logic_flow.csv

clean:
	rm -rf $(BUILD)
