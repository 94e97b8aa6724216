# slot-tune: the project's design-review table

One row per finding of the design review of the plan (*slot-tune: design review of the plan*) and of
the second review of the plan (the cases filed against the plan and specification, read, not
simulated). Each row says what shows the finding fixed in this project and its latest result, with
the run that gave it. "Pending" means not yet shown; every pending row also stands in
`signoff/pending` where a sign-off row or part carries it.

## First review (DR1-DR12)

| # | Finding | What shows it fixed here | Latest result |
|---|---|---|---|
| DR1 | Best-code reference in the ramped transient deck | `cal_top` runs its 32-code AC sweep in a deck of its own with a DC supply and prints `sweep_max_over_min`; the best-code measurement refuses a flat sweep (`tests/test_slotmeas.py::test_best_code_refuses_a_flat_sweep`); power integrates the transient's supply only | `cal_top` (CI run, 2026-12-21, array extracted): sweep max/min 3.61 / 4.64 / 3.93 at tt / slow / fast, best code 16 / 13 / 19; a flat sweep (max/min 1.00, from a deck that ran every code at code 0) was refused during design (design notes); test passes. Power integrates `VSUP` of the transient only |
| DR2 | Discharge switch fights the follower | `read_pair` prints the detector's supply current while DRST is high (project row `pkdet_drst_idd`); `cal_power` | `read_pair`: 0.125 uA at tt, 0.134 slow, 0.227 fast (row met); `cal_power` 0.166 mW at tt (met; CI run, 2026-12-21) |
| DR3 | Unsettled reference, no synchronizer, no spare edge | `cal_top` prints the drift that moves DP - DN (`bias_drift_mv`) and `landing_edge`; the logic's bench releases reset at 7 phases around the clock for each of the 32 best codes (`make test-logic`) | logic bench: 224 passed, 0 failed; `cal_top` (CI run, 2026-12-21, array extracted): final code from edge 24 / 27 / 24 at tt / slow / fast (row `cal_final_code_edge`, met); drift that moves DP - DN 2.56 / 1.67 / 2.84 mV in the first comparison (at most 0.6 mV in comparisons 2-5 in the earlier run on the array's schematic): **over the 0.3 mV budget**, pending (bias_drift_budget) |
| DR4 | DRST rising while the plate follows the detector | `cal_top` prints DP and DN's least level and least distance from VDD up to the landing edge (rows `cal_dp_floor`, `cal_dn_floor`, `cal_dp_ceiling`, `cal_dn_ceiling`) | DP and DN at least 0.62 V above VSS and 0.61 V below VDD at tt, slow and fast (CI run, 2026-12-21, array extracted; met) |
| DR5 | A code-change transient held as the peak | `array_settle` prints `switch_ns` at slow on bias_ref's VOFF (row `array_switching_point`, at most 40 ns); `cal_landing` at slow; `make coil-sweep` moves the coil so the best code visits 0..31 | switching point 32.0 ns, settle 55.3 ns at slow (met; CI run, array extracted); `cal_landing` at slow: error 1 (met); `make coil-sweep` (2026-12-21, `runs/coil_sweep.csv`, array extracted): the best code visits 0..31 at tt and all 32 land within one code |
| DR6 | Detector ripple read in anti-phase | `read_pair` prints the ripple at the S/H input (project row `pkdet_ripple`); `make tone-phase` reruns `cal_top` at a second tone phase (recorded in `runs/tone_phase.csv`) | `read_pair` (CI run, 2026-12-21, array extracted): 0.27 / 0.16 / 0.43 mV p-p at tt / slow / fast (met, 0.5 mV; a converged solver setting reads 0.497 mV at fast, outside signoff: no margin there); `make tone-phase` (`runs/tone_phase.csv`, 2026-12-21, array extracted): at a 90-degree tone phase `cal_top` at tt lands on code 15 against a best code of 16 (error 1, as at the CI's phase), final code from edge 24, bias drift 2.56 mV (met within one code; the earlier record, 2026-12-20, was the first landing's circuit) |
| DR7 | Decision margin set at the tank at typical | `cmp_offset` over 30 mismatch samples prints the offset of the S/H and comparator (project row `cmp_sh_offset_sigma`, sigma at most 1 mV); `model_yield` | `cmp_offset`: 0.919 mV sigma over 30 samples at tt and 0.867 mV at slow (met, 1 mV); `model_yield` not built |
| DR8 | +10 dBm overstress; the detector on RF | `array_hd3` runs the whole core after DONE at the parked levels and prints each switch device's peak terminal voltages and junction bias, the detector's too; rows `hd3_*`, `array_switch_stress_off`, `array_switch_stress_on`, `det_switch_stress` | CI run of commit eebf35d (2026-12-21), array extracted, 12 points: HD3 worst -66.8 / -80.7 / -92.8 dBc; stress at most 1.76 V off, 1.96 V on, 1.69 V in the detector (met) |
| DR9 | No tone, and exact ties | `cmp_zero` shows the comparator's output at a rail with zero input (project row `cmp_tie_rail`); the no-tone flag of the logic is stage 3 | `cmp_zero`: within 10 uV of a rail at tt, slow, fast (met); the no-tone flag is stage 3 (pending) |
| DR10 | CI time | CI's log prints each configuration's wall time and the whole run's | clean-clone CI runs, 2026-12-21: **1337 s** (commit eebf35d) and **1536 s** (commit 7c713ff, comments and documents changed; every bench slower on the machine), within the 30-minute aim, the two configurations side by side (dtc_array 267 s on 2 cores, slot_tune 1309 s on 8), after the parts' rows were put first (cal_top starts first) and `array_hd3`, `array_ac` and `cmp_offset` were shortened (design notes, the whole core's item 9); the runs of commits 76e215b and 78156ff took 1827 and 1884 s (met) |
| DR11 | The model near code 0 | `model_agreement` (stage 3) | pending: the Verilog-A model is not built |
| DR12 | Stage 2 is large | stage 2's landing | corners and mismatch closed; the array drawn, DRC and LVS clean, and every row of the models configuration simulates its extraction (CI run, 2026-12-21); stage 3 (model, logic bench and flow, datasheet) not built |

## Second review of the plan

| Case | What it said | Held? | What shows it fixed here | Latest result |
|---|---|---|---|---|
| 1 | The detector's input switch sat directly on RF and could not stay off at +10 dBm | Held: an off nfet with its gate at 0 V and a terminal on a node swinging 1.9 V peak about 0 V turns on at the negative peaks, and its junction to a p-well at VSS clamps | pkdet: series MIM between IN and a two-device switch in a deep n-well whose channel goes to VOFF when off, gates and well riding on bootstrap capacitors; pkdet gains a VOFF port; `pkdet_off` bench prints the off switch's peak Vgs and the third harmonic it adds (project rows) | `pkdet_off` after DONE at +10 dBm, on a settled bias (CI run, 2026-12-21): input-switch Vgs at most -0.30 V (slow), peak |Vg| 1.72 V (fast), HD3 added -105.9 dBc at worst (slow) (rows met at tt, slow, fast); `array_hd3` runs the whole core with it, array extracted. Fixed |
| 2 | The final code arrived at edge 32, not 31, and at 33 if the synchronizer missed an edge | Held: with the reset state as the first cycle, the first advance is at edge 3 = t 50 ns and t 1500 ns is edge 32 | The sequencer resets to its second cycle and DRST is forced high from the synchronized reset (DRST is the sequencer's DRST OR not the synchronized reset): release at edge 2 is t = 50 ns, final code at edge 31; the logic's bench checks the code and DONE at exactly the 31st edge at 7 release phases; `cal_top` prints `landing_edge` (project row `cal_final_code_edge`, at most 31) | logic bench: 224 passed, 0 failed, final code and DONE at exactly the 31st rising edge at 7 release phases; `cal_top` at tt: final code on the array from edge 28; the missed-edge case (32nd) cannot occur in a zero-delay simulation and was not run. Fixed |

## Review of the first landing (L1-L10)

Each finding of *slot-tune: design review of the plan*, "Review of the first landing". Figures are from the CI runs
of 2026-12-21 (the latest at commit eebf35d; all three gave the same figures but `array_hd3`'s, whose bench was
shortened before the last), with the array extracted, unless a row says otherwise; the whole-run figures are in the README's results.

| # | Finding | What shows it fixed here | Latest result |
|---|---|---|---|
| L1 | The S/H's output switch does not conduct at 1.62 V and -40 C | sh_bp's switches are lvt (B, G, T, Z); project row `read_difference` at every corner; `cal_landing` at slow | CI run, 2026-12-21, array extracted: `read_pair` read difference 0.25 / 0.02 / 0.21 mV at tt / slow / fast (met, 0.5 mV); `cal_top` at slow lands within one code (error 1). Against a converged solver setting at tt the read difference holds within 0.1 mV (row T4) |
| L2 | The two reads are not taken alike | sh_bp as two halves frozen together by SHR (architecture, "One comparison"); pkdet's sink gate held on a capacitor with a bleed, so DRST's fall does not kick it; rows `read_difference`, `code_signal` | code signal 7.03 / 4.96 / 5.59 mV at tt / slow / fast (met, 4.5 mV); read difference as L1. The drift that moves DP - DN is 2.56 / 1.67 / 2.84 mV in the first comparison (bias still settling after the long reset and the tone's start): over the 0.3 mV budget, pending |
| L3 | The fast corner's transients stall | p-well bootstrapped from T (20 fF), the deep n-well floating at RF behind 100 kohm, linear well capacitors in place of the kit's diodes; Gear in `array_hd3`; project row `array_junction_forward` (peak forward junction bias at most 0.3 V); `runs/hd3_step.csv` (`make hd3-step`) | `array_hd3` runs at all 12 points on the extracted array (on ngspice's default solver: with KLU half the slow and fast points stopped at the first step, design notes), ~3 minutes a point in CI over 13 periods (CI run of commit eebf35d); peak forward bias 0.043 V (met); `hd3_*` met at fast. Half-step check at fast, -40 C, 1.62 V: on the bench's 13 periods (`runs/hd3_step.csv`) T/128 against T/256 moved codes 0 / 16 / 31 by 0.10 / 0.88 / 0.36 dB; on the earlier 28-period bench 0.03 / 0.36 / 2.90 dB, and T/256 against T/512 0.03 / 0.10 / 1.48 dB (`runs/hd3_step_256_512.csv`): **not shown within 0.3 dB for codes 16 and 31**, pending after five recorded attempts (design notes, the array's item 14: code 31 at a numerical floor, code 16 wandering +/-0.4 dB between 4-period windows) |
| L4 | Weak channel pull-ups at slow; stretch on a stand-in | channel pull-ups a transmission gate from VOFF (pfet_01v8_lvt and nfet_01v8_lvt); `array_settle` on bias_ref's VOFF prints `switch_ns` (project row `array_switching_point`, at most 40 ns) | `array_settle` at slow: switching point 32.0 ns (met), settle 55.3 ns (stretch, 100 ns; CI run, 2026-12-21, array extracted) |
| L5 | Ideal sources stand in for bias_ref | every bench instantiates bias_ref for VOFF, VCM, VBD and IBD | the decks `array_ac`, `array_settle`, `array_hd3`, `read_pair`, `pkdet_off`, `cmp_offset`, `cmp_zero`, `cal_top`. `cmp_offset` still drives the S/H's input from a source standing in for pkdet's filtered output (bias from bias_ref) |
| L6 | Benches of states the circuit never sits in | after-DONE benches park SHR = 1, DRST = 1, SHP = SHN = 0, CMPCK = 0, EN = 0; `array_hd3` prints the detector's input-switch stress and junctions (rows `det_switch_stress`, `det_switch_junction_forward`) | CI run, 2026-12-21: `pkdet_off` parked, on a settled bias: most positive Vgs -0.44 / -0.30 / -0.57 V at tt / slow / fast, stress at most 1.72 V (the first deck measured before the bias had settled: design notes, detector items 23-25); `array_hd3` over 12 points, array extracted (CI run of commit eebf35d): detector switch stress 1.69 V, junctions reverse biased (met) |
| L7 | Off-stack stress over the target | p-well bootstrap evens the stack's split; rows `array_switch_stress_off` and `array_switch_stress_on` (at most 1.98 V at every corner) | off stack at most 1.76 V (CI run, 2026-12-21, array extracted; 2.13 V in the first landing), met. on switches at most 1.96 V at the 1.98 V points once the driver holds the gate line ~2% under VDD (met; 1.999-2.001 V with the gate at VDD, design notes array item 13) |
| L8 | Measures whose names promise more | `cal_top` prints the drift of what moves DP - DN (`dpdn_drift_mv`) and the detuning between the detector on and parked; the README states the detuning and that `cal_power` leaves out the logic | detuning 0.24 / 0.12 / 0.26 LSB at tt / slow / fast, best code the same in both states (README; CI run, array extracted); the logic's power is not yet measured (its flow is not built) |
| L9 | Finger widths on a model-bin edge | switches L = 0.17 with 4 um fingers (bin 24); drivers and detector inside their bins; the chosen bins' ff and ss cards read (design notes, array item 12) | fixed |
| L10 | Words and a stray deck | `benches/array_hd3_block.sp` deleted; project files speak in the project's terms | fixed |

## Trials of the new sequence (T0-T4)

| # | Finding | What shows it fixed here | Latest result |
|---|---|---|---|
| T0 | Grounded plates drop the comparator's common mode | no plate is grounded during a comparison: the plates are tied to VSS only while SHR is high, before the freeze; `code_signal` at slow | code signal 4.96 mV at slow (met, CI run, array extracted); the comparator's lvt pair decides at slow's 0.78 V common mode (design notes) |
| T1 | The comparator's floating tail couples one half into the other | cmp_sa's tail held at VDD while CK is low; `read_pair` prints the held-input drift | held-input drift 2.0 / -2.9 / -20 uV at tt / slow / fast (CI run, 2026-12-21) |
| T2 | Halves frozen at different instants see different VCMs | both outputs frozen once by SHR before either read | read difference as L1 |
| T3 | Trial of the common freeze | `read_difference`, `code_signal`, `cal_landing` at every corner | `cal_top` (CI run, 2026-12-21, array extracted): error 1 at tt and slow, 0 at fast: `cal_landing` met at all three corners; the coil sweep lands within one code at every best code 0..31 (`runs/coil_sweep.csv`); over 8 mismatch seeds at slow all land within one code (`runs/cal_mismatch.csv`, 2026-12-21, array extracted: best code 13 in every draw, final 12 in seven and 13 in one) |
| T4 | A 250 ns comparison | the logic's five-cycle comparison; final code about 27 edges after reset | `cal_top`: final code from edge 24 / 27 / 24 at tt / slow / fast; logic bench 224 passed. Against a converged solver setting at tt (Gear, 0.025 ns, reltol 1e-4; `make read-pair-solver`, `runs/read_pair_solver.csv`): read difference and ripple within 0.1 mV of the bench's, code signal 1.26 mV low in the bench (the safe side): **code signal not shown unchanged**, pending; Gear at the bench's own step was the inaccurate setting (design notes, detector items 21-22) |
