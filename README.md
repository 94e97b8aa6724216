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
schematics. An event-free Verilog-A model of the array, detector, S/H and comparator (`model/`, OpenVAF) runs with the
logic through d_cosim for the calibration yield over mismatch and for the logic's bench; the logic goes through the
kit's stock OpenROAD flow on sky130_fd_sc_hd; the datasheet is `doc/datasheet.md` (`make datasheet`). Every open item
is listed in `signoff/pending`.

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
27th rising edge after reset at the latest (`cal_top` in the CI run of commit 8e01e8d: edge 24 at tt, slow and fast). One departure from the architecture's sequence: reset
holds DRST low (the detector acquiring), not high, so that the first comparison's detector reset follows an
acquisition as every later one does (design review C3; design notes, the logic's item 3).

### Ports

| Block | Ports (in order) | Notes |
|---|---|---|
| `slot_tune_core` | VDD VSS RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO | B, EN, DRST, SHR, SHP, SHN, CMPCK from the logic; CMPO to it |
| `dtc_array` | RF VSS VDD G4..G0 CH4..CH0 | VDD biases the deep n-wells only |
| `dtc_unit` | RF VSS VDD G CH | one CTC branch; 1, 2, 4, 8, 16 units per bit, each its own instance |
| `dtc_driver` | VDD VSS VOFF B4..B0 G4..G0 CH4..CH0 | G = B to VDD/VSS; CH = not B, high level VOFF |
| `pkdet` | VDD VSS IN OUT EN DRST IBD VBD VOFF | IN is the tank node, through a series capacitor and a switch floating at VOFF when off |
| `sh_bp` | VDD VSS IN VCM SHR SHP SHN DP DN | two halves frozen together by SHR; P reads code k, N code k + 1 |
| `cmp_sa` | VDD VSS INP INN CK OUT | OUT latched, 1 when INP > INN, always at a rail |
| `bias_ref` | VDD VSS EN IBD VBD VCM VOFF | IBD, VBD, VCM on while EN is high; VOFF always |
| `slot_tune_cal` | clk rst_n cmp recal man_en man_code[4:0] -> code[4:0] en det_rst sh_r sh_p sh_n cmp_clk done no_tone | d_cosim wrapper: din = {man_code, man_en, recal, cmp, rst_n, clk}, dout = {no_tone, done, cmp_clk, sh_n, sh_p, sh_r, det_rst, en, code} |

The logic's user ports (`rtl/slot_tune_cal.sv`); tie recal, man_en and man_code low when unused:
- **rst_n**: asynchronous, active low; a calibration starts at its release (two-flop synchronizer). Release it
  with the supply up and the tone on; the bench waits 3 us after the supply reaches 95%.
- **done**: high when the code is final; EN = not DONE, so the detector chain is then off and cut from RF.
- **no_tone**: set when the search found no tone; the code is then parked at 15, mid-range. When all five
  decisions agree (the search ends at f = 0 or 31), the logic spends one more comparison, five cycles, reading
  f against the far end of the range (31 - f) on the S/H half that a tone makes lose (the far end on P when f = 0,
  on N when f = 31). The flag rises when the detected swing of the final code, seen at DP - DN, exceeds that of
  the far end by less than the comparator and S/H input offset pushing the same way, so that the offset, not the
  tone, decides again (that offset is 0.57 / 0.53 mV sigma at tt / slow, `cmp_offset`, 30 samples, CI run of
  commit b3428ce). It is not stated as a tone level at RF: no run has measured the detector at such small swings.
  done then rises at the 32nd rising edge after rst_n; with a tone the code is back on f from the 29th (f = 0)
  or the 31st (f = 31). With mixed decisions there is no check, and the code is final from the 27th.
- **man_en, man_code**: man_en = 1 sets code = man_code, done = 1, EN = 0 and the controls parked, within four
  clock cycles; each is synchronized by two flops, bit by bit, so a change of man_code caught mid-way may stand
  one cycle as a mix of the old and new codes. man_en falling starts a new search, as recal does.
- **recal**: a pulse of one clock or longer (synchronized; its rise counts) starts a new search without rst_n.
  The logic first holds the reset state with EN high for 64 cycles (3.2 us), as long as the supply gets before
  rst_n rises, since EN low has kept IBD, VBD and VCM off. The first comparison starts at the 67th rising
  edge counted from the first that sees recal high, and the code is final 25 edges after that.

## Results

Figures come from one run of `.ci/run` in a clean clone of main (commit 8e01e8d) beside a copy of the shared
documents, with an empty HOME, on 2026-12-22: 3184 s; `signoff/dtc_array.toml` SIGNOFF PASS in 462 s and
`signoff/slot_tune.toml` SIGNOFF OPEN in 3140 s, open on two rows only (`read_amplitude_error`,
`junction_tuning_ratio`), both on the pending list; 222 measurement tests, the logic bench's 245 cases and its reset
test passed; the model's yield read back from the run's 200 draws: 200 of 200 (`make yield-report`). Later commits
change records, documents (the datasheet's stress paragraph: the corners where its +10 dBm advice holds), the text of `signoff/pending`'s rows, one function of the logic's own bench, and
model_cal's fit into two functions that `logic_tb` also calls (decks unchanged); the whole of `.ci/run` passed again
on the last of them (closing note). In both configurations the array is **extracted**:
Magic's C-only extraction of the drawn array, each switch's 15 fingers merged into one device
(`layout/merge_fingers.py`), simulated with the other blocks (drivers, detector chain, reference) as transistor
schematics in ngspice 45; signoff prints such a mixed run as "on the schematic". No figure comes from a model.
"Worst" is over the corners and points each row runs at (tt, slow = ss, -40 C, 1.62 V, fast = ff, 85 C, 1.98 V;
the array's rows also at -40/85 C and 1.62/1.98 V at each process corner).

| # | Limit | Figure | Bench and netlist | Status |
|---|---|---|---|---|
| 1 | Cmax/Cmin >= 3 at 790 MHz | 3.29-3.33 at tt; worst 3.09 (fast, -40 C, 1.62 V); 3.50-3.54 at slow ; at the core's port, detector parked: worst 3.03 | `array_ac`, array extracted, 12 points (both configurations); `port_ac` | met (design target 4 at typical not met; with the kit's well junctions 2.961 at the port: pending) |
| 2 | Q at Cmax >= 15 | 32.6-45.7 at tt; worst 28.4 (slow, 85 C, 1.62 V) | `array_ac`, array extracted, 12 points | met |
| 3 | step error <= 0.5 LSB | 0.017 LSB at tt; 0.021 LSB worst of 30 mismatch samples at tt | `array_ac`, array extracted | met |
| 4 | HD3 <= -45 dBc at codes 0, 16, 31, +10 dBm | worst -66.9 / -80.9 / -92.5 dBc (slow); tt -68.7 / -82.1 / -94.5 | `array_hd3`, whole core after DONE, array extracted, 12 points | met at tt, slow and fast |
| 5 | lands within one code of the best code in 32 cycles | error 1 at tt (best 16, final 15: the AC peak sits at 15.54, 0.04 code above comparison 1's edge), 0 at slow (13, 13), 0 at fast (19, 19); final code from edge 24 at all three | `cal_top`, whole core with the logic, array extracted, the tone at trtol 0.02 | met at tt, slow and fast |
| 6 | 99% of 200 draws land (model) | 200 of 200 at slow, 197 on their own best code (95% interval 0.982-1.000; the CI run, its draws in `runs/model_yield.csv`) | `model_cal`: each draw's array, detector, S/H and comparator on transistors (array extracted), the landing on the model with the logic | met |
| 7 | power during calibration <= 0.4 mW | 0.205 mW at tt, the analog core; beside it the logic's 58.3 uW at 20 MHz (routed netlist, `logic_flow`, `runs/logic_flow.csv`), 0.263 mW together | `cal_top`, array extracted; `logic_flow` | met |
| S | settles within 1% in 100 ns (stretch) | 50.0 ns; all branches past their switching point in 25.5 ns | `array_settle`, slow, array extracted, VOFF from bias_ref | met (stretch) |
| M | model against array within 3% | 0.005 / 0.008 / 0.013% at tt / slow / fast; tank peak by model and by transistors 0.0007 / 0.0003 / 0.0009 code apart (row `model_peak_code`, at most 0.1) | `model_fit`, array extracted with its drivers | met |
| - | reference start-up within 2 us | within 5% before the supply reaches 95% at both ramps (0.018 us after it at slow, 1 us ramp) | `bias_startup`, every corner | met |

The project's own rows (in `signoff/parts/` and `signoff/dtc_array.toml`), from the same run: read difference
0.35 / 0.03 / 0.28 mV at tt / slow / fast (at most 0.5), code signal 7.34 / 5.99 / 5.90 mV (at least 4.5), S/H-input ripple 0.24 / 0.13 / 0.40 mV p-p (at most
0.5; `read_pair` at Gear, a sixteenth of the tone's period, 1013-1134 s a corner), comparator and S/H offset 0.57 / 0.53 mV
sigma at tt / slow over 30 samples (at most 1), decision noise 0.35 / 0.25 / 0.42 mV sigma (at most 1.5, an estimate); array
junctions at most 0.043 V forward at the RF peaks (0.3), off and on switch stress at most 1.84 and 1.96 V (1.98),
detector input switch at most 1.78 and reverse biased (at most -0.03 V) V (1.98); detector off after DONE (`pkdet_off`, 1 pF port, no array): Vgs at most -0.29 V, stress 1.81 V, HD3 added -105.9 dBc;
`bias_ref` 38.2 uW at tt with EN = 1 (at most 40); VOFF's loop phase margin 76.6 / 96.5 / 79.7 at tt / slow / fast degrees (at least 45); pkdet's
current while DRST is high 0.13-0.26 uA; at the port, Cmax/Cmin at least 3.03 and Q at Cmax at least 28.4, with the
kit's junctions 2.961 (**missed at fast**, pending); in `cal_top`: the tone's warp 0.035 / 0.033 / 0.035 LSB at tt / slow / fast (at
most 0.05), each bias's largest change between two holds 167 / 183 / 110 uV for VBD and 143 / 102 / 104 uV for IBD (at most 300), the
worst read 0.86 / 1.30 / 0.42% off its settled amplitude (at most 0.5: **missed** at tt and slow, pending), VOFF 10.8 / 14.1 / 12.2 mV off its level
over the acquisitions (at most 20), DP and DN at least 0.51 V from either rail during calibration.

**The calibration transient's numerics (design review C1).** Trapezoidal integration at step h resonates the tank
as if its C were (w h)^2 / 6 larger: `make warp` (`runs/warp.csv`, the bench's tank alone) puts the transient's peak
0.435 / 0.194 / 0.049 / 0.012 / 0.003 LSB below AC's at step ceilings of 60 / 40 / 20 / 10 / 5 ps, within 0.5% of
that law. `cal_top` now runs its quiet reset as before (ngspice's default trtol under a 1 ns ceiling), stops 20 ns
before the tone and resumes at trtol 0.02; it prints the tone's steps and the warp they imply (row
`cal_step_warp`, at most 0.05 LSB): tone steps 15.3 / 15.0 / 14.6 ps median, 27.9 ps at most, warp 0.035 / 0.033 / 0.035 LSB at tt / slow / fast in the CI run above. Before, the steps ran at ~59 ps median and the warp was ~0.5 LSB, which
put most landings one code low. The AC sweep stays the definition of the best code. Half the step
(`SLOT_TUNE_STEP_SCALE=0.5`, `make cal-half-step`, `runs/cal_half_step.csv`: slow, commit 243bd5d, before VOFF's loop
and the larger S/H and comparator) leaves the landing on 13 (the best code) and moves each read by 0.020-0.025 LSB
over the AC amplitude's slope at its code (at most 0.05), the warp going from 0.033 to 0.008 LSB; it took 6403 s
against 3245 s.

**Each read on a settled array (design review C2).** `cal_top` prints each of the ten reads' RF amplitude over its
acquisition against the AC amplitude of its code, scaled by the median over the reads of transient / AC
(`read_err_<n>_pct`, worst `read_amplitude_error_pct`, row at most 0.5%), VOFF's worst deviation over the
acquisitions (`voff_acq_dev_mv`, row at most 20 mV) and the warp over the acquisitions (`read_warp_lsb`). The drivers
of bits 4-2 finish their gate lines' rise through a boost divider of the same ratio for ~0.15 us after a turn-on.
VOFF comes from a flipped voltage follower: an lvt input follower on the string's node and an lvt pfet shunt from
VDD (W = 120, L = 0.5) that sources the turn-off bursts, on 21.8 pF, with 4.5 uA more sink while EN = 1; its loop
gain is 10.5-20.8 dB and its phase margin at least 76.6 degrees (`voff_loop`, row `voff_loop_phase_margin`, at least
45, whole core at codes 0 and 31, EN on and off). In the CI run above VOFF stays within 10.8 / 14.1 / 12.2 mV of its level over
the acquisitions at tt / slow / fast (119-124 mV on the open follower before), and the worst read is 0.86 / 1.30 / 0.42% off its
settled amplitude: **missed** at tt and slow, pending after four recorded attempts (smaller R_S, the drivers' boost, a
wider VOFF follower, the flipped voltage follower). The worst read is comparison 1's read of code 16, where all
units change state; what is left is the units' own R_G (100 kohm on their gates, ~25-30 ns at slow), a change of
the drawn array (design notes, the array's items 18-19, the reference's items 5 and 7-12).

**The first comparison like the others (design review C3).** The logic holds DRST low in reset, and VBD comes from
an lvt source follower (3 uA, 3.6 pF, ~11 kohm) in place of 86 kohm on 1 pF. `cal_top` prints each bias's change
between the two holds of every comparison; the rows `bias_vbd_drift` and `bias_ibd_drift` (at most 300 uV) are now
taken there, at every corner: at most 183 / 175 / 123 uV for VBD and 148 / 103 / 109 uV for IBD at tt / slow / fast, the first comparison 82 / 175 / 25 uV and 109 / 79 / 109 uV (2.6 / 1.7 / 2.8 mV in the first comparison before). With the AC peak
placed at 16.6 and 17.0 at tt and slow (`make coil-sweep-edge`, `runs/coil_sweep_edge.csv`, 2026-12-21, array
extracted; peaks at 16.66 / 17.06 and 16.63 / 17.03), all four runs land on the best code 17.

**The tuning range at the port (design review C4).** `port_ac` drives the core's RF port with the detector parked
at the logic's after-DONE levels, at codes 0 and 31, on the extracted array as signoff gives it and again with the
kit's pw2dn and ps2dn in place of Magic's two well capacitors in each active unit, at the drawn unit's areas and
perimeters (126.5 um^2 / 50.2 um and 206.5 um^2 / 61.6 um, read from the GDS by `layout/well_geometry.py`):
Cmax/Cmin at the port 3.23-3.26 at tt, 3.43-3.47 at slow, 3.03-3.06 at fast (worst 3.031, -40 C, 1.62 V), Q at
Cmax at least 28.4 (slow, 85 C, 1.62 V); with the kit's junctions 3.11-3.16, 3.25-3.31 and 2.961-3.006 (worst 2.961)
(the CI run above, 12 points each). The kit's junctions miss 3 at three of the four fast points (row `junction_tuning_ratio`, pending, with a `tool:`
row on the extraction): the margin is to be won in the drawing.

**Decision budget** (architecture, "Budgets"; at DP - DN, against a third of the least one-code signal; figures of
the CI run above): comparator and S/H offset 0.57 / 0.53 mV sigma at tt / slow (`cmp_offset`, 30 samples; at most 1),
read difference 0.35 / 0.03 / 0.28 mV at tt / slow / fast (at most 0.5), S/H-input ripple 0.24 / 0.13 / 0.40 mV p-p (at most 0.5), bias drift
0.17 / 0.18 / 0.11 mV (at most 0.3), each read within 0.86 / 1.30 / 0.42% of its settled amplitude (at most 0.5%: missed, pending) and noise
0.35 / 0.25 / 0.42 mV sigma (`decision_noise`, an estimate from `.noise`: the detector, filter and plate sampled at two T openings
100 ns apart, the outputs' freeze, and the comparator's input pair over its integration; at most 1.5 mV). The least
one-code signal is 7.34 / 5.99 / 5.90 mV at tt / slow / fast (`code_signal`, at least 4.5).

**Detuning after DONE (design review L8).** The best code is found with the detector on RF and used with it
cut off: the detector adds 22.7 / 14.6 / 21.9 fF to RF at tt / slow / fast, 0.24 / 0.13 / 0.27 LSB of the array's step (the CI run above); the best code is the same in both states at every corner (`cal_top`'s parked-state sweep). It is not compensated.

**The model (limit 6, row M; design review DR11).** `model/` holds one Verilog-A file a block, with no events: the
array as C(code) = C0 + sum of b_i dC_i with its loss as a series R, a quasi-static envelope of the bench's tank,
the detector as a no-tone level plus gain times a power of the envelope through its low-pass with its reset, the
S/H's two halves, and the comparator as a continuous decision with its offset. No parameter is typed in: `model_fit`
takes C0, the bit weights and the loss from AC of the extracted array with its drivers at codes 0, 31 and each bit
alone at the same corner, then compares the model with the array at all 32 codes (0.005 / 0.008 / 0.013% at tt /
slow / fast in the CI run; project row `model_peak_code`, the tank's fractional peak by model and by
transistors within 0.1 code: 0.0007 / 0.0003 / 0.0009). `model_cal` runs each mismatch draw's array, detector, S/H
and comparator on transistors in one ngspice process (the draw's own best code from the array's AC around the peak
that the bits' admittances predict, the offset by bisection within the real sequence, the detector's reads at the
draw's peak amplitude), then the model with the logic: 200 of 200 draws at slow land within one code of their own
best code (197 on it; the CI run, `runs/model_yield.csv`; `make model-yield` at 3 cores gave the same, 2026-12-22).
A draw took 18-31.6 s in the CI run (mean 23.0) against the 15 s of DR10 (pending). The model leaves out ripple, bias drift, read difference and each read's amplitude error, which
are transistor rows of their own (pending row `model_error_terms`).

**The logic.** Beside the five comparisons, the logic now has a no-tone check (design review DR9: when all five
decisions agree, one more comparison window reads the final code against the far end with both halves released;
with no tone only the offset decides, the same way again, and the code parks on 15 with `no_tone` high), a manual
code (`man_en`, `man_code`) and a recalibration request (`recal`), in the port table above. `logic_tb` runs the
logic around the model, its parameters fitted in the same run from the blocks at tt: the best code at each of 0..31
(the coil moved), reset released at five clock phases, no tone with the offset of either sign, manual code,
recalibration: 42 of 42 pass, and the Icarus reset test finds no unknown output (the CI run). The
logic's own Icarus bench (`make test-logic`) passes 245 of 245. Through the stock OpenROAD flow on sky130_fd_sc_hd
(`logic_flow` in the CI run; `make logic-flow`, 2026-12-22, `runs/logic_flow.csv`, gave the same): routed with no violation; setup slack 10.9 /
13.8 ns and hold slack 0.665 / 0.176 ns at slow / fast, each timed with its own Liberty alone and a 5% derate; 58.3 uW
at 20 MHz at tt with the activity of the Icarus calibration on the routed netlist (project row `logic_power`, at
most 60); the Icarus bench on the routed netlist passes 245 of 245.

**The bench's coil** is 14.49 nH (Q 30), sized on the extracted array so that the core resonates at code 15.5 at
typical (`python3 benches/cal_top.py --coil` at tt, 2026-12-21, array extracted: C(15.5) = 2.801 pF); in the CI run
it sets the best code at each corner (16 / 13 / 19).

**Recorded runs** (make targets, not CI; each CSV names its command on its first line). `runs/coil_sweep_edge.csv`
is of the circuit as it stands; `runs/warp.csv` is the bare tank; `runs/cal_half_step.csv` predates VOFF's loop and
the larger S/H and comparator; the others were made before the drivers' boost, VOFF's and VBD's followers, DRST low
in reset and the tone at trtol 0.02, on the same extracted array:
- `runs/warp.csv` (`make warp`, 2026-12-21): above.
- `runs/cal_half_step.csv` (`make cal-half-step`, slow, 2026-12-21): above.
- `runs/coil_sweep_edge.csv` (`make coil-sweep-edge`, 2026-12-21, array extracted): `cal_top` at tt and slow with
  the AC peak at 16.6 and 17.0: all four on the best code 17, from edge 24; worst read 0.56% at tt and 0.82% at
  slow, VOFF at most 14.0 mV off its level, drift at most 173 uV.
- `runs/coil_sweep.csv` (`make coil-sweep`, 2026-12-21, array extracted): `cal_top` at tt with the coil moved so
  that the best code is each of 0..31: the best code visits all 32, and all 32 land within one code (12 on it, 20
  one below it, codes 1-16 all one below: the warp of C1), final code from edge 24 or 27, bias drift 2.44-2.57 mV.
- `runs/crossings_cal.csv`, `runs/crossings_hd3_ss.csv`, `runs/crossings_hd3_ff.csv` (`make crossings`, 2026-12-21,
  array extracted): at ss, 85 C, 1.98 V and ff, -40 C, 1.62 V with the passives crossed, `cal_top` lands one below
  the best code (19 -> 18) and on it (13); HD3 -71.6 / -83.7 / -98.9 dBc and -68.7 / -83.2 / -103.0 dBc at codes
  0 / 16 / 31; switch stress at most 1.96 V (ss, 1.98 V); the HD3 records on the earlier 28-period `array_hd3`.
- `runs/hd3_step.csv` (`make hd3-step`, 2026-12-21; fast, -40 C, 1.62 V, array extracted, the bench's 13 periods):
  T/128 against T/256 moved codes 0 / 16 / 31 by 0.10 / 0.88 / 0.36 dB; `runs/hd3_step_256_512.csv` (`make hd3-step
  PAIR=256`, the earlier 28-period bench): T/256 against T/512 0.03 / 0.10 / 1.48 dB. Codes 16 and 31 are not shown
  within 0.3 dB (pending): code 31 (~-101 to -107 dBc) sits at a numerical floor, and code 16 (~-83 dBc) wanders
  +/-0.4 dB between 4-period windows in steady state (design notes, the array's item 14).
- `runs/read_pair_solver.csv` (`make read-pair-solver`, 2026-12-21, array extracted): `read_pair` under a converged
  setting at tt; read difference and ripple within 0.1 mV of the bench's, the code signal 1.26 mV low in the bench.
- `runs/cal_mismatch.csv` (`make cal-mismatch`, 2026-12-21, array extracted): `cal_top` at slow over 8 fixed mismatch
  seeds and the nominal draw: all 9 land within one code of their best code 13 (final code 12 in eight, 13 in one,
  from edge 27 or 24), bias drift 1.55-1.67 mV.
- `runs/tone_phase.csv` (`make tone-phase`, 2026-12-21, array extracted): `cal_top` at tt with the tone started at 90
  degrees lands on code 15 against a best code of 16, as at the CI's phase (error 1).

## Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`); it is
the project's sign-off, and only its last line `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means
that everything that failed is on the pending list `signoff/pending`). It also uses ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13, Python 3 with NumPy, pytest and matplotlib (the datasheet's plots), OpenVAF (the model), the kit's stock OpenROAD
flow scripts (`$FLOW_HOME`, for `logic_flow`), KLayout's Python (`$PYTHON_EXE`, for the drawn
wells' areas in `make layout`) and GNU make. The kit is SKY130 under `$PDK_ROOT`.

Set-up, from a clone, is the two commands themselves: each installs what it needs first (NumPy, pytest and
matplotlib through pip, when they are missing), builds the logic and draws the array, then runs.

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
| `make check` | the tests, then `signoff`, then the model's yield read back from its 200 draws (`make yield-report`) |
| `make build`, `make layout` | the logic for d_cosim (`build/rtl/`) and the model's OSDI (`build/model/`); the array's GDS from `layout/dtc_array.tcl` and the netlist that both configurations simulate, Magic's extraction with each switch's fingers merged by `layout/merge_fingers.py` (`build/layout/`) |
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
| `make datasheet` | `doc/datasheet.md` and its plots from the recorded runs below (`doc/datasheet.py`) |
| `make model-yield` | recorded: `model_cal` over 200 draws at slow (`runs/model_yield.csv`, ~40 minutes at 3 cores) |
| `make logic-flow` | recorded: the logic through the stock OpenROAD flow, its slack, routing and power (`runs/logic_flow.csv`, ~6 minutes) |
| `make array-cq`, `make hd3-power` | recorded: `array_ac` at the three corners, extracted and schematic (`runs/array_cq.csv`); `array_hd3` over the input power (`runs/hd3_power.csv`) |
| `make cal-transient` | recorded: `cal_top` at tt, its code, DP - DN and EN against time (`runs/cal_transient_tt.csv`) |
| `make ci-values FROM=build` | copies a clean-clone CI run's spec values for the datasheet (`runs/ci_values_*.csv`) |

Recorded runs are make targets, not CI; each writes its CSV with the command that made it on the first
line, failures too.

## Where things are

`cells/` the circuits, one block a file, each size's reason beside its device; `benches/` the ngspice
decks, the command bench `cal_top.py`, the post scripts and the measurement package `slotmeas`;
`rtl/` the logic; `model/` the Verilog-A model, one block a file; `layout/logic/` the logic's flow settings; `layout/` the array's drawing (`dtc_array.tcl`, Magic), the generator of its netlist for
simulation (`merge_fingers.py`) and of its picture (`dtc_array_png.py`); `signoff/` the configurations (`slot_tune.toml`, the locked limits and one part per
block group under `parts/`) and the pending list; `tests/` the measurements' tests with their inputs
in `tests/cases/`, the logic's bench in `tests/logic/` and the planted faults in `tests/faults/`;
`doc/datasheet.md` the datasheet with its generator `doc/datasheet.py`; `doc/design_review.rst` the project's review table, each finding with its severity; `doc/design-notes.md` each design failure met,
with its cause and fix.
