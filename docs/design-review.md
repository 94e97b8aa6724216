# slot-tune: the project's design-review table

One row per finding of the design review of the plan (*slot-tune: design review of the plan*) and of
the second review of the plan (the cases filed against the plan and specification, read, not
simulated). Each row says what shows the finding fixed in this project and its latest result, with
the run that gave it. "Pending" means not yet shown; every pending row also stands in
`signoff/pending` where a sign-off row or part carries it.

## First review (DR1-DR12)

| # | Finding | What shows it fixed here | Latest result |
|---|---|---|---|
| DR1 | Best-code reference in the ramped transient deck | `cal_top` runs its 32-code AC sweep in a deck of its own with a DC supply and prints `sweep_max_over_min`; the best-code measurement refuses a flat sweep (`tests/test_slotmeas.py::test_best_code_refuses_a_flat_sweep`); power integrates the transient's supply only | RESULT_DR1 |
| DR2 | Discharge switch fights the follower | `pkdet_tb` prints the supply current while DRST is high (project row `pkdet_drst_current`); `cal_power` | RESULT_DR2 |
| DR3 | Unsettled reference, no synchronizer, no spare edge | `cal_top` prints `bias_drift_mv` and `landing_edge`; the logic's bench releases reset at 7 phases around the clock for each of the 32 best codes (`make test-logic`) | RESULT_DR3 |
| DR4 | DRST rising while SHT is closed and SHB open | `cal_top` prints `dp_min_v`, `dp_max_v`, `dn_min_v`, `dn_max_v` over the calibration (project rows `cal_dp_dn_*`) | RESULT_DR4 |
| DR5 | A code-change transient held as the peak | `array_settle` prints `switch_ns` (all branches past their switching point) at slow; `cal_landing` at slow; `make coil-sweep` moves the coil so the best code visits 0..31 (recorded in `runs/coil_sweep.csv`) | RESULT_DR5 |
| DR6 | Detector ripple read in anti-phase | `pkdet_tb` prints the ripple at the S/H input (project row `pkdet_ripple`); `make tone-phase` reruns `cal_top` at a second tone phase (recorded in `runs/tone_phase.csv`) | RESULT_DR6 |
| DR7 | Decision margin set at the tank at typical | `cmp_offset` over 30 mismatch samples prints the offset of the S/H and comparator (project row `cmp_sh_offset_sigma`, sigma at most 1 mV); `model_yield` | RESULT_DR7 |
| DR8 | +10 dBm overstress; the detector on RF | `array_hd3` runs the whole core after DONE and prints each switch device's peak terminal voltages; rows `hd3_*` | RESULT_DR8 |
| DR9 | No tone, and exact ties | `cmp_zero` shows the comparator's output at a rail with zero input (project row `cmp_tie_rail`); the no-tone flag of the logic is stage 3 | RESULT_DR9 |
| DR10 | CI time | CI's log prints each configuration's wall time and the whole run's | RESULT_DR10 |
| DR11 | The model near code 0 | `model_agreement` (stage 3) | pending: the Verilog-A model is not built |
| DR12 | Stage 2 is large | stage 2's landing | pending: stage 2 not begun |

## Second review of the plan

| Case | What it said | Held? | What shows it fixed here | Latest result |
|---|---|---|---|---|
| 1 | The detector's input switch sat directly on RF and could not stay off at +10 dBm | Held: an off nfet with its gate at 0 V and a terminal on a node swinging 1.9 V peak about 0 V turns on at the negative peaks, and its junction to a p-well at VSS clamps | pkdet: series MIM between IN and a two-device switch in a deep n-well whose channel goes to VOFF when off, gates and well riding on bootstrap capacitors; pkdet gains a VOFF port; `pkdet_off` bench prints the off switch's peak Vgs and the third harmonic it adds (project rows) | RESULT_C1 |
| 2 | The final code arrived at edge 32, not 31, and at 33 if the synchronizer missed an edge | Held: with the reset state as the first cycle, the first advance is at edge 3 = t 50 ns and t 1500 ns is edge 32 | The sequencer resets to its second cycle and DRST is forced high from the synchronized reset (`det_rst = drst | ~rst_sync`): release at edge 2 is t = 50 ns, final code at edge 31; the logic's bench checks the code and DONE at exactly the 31st edge at 7 release phases; `cal_top` prints `landing_edge` | RESULT_C2 |
