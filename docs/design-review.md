# slot-tune: the project's design-review table

One row per finding of the design review of the plan (*slot-tune: design review of the plan*) and of
the second review of the plan (the cases filed against the plan and specification, read, not
simulated). Each row says what shows the finding fixed in this project and its latest result, with
the run that gave it. "Pending" means not yet shown; every pending row also stands in
`signoff/pending` where a sign-off row or part carries it.

## First review (DR1-DR12)

| # | Finding | What shows it fixed here | Latest result |
|---|---|---|---|
| DR1 | Best-code reference in the ramped transient deck | `cal_top` runs its 32-code AC sweep in a deck of its own with a DC supply and prints `sweep_max_over_min`; the best-code measurement refuses a flat sweep (`tests/test_slotmeas.py::test_best_code_refuses_a_flat_sweep`); power integrates the transient's supply only | `cal_top` at tt: sweep max/min 4.19, best code 15; a flat sweep (max/min 1.00, from a deck that ran every code at code 0) was refused during design (design notes); test passes. Power integrates `VSUP` of the transient only |
| DR2 | Discharge switch fights the follower | `pkdet_tb` prints the supply current while DRST is high (project row `pkdet_drst_idd`); `cal_power` | `pkdet_tb`: 0.13 uA at tt, 0.15 slow, 0.24 fast (row met); `cal_power` 0.121 mW at tt (met) |
| DR3 | Unsettled reference, no synchronizer, no spare edge | `cal_top` prints `bias_drift_mv` and `landing_edge`; the logic's bench releases reset at 7 phases around the clock for each of the 32 best codes (`make test-logic`) | logic bench: 224 passed, 0 failed (32 codes x 7 phases), code and DONE at the 31st edge; `cal_top` tt: `landing_edge` 28 (final code 15 on the array from edge 28), `bias_drift_mv` 117 (VOFF; VCM 22, VBD 1.0): **over the 0.3 mV budget**, in `signoff/pending` (bias_drift_budget) |
| DR4 | DRST rising while SHT is closed and SHB open | `cal_top` prints `dp_min_v`, `dp_max_v`, `dn_min_v`, `dn_max_v` over the calibration (project rows `cal_dp_floor`, `cal_dn_floor` at tt) | at tt DP and DN stay within 0.028-0.918 V, inside the rails (the low end is after DONE, when EN = 0 parks the S/H); at slow 0.074-0.931 V. Rows met at tt |
| DR5 | A code-change transient held as the peak | `array_settle` prints `switch_ns` (all branches past their switching point) at slow; `cal_landing` at slow; `make coil-sweep` moves the coil so the best code visits 0..31 (recorded in `runs/coil_sweep.csv`) | `array_settle` at slow: settle 92 ns; switching point **not found** within 150 ns after 31 -> 0 (prints 10000), pending; `cal_landing` at slow **unmet** (error 18); `make coil-sweep` exists, **not run** |
| DR6 | Detector ripple read in anti-phase | `pkdet_tb` prints the ripple at the S/H input (project row `pkdet_ripple`); `make tone-phase` reruns `cal_top` at a second tone phase (recorded in `runs/tone_phase.csv`) | `pkdet_tb`: 7.5 mV p-p at tt (**unmet**, 0.5 mV), pending; `make tone-phase` (`runs/tone_phase.csv`, 2026-12-20): at a 90-degree tone phase `cal_top` at tt lands on code 15 against a best code of 15 (error 0), bias drift 119 mV (VOFF) |
| DR7 | Decision margin set at the tank at typical | `cmp_offset` over 30 mismatch samples prints the offset of the S/H and comparator (project row `cmp_sh_offset_sigma`, sigma at most 1 mV); `model_yield` | `cmp_offset`: 1.42 mV sigma over 30 samples at tt (**unmet**, 1 mV), pending; `model_yield` not built |
| DR8 | +10 dBm overstress; the detector on RF | `array_hd3` runs the whole core after DONE and prints each switch device's peak terminal voltages; rows `hd3_*` | `array_hd3` at tt and slow: worst HD3 -48.6 dBc at code 0 (met, -45); peak |Vgd| 2.13 V at 1.98 V (over the 1.98 V design target, pending); fast not finished within its 30-minute limit (pending) |
| DR9 | No tone, and exact ties | `cmp_zero` shows the comparator's output at a rail with zero input (project row `cmp_tie_rail`); the no-tone flag of the logic is stage 3 | `cmp_zero`: within 10 uV of a rail at tt, slow, fast (met); the no-tone flag is stage 3 (pending) |
| DR10 | CI time | CI's log prints each configuration's wall time and the whole run's | `signoff run signoff/slot_tune.toml` on 2026-12-20: 46 minutes on 8 cores (**over the 30-minute aim**), pending (ci_time) |
| DR11 | The model near code 0 | `model_agreement` (stage 3) | pending: the Verilog-A model is not built |
| DR12 | Stage 2 is large | stage 2's landing | pending: stage 2 not begun |

## Second review of the plan

| Case | What it said | Held? | What shows it fixed here | Latest result |
|---|---|---|---|---|
| 1 | The detector's input switch sat directly on RF and could not stay off at +10 dBm | Held: an off nfet with its gate at 0 V and a terminal on a node swinging 1.9 V peak about 0 V turns on at the negative peaks, and its junction to a p-well at VSS clamps | pkdet: series MIM between IN and a two-device switch in a deep n-well whose channel goes to VOFF when off, gates and well riding on bootstrap capacitors; pkdet gains a VOFF port; `pkdet_off` bench prints the off switch's peak Vgs and the third harmonic it adds (project rows) | `pkdet_off` after DONE at +10 dBm: input-switch Vgs at most -0.27 V (slow), peak |Vg| 1.66 V (fast), HD3 added -103 dBc at tt (rows met at tt, slow, fast); `array_hd3` runs the whole core with it. Fixed |
| 2 | The final code arrived at edge 32, not 31, and at 33 if the synchronizer missed an edge | Held: with the reset state as the first cycle, the first advance is at edge 3 = t 50 ns and t 1500 ns is edge 32 | The sequencer resets to its second cycle and DRST is forced high from the synchronized reset (DRST is the sequencer's DRST OR not the synchronized reset): release at edge 2 is t = 50 ns, final code at edge 31; the logic's bench checks the code and DONE at exactly the 31st edge at 7 release phases; `cal_top` prints `landing_edge` (project row `cal_final_code_edge`, at most 31) | logic bench: 224 passed, 0 failed, final code and DONE at exactly the 31st rising edge at 7 release phases; `cal_top` at tt: final code on the array from edge 28; the missed-edge case (32nd) cannot occur in a zero-delay simulation and was not run. Fixed |
