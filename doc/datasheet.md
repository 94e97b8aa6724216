# slot-tune: datasheet

A 5-bit digitally tuned shunt capacitor for a 790 MHz slot antenna on SKY130, with its own calibration:
31 binary-weighted MIM branches, each two stacked `nfet_01v8` in a deep n-well, biased through `res_high_po`; a peak detector, sample-and-hold, comparator and reference; a slope-sign bisection in SystemVerilog. Untrimmed. Written by `make datasheet` (doc/datasheet.py) from the records listed at the end; each figure says whether it comes from the model, the schematic or the extracted array.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | circuit and RF ground |
| RF | analog | the tank node: the array in shunt, the detector's input |
| CLK | in | 20 MHz calibration clock |
| RST_N | in | asynchronous reset, released through a two-flop synchroniser; starts a calibration |
| RECAL | in | recalibration request: a pulse of one clock or longer starts a new search from the reset state |
| MAN_EN | in | 1: code = MAN_CODE, detector off, DONE = 1 |
| MAN_CODE[4:0] | in | manual code |
| CODE[4:0] | out | the code on the array (B4..B0 inside) |
| DONE | out | calibration ended; the detector chain is off and the code held |
| NO_TONE | out | 1: the no-tone check found no tone; the code parks on the fallback code 15 |

Between the logic and the analog core (`slot_tune_core`):

| Net | Direction | Function |
|---|---|---|
| B4..B0 | logic to core | code to the array's drivers |
| EN | logic to core | not DONE: detector input switch, bias currents, VCM |
| DRST | logic to core | detector reset |
| SHR, SHP, SHN | logic to core | S/H freeze, P half (code k), N half (code k + 1) |
| CMPCK | logic to core | comparator clock |
| CMPO | core to logic | comparator decision, 1 when the swing rose from k to k + 1 |

## Operating conditions

| Corner | Process | Supply (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow | ss | 1.62 | -40 | high sheet R, high C |
| fast | ff | 1.98 | 85 | low sheet R, low C |

Supply 1.62 to 1.98 V (1.8 V typical), -40 to 85 C. The array's rows also run at both ends of supply and temperature at each process corner. Calibration: a 20 MHz clock; a 0 dBm tone at 790 MHz from 50 ohm through 1 kohm into the tank of the array and an off-chip coil (Q 30; 14.49 nH resonates the core at code 15.5 at tt). Linearity is specified at +10 dBm available from 50 ohm with the core after DONE.

## Electrical characteristics

Min and max over every point that the row runs at (corners, temperature and supply points, draws); typ is the tt value, the range of the tt points, or the median of the tt draws. Limits are the configurations' rows.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Points |
|---|---|---|---|---|---|---|---|---|
| Cmax / Cmin, array alone | 790 MHz, every corner, -40 / 85 C, 1.62 / 1.98 V | 3.09 | 3.29 to 3.33 | 3.54 | - | >= 3 | extracted | 12 at tt, slow, fast (a) |
| Cmax / Cmin at the core's RF port | detector parked (after DONE), 790 MHz | 3.03 | 3.22 to 3.26 | 3.46 | - | >= 3 | extracted | 12 at tt, slow, fast (a) |
| Cmax / Cmin at the RF port, kit's well diodes | as above, pw2dn and ps2dn in place of the extraction's well capacitors | 2.96 | 3.11 to 3.16 | 3.31 | - | >= 3 | extracted | 12 at tt, slow, fast (a) |
| Q at Cmax (code 31), array alone | 790 MHz | 28.4 | 32.6 to 45.7 | 45.7 | - | >= 15 | extracted | 12 at tt, slow, fast (a) |
| Q at Cmax at the core's RF port | detector parked, 790 MHz | 28.4 | 32.4 to 45.2 | 45.2 | - | >= 15 | extracted | 12 at tt, slow, fast (a) |
| Step error, worst of 31 steps | tt | 0.0171 | 0.0171 | 0.0171 | LSB | <= 0.5 | extracted | 1 at tt (a) |
| Step error over mismatch | tt, 30 fixed-seed draws | 0.0123 | 0.0164 (median) | 0.0209 | LSB | <= 0.5 | extracted | 30 at tt (a) |
| HD3 at code 0 | +10 dBm available from 50 ohm, core after DONE | -73.7 | -71.5 to -68.7 | -66.9 | dBc | <= -45 | extracted | 12 at tt, slow, fast (a) |
| HD3 at code 16 | as above | -86.0 | -84.5 to -82.1 | -80.9 | dBc | <= -45 | extracted | 12 at tt, slow, fast (a) |
| HD3 at code 31 | as above | -104 | -99.3 to -94.5 | -92.5 | dBc | <= -45 | extracted | 12 at tt, slow, fast (a) |
| Switch stress, off branches | peak \|Vgs\|, \|Vgd\|, \|Vds\| at +10 dBm | 1.48 | 1.49 to 1.79 | 1.84 | V | <= 1.98 | extracted | 12 at tt, slow, fast (a) |
| Switch stress, on branches | as above | 1.60 | 1.60 to 1.96 | 1.96 | V | <= 1.98 | extracted | 12 at tt, slow, fast (a) |
| Calibration: \|final - best code\| | 0 dBm tone, coil Q 30, 32 clock cycles | 0 | 1 | 1 | codes | <= 1 | extracted | 3 at tt, slow, fast (a) |
| Calibration: final code from edge | rising CLK edges after RST_N rises | 24 | 24 | 24 | edges | <= 31 | extracted | 3 at tt, slow, fast (a) |
| Supply power during calibration, analog core | tt, RST_N rising to the 32nd edge | 0.205 | 0.205 | 0.205 | mW | <= 0.4 | extracted | 1 at tt (a) |
| bias_ref power | EN = 1 | 38.2 | 38.2 | 38.2 | uW | <= 40 | schematic | 1 at tt (a) |
| Capacitance settles within 1% | after a code change, slow, -40 C, 1.62 V | 50.0 | - | 50.0 | ns | <= 100 (stretch) | extracted | 1 at slow (a) |
| All switching branches past their switching point | as above | 25.5 | - | 25.5 | ns | <= 40 | extracted | 1 at slow (a) |
| Reference start-up after the supply reaches 95% | supply ramps of 1 us and 100 us | 0 | 0 | 0.0183 | us | <= 2 | schematic | 6 at tt, slow, fast (a) |
| Least one-code signal at DP - DN | calibration, each corner | 5.90 | 7.34 | 7.34 | mV | >= 4.5 | extracted | 3 at tt, slow, fast (a) |
| Comparator and S/H offset, sigma | 30 draws | 0.527 | 0.574 (median) | 0.574 | mV | <= 1 | schematic | 2 at tt, slow (a) |
| Decision noise, sigma (estimate from .noise) | calibration | 0.251 | 0.346 | 0.421 | mV | <= 1.5 | schematic | 3 at tt, slow, fast (a) |
| Model C against the extracted array, worst code | 790 MHz, 32 codes | 0.0052 | 0.0052 | 0.0131 | % | <= 3 | model | 3 at tt, slow, fast (a) |
| Logic bench failures (model chain) | d_cosim with the Verilog-A model | 0 | 0 | 0 | - | <= 0 | logic | 1 at tt (a) |
| Unknown outputs after reset | Icarus | 0 | 0 | 0 | - | <= 0 | logic | 1 at tt (a) |
| Route violations | OpenROAD, sky130_fd_sc_hd | 0 | 0 | 0 | - | <= 0 | logic | 1 at tt (a) |
| Setup slack, worst | slow and fast, 5% derate, 20 MHz | 10.9 | 10.9 | 10.9 | ns | >= 0 | logic | 1 at tt (a) |
| Hold slack, worst | slow and fast, 5% derate | 0.176 | 0.176 | 0.176 | ns | >= 0 | logic | 1 at tt (a) |
| Logic power | routed, 20 MHz | 58.3 | 58.3 | 58.3 | uW | <= 60 | logic | 1 at tt (a) |
| Cmax / Cmin, drawn array (its own configuration) | 790 MHz | 3.09 | 3.29 to 3.33 | 3.54 | - | >= 3 | extracted | 12 at tt, slow, fast (b) |
| Q at Cmax, drawn array | 790 MHz | 28.4 | 32.6 to 45.7 | 45.7 | - | >= 15 | extracted | 12 at tt, slow, fast (b) |
| Step error, drawn array | tt | 0.0171 | 0.0171 | 0.0171 | LSB | <= 0.5 | extracted | 1 at tt (b) |

(a) copied by `make ci-values FROM=/tmp/ci/main/build` (benches/records.py ci-values): signoff run of signoff/slot_tune.toml in the clean-clone CI run of commit 8e01e8d, 2026-12-22; extracted array, the other blocks as transistor schematics (signoff's netlist column says schematic for such a mixed run). (b) copied by `make ci-values FROM=/tmp/ci/main/build` (benches/records.py ci-values): signoff run of signoff/dtc_array.toml in the clean-clone CI run of commit 8e01e8d, 2026-12-22; the drawn array alone, extracted (netlist column layout).

The capacitance at each corner's own temperature and supply, from `runs/array_cq.csv` (array_ac: drivers and array with bias_ref's VOFF, across a port):

| Corner | Netlist | Cmin (pF) | Cmax (pF) | Cmax/Cmin | LSB (fF) | Q at Cmin | Q at Cmax |
|---|---|---|---|---|---|---|---|
| tt | extracted | 1.27 | 4.21 | 3.31 | 94.7 | 8.49 | 38.6 |
| slow | extracted | 1.35 | 4.73 | 3.50 | 109 | 9.07 | 38.7 |
| fast | extracted | 1.19 | 3.73 | 3.12 | 81.8 | 7.71 | 39.4 |
| tt | schematic | 0.574 | 3.74 | 6.51 | 102 | 2.91 | 35.5 |
| slow | schematic | 0.646 | 4.26 | 6.59 | 116 | 3.47 | 36.3 |
| fast | schematic | 0.507 | 3.26 | 6.43 | 88.7 | 2.35 | 35.1 |

![C and Q against code](datasheet_cq.png)

*C and Q against code at 790 MHz, tt, slow and fast at their own temperature and supply; extracted (solid) and schematic (dashed; the array's schematic carries no wiring since it was drawn, so its Cmin is lower). Record: generated by `make array-cq` (benches/records.py): 2026-12-22, commit 24b1d03; array_ac (dtc_driver + dtc_array, bias_ref's VOFF) through signoff sim at tt, slow, fast and each row's temperature and supply points, --samples 0; netlist extracted (the drawn array, signoff's default) and schematic (--schematic); C = Im(Y)/w, Q = Im/Re at 790 MHz.*

![HD3 against input power](datasheet_hd3.png)

*HD3 at the port against available input power, codes 0, 16 and 31; code 31 lies near the transient's numerical floor (design notes, the array's item 14). Record: generated by `make hd3-power` (benches/records.py): 2026-12-22, commit a23a421; extracted (the drawn array, with the core's other blocks as schematics); a copy of array_hd3 (whole core after DONE on a 50 ohm port) with the port's open-circuit amplitude vsig as a parameter, at tt, fast (each corner's own temperature and supply), p_dbm = available power.*

Peak switch stress (|Vgs|, |Vgd|, |Vds|, codes 0, 16, 31, at fast, tt): 1.94 V at +0 dBm, 1.95 V at +4 dBm, 1.95 V at +7 dBm, 1.96 V at +10 dBm, 2.09 V at +13 dBm; the devices' bound is 1.98 V, exceeded above +10 dBm. Keep the available input power at or below +10 dBm, where the rows hold it. These stress figures hold at the tt, ss and ff corners. At the fs corner, hot and at 1.98 V, the off branches and the detector's input switch exceed 1.98 V at +10 dBm after DONE; the project's benches do not run fs.

## Timing of one comparison

Controls move on both clock edges (T = 50 ns at 20 MHz); one comparison takes five cycles, five comparisons 25, so the final code is on the array by about the 27th rising edge after RST_N rises (final code from edge 24 at tt, 24 at slow, 24 at fast in the CI run (a)). When all five decisions are equal the logic spends one more comparison window on the no-tone check: both halves read with the detector released, the final code f (0 or 31) against the far end 31 - f, on the half that a tone makes lose; with no tone only the offset decides, the same way again, NO_TONE = 1 and the code parks on 15. With a tone the code is back on f by the 31st rising edge. DONE rises when the search (or the check) ends.

| t (ns) | Event |
|---|---|
| 0 | code = k; SHR = 1 (outputs to VCM, plates joined) |
| 25 | SHR = 0; DRST = 1; SHP = 1 |
| 50 | DRST = 0: acquire k |
| 100 | SHP = 0: P holds V(k); code = k + 1 |
| 125 | DRST = 1; SHN = 1 |
| 150 | DRST = 0: acquire k + 1 |
| 200 | SHN = 0: N holds V(k + 1) |
| 225 | CMPCK = 1: decide and latch |
| 250 | CMPCK = 0; the logic latches CMPO and keeps [k + 1, hi] or [lo, k] |

![Calibration transient](datasheet_cal.png)

*The code on the array, DP - DN (whole, and within 15 mV, where each decision is taken once both halves hold) and EN against time, from 200 ns before RST_N rises. Record: generated by `make cal-transient` (benches/records.py): 2026-12-22, commit ce2e768; extracted (the drawn array, the other blocks as transistor schematics, the logic through d_cosim); cal_top at tt, RST_N rising at 3.9500 us; best_code 16, final_code 15, landing_edge 24; code from B4..B0 at half the supply.*

## Power

| Part | Figure | Conditions | Source |
|---|---|---|---|
| Analog core during calibration | 0.205 mW | tt, mean from RST_N rising to the 32nd edge | cal_top, extracted array (a) |
| bias_ref | 38.2 uW | EN = 1, tt | bias_startup, schematic (a) |
| Logic: power_uw | 58.3 uW | routed netlist, 20 MHz | logic_flow (c) |

Analog core and logic together during calibration: 0.263 mW at tt (the specification's limit 7: 0.4 mW), the logic's figure from its routed netlist, the core's from cal_top.

(c) generated by make logic-flow (benches/logic_flow.py), 2026-12-22, commit 81401b0; routed netlist (ORFS, sky130hd), extracted parasitics; power at tt 1.80 V with the activity of the Icarus bench's calibration on the routed netlist (999/1000 pins from the VCD).

## Calibration yield

200 of 200 mismatch draws land within one code of their own best code: 1.0000, 95% interval 0.9817 to 1.0000 (exact, Clopper-Pearson); 0 draws flagged no tone. Model: each draw's block parameters from transistor simulations, then the Verilog-A model with the logic. Record: generated by benches/model_yield.py build/signoff/slot_tune/spec/model_cal --expect 200 --csv runs/model_yield.csv: 2026-12-22, commit 8e01e8d, in its clean-clone CI run (the draws signoff ran for row model_yield); model (the Verilog-A model with the logic through d_cosim; best_code on transistors), one row per draw of model_cal.

No draw missed.

![Yield histogram](datasheet_yield.png)

*Final minus best code over the draws (dotted: within one code), and the draws' fractional AC peaks.*

## Logic

| Figure | Value | Unit |
|---|---|---|
| route_violations | 0 |  |
| setup_slack_slow_ns | 10.9 | ns |
| hold_slack_slow_ns | 0.665 | ns |
| setup_slack_fast_ns | 13.8 | ns |
| hold_slack_fast_ns | 0.176 | ns |
| setup_slack_ns | 10.9 | ns |
| hold_slack_ns | 0.176 | ns |
| netlist_failures | 0 |  |
| power_uw | 58.3 | uW |
| flow_wall_s | 344 | s |

## Layout

![The drawn array](dtc_array_layout.png)

*The drawn array (layout/dtc_array.tcl, Magic; layout/dtc_array_png.py).*

## Not covered here

- The crossed corners (ss hot at 1.98 V, ff cold at 1.62 V, passives crossed) are recorded runs of their own (`runs/crossings_*.csv`), not CI rows.
- Noise figures are estimates from `.noise` (ngspice has no periodic noise analysis).
- The calibration transient is one run at tt; the other corners' landings are in the table (a).

## Records

- `runs/ci_values_slot_tune.csv`: copied by `make ci-values FROM=/tmp/ci/main/build` (benches/records.py ci-values): signoff run of signoff/slot_tune.toml in the clean-clone CI run of commit 8e01e8d, 2026-12-22; extracted array, the other blocks as transistor schematics (signoff's netlist column says schematic for such a mixed run)
- `runs/ci_values_dtc_array.csv`: copied by `make ci-values FROM=/tmp/ci/main/build` (benches/records.py ci-values): signoff run of signoff/dtc_array.toml in the clean-clone CI run of commit 8e01e8d, 2026-12-22; the drawn array alone, extracted (netlist column layout)
- `runs/array_cq.csv`: generated by `make array-cq` (benches/records.py): 2026-12-22, commit 24b1d03; array_ac (dtc_driver + dtc_array, bias_ref's VOFF) through signoff sim at tt, slow, fast and each row's temperature and supply points, --samples 0; netlist extracted (the drawn array, signoff's default) and schematic (--schematic); C = Im(Y)/w, Q = Im/Re at 790 MHz
- `runs/hd3_power.csv`: generated by `make hd3-power` (benches/records.py): 2026-12-22, commit a23a421; extracted (the drawn array, with the core's other blocks as schematics); a copy of array_hd3 (whole core after DONE on a 50 ohm port) with the port's open-circuit amplitude vsig as a parameter, at tt, fast (each corner's own temperature and supply), p_dbm = available power
- `runs/cal_transient_tt.csv`: generated by `make cal-transient` (benches/records.py): 2026-12-22, commit ce2e768; extracted (the drawn array, the other blocks as transistor schematics, the logic through d_cosim); cal_top at tt, RST_N rising at 3.9500 us; best_code 16, final_code 15, landing_edge 24; code from B4..B0 at half the supply
- `runs/model_yield.csv`: generated by benches/model_yield.py build/signoff/slot_tune/spec/model_cal --expect 200 --csv runs/model_yield.csv: 2026-12-22, commit 8e01e8d, in its clean-clone CI run (the draws signoff ran for row model_yield); model (the Verilog-A model with the logic through d_cosim; best_code on transistors), one row per draw of model_cal
- `runs/logic_flow.csv`: generated by make logic-flow (benches/logic_flow.py), 2026-12-22, commit 81401b0; routed netlist (ORFS, sky130hd), extracted parasitics; power at tt 1.80 V with the activity of the Icarus bench's calibration on the routed netlist (999/1000 pins from the VCD)
