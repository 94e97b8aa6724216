# slot-tune

slot-tune is a 5-bit digitally tuned capacitor for the receive-only diversity antenna port of a
sub-GHz LTE handset, on SKY130 at 1.62-1.98 V. A binary-weighted array of 31 switched MIM branches
sits in shunt across the antenna's tank node; each branch is capacitor-transistor-capacitor, its two
stacked `nfet_01v8` in a deep n-well with gates, channel and well biased through `res_high_po`
resistors so that every off switch is reverse-biased. A calibration loop on the same die (peak
detector, bottom-plate sample-and-hold, StrongARM comparator, beta-multiplier reference and a
SystemVerilog slope-sign bisection) finds the code that peaks the tank at 790 MHz within 32 clock
cycles of reset, then cuts the detector from RF and holds the code.

Everything here is hand-written SPICE on the kit's devices, plain ngspice decks, synthesisable
SystemVerilog and a little Python for the measurements. The whole circuit is on transistors and calibrates
at the typical, slow and fast corners; the array is drawn in Magic (`layout/dtc_array.tcl`), signed off
in its own configuration (DRC, LVS), and every bench simulates its extraction with the other blocks'
schematics. The Verilog-A model, the rest of the logic with its flow, and
the datasheet are later work, listed in `signoff/pending` with every other open item.

## Block diagram

```
  RF (tank node: coil to VSS and tone through 1 kohm, off chip)
  --+-------------------------------+--------------------------------------------------
    |                               |
 +--+-----------+           +-------+-------+ DOUT        +---------+ INP+-----------+
 | dtc_array    |           | pkdet         +--R(8 k)---->+ sh_bp   +DN->+ cmp_sa    +--> CMPO
 | 31 CTC units |           | C_S + floating|   (C on the | bottom- | INN| StrongARM |
 | 2 nfet each, |           | switch (EN),  |   S/H plate)| plate,  +DP->+ + SR latch|
 | deep n-well  |           | lvt follower, |             | 2 halves|    +-----+-----+
 +--+-------+---+           | reset (DRST)  |             +-+--+--+-+          ^ CMPCK
  G[4:0] CH[4:0]            +-+---+---+---+-+            VCM SHR SHP SHN       |
    ^       ^                IBD VBD VOFF EN,DRST           ^   ^   ^          |
 +--+-------+---+   VOFF   +--+---+---+-----+               |   |   |          |
 | dtc_driver   |<---------+ bias_ref       +---VCM---------+   |   |          |
 | 5 x inverter |          | beta-multiplier|                   |   |          |
 | chains       |          | start-up, EN   |                   |   |          |
 +------+-------+          +------+---------+                   |   |          |
        ^ B[4:0]                  ^ EN                          |   |          |
 -------+-------------------------+-----------------------------+---+----------+--- CMPO
        |  slot_tune_cal (SystemVerilog; CLK 20 MHz, RST_N) -> CODE[4:0], EN = not DONE
```

`cells/slot_tune_core.spice` wires the six leaf blocks (`dtc_array` with `dtc_unit`, `dtc_driver`,
`pkdet`, `sh_bp`, `cmp_sa`, `bias_ref`), one file each in `cells/`; `rtl/slot_tune_cal.sv` is the
logic and `rtl/slot_tune_cal_cosim.sv` its d_cosim wrapper. Ports follow *slot-tune: architecture
and budgets*, "Ports": `sh_bp` is two identical halves on the same input, frozen together by SHR
before either read, P reading code k while SHP is high and N reading k + 1 while SHN is high (DN drives
the comparator's INP, so CMPO = 1 means "rose"); `pkdet` has a VOFF port for its input switch, which
floats at RF behind a series capacitor when the detector is off. One comparison takes five clock cycles,
with controls on both edges (architecture, "One comparison"); the final code is on the array from the
27th rising edge after reset at the latest (`cal_top` in the CI run of commit eebf35d: edge 24 at tt and fast, 27
at slow).

## Results

Figures come from one run of `.ci/run` in a clean clone of main (commit eebf35d) beside a copy of the shared
documents, with an empty HOME, on 2026-12-21: exit 0 in 1337 s; `signoff/dtc_array.toml` SIGNOFF PASS in 267 s and
`signoff/slot_tune.toml` SIGNOFF OPEN in 1309 s, side by side (every open item on the pending list); 57 measurement
tests and the logic bench's 224 cases passed. A second run after comment and document changes (commit 7c713ff)
gave every figure the same in 1536 s (dtc_array 450 s, slot_tune 1490 s; each bench ran 10-100% slower than in the
first, with nothing else of this project's on the machine). The two earlier runs that day (commits 76e215b and 78156ff, 1827 and
1884 s, with `array_hd3` over 28 periods) gave every figure the same but `array_hd3`'s: its HD3 moved by at most
0.20 dB at code 0, 0.59 dB at code 16 and 6.6 dB at code 31 (at its numerical floor), its stress and junction
figures by at most 16 mV (design notes, the array's item 15). In both configurations the array is **extracted**:
Magic's C-only extraction of the drawn array, each switch's 15 fingers merged into one device
(`layout/merge_fingers.py`), simulated with the other blocks (drivers, detector chain, reference) as transistor
schematics in ngspice 45; signoff prints such a mixed run as "on the schematic". No figure comes from a model.
"Worst" is over the corners and points each row runs at (tt, slow = ss, -40 C, 1.62 V, fast = ff, 85 C, 1.98 V;
the array's rows also at -40/85 C and 1.62/1.98 V at each process corner).

| # | Limit | Figure | Bench and netlist | Status |
|---|---|---|---|---|
| 1 | Cmax/Cmin >= 3 at 790 MHz | 3.29-3.33 at tt; worst 3.09 (fast, -40 C, 1.62 V); 3.50-3.54 at slow | `array_ac`, array extracted, 12 points (both configurations) | met (design target 4 at typical not met: pending) |
| 2 | Q at Cmax >= 15 | 32.6-45.8 at tt; worst 28.4 (slow, 85 C, 1.62 V) | `array_ac`, array extracted, 12 points | met |
| 3 | step error <= 0.5 LSB | 0.017 LSB at tt; 0.022 LSB worst of 30 mismatch samples at tt | `array_ac`, array extracted | met |
| 4 | HD3 <= -45 dBc at codes 0, 16, 31, +10 dBm | worst -66.8 / -80.7 / -92.8 dBc (slow, 85 C, 1.62 V); tt -68.2 / -81.9 / -94.2 (85 C, 1.62 V) | `array_hd3`, whole core after DONE, array extracted, 12 points | met at tt, slow and fast |
| 5 | lands within one code of the best code in 32 cycles | error 1 at tt (best 16, final 15), 1 at slow (13, 12), 0 at fast (19, 19); final code from edge 24 / 27 / 24 | `cal_top`, whole core with the logic, array extracted | met at tt, slow and fast |
| 6 | 99% of 200 draws land (model) | - | `model_cal` | not built (stage 3) |
| 7 | power during calibration <= 0.4 mW | 0.166 mW at tt (the analog core alone: the logic is not in it, its flow is not built yet) | `cal_top`, array extracted | met |
| S | settles within 1% in 100 ns (stretch) | 55.3 ns; all branches past their switching point in 32.0 ns | `array_settle`, slow, array extracted, VOFF from bias_ref | met (stretch) |
| M | model against array within 3% | - | `model_fit` | not built (stage 3) |
| - | reference start-up within 2 us | within 5% before the supply reaches 95% at both ramps | `bias_startup`, every corner | met |

The project's own rows (in `signoff/parts/` and `signoff/dtc_array.toml`), all met in that run: read difference
0.25 / 0.02 / 0.21 mV at tt / slow / fast (at most 0.5), code signal 7.03 / 4.96 / 5.59 mV (at least 4.5), S/H-input
ripple 0.27 / 0.16 / 0.43 mV p-p (at most 0.5), comparator and S/H offset 0.92 mV sigma at tt and 0.87 mV at slow
over 30 samples (at most 1; `cmp_offset`, no array); array junctions at most 0.043 V forward at the RF peaks (0.3),
off and on switch stress at most 1.76 and 1.96 V (1.98), detector input switch 1.69 V and reverse biased (at most
-0.04 V); detector off after DONE (`pkdet_off`, 1 pF port, no array): Vgs at most -0.30 V, stress 1.72 V, HD3 added
-105.9 dBc; DP and DN at least 0.61 V from either rail during calibration; pkdet's current while DRST is high
0.12-0.23 uA. Against a converged solver setting at tt (`runs/read_pair_solver.csv`), read difference and ripple
hold within 0.1 mV and the code signal reads 1.26 mV low in the bench (the safe side); at fast the converged
ripple is 0.497 mV (a run outside signoff, 2026-12-21, array extracted): that row has no margin there.

**Each read on a settled array (design review C2).** `cal_top` prints each of the ten reads' RF amplitude over its
acquisition against the AC amplitude of its code, scaled by the median over the reads of transient / AC
(`read_err_<n>_pct`, worst `read_amplitude_error_pct`, at most 0.5%), VOFF's worst deviation over the acquisitions
(`voff_acq_dev_mv`, at most 20 mV) and the tank's numerical warp over them (`read_warp_lsb`). These rows came after
the CI run above; not yet run in CI. At slow with the coil at 12.6 nH and `SLOT_TUNE_TRAN_OPTIONS="trtol=0.04"`
(median step 19 ps while the tone runs; `signoff sim`, 2026-12-21, array extracted), comparison 1's read of code 16
went from -9.18% to -0.09% with the drivers' boost (`dtc_driver`, bits 4-2) and VOFF's deviation from 156.9 to
118.9 mV with the wider follower (`bias_ref`); the worst read is 1.07% (code 15, settled), mostly the tank's warp
at that step, and with the warp taken out comparison 1's code 16 is the worst at -0.70% (the units' R_G). At the
bench's coil (same settings) that read went from -7.15% to -1.89% (-1.30% without the warp), VOFF's deviation from
156.9 to 118.9 mV; every one of these four runs landed on its best code (17, 17, 13, 13). Both
rows are open (`signoff/pending`; design notes, the array's item 18, the reference's item 5, the whole core's
item 10). `bias_ref` now takes 31.0 uW at tt (`bias_startup`), and the off-switch stress reads 1.817 V at fast,
85 C, 1.98 V (`array_hd3`, one point).

**Detuning after DONE (design review L8).** The best code is found with the detector on RF and used with it
cut off: the detector adds 22.3 / 13.3 / 21.1 fF to RF at tt / slow / fast, 0.24 / 0.12 / 0.26 LSB of the
array's step (that CI run, array extracted, `cal_top`'s parked-state sweep). The best code is the same in both states at tt,
slow and fast. It is not compensated.

**The bench's coil** is 14.49 nH (Q 30), sized on the extracted array so that the core resonates at code 15.5 at
typical (`python3 benches/cal_top.py --coil` at tt, 2026-12-21, array extracted: C(15.5) = 2.801 pF); in the CI run
it sets the best code at each corner (16 / 13 / 19).

**Step control of the calibration transient** (design review C1, after the CI run above): `cal_top` runs the quiet
reset as before (ngspice's default trtol, 1 ns ceiling), stops 20 ns before the tone and resumes at trtol 0.02, and
prints the tone's steps and the warp they imply (`warp_lsb`, row `cal_step_warp`, at most 0.05 LSB). `signoff sim`
of commit b0bc888 (array extracted, 2026-12-21): at tt, steps 15.3 ps median / 21.8 p95 / 27.2 max, warp 0.034 LSB,
best code 16, final 15 (error 1), 48.1 minutes; at slow, 15.0 / 21.8 / 25.5 ps, 0.033 LSB, best 13, final 13 (12
before), 46.6 minutes (two runs at a time on a shared machine); at fast (commit 2fa2354, the same step control),
14.7 / 21.7 / 27.4 ps, 0.035 LSB, best 19, final 19, 42.3 minutes. Every `cal_top` row met at all three. `cal_top`
takes ~3 times as long as before: the CI time above no longer holds. `SLOT_TUNE_STEP_SCALE=0.5` halves the step for `make cal-half-step`.

**Recorded runs** (make targets, not CI; each CSV names its command on its first line):
- `runs/coil_sweep.csv` (`make coil-sweep`, 2026-12-21, array extracted): `cal_top` at tt with the coil moved so
  that the best code is each of 0..31: the best code visits all 32, and all 32 land within one code (12 on it, 20
  one below it, codes 1-16 all one below), final code from edge 24 or 27, bias drift 2.44-2.57 mV.
- `runs/crossings_cal.csv`, `runs/crossings_hd3_ss.csv`, `runs/crossings_hd3_ff.csv` (`make crossings`, 2026-12-21,
  array extracted): at ss, 85 C, 1.98 V and ff, -40 C, 1.62 V with the passives crossed, `cal_top` lands one below
  the best code (19 -> 18) and on it (13); HD3 -71.6 / -83.7 / -98.9 dBc and -68.7 / -83.2 / -103.0 dBc at codes
  0 / 16 / 31; switch stress at most 1.96 V (ss, 1.98 V).
- `runs/hd3_step.csv` (`make hd3-step`, 2026-12-21; fast, -40 C, 1.62 V, array extracted, the bench's 13 periods):
  T/128 against T/256 moved codes 0 / 16 / 31 by 0.10 / 0.88 / 0.36 dB; `runs/hd3_step_256_512.csv` (`make hd3-step
  PAIR=256`, the earlier 28-period bench): T/256 against T/512 0.03 / 0.10 / 1.48 dB. Codes 16 and 31 are not shown
  within 0.3 dB (pending): code 31 (~-101 to -107 dBc) sits at a numerical floor, and code 16 (~-83 dBc) wanders
  +/-0.4 dB between 4-period windows in steady state (design notes, the array's item 14).
- `runs/crossings_hd3_ss.csv` and `runs/crossings_hd3_ff.csv` were taken on the earlier 28-period `array_hd3`.
- `runs/read_pair_solver.csv` (`make read-pair-solver`, 2026-12-21, array extracted): above.
- `runs/warp.csv` (`make warp`, 2026-12-21): the bench's tank alone (14.49 nH, Q 30, the core's 2.80046 pF at code
  15.5 from `cal_top`'s state deck at tt, array extracted, as one capacitor): the transient's peak sits 0.435 / 0.194 /
  0.049 / 0.012 / 0.003 LSB below AC's at step ceilings of 60 / 40 / 20 / 10 / 5 ps, within 0.5% of (w h)^2 / 6
  (design review C1; design notes, the whole core's item 10).
- `runs/cal_mismatch.csv` (`make cal-mismatch`, 2026-12-21, array extracted): `cal_top` at slow over 8 fixed mismatch
  seeds and the nominal draw: all 9 land within one code of their best code 13 (final code 12 in eight, 13 in one,
  from edge 27 or 24), bias drift 1.55-1.67 mV.
- `runs/tone_phase.csv` (`make tone-phase`, 2026-12-21, array extracted): `cal_top` at tt with the tone started at 90
  degrees lands on code 15 against a best code of 16, as at the CI's phase (error 1).

## Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is
the project's sign-off, and only its last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means
that everything that failed is on the pending list `signoff/pending`). It also uses ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13, Python 3 with NumPy and pytest, and GNU make. The kit is
SKY130 under `$PDK_ROOT`.

Set-up, from a clone, is the two commands themselves: each installs what it needs first (NumPy and pytest
through pip, when they are missing), builds the logic and draws the array, then runs.

    make cal      # the main job: the whole core calibrating with its logic at typical (cal_top)
    make check    # the README's test command, which CI (`.ci/run`) runs on a clean clone

`make check` runs the measurements' tests (`tests/`, pytest), the logic's own bench (Icarus), then
`signoff run` whole on each configuration in `signoff/`, side by side (`slot_tune.toml`, kind models, on 8
cores, and `dtc_array.toml`, kind analog: the drawn array's DRC, LVS and extracted tuning ratio, on 2), and
prints each one's output and wall time when both are done.

## The verbs

| command | what it does |
|---|---|
| `make cal` | the main job: the whole core calibrating with its logic at typical (`cal_top`) |
| `make check` | the tests, then `signoff` |
| `make build`, `make layout` | the logic for d_cosim (`build/rtl/`); the array's GDS from `layout/dtc_array.tcl` and the netlist that both configurations simulate, Magic's extraction with each switch's fingers merged by `layout/merge_fingers.py` (`build/layout/`) |
| `make bench BENCH=array_ac CORNER=slow` | one bench at one corner |
| `make signoff` | `signoff run`, whole, on each configuration |
| `make test` | the measurements' tests and the logic's bench |
| `make coil-sweep`, `make tone-phase` | recorded sweeps of `cal_top` at tt (`runs/coil_sweep.csv`, `runs/tone_phase.csv`) |
| `make cal-mismatch` | recorded: `cal_top` at slow over 8 fixed mismatch seeds (`runs/cal_mismatch.csv`) |
| `make crossings` | recorded: `cal_top` and `array_hd3` at ss, 85 C, 1.98 V and ff, -40 C, 1.62 V with the passives crossed, through `runs/crossings.toml` (`runs/crossings_*.csv`) |
| `make hd3-step` | recorded: `array_hd3` at half its step ceiling (`runs/hd3_step.csv`); with `PAIR=256`, T/256 against T/512 (`runs/hd3_step_256_512.csv`) |
| `make read-pair-solver` | recorded: `read_pair` under a second solver setting (`runs/read_pair_solver.csv`) |
| `make warp` | recorded: the bench's tank (coil, Q 30, the core at code 15.5 as one capacitor) in AC and in transients at step ceilings of 60 to 5 ps (`runs/warp.csv`, seconds) |
| `make cal-half-step` | recorded: `cal_top` at slow at its own step and at half of it (`runs/cal_half_step.csv`, ~2 hours) |
| `make coil-sweep-edge` | recorded: `cal_top` at tt and slow with the coil placed so that the AC peak sits at code 16.6 and 17.0 (`runs/coil_sweep_edge.csv`, ~1 hour a run at slow) |

Recorded runs are make targets, not CI; each writes its CSV with the command that made it on the first
line, failures too.

## Where things are

`cells/` the circuits, one block a file, each size's reason beside its device; `benches/` the ngspice
decks, the command bench `cal_top.py`, the post scripts and the measurement package `slotmeas`;
`rtl/` the logic; `layout/` the array's drawing (`dtc_array.tcl`, Magic), the generator of its netlist for
simulation (`merge_fingers.py`) and of its picture (`dtc_array_png.py`); `signoff/` the configurations (`slot_tune.toml`, the locked limits and one part per
block group under `parts/`) and the pending list; `tests/` the measurements' tests with their inputs
in `tests/cases/`, the logic's bench in `tests/logic/` and the planted faults in `tests/faults/`;
`doc/design_review.rst` the project's review table, each finding with its severity; `doc/design-notes.md` each design failure met,
with its cause and fix.
