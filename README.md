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
27th rising edge after reset.

## Results

Figures come from one run of `.ci/run` in a clean clone of main with an empty HOME on 2026-12-21 (exit 0, 2466 s:
`signoff/dtc_array.toml` SIGNOFF PASS in 981 s, `signoff/slot_tune.toml` SIGNOFF OPEN in 1478 s, every open item on
the pending list; 47 measurement tests and the logic bench's 224 cases passed). **Extracted** figures are Magic's
C-only extraction of the drawn array, with its drivers and bias_ref as schematics (`dtc_array.toml`);
**schematic** figures are the transistor schematics in ngspice 45 (`slot_tune.toml`, whose array has no
estimated wire loads since it was drawn: its own tuning ratio and Q there are not the drawn array's). No figure
comes from a model. "Worst" is over the corners and points each row runs at (tt, slow = ss, -40 C, 1.62 V,
fast = ff, 85 C, 1.98 V; the array's rows also at -40/85 C and 1.62/1.98 V at each process corner).

| # | Limit | Figure | Bench and netlist | Status |
|---|---|---|---|---|
| 1 | Cmax/Cmin >= 3 at 790 MHz | 3.29-3.33 at tt; worst 3.09 (fast, -40 C, 1.62 V); 3.50-3.54 at slow | `array_ac`, **extracted**, 12 points | met (design target 4 at typical not met: pending) |
| 2 | Q at Cmax >= 15 | 32.6-45.8 at tt; worst 28.4 (slow, 85 C, 1.62 V) | `array_ac`, **extracted**, 12 points | met |
| 3 | step error <= 0.5 LSB | 0.017 LSB at tt (**extracted**); 0.010 LSB worst of 30 mismatch samples (schematic) | `array_ac` | met |
| 4 | HD3 <= -45 dBc at codes 0, 16, 31, +10 dBm | worst -60.6 / -75.0 / -92.4 dBc (slow, 85 C, 1.62 V) | `array_hd3`, whole core after DONE, schematic, 12 points | met at tt, slow and fast; not yet on the extraction (pending) |
| 5 | lands within one code of the best code in 32 cycles | error 0 at tt (best 18, final 18) and slow (15, 15), 1 at fast (best 22, final 21); final code from edge 27 / 24 / 24 | `cal_top`, schematic, whole core with the logic | met at tt, slow and fast |
| 6 | 99% of 200 draws land (model) | - | `model_cal` | not built (stage 3) |
| 7 | power during calibration <= 0.4 mW | 0.137 mW at tt (the analog core alone: the logic is not in it, its flow is not built yet) | `cal_top`, schematic | met |
| S | settles within 1% in 100 ns (stretch) | 79.3 ns; all branches past their switching point in 29.4 ns | `array_settle`, slow, schematic, VOFF from bias_ref | met (stretch) |
| M | model against array within 3% | - | `model_fit` | not built (stage 3) |
| - | reference start-up within 2 us | within 5% before the supply reaches 95% at both ramps | `bias_startup`, every corner | met |

The project's own rows (in `signoff/parts/` and `signoff/dtc_array.toml`), all met in that run, schematic:
read difference 0.44 / 0.09 / 0.13 mV at tt / slow / fast (at most 0.5), code signal 7.49 / 5.42 / 6.82 mV (at
least 4.5), S/H-input ripple 0.27 / 0.21 / 0.42 mV p-p (at most 0.5), comparator and S/H offset 0.92 mV sigma at tt
and 0.87 mV at slow over 30 samples (at most 1); array junctions at most 0.052 V forward at the RF peaks (0.3), off
and on switch stress at most 1.81 and 1.95 V (1.98), detector input switch 1.70 V and reverse biased; detector off
after DONE: Vgs at most -0.08 V, HD3 added -103 dBc; DP and DN at least 0.61 V from either rail during calibration.
`read_difference` and `code_signal` are not yet shown unchanged under a second solver setting
(`runs/read_pair_solver.csv`): under Gear, read difference at tt is 1.30 mV and the ripple 1.18 mV (pending).

**Detuning after DONE (design review L8).** The best code is found with the detector on RF and used with it
cut off: the detector adds 22.2 / 13.4 / 21.1 fF to RF at tt / slow / fast, 0.22 / 0.11 / 0.24 LSB of the
array's step (schematic, `cal_top`'s parked-state sweep). The best code is the same in both states at tt, slow
and fast; at ff, -40 C, 1.62 V (recorded crossings) it moves by one code (15 against 16). It is not compensated.

**Recorded runs** (make targets, not CI; schematic; each CSV names its command on its first line):
- `runs/cal_mismatch.csv` (`make cal-mismatch`, 2026-12-21): `cal_top` at slow over 8 fixed mismatch seeds: all 8
  land within one code of the best code 15 (four on it, four on 14), final code from edge 24-27. `cal_top` does
  not print the read difference: `read_pair` does, without mismatch.
- `runs/crossings_cal.csv`, `runs/crossings_hd3_ss.csv`, `runs/crossings_hd3_ff.csv` (`make crossings`): at ss,
  85 C, 1.98 V and at ff, -40 C, 1.62 V with the passives crossed, `cal_top` lands on the best code (21 and 15);
  HD3 -67.2 / -79.1 / -99.0 dBc and -61.3 / -75.7 / -99.7 dBc at codes 0 / 16 / 31; switch stress at most 1.95 V (ss, 1.98 V).
- `runs/hd3_step.csv` (`make hd3-step`): `array_hd3` at fast, -40 C, 1.62 V at half the step ceiling: HD3 moved
  0.02 and 0.26 dB at codes 0 and 16 and 1.53 dB at code 31 (near -105 dBc): not within 0.3 dB there (pending).
- `runs/read_pair_solver.csv` (`make read-pair-solver`): above.
- `runs/tone_phase.csv` (`make tone-phase`) is the first landing's circuit; `make coil-sweep` has not been run.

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

Recorded runs are make targets, not CI; each writes its CSV with the command that made it on the first
line, failures too.

## Where things are

`cells/` the circuits, one block a file, each size's reason beside its device; `benches/` the ngspice
decks, the command bench `cal_top.py`, the post scripts and the measurement package `slotmeas`;
`rtl/` the logic; `layout/` the array's drawing (`dtc_array.tcl`, Magic), the generator of its netlist for
simulation (`merge_fingers.py`) and of its picture (`dtc_array_png.py`); `signoff/` the configurations (`slot_tune.toml`, the locked limits and one part per
block group under `parts/`) and the pending list; `tests/` the measurements' tests with their inputs
in `tests/cases/`, the logic's bench in `tests/logic/` and the planted faults in `tests/faults/`;
`docs/design-review.md` the project's review table; `docs/design-notes.md` each design failure met,
with its cause and fix.
