# slot-tune: design notes

Each design failure met while building slot-tune, with its cause and fix. Figures name the run that
showed them; all are schematic simulations in ngspice 45 on the kit's models unless said otherwise.

## The switched array, its unit and drivers

1. **The kit's p-well-to-deep-n-well junction stopped the +10 dBm transient.** With `pw2dn` from the
   p-well straight to the ideal VDD, the driver and the array together stopped with "timestep too small"
   (troubled instance `xdpw`, or the supply's branch) at 0.3-15 ns into the tone; the array alone, with
   ideal G and CH sources, ran. Cause: the kit's diode has a series resistance of 9e-10 ohm per unit area,
   so its internal node sits on the ideal supply with a conductance of ~1e9 S; with the driver's nodes in
   the matrix the step control fails. Changing the integration method, gmin, pivot tolerances, rshunt,
   cshunt, KLU or a 1 ps step did not help (scratch runs). Fix: the deep n-well is its own node, reaching
   VDD through its estimated tap and sheet resistance (200 ohm, in the unit's estimated parasitics); the
   same scratch deck then ran through.
2. **A false operating point at ff, 85 C.** `array_ac` gave Cmax/Cmin 3.81 and a step error of 0.66 LSB
   at fast (C at code 0 above code 1 at -40 C, 1.62 V). Cause: the operating-point search landed on a
   point with the 16-unit bit's p-wells at 2.12 V (above VDD) and VOFF pulled from 1.09 to 1.46 V; no
   source in the circuit can hold a node there. Fix: the benches start each unit's p-well at VSS with
   `.nodeset` (where R_W holds it). `signoff sim ... array_ac --corner fast --samples 0` then gave
   Cmax/Cmin 4.68-4.82 and a step error of 0.0012 LSB.
3. **Slow turn-off of the channel nodes.** The channel-line pfet had its n-well on VDD; body effect left
   ~0.15 V of overdrive from VOFF. Fix: its n-well on VOFF.
4. **"u0 not positive" at ff, 85 C** for an nfet of W = 6 um drawn as 2 or 3 fingers (a model bin the
   kit does not cover well). Fix: one finger.
5. **VOFF and the channel lines rode the tone** by +/-0.4 V at +10 dBm: up to ~1 mA of RF returns through
   the off units' top channel resistors. Fix: MIM decoupling on VOFF (2 pF) and on each CH line in the driver.
6. **Each code's operating point depended on the previous code's** in the 32-code AC loop at ff, 85 C.
   Fix: `reset` before each code, and item 2.

7. **The off stack split the swing unevenly, and a junction opened at the RF peak.** With the p-well held
   at RF ground by its tie (100 kohm) and the kit's well diodes, the middle node's ~45 fF of junction to the
   p-well pinned it: the top device took ~75% of the off swing (|Vgd| 1.97-2.06 V) and T's junction was
   0.18-0.35 V forward at ff and ss (scratch single-unit decks). At ff, -40 C this forward junction pumped
   the p-well and stalled the first landing's transients (design review L3). Fix: the p-well is
   bootstrapped from T by a 20 fF MIM (`XCTP`) and the deep n-well floats at RF behind 100 kohm
   (`XRDNW`, in place of the ideal 200 ohm tap estimate). `array_hd3` over the 12 points: peak forward
   junction bias 0.073 V (row `array_junction_forward`, at most 0.3 V), off-stack stress 1.87 V (was 2.13 V).
8. **The p-well rose ~0.35 V when the tone started** with R_W = 100 kohm: T's junction reached 0.33 V
   forward and was still 0.28 V forward inside the measured window (`array_hd3` at fast, -40 C, 1.62 V).
   Fix: R_W = 30 kohm and R_DNW = 100 kohm, so the wells' DC settles before the window.
9. **The channel pull-ups were still weak at slow** with a pfet_01v8_lvt alone: `switch_ns` 85 ns after
   31 -> 0 (budget 40), VOFF dipping 0.87 -> 0.69 V (`array_settle` at slow on bias_ref's VOFF). Fix: an
   nfet_01v8_lvt in parallel, its gate on nb (a transmission gate from VOFF): `switch_ns` 30.4 ns.
10. **Whole-core +10 dBm transients stopped** with "timestep too small" on a bench source's branch (CMPCK,
    SHP or B) under both Gear and trapezoidal integration, at fast, -40 C, 1.62 V and slow, 85 C, 1.98 V.
    Cause: the kit's pw2dn and ps2dn diodes in the 31 units (series resistance ~1e-9 ohm); replacing only
    these by capacitors let the runs finish, replacing pkdet's did not matter. Fix: the unit's wells carry
    linear capacitors at the kit diodes' value at 1.8 V of reverse bias (64 fF p-well to deep n-well,
    60 fF deep n-well to substrate), which is also what Magic's extraction gives. The wells' ~5%
    capacitance modulation is therefore not in the HD3 figure.
11. **The HD3 post script refused ngspice's output** ("time does not increase"): ngspice writes some time
    points twice. Fix: one copy of a repeated point is kept; time going back still fails.
12. **Finger widths on a model bin's edge (design review L9).** The switches' 5 um fingers at L = 0.15 sat
    between two nfet_01v8 bins, where the ff card extrapolates (eta0 -0.0175). Fix: L = 0.17 and 4 um
    fingers (15 a device), inside bin 24 (L 0.15-0.18 um, W 3-5 um); at ff the effective length is
    0.135 um, still inside it. Read from the kit's continuous cards with its corner parameter files: eta0
    +0.0090 / 0.0172 / 0.0236, u0 0.0218 / 0.0255 / 0.0285, vth0 0.442 / 0.459 / 0.474 at ff / tt / ss.
    The drivers' nfet fingers of 1.25-2 um (bin 1-3 um) keep eta0 0.00069 at every corner and u0
    0.0256-0.0270; the pfet_01v8_lvt pull-ups' 4 um fingers (bin 21): vth0 -0.425, u0 0.00336 at every corner.
13. **The on switches' peak |Vgs| and |Vgd| reached 1.999-2.001 V at every 1.98 V point** (row
    `array_switch_stress_on`, at most 1.98 V; `array_hd3`). Cause: an on device's gate sat at VDD and its
    channel at 0 V while the channel carries ~1/4 of the port's swing (0.402 V peak at code 16, fast,
    85 C, 1.98 V); the gate, behind R_G, follows 0.387 V of it (~96%), so the peak is VDD plus ~4% of the
    ripple, and no tracking short of exactly 100% meets 1.98 V with the gate at VDD. Attempt 1: a longer
    R_G tracked worse (unit alone 2.0026 against 1.9976 V: more substrate capacitance on the gate line).
    Attempt 2, kept: the gate line's high level is held ~2% under VDD by a resistor ratio in the driver (an
    lvt follower takes G past mid-rail, a 4 um pfet through 10 kohm finishes the rise, 490 kohm to VSS
    sets G = VDD x 490/500.7, 1.942 V at 1.98 V): 1.949-1.954 V at the six 1.98 V points and 1.60 V at
    1.62 V; R_on ~3% higher at 1.62 V, at most 20 uA static at code 31. Attempt 3 (10 kohm -> 6 kohm,
    1.35%) met the row with only 10-12 mV of margin for ~0.2 of Q, and was not kept. The channel's on
    level could not carry the margin: a level ~40 mV above VSS that does not slow bit 4's fall into
    10 pF needs a ~0.2 kohm source (~0.2 mA static).

14. **`array_hd3`'s code-31 figure moves with the solver's settings by more than 0.3 dB.** Each `hd3_*` figure is
    to be shown unchanged within 0.3 dB at half the step ceiling, at one corner (design review L3; fast, -40 C,
    1.62 V, Gear).
    Attempt 1 (schematic, before the driver's gate-level change; the record then in `runs/hd3_step.csv`): T/128
    against T/256 moved codes 0 / 16 / 31 by 0.02 / 0.26 / 1.53 dB. Attempt 2 (extracted array,
    `make hd3-step`, 2026-12-21, `runs/hd3_step.csv`): -70.70 / -83.30 / -102.59 dBc against -70.67 / -82.94 /
    -105.49, moves 0.03 / 0.36 / 2.90 dB. Attempt 3 (`make hd3-step PAIR=256`, `runs/hd3_step_256_512.csv`):
    T/256 against T/512, -70.67 / -82.94 / -105.49 against -70.70 / -82.84 / -104.00 dBc, moves 0.03 / 0.10 /
    1.48 dB. Attempt 4 (scratch, code 31 alone, reltol 1e-4): -107.07 dBc at T/128, -106.10 at T/256. Code 0
    has converged at T/128 and code 16 at T/256 (within 0.1 dB); code 31's third harmonic, ~9 uV on a 1.44 V
    peak and 57-62 dB under the -45 dBc limit, scatters between -102.6 and -107.1 dBc with step and tolerance
    and does not converge monotonically: a numerical floor of these transient settings, not a circuit figure.
    A cubic interpolation in place of the DFT's linear one moved it by at most 1.2 dB and did not close the gap.
    The bench keeps T/128 (T/256 would double its 12 points' ~54 core-minutes in CI); pending (hd3_half_step).
    Attempt 5, on the 13-period bench of item 15 (`make hd3-step`, 2026-12-21, `runs/hd3_step.csv`; attempts 2-4
    ran the 28-period bench): -70.76 / -83.22 / -101.15 dBc at T/128 against -70.66 / -82.35 / -100.78 at T/256,
    moves 0.10 / 0.88 / 0.36 dB. Read over sliding 4-period windows (a scratch script on the waveforms of these
    runs and of the CI run of commit 78156ff, not committed), code 16's HD3 wanders by +/-0.4 dB from
    window to window in steady state at both step ceilings (-82.7 to -83.6 dBc at T/128, -82.65 to -83.10 at
    T/256, in the 28-period runs), so an 8-period window carries about that scatter: a figure 38 dB under the
    limit, read to within ~1 dB.
15. **`array_hd3` took ~6.5 minutes a point, 75 of CI's ~250 core-minutes** (clean-clone run of commit 78156ff),
    for 28 periods a code (11 settling, 16 measured) at T/128: ~35 ms a step on the extraction's 1,333 nets.
    Fix: 4 settling periods (the review found HD3 steady from the fourth) and a DFT over the last 8. Against
    the 28-period run of that CI (`signoff sim ... array_hd3` at slow 85 C 1.62 V and fast 85 C 1.98 V,
    2026-12-21): codes 0 and 16 moved by 0.02-0.21 dB, every stress and junction figure by at most 11 mV
    (det_stress_max_v 1.4411 -> 1.4519 V), code 31 (-93.6 and -102.6 dBc) by 0.8 and 3.3 dB, inside the scatter
    of item 14; 175-183 s a point in place of ~380. Over all 12 points in CI (commit eebf35d against 78156ff): code 0
    moved by at most 0.20 dB, code 16 by 0.59 dB (fast, 85 C, 1.62 V), code 31 by up to 6.6 dB (-107.7 -> -101.1
    dBc), every stress and junction figure by at most 16 mV; every row still met.
16. **`array_ac` spent ~1.9 s a code re-reading its deck** (`reset` before each code's AC, kept from item 6, before
    the drivers' `.nodeset` of the drawn array's item 5 made every code's operating point start in the parked
    state): ~50 s a run, 42 runs in the models configuration and 12 in the drawn array's. Fix: no reset. The 32
    codes' admittances are the same to 2e-6 pF (real part to 1.3e-6 relative) at the fast corner's four points
    and at tt's five and two mismatch samples (`signoff sim`, 2026-12-21, against the CI run's `array_ac.txt`);
    12-19 s a run. At fast, -40 C every code still falls to gmin stepping after itl1's 1,000 iterations, with the
    reset or without, with rshunt = 1e12, and with the codes taken in Gray order (one bit changed a step: ngspice
    starts each analysis's operating point afresh, not from the last one) (~70 s a run): not cured.
17. **A shorter `cmp_offset` moved the offsets by up to 0.27 mV.** For CI time the supply ramp was cut from 1 us to
    0.1 us and the measured comparison moved from 1.75 us to 0.6 us (each of the 14 transients 0.86 us long in
    place of 2.01 us): at slow over four mismatch samples the offsets moved by 0.006-0.27 mV (0.489 against
    0.763 mV), so something in the chain had not settled (`signoff sim`, 2026-12-21). Not kept; the bench keeps
    its timing and bisects in 9 runs in place of 12 (the whole core's item 9).
18. **The large bits' gate lines were still rising during the reads** (design review C2). In a scratch deck of the
    core without its logic or tone (extracted array, slow, 15 -> 16 -> 7 -> 8 -> 23 -> 24 at 0.15-0.1 us apart,
    2026-12-21) a unit gate of bit 4 (`xu4_0`, behind its R_G) stood at 1.024 / 1.183 / 1.302 V of its final
    1.581 V 50 / 75 / 100 ns after the turn-on. Cause: the lvt follower stops ~0.6 V under VDD and the pfet and R_S
    (10 kohm) finish the rise into the line and its gates. Attempt 1: R_S 2 kohm and R_B 131 kohm for bit 4 (4 kohm
    and 222 kohm for bit 3; a short res_high_po carries a ~0.68 kohm head, so R_B was set from simulated levels, within
    0.02% of bits 2-0's ratio at tt, ss and ff): 1.327 / 1.461 / 1.525 V, for 15 + 9 uA of static bleed at 1.98 V; not
    kept. Attempt 2 (scratch): R_S ~0.55 kohm with a 32 um pfet (~65 uA of bleed): 1.466 / 1.537 / 1.563 V with the
    line itself at 1.558 V at +50 ns, the floor that the units' own R_G (100 kohm) and gate capacitance set (~25-30 ns
    at slow). Fix, kept: bits 4-2 add the same divider at 1/k of its resistance (k = 10, 5, 2), from the turn-on until
    an RC delay on bb ends (~0.15 us at slow); 1.447 / 1.530 / 1.562 V on bits 4, 3 and 2 alike, with no static cost.
    Its level with the boost held on is within 0.6 mV of the hold level (driver alone with lumped line loads, tt, ss
    and ff at 1.98 V and ss at 1.62 V). On the way: the first boost let R_B/k go before R_S/k (the first and second
    delay inverters), which lifted bit 4's line 30 mV ~0.15 us after its turn-on; a third inverter now takes R_B/k off
    one stage later. Its delay also needed ~0.2 us to re-arm after a turn-off, so bit 3, back on 0.25 us after it
    went off, got no boost (1.18 V at +50 ns); an nfet on nb now empties the delay at the turn-off.
    With the fix (`signoff sim`, 2026-12-21, array extracted): `array_settle` at slow, switching point 28.4 ns (was
    32.0) and 1% settling 53.8 ns (55.3); `array_hd3` at fast, 85 C, 1.98 V, on-switch stress 1.958 V (the hold
    divider is unchanged); `cal_top`, the whole core's item 18. Left: the units' R_G (100 kohm) on their gate
    capacitance, ~25-30 ns at slow, keeps bit 4's gates ~0.13 / 0.05 / 0.02 V short at +50 / 75 / 100 ns whatever
    the line does; a smaller R_G (the unit and its drawing) or a later acquisition (the sequence) would take the rest.
19. **`array_ac` fell back to gmin stepping at every code at tt, -40 C, 1.98 V** once the drivers had their boosts:
    ~7.5 minutes for that point against ~1 minute for the other tt points beside it (`signoff sim`, 2026-12-21, on a
    loaded machine). Cause: the boosts' delay and divider nodes started the operating-point search from 0 V while the
    rest of the driver starts in the parked state (the drawn array's item 5). Fix: those nodes in the bench's
    `.nodeset` too; the same deck then ran its 32 codes in 20 s with no gmin stepping, admittances within 0.11% of the
    gmin-stepped run (scratch copy of that run's deck). At fast, -40 C, 1.62 V the bench (before this fix) gave
    Cmax/Cmin 3.0908 and Q 41.5, as in CI.

## The drawn array (layout/dtc_array.tcl)

1. **The RF routing took Cmax/Cmin below 3.** The first tiling ran a met4 RF line in every channel, the
   all-dummy rows too, over the met2 bit lines, with a 27 um met3 strap across each unit's switches: 957 fF
   of RF parasitic, Cmax/Cmin 2.73-2.75 at tt, 85 C (`signoff sim` of `array_ac` on the extraction in a
   scratch configuration). Fix: C_top's own met4 contact rises to a met4 line along each active row,
   spanning only the active units, with one met5 spine: 528 fF, Cmax/Cmin 3.09-3.54 over the 12 points.
   Still under the design target of 4 at typical (3.29): in `signoff/pending`.
2. **Magic adds 7.44 fF between the plates of every 160 fF MIM**, on top of the model's own 0.15 um
   fringe allowance (seen on a lone kit `cap_mim_m3_1`, W = L = 8.794). It comes from the kit's extraction
   rules, not the drawing, and stays.
3. **The first unit failed DRC**: m2.2 (the VSS via stack 0.05 um from the middle-node track), met3.3d and
   capm.11 (the RF strap 0.39 um from the well bootstrap MIM's bottom plate; a MIM needs 1.34 um to
   unrelated met3), met3.6 (a 0.16 um^2 via-stack island). Fix: the stack and strap moved, 0.5 um via pads.
4. **The benches' `.nodeset` found no p-well nets on the extraction** (990 "non-existent node" warnings):
   signoff flattens the GDS and drops the unit's labels, so only the one bit-0 unit was named. Fix: each
   unit's PW, T, M, B, G1, G2 and DNW are labelled in the top cell (`XU4_0_PW`, ...); Magic refuses "/" in
   a label and drops a label with no top-cell metal under it.
5. **Every code's operating point fell to gmin stepping at tt, -40 C, 1.98 V** (over 3 minutes a code on
   the extraction with the default solver, ~23 minutes the whole point with KLU; the schematic deck fell to
   it too, 101 s against 22 s). Cause: the drivers' inverter chains started from 0 V and Newton failed for
   its 1,000 iterations at each code; not the dummies, the wells or bias_ref (nodesets on all 60 wells and
   an ideal VOFF left it so; the array alone with ideal gate and channel levels converged). Fix:
   `array_ac` starts the code lines, the drivers' inner nodes and the G and CH lines at the parked code-0
   state with `.nodeset`, and runs KLU: 3-4 s an operating point; schematic figures unchanged within 2e-4.
6. **`array_settle` found no switching point on the extraction**: a node name built from `{$b}` in the
   deck is not renamed by signoff, so the measure saw no node and printed 10000. Fix: named vectors.
7. **The array's benches were too slow on Magic's netlist for CI.** Each switch finger is its own device
   there (1,800 nfets against 120 with nf = 15): array_ac 4.3 minutes a point, array_hd3 ~18.5 minutes,
   array_settle 25 minutes; ~425 core-minutes before cal_top (scratch runs). Fix: `layout/merge_fingers.py`
   rewrites Magic's flat extraction (from `signoff extract`) with each switch's 15 fingers as one nf = 15
   device, widths, areas and perimeters added, every net and capacitor kept; signoff's `extracted` key reads
   it in both configurations, and `dtc_array` has its layout key in the models configuration. `signoff sim`
   on it (2026-12-21): array_ac 35 points in 4 min 17 s on 8 cores (~47 s a point; Cmax/Cmin 3.308 at tt
   against 3.308 on Magic's own netlist), array_hd3 ~4.5 minutes a point, array_settle 6 minutes at slow.
8. **On the extraction `array_hd3` lost its well nodesets and its stress figures.** Its first run there
   printed "Nodeset on non-existent node - xcore.xarr.xu4_0.pw, ignored" for every unit (signoff renames
   the nodes of an array instanced in a deck itself, xarr.xu4_0.pw to xarr.xu4_0_pw, but not those reached
   through `slot_tune_core`), two of the four tt points stopped with "timestep too small" at pkdet's p-well
   diode from an operating point with the wells off VSS, and the post script found no switch node (it looked
   for `xu4_0.t`). Fix: `array_hd3` and `cal_top` name the extraction's flat nodes (`xcore.xarr.xu4_0_pw`),
   and the post script reads either form (and refuses a file holding both); the four tt points then ran
   (hd3 -68.2 / -81.6 / -97.2 dBc worst at codes 0 / 16 / 31, `signoff sim`, 2026-12-21).

9. **On the extraction, 4 of `array_hd3`'s 8 slow and fast points stopped at the transient's first step**
   ("timestep too small" at 0.1-0.9 ps, at pkdet's p-well diodes XDPWS and XDPWF, one code of three at each;
   `signoff sim`, 2026-12-21; the schematic's array had run all 12, with KLU too). The kit's pw2dn diode puts
   an internal node behind ~1e-9 ohm. Code 16 at fast, 85 C, 1.62 V alone (scratch): without KLU it ran in 94 s
   (HD3 -82.54 dBc); with KLU and rshunt = 1e12 in 81 s (-82.38 dBc, every stress and junction figure the same
   to 0.1 mV); gmin = 1e-10 or the trapezoidal rule with KLU did not help. Attempt 1, rshunt = 1e12 with KLU
   at all eight points: 3 of the 4 fast points stopped in the same way. Fix: `array_hd3` runs ngspice's
   default sparse solver, which costs it little here.

10. **`signoff extract` would not write Magic's netlist once the configuration named the merged one**: with
   `extracted` set it refused ("there is no file build/layout/dtc_array_nf.spice", then, on a placeholder, "needs a
   .subckt dtc_array with the ports ..."). Fix: the path comes from `[vars] merged`, which `make layout` sets empty
   (`signoff extract -D merged=`), so the extraction is Magic's own and the merged file is made from it.
11. **The planted faults no longer failed where they said, once the extraction was simulated** (`signoff run
   --only faults`, 2026-12-21). The array's schematic slip (bit 3 on bit 4's lines) no longer changed what
   `array_ac` simulates: signoff refused the extraction as no extraction of the slipped schematic, so
   `step_error_typical` had no value rather than a wrong one. The layout fault's build (`make layout`) failed,
   since its `signoff extract` refused the slipped drawing before the lvs check was reached ("the fault's build
   failed, which is no catch"). Fix: the slot_tune circuit fault is now a slip in the drivers (bit 3's inverter on
   B4; step error 16.0 LSB on a scratch run of `array_ac` at tt); the array's schematic slip moved to the drawn
   array's configuration, where lvs catches it; the layout fault's build draws the GDS alone. Both drawn-array
   faults caught (`signoff run signoff/dtc_array.toml --only faults`).

12. **`port_ac` took ~11 s an operating point at fast, -40 C, 1.62 V.** With `array_ac`'s `itl1=1000` every code's
    operating point of the whole core (detector parked) ran its 1000 Newton iterations and then fell to gmin
    stepping; the 32 codes took 6 minutes (`signoff sim`, 2026-12-21, extracted array). Fix: ngspice's default
    `itl1`, and only codes 0 and 31 (Cmax/Cmin and Q at Cmax): 44 s for both netlists; C(0) the same to four digits
    (1.2437 pF) as the 1000-iteration run. Why Newton fails for the whole core at that point is not traced
    (design review, "Review of the corners landing", suspected).
13. **With the kit's junctions the port misses Cmax/Cmin >= 3 at fast, -40 C, 1.62 V.** `port_ac` (2026-12-21,
    extracted array): 3.03 with Magic's linear well capacitors, 2.96 with pw2dn (126.5 um^2, 50.2 um) and ps2dn
    (206.5 um^2, 61.6 um) in each active unit, read from the drawing by `layout/well_geometry.py`. Cause: Magic's
    120 aF/um^2 against the kit's 389 aF/um^2 and 374 aF/um (pw2dn) at zero bias. Not fixed here: the margin is
    to be won in the drawing (the RF line on the top metal, off the bit lines); `signoff/pending`.

## The detector chain (pkdet, sh_bp, cmp_sa)

1. **The follower had no headroom**: `nfet_01v8` needs ~0.65 V of Vgs at these currents, so OUT sat at
   ~40 mV and the sink went into triode (a slow creep). Fix: lvt follower and switch, VBD 0.7 V.
2. **The follower at W = 4 um reached moderate inversion at the peaks** (n Vt 59 mV, slow acquisition).
   Fix: W = 16 um (46 mV).
3. **The SHB switch was too weak**: at W = 1/2 um mid-rail (~20 kohm) DP was still 1.2 mV off VCM 73 ns
   after X stepped. Fix: W = 4/8 um (0.04 mV).
4. **SHT's delay was 2.3 ns** with MIM loads on the delay inverters. Fix: loads removed, 0.9 ns.
5. **The dummy half's input on VCM** brought every switch edge that disturbed VCM into DP - DN (0.6 mV
   with VCM from 5 kohm, 11 mV from 20 kohm). Fix: the dummy input on VSS through a replica of the
   core's filter resistor.
6. **A NAND SR latch on XA/XB** loaded them by its stored state, so the comparator repeated its last
   decision against 1 mV inputs. Fix: identical inverters, then a NOR latch.
7. **Kickback offset**: the comparator's ~160 mV common-mode kickback met the S/H plate X held only
   through the T switch, whose resistance depends on X's level: 5.7 mV of offset per volt of level
   difference between the halves. Fix: the filter capacitor on X inside sh_bp (0.3 mV per volt); the
   core's filter is then its resistor alone.
8. **The off input switch split the swing unevenly** (one device 1.5 V of 1.86 V, |Vg| 1.92 V, a junction
   0.55 V forward) because the well bootstrap loaded the middle node. Fix: an A-M balance capacitor and a
   60 fF well capacitor (0.68/0.97 V, |Vg| 1.55 V, junctions reverse-biased at tt and fast).
9. **The +10 dBm after-DONE test would not start from t = 0 inside `pkdet_tb`** at a T/256 step
   ("timestep too small" at ~0.3 ns). Fix: its own deck, `pkdet_off`.
10. **Acquisition speed against ripple against power, and the offset (first landing).** With 30 uW for
    the detector a first-order filter could not give 0.5 mV ripple and 0.3 mV settling in 75 ns:
    `pkdet_tb` at tt gave 7.5 mV p-p at X over the last 20 ns of an acquisition (mostly X still rising),
    and the comparator and S/H offset over 30 mismatch samples was 1.42 mV sigma (1 mV budget). Fix: the
    new sequence's reads start from the same reset with the same timing, so the shortfall scales the signal
    and offsets nothing, and ripple is read at the S/H input (items 17, 16): `read_pair` gives 0.457 mV
    p-p at tt, `cmp_offset` 0.919 mV sigma at tt and 0.867 mV at slow.

11. **At slow the two reads of equal amplitude differed by 56 mV** (first landing) (`pkdet_tb`, slow: `dp_dn_equal_mv`),
    against 2.1 mV at tt, and `cal_top` at slow lands at code 31 against a best code of 13. Cause (design
    review L1): the S/H's output switch did not conduct at 1.62 V and -40 C. Fix: items 13-18 and the
    two-half S/H frozen together (architecture, "One comparison"); `cal_top` at slow lands on the best code.

12. **A false 0.41 mV read difference from `abstol=1e-10`** (the trials' setting) in `cmp_offset` at tt
    with nominal devices: replacing cmp_sa by linear capacitors removed it, and abstol 1e-12 gave 0.035 mV.
    Fix: default abstol in `cmp_offset` and `read_pair`.
13. **T closed before G was off**: T closed 80 ps after G's gate crossed mid-rail, with G still conducting.
    Fix: G's gate is delayed further (GGD) and enables T only after it.
14. **The first comparison was wrong at tt**: the sink's gate KG was cut from IBD through the long reset,
    sat at 0 V, and the first read was off by +37 mV. Fix: 0.98 pF on KG with a bleed.
15. **The bleed was too weak at slow**: a long-nfet bleed was nearly off at ss, -40 C and IBD was kicked
    23 mV at the first read (`cal_top` at slow). Fix: a res_high_po bleed of ~250 kohm.
16. **The comparator did not decide at slow**: its regular-Vt L = 4 pair at a 0.78 V common mode (ss,
    -40 C) left CMPO at 0 against 6.4 mV. Fix: nfet_01v8_lvt pair, L = 3, W = 30 as 5 fingers of 6 um.
17. **Ripple over 0.5 mV at the S/H input**: 0.74 mV p-p at tt with T at 1.5 um, 0.59 mV at fast with T at
    4 um and C_X 0.5 pF (`read_pair`). Fix: T at 6 um and C_X 0.75 pF: 0.457 / 0.138 / 0.434 mV.
18. **Plates only joined by G** held ~0.4 V, left 25-30 mV at the end of each reset, and floated after
    DONE. Fix: switches Z tie both plates to VSS while SHR is high.
19. **`cal_dp_floor` missed at -0.15 uV**, because DP parks at VSS after DONE by design. Fix: the window
    of the DP/DN floors ends at the landing edge.
20. **Not fixed: 1.25 mV of offset at slow with nominal devices** in an earlier sh_bp (the plates matched
    within 10 uV, the comparator alone had no memory); cause not found, not re-checked on the final sh_bp.
21. **`read_difference` moved with the solver's setting; the bench's own setting is the accurate one.**
    Trapezoidal at default tolerances against Gear at the same 0.2 ns step ceiling (`make read-pair-solver`):
    first, on an array still changing between the two settings, 0.36 -> 0.03 mV at tt, 0.04 -> 0.26 mV at
    slow, 0.18 -> 1.21 mV at fast; then on the settled circuit with the array's schematic (2026-12-21) 0.44 ->
    1.30 mV at tt, 0.09 -> 0.26 at slow, 0.13 -> 0.30 at fast, and the ripple at the S/H input 0.27 -> 1.18 mV
    at tt. At slow, reltol 1e-4 or a halved step ceiling stopped with "timestep too small" before the tone
    started. On the extracted array with the re-sized coil, settings were tightened at tt until two methods
    agreed (scratch and `signoff sim` runs, 2026-12-21): trapezoidal at 0.05 ns with reltol 1e-4 and Gear at
    0.025 ns with reltol 1e-4 agree within 0.013 mV in read difference, 0.06 mV in ripple and 0.3 mV in code
    signal; against that reference the bench's setting reads the read difference 0.09 mV high, the ripple
    0.03 mV low and the code signal 1.26 mV low, and Gear at 0.2 ns reads the ripple 0.69 mV (a false miss)
    and, at slow, the code signal 1.9 mV high (`runs/read_pair_solver.csv` holds the bench's setting at tt,
    slow and fast and the reference at tt). Outside signoff the reference at fast (27 minutes) reads the
    ripple 0.497 mV, 0.07 mV over the bench's 0.427: pkdet_ripple has no margin at fast. A 0.02% change in
    the tone's amplitude moved read difference by ~0.06 mV: the figures carry about that much numerical
    scatter. The bench kept its setting then (255 / 503 / 134 s at tt / slow / fast against 982 / 1333 / 1611 s for
    the reference); the code signal, low on the safe side, is not unchanged: pending. Since item 27 the bench runs
    Gear at T/16 of the tone.
22. **Gear at 0.05 ns with reltol 1e-4 read the code signal 40% low** (4.77 mV against 7.9-8.3 mV at tt): the
    follower's ~0.2 ns charging pulses at the tone's peaks are a small part of the hold capacitor's charge, so
    the error control does not shorten the step for them. Fix: a step halved again (0.025 ns), and two methods
    compared before a setting is trusted. Trapezoidal at 0.025 ns stopped with "timestep too small" on a
    control source's branch in the supply ramp; Gear ran.

23. **The off input switch turned on at slow** (`pkdet_off` at slow in a whole `signoff run`: most
    positive Vgs +0.59 V, a junction 0.77 V forward, the IN-side node swinging 2.5 V about VOFF). Cause: its
    channel nodes reach VOFF through a pfet_01v8 whose |Vgs| is VOFF alone (~0.87 V at ss, -40 C), near its
    threshold: 0.4 us after VOFF came up the channel nodes were still at ~10 mV when the tone started.
    Fix: that pull-up is a pfet_01v8_lvt (L = 0.35, W = 4): the channel at 0.58 V when the tone starts,
    most positive Vgs -0.082 V at slow (scratch rerun of the run's deck).

24. **`pkdet_off` measured before the bias had settled, and took 10-12 minutes a corner.** The tone started
    at 0.5 us, but bias_ref's VOFF follower charges its 11 pF with a slow tail (~0.18 us at tt, ~0.21 us at
    slow) and needs ~2 us to come within 0.1 mV at slow: A, M and FG sat 77 / 127 mV low at tt / slow, which
    showed the off switch's p-well 0.21 V forward at slow (-0.004 V once settled) and understated its stress by
    70 / 144 mV; and the step ceiling of T/256 held over the whole 0.5 us. Fix: 3 us of bias at 1 ns steps with
    the supply ramp, then the RF transient from that state through ngspice's transient operating point
    (`optran`; ngspice 45 starts every `tran` from zero, and `optran` runs with the sources at their t = 0
    values, so the supply steps there), with `start_dev_mv`, the largest difference of VOFF, A, M, FG and PWS
    between the two starts, printed and held under 1 mV (0.017 / 0.020 / 0.025 mV at tt / slow / fast). Against
    the old deck with its tone moved to 3 us, the turn-on, stress, swing and load figures agree within 1 mV or
    0.1% (scratch runs, schematic, tt and slow).
25. **`pkdet_off`'s HD3 and junction figures did not repeat at a step ceiling of T/256**: four runs whose bias
    agreed within 0.02 mV scattered by 2.8 dB (tt) and 6 dB (slow) in HD3 (the plain reference port from -109 to
    -137 dBc) and by 13 mV in the junction's bias. Fix: T/1024, where they scatter by 0.1-0.7 dB and 0.5 mV
    (converged at tt: HD3 -106.4 dBc, junction -0.145 V; at slow -105.9 dBc and +0.0045 V); the deck takes
    44 s at tt (`signoff sim`, 2026-12-21), against 10-12 minutes before.

26. **The first comparison's first read came from another history than the others' reads** (design review
    C3). `cal_top` (`signoff sim`, 2026-12-21, array extracted, the bench's step): in comparison 1 IBD changed by
    -2.56 / -1.67 / -2.84 mV and VBD by -1.87 / +0.24 / -2.64 mV between the two holds at tt / slow / fast, against
    at most 0.11 / 0.04 / 0.06 mV (IBD) and 0.15 / 0.61 / 0.46 mV (VBD) in comparisons 2-5. Against the transient's own RF amplitude at each hold
    (a quadratic through the eight reads of comparisons 2-5), comparison 1's P read sat +4.2 / -1.0 mV off at P's
    plate. Cause: the logic held DRST high through the 3 us reset. The sink's gate KG had settled through its
    bleed to IBD with OUT at VSS and the sink in triode; at the first fall of DRST, OUT rose with KG cut, KG rose
    ~9 mV (tt) and its reconnection lifted IBD ~8 mV, which settled through both reads. The first acquisition also
    started the detector's pumping of VBD (the reference's item 5): +6 mV at tt, settling through both reads. In
    comparisons 2-5 each reset lasts 25 ns and follows an acquisition. Fix: the logic holds DRST low in reset (the
    logic's item 3), so the first comparison's reset at t = 25 ns follows an acquisition as every other one does.
    The logic change alone (a scratch copy of the tt deck to comparison 2, old bias_ref): comparison 1's IBD
    change 0.12 mV, VBD 0.29 mV. With the reference's item 5 (`cal_top`, `signoff sim` 2026-12-21, array
    extracted, the bench's step), comparison 1's P read sits -0.13 / +0.45 / +0.34 mV (tt / slow / fast) off the
    curve of the later reads, within their own scatter about it (0.78 / 0.42 / 0.92 mV). Its N read stays 2.0 mV (tt) and 1.6 mV
    (slow) low: N reads code 16 after 31 units switch, whose gate lines and VOFF have not settled (design review
    C2, not mended here), so comparison 1's DP - DN moved 10.1 -> 8.7 mV at tt and 12.4 -> 13.8 mV at slow,
    where the P read's error had offset part of N's. With the coil at 12.6 nH at slow (best code 17) the
    transient's own tank is 1.5 mV larger at code 15 than at 16 at the two holds (C1's step warp with C2), N
    reads 3.5 mV low, comparison 1 decides "fell" by +3.5 mV (+0.27 mV in the review's trial before) and the
    final code is 15, the same two-code miss.
27. **`pkdet_ripple` missed at tt after the VBD change: 0.62 mV** (`read_pair` at tt, `signoff sim` 2026-12-21,
    array extracted; 0.19 / 0.38 mV at slow / fast, met). Through the long read the S/H input carries a ~0.7 mV p-p
    modulation with a 100 ns period (79 tone periods, after which the tone's phase against the bench's fixed
    50 ps step grid repeats), in the old circuit as in the new: a run of the tree before this change (a scratch
    copy of commit 036efff, same day) shows it too and read 0.27 mV, its 20 ns window on the modulation's flat
    part, where the new run's sits on its steepest slope; about the window's straight line the two read 0.24 and
    0.25 mV. With ten times tighter reltol and a quarter of the step ceiling (`SLOT_TUNE_SOLVER=trap_fine`) the new
    circuit reads ripple 0.27 mV, read difference 0.28 mV, code signal 7.95 mV at tt (0.25 / 0.21 / 7.92 mV on the
    old circuit in `runs/read_pair_solver.csv`); under the reference setting (`gear_finer`) 0.40 / 0.07 / 8.39 mV
    (0.30 / 0.16 / 8.28 before; detrended ripple 0.26 mV), so part of the rise may be the circuit's. Not fixed: the row reads the bench's setting, whose numerical
    modulation takes the whole margin; the bench's step stays (CI time), and the row is on `signoff/pending`.
    Attempt 1, found numerical (scratch copies of the tt deck keeping the solver's own time points, 2026-12-21,
    array extracted): every step of the long read sat at the 0.2 ns ceiling, 6.33 steps a tone period, so the step
    grid slid a third of a step each period and came back to the tone's phase every 79 periods (the tone's 19th
    harmonic lies 10 MHz off 15 GHz). Fitted over the read's last 250 ns, the 10 MHz part is 0.73 mV p-p at the S/H
    input and 0.81 mV at pkdet's output, 0.001 mV on IBD and ~0.01 mV on VBD: it starts in the detector, not in the
    bias. With the tone at 791 MHz it moved to 29 MHz (19 x 791 MHz - 15 GHz), where a beat against anything in the
    circuit would have stayed near 10 MHz; with the ceiling at T/8 of the tone (0.158 ns), which keeps one phase, the
    long read settled as one exponential (10 MHz part 0.011 mV, window 0.243 mV p-p). The ripple within a period is
    the same at T/8 and T/32 (0.244 and 0.243 mV), while pkdet's level moved 8.8 mV (0.374 to 0.383 V; 0.378 V at
    0.2 ns), alike in both reads of a comparison. Fix tried: the bench's ceiling at T/8 (one ceiling for the whole
    run; `read_pair` now prints the share of its steps at the ceiling from the first comparison on). `signoff sim`
    (2026-12-21, array extracted, folders outside the tree): ripple 0.233 / 0.129 / 1.023 mV at tt / slow / fast,
    read difference 0.048 / 0.028 / 0.058 mV, code signal 7.60 / 5.81 / 5.00 mV, 200 / 300 / 699 s (the 0.2 ns
    setting: 0.619 mV and 324 s at tt the same day). Failed at fast: there only 80% of the steps stayed at the
    ceiling (cut to 0.5 ps at the follower's charging pulses), each cut moves the grid's phase, and pkdet's output
    wanders by ~1 mV p-p from period to period.
    Attempt 2, settings that divide the period, at fast first (`signoff sim`, same day, array extracted, folders
    outside the tree; ripple / read difference / code signal in mV, share of steps at the ceiling, wall time on the
    shared machine): trapezoidal at T/32 0.454 / 0.431 / 2.89 (97.5%, 459 s), its code signal half of every other
    setting's; trapezoidal at T/16 stopped by hand after 905 s (and after 13 minutes at tt in a scratch run); Gear at
    T/16 0.424 / 0.174 / 5.33 (95.0%, 880 s). Gear at T/16 at tt 0.253 / 0.084 / 7.47 (94.8%, 813 s) and at slow
    0.128 / 0.084 / 5.93 (95.6%, 979 s); the 10 MHz part at the S/H input 0.011 / 0.024 / 0.010 mV. Trapezoidal at
    T/32 at tt: 0.343 / 0.365 / 8.02 (96.9%, 818 s). Fix: the bench's own setting is Gear at T/16 (0.079 ns); every
    read_pair row is met at the three corners. The ripple left at fast, ~0.42 mV, is the circuit's own (the same
    within a period under trapezoidal at T/32), 0.08 mV under the limit. Left: read_pair takes 13-18 minutes a corner
    on the shared machine (was 2-8; 1074 / 1094 s at tt / fast in a rerun of the committed bench, same figures)
    against its 20-minute bench limit; the code signal at fast is not settled between
    settings (2.89 mV at trapezoidal T/32, 5.33 at Gear T/16, 6.43 at Gear 0.025 ns in item 21): pending
    `read_pair_second_setting`.
    Attempt 3, a cheaper Gear setting (same day, same kind of runs): Gear at T/8 ran in 332 / 277 s at tt / fast but
    kept only 76 / 83% of its steps at the ceiling; ripple 1.43 mV at tt (0.33 at fast), read difference 0.34 / 0.28,
    code signal 6.80 / 5.44 mV. Not kept; the bench stays at Gear T/16.
28. **The comparator's integrating nodes rise ~0.87 V over VDD as CK rises.** In `decision_noise`'s transient
    (schematic, tt, 2026-12-21) P and Q go from 1.80 to 2.69 V while the tail node falls: the input pair's
    channels (W L = 90 um^2 each) take their electrons from P and Q, which the precharge pfets have just let go,
    until the pfets' drain junctions to their n-well clamp them. Alike on both sides, and the decisions hold
    (`read_pair`, `cmp_offset`), but a junction to the n-well is forward biased at every decision. Not fixed
    here; `decision_noise` counts the comparator's integration only from when both nodes are back under
    VDD + 50 mV (0.20 / 0.30 / 0.17 ns at tt / slow / fast), which raises its noise figure (0.21 to 0.40 mV at tt).

29. **`cmp_sh_offset_sigma` read 1.35 / 1.22 mV at tt / slow** (clean-clone CI run of commit 56cdfa9,
    2026-12-21; limit 1 mV) against 0.92 / 0.87 mV before, with `cmp_offset`, `sh_bp` and `cmp_sa` unchanged:
    `bias_ref` gained the VBD and VOFF followers' devices ahead of them in the netlist, which moves each later
    device's mismatch draw, so the 30 fixed seeds now sample other draws of the same circuit. 30 samples place a
    sigma only within ~13% (one standard error); the two sets bracket the limit.
    **Where it came from** (scratch runs of the bench's own tt deck, schematic, 2026-12-21, `/tmp` copies; the
    kit's mismatch is one Vth draw per device, AVT / sqrt(W L mult), and `mult = 1e12` on a device removes its
    draw without moving any other device's, so the 30 seeds stay comparable sample by sample):
    - the input pair: 1.07 mV (the per-sample difference with the pair's draw removed, 30 samples). The cell's
      comment used nfet_01v8's 3.36 mV um; the lvt pair's coefficient is 5.46 mV um, so 0.81 mV at DP - DN and
      0.99 mV at the S/H input by Pelgrom (alpha 0.82, from two nominal transients).
    - the comparator's other devices: 0.94 mV (pair and every sh_bp device without their draws, 15 samples).
      Offset sensitivities from a 3 mV gate shift of one device (nominal models, the bench's bisection) name
      them: the latch nfets 0.38 mV per mV (0.74 mV over their 1.37 mV sigma), the P/Q precharge pfets 0.026
      mV per mV (0.45 mV over their 12.3 mV sigma: the decision starts from P and Q clamped ~0.9 V over VDD
      through these pfets, item 28), the latch pfets 0.04 (0.13 mV); the XA/XB precharge and the inverters
      nothing. The "large integration gain" of the cell's comment was ~3: P and Q fall to VSS within ~3 ns,
      before XA and XB part, so the latch nfets decide on their own Vth against a few mV of P - Q.
    - sh_bp: 0.30 mV (every comparator device without its draw, 15 samples, and the difference of the two
      splits alike), of which the B pfets ~0.18 mV (sensitivity 0.02 mV per mV).
30. **The offset mended: a larger pair on larger hold capacitors, wider latch nfets, P and Q held until the
    pair's channel has formed.** A larger pair alone does not pay: its held gate (~1.1 fF/um^2) loads C_H, and
    at 0.5 pF the input-referred pair term cannot fall under ~0.8 mV at any area. Changes: the pair 3x (W 90,
    L 3, 270 um^2: 0.47 mV at DP - DN); C_H 0.5 -> 1.5 pF (alpha 0.82 as before); C_X 0.75 -> 0.6 pF so each
    plate carries ~0.86 pF with C_H's series path (the filter's tau and the ripple as before); B 3x and its
    drivers 2x (the same tau on 3x the output's capacitance); the latch nfets W 4 L 1.5 -> W 24 L 0.5 (12 um^2,
    short for speed); P and Q's precharge pfets W 1.5 -> 12, released on CK delayed ~1 ns (CKD). Attempts on
    the way (nominal sensitivities and decision times at 0.83 mV input, scratch, tt and slow): latch nfets W 12
    L 2 cut their term to 0.27 mV but did not decide within 25 ns at slow (CMPO stayed 0); W 48 L 0.5 took
    over 25 ns to part XA and XB by 0.8 VDD at slow; holding P and Q ~3-4 ns (L = 4 delay inverters) removed the
    precharge term but raised the latch nfets' (0.38 mV per mV) and took 22 ns to decide at slow; a 2.5x weaker
    tail gave a 1.06 mV nominal offset. Decision time of the kept circuit (XA, XB 0.8 VDD apart) at 0.83 mV:
    10.7 / 14.7 ns at tt / slow (10.2 / 18.4 ns before); at 0.25 mV at slow 20.2 ns, where the circuit before had
    not parted them by the end of CK's 25 ns. `cmp_offset` (`signoff sim`, schematic, 2026-12-21, 30 samples): 0.654 mV
    sigma at tt (mean 0.008 mV; 0.654 mV with the plates' wire load still at 10 fF) and 0.693 mV at slow (mean
    0.120 mV), against 1.35 / 1.22 mV before; the sensitivities foresaw ~0.66 mV at tt.
    The other rows of the chain on the kept circuit (`signoff sim`, 2026-12-21, each one corner; read_pair on the
    extracted array, the others schematic): `read_pair` at tt / slow: read difference 0.35 / 0.11 mV, code signal
    7.25 / 4.98 mV (7.56 / 4.92 in the CI run before), ripple 0.55 / 0.16 mV (0.62 / 0.18; tt still over 0.5, item
    27), DRST idd 0.12 / 0.12 uA, IBD's kick 4.8 / 3.0 mV, S/H and comparator 14.5 / 9.6 uW; `cmp_zero` 0.023 /
    0.004 V from a rail; `decision_noise` 0.35 / 0.25 mV (0.50 / 0.37 before: kT/C of 1.5 pF). Not run: fast
    (no row of this pair is judged there), `cal_top` (cal_power: the bench's supply current over one comparison
    rose 24.9 -> 28.8 uA at tt, ~7 uW on 0.198 mW, nominal scratch transient). The kickback on the outputs grew:
    DP falls from 1.20 to 0.56 V during a decision at tt (to 0.67 V before), which B (3x) returns to VCM in the
    next 25 ns reset, and which read difference and the warm-up reads above include.
31. **Item 28's overshoot, with the larger pair.** Released on CK, a 270 um^2 pair would take still more channel
    charge from P and Q. Held by their precharge pfets until CKD, P and Q rise 0.33 V over VDD at tt and
    0.05 V at slow (nominal, `cmp_offset`'s deck, scratch), against 0.91 / 1.00 V before; at tt the pair's
    channel is still forming when CKD rises, and a longer hold costs decision time at slow (item 30).

## The whole core (cal_top)

1. **The first 32-code reference sweep was flat** (max/min = 1.00): in the AC loop `reset` came after
   `alter` and undid it, so every code ran at code 0. The best-code measurement refused it, as designed
   (design review DR1). Fix: `reset`, then `alter`.
2. **The transient ran for over 17 minutes without finishing**: `.tran 25p` makes 25 ps ngspice's largest
   step over all 5.6 us, ~225,000 steps of ~9 ms. Fix: `.tran 1n`, with ngspice's error control taking the
   steps down while the tone runs; against a 100 ps ceiling DP, DN and VCM agreed within 0.1 mV up to
   4.25 us (scratch runs at tt), and the whole transient takes ~5 minutes at tt.
3. **All five decisions came out "rose" (code 31)** with the first RC filter (15 kohm and 160 fF in the
   core) in front of an S/H whose plate was held only through its switch. Fix: the detector chain's item 7
   (the filter's capacitor on the S/H plate, 8.3 kohm in the core); `cal_top` at tt then landed on the best
   code.
4. **At the fast corner the transients crawled (first landing).** In `signoff run`, `array_hd3` at ff did
   not write even its first code's waveform within the 30-minute run limit, and `cal_top` at ff did not
   finish within its 40 minutes; moving pkdet's deep n-wells behind estimated tap resistors did not help.
   Cause (design review L3): a forward-biased switch junction pumping a weakly held p-well, and the kit's
   well diodes in the units (the array's items 7-10). Fix: those items; `array_hd3` now runs a point in
   ~2-2.5 minutes at every corner and `cal_top` at ff in ~14 minutes (whole `signoff run`, 2026-12-21).
5. **The first recorded tone-phase run simulated without signoff's ngspice start-up file**
   (`ngbehavior=hsa`): its reference sweep read max/min 4.18975 where signoff's run reads 4.19086.
   Fix: `benches/sweeps.py` points ngspice at the start-up file that signoff writes, and refuses to run
   without it; the rerun matched signoff's sweep to the digit.
6. **On the extracted array the bench's coil put the best code at 12 at tt.** The coil (16.52 nH) was sized
   on the array's schematic when it carried estimated wire loads; the extraction's capacitance is higher at
   the low codes and its range narrower (Cmax/Cmin 3.3 against 6.2-6.8 on the schematic without wire loads).
   `cal_top` at tt then found best code 12 (`signoff sim`, 2026-12-21; that run also had its well nodesets
   ignored, item 8 of the drawn array). Fix: `python3 benches/cal_top.py --coil` at tt on the extraction,
   C(15.5) = 2.801 pF, L = 14.489 nH; `cal_top` then found best code 16 / 13 / 19 at tt / slow / fast and
   landed within one code at each (`signoff sim`, 2026-12-21).
7. **`cal_top` took 20.7 minutes at tt on the extraction** (17.5 of them the transient), against ~11 on the
   schematic: the extraction adds ~1,300 nets and ~7,000 elements, solved by ngspice's default sparse solver.
   Fix: KLU in every `cal_top` deck (none runs `.noise`): the same transient in 11.9 minutes. The two
   solvers' runs differ by 0.2-1.4 mV in DP - DN at the five decisions (9.3 / -6.0 / -14.5 / -10.6 / -5.5 mV
   against 10.1 / -7.0 / -14.0 / -10.3 / -4.2 mV): the accuracy of the default tolerances (reltol 1e-3 on
   nodes near 1 V), the same size as `read_pair`'s change under a second solver setting; the decisions
   and the final code are the same.

8. **The first coil sweep stopped before its first point**: `benches/sweeps.py` read C(code) from `array_ac`'s
   printed line, which signoff cuts after 23 codes ("and 9 more") and which also held the mismatch line's
   ranges ("1.2718..1.2727"). Fix: it reads the nominal run's `array_ac.txt` (code, re Y, im Y), all 32 codes, and
   stops if any is missing; the sweep then ran its 32 points (`runs/coil_sweep.csv`).
9. **CI took 1827-1884 s, over its 30 minutes** (DR10; clean-clone runs of commits 76e215b and 78156ff). Cause: ~250
   core-minutes of benches, and signoff starts runs in the order of the rows that need them, so `cal_top` (~15
   minutes a corner on one core) began ~12 minutes in, behind `array_ac` and `array_hd3`. Fix: the parts are
   included before the locked limits, the whole core's first, so that `cal_top` starts at once (the locked rows'
   runs followed it, then the other parts', in the run below); `array_hd3` and
   `array_ac` shortened (the array's items 15 and 16); `cmp_offset` bisects in 9 runs in place of 12 (a last
   bracket of 19.5 uV; four slow samples moved by at most 9 uV, 22-26 s a sample in place of 29-37). The next
   clean-clone CI run (commit eebf35d) took 1337 s: slot_tune 1309 s, dtc_array 267 s (566 s before); the last
   (commit 7c713ff) 1536 s, `cal_top` ending at ~1480 s: it is the critical path, with ~4.5 minutes to spare.
10. **The calibration transient landed half a code low** (design review C1). Cause: trapezoidal integration at step
    h drives the tank as if its C were (w h)^2 / 6 larger, and under `.tran 1n` ngspice stepped at 58 ps median, 79 ps
    p95 while the tone ran: 0.51 LSB at code 15.5 (scratch run of cal_top's transient to 4.25 us, tt, array
    extracted, 2026-12-21). `make warp` (`runs/warp.csv`, bare tank: coil, Q 30, 2.80046 pF from the state deck at
    tt) shows the transient's peak shifted by 0.435 / 0.194 / 0.049 / 0.012 / 0.003 LSB at ceilings of 60 / 40 /
    20 / 10 / 5 ps, within 0.5% of (w h)^2 / 6 (0.437 / 0.194 / 0.049 / 0.012 / 0.003). Fix: item 12.
11. **trtol over the whole transient cost 3x and still missed.** `.options trtol=0.05` (default 7) took the scratch
    run above from 4.3 to 13.0 minutes, tripled the quiet reset's steps (6,772 to 19,426: every clock edge) and left
    20 / 30 / 35 ps median / p95 / max while the tone ran, 0.062 LSB. In the whole circuit the step goes as
    trtol^0.22, not trtol^(1/3) as in the bare tank (7 to 0.05 shortened it 3x, not 5.2x). Fix: item 12.
12. **Step control: the quiet reset at the default trtol, the tone at trtol 0.02.** ngspice 45 has no step ceiling
    that can change within a run, but `option trtol=...` between a `stop` and `resume` takes effect at the next step
    (tried on the bare tank: 157 ps to 20 ps at once). cal_top stops 20 ns before the tone starts and resumes at
    trtol 0.02. Scratch runs of the transient to 4.25 us at tt (array extracted, 2026-12-21, two at a time on a shared
    machine), tone steps median / p95 / max and warp: trtol 0.02, 14.7 / 21.7 / 26.5 ps, 0.034 LSB, 13.6 minutes;
    trtol 0.01, 12.0 / 17.3 / 20.5 ps, 0.022 LSB, 15.5 minutes (4.3 at the old step); the quiet reset kept its
    6,801-6,815 steps. The warp figure (length-weighted (w h)^2 / 6)
    was checked by replaying each run's own accepted steps through a trapezoidal integration of the bare tank in
    Python (scratch): shifts 0.508 / 0.0334 / 0.0216 LSB against estimates 0.508 / 0.0339 / 0.0217. The whole
    `cal_top` at trtol 0.02 (`signoff sim`, commit b0bc888, array extracted, bench coil, 2026-12-21, two at a time):
    tt, tone steps 15.3 / 21.8 / 27.2 ps, `warp_lsb` 0.034, best code 16, lands 15 (error 1, as before), 48.1
    minutes; slow, 15.0 / 21.8 / 25.5 ps, 0.033 LSB, best code 13, lands 13 (12 before), 46.6 minutes; fast (commit
    2fa2354, same step control), 14.7 / 21.7 / 27.4 ps, 0.035 LSB, best 19, lands 19, 42.3 minutes. At tt the
    AC peak sits at 15.54, 0.04 code from comparison 1's edge, where design review C2 and C3 (~6 mV against a
    7-8 mV one-code signal) decide, not the step. The bench's `minutes` is 90; CI's 30 minutes (DR10) no longer hold.
    Half the step for `make cal-half-step`: with the ceiling halved and trtol divided by 2^3.5 (0.0018 in the tone,
    from the 0.02-against-0.01 pair above, step ~ trtol^0.29), the scratch run to 4.25 us at tt stepped 6.5 / 9.4 /
    11.7 ps, 0.44 of trtol 0.02's (warp 0.0064 LSB, replayed 0.0063; 22.1 minutes): the step goes as trtol^0.34 over
    that range, so `SLOT_TUNE_STEP_SCALE=0.5` now divides trtol by 8: the same scratch run then stepped 7.5 / 10.8 /
    13.2 ps, 0.51 / 0.50 / 0.50 of the bench's (warp 0.0084 LSB, replayed 0.0083; 19.2 minutes against 13.6).
13. **`stop when` held after `resume`**: the condition is still true at the next step, so the resumed run stopped
    again after one step (bare tank, scratch). Fix: `delete all` before `resume`; it also clears the save list, which
    the running plot has already taken (every saved vector kept its points).
14. **The edge coil would have missed its code** (design review C3): `benches/sweeps.py` sized the coil from
    `array_ac`'s C(code), which leaves out the core's fixed ~61 fF (detector, RF bus), so the peak lands 0.1-0.3 code
    below the target. Fix: `make coil-sweep-edge` sizes it from the whole core's RF-port capacitance at the corner
    (detector calibrating, as cal_top's state deck), interpolated at the fractional code, with the coil's Q
    (L = 1 / (w^2 C (1 + 1/Q^2))), and records where the AC peak then sits: at tt for 16.6, C(16) / C(17) = 2.84945 /
    2.94372 pF, L = 13.951 nH, AC peak at 16.662 (the target's plumbing check with `SLOT_TUNE_ONLY_AC=1`,
    2026-12-21, array extracted). The older `make coil-sweep` is unchanged.

15. **Both recorded runs on the merged tree stopped at cal_top's own one-hour ngspice time-out.** `make
    cal-half-step` and `make coil-sweep-edge` ran side by side with a clean-clone CI run (commit 8adc2c3,
    2026-12-21): nine fine-step transients on eight cores. The half-step record's two runs (slow, the bench's step
    and half of it) were cut at 3600 s of their transients (`runs/cal_half_step.csv`, both "timed out", AC figures
    only), and the CI run's three `cal_top` transients, at 59 minutes, would have been cut as well; that CI run and
    the four edge runs were stopped. Cause: `run_ngspice`'s `timeout=3600`, set when the transient took ~12 minutes.
    Fix: a four-hour hang guard, with signoff's `minutes` (110) bounding the bench; the CI run alone on the
    machine. The two records are to be run again, not beside CI.
16. **The half-step record, alone** (`make cal-half-step`, slow, commit 243bd5d, 2026-12-21, array extracted, two
    runs beside other design runs, at most eight ngspice on eight cores): own step 14.98 ps median, warp 0.033 LSB, 3245 s; half step
    7.42 ps, warp 0.008 LSB, 6403 s. Best code 13 and landing 13 in both (code error 0). The ten reads moved by
    -0.50 to +0.60 mV of 159-278 mV, 0.020-0.025 LSB each over the AC amplitude's slope at the read's code
    (`read_shift_worst_lsb` 0.0247; limit 0.05), all of one size: the warp's own 0.025 LSB. The record predates
    VOFF's flipped voltage follower and the larger S/H and comparator (the reference's items 7-12, the detector
    chain's items 29-31), merged after it.
17. **The edge record** (`make coil-sweep-edge`, commit b3428ce's circuit, 2026-12-21, array extracted, four runs
    side by side, at most ten ngspice on eight cores in their last 20 minutes): with the AC peak placed at 16.662 /
    17.056 at tt and 16.631 / 17.027 at slow (targets 16.6 / 17.0), all four land on the best code 17 from edge 24.
    Worst read 0.56 / 0.56% at tt and 0.81 / 0.82% at slow (row limit 0.5), VOFF 12.95 and 14.04 mV off its level,
    largest drift between two holds 173 uV (VBD) and 121 uV (IBD), warp 0.033-0.034 LSB; 76-79 minutes a run. The
    review's failing case (slow, peak 16.67) landed on 15 before the drivers' boost.
18. **Comparison 1's second read stood 9.2% under the settled amplitude of its code** (design review C2;
    `cal_top` at slow with the coil at 12.6 nH and `SLOT_TUNE_TRAN_OPTIONS="trtol=0.04"`, median step 19 ps while
    the tone runs, array extracted, 2026-12-21, before the array's item 18 and the reference's item 5): its read of
    code 16 had bit 4's gate line at 1.137-1.353 V over the acquisition and VOFF 0.16 V low (`read_err_2_pct` -9.18,
    `voff_acq_dev_mv` 156.9). That run landed on 17, its best code (the review saw 15 at 35 ps). The same run after
    both fixes: `read_err_2_pct` -0.09, `voff_acq_dev_mv` 118.9, landing on 17; `read_amplitude_error_pct` 1.07,
    from read 1 (code 15, on the array since the supply ramp). The ten reads fall with the code, +1.07% at 15 to
    -0.50% at 19, and the tank's trapezoidal warp over their windows (h ~21 ps rms, 0.05-0.07 LSB) accounts for
    +0.33..-0.73% of that, read off the AC sweep (a scratch script on that run's waveforms). With the warp taken out
    the worst read is comparison 1's code 16 at -0.70%, 1.1% under the same code read settled in comparison 5 (the
    units' R_G, the array's item 18, and VOFF still ~0.1 V low). At the bench's coil (14.49 nH, same settings,
    median step 18.9 ps, best code 13) comparison 1's code 16 went from -7.15% to -1.89% (-1.30% with the warp taken
    out: on the slope above the peak the low VOFF adds to the gates' loss), `voff_acq_dev_mv` 156.9 -> 118.9, and both
    runs landed on 13. So at ~20 ps the row sees the step control as much as the circuit: `cal_top` prints
    `read_warp_lsb` beside it (0.052 there).

19. **The bench's 1 kohm logic outputs are shorts.** `cal_top.py` puts each d_cosim output through
    `RB4 b4 B4 1k`, `REN en EN 1k` and so on (eleven resistors), but ngspice folds node names to lower case, so
    each resistor joins a node to itself and the dac_bridge drives the core directly (a two-resistor deck,
    2026-12-22: `R1 a B 1k` and `R2 b 0 1k` give v(b) = 0.5 V from 1 V). Found reading the deck for the
    calibration transient's record; every cal_top figure up to commit 6669ff4 has the logic with no output
    resistance. Fix (commit 7d8b871): the bridge's side has names of its own (`b4_o`, `en_o`); a copy of B's
    shortened cal_top deck (tt, to 4.41 us, no tone) with the fix leaves reset as before, each control ~0.5 ns later.

## The reference

1. **The start-up could lock in a dead state at slow, cold**: the injector ran from VP into VN and pinned VP
   at VN (~53 nA). Fix: inject from VP to VSS.
2. **"u0 not positive" at ss, -40 C** for `pfet_01v8 W=4 L=1 nf=4`. Fix: 2 um fingers.
3. **A follower fed by a 0.25 uA replica charged its gate's 1.8 pF in ~10 us.** Fix: VOFF and VCM come
   from resistor strings with the replica inside.
4. **No deep n-well in bias_ref**: each lvt follower shares the substrate body with its replica, which
   keeps the kit's pw2dn junction (array item 1) out of this block.
5. **VOFF stayed 30-100 mV low through the calibration** after the turn-offs (design review C2). In the scratch
   deck of the array's item 18 (extracted array, slow, no tone, 2026-12-21), 15 -> 16 took VOFF from 0.858 to
   0.621 V, and it stood 145 / 110 / 87 mV low 50 / 75 / 100 ns after the change. Cause: ~8 pC of channel charge from
   the node (10.9 + 2 pF of MIM and the off lines, ~25-35 pF in all), returned by a W = 40, L = 0.5 follower that sat
   in strong inversion at the hundreds of uA of a burst and then, near its level, only as fast as C n UT / I_q
   allows (~0.5 us at 2 uA). Fix, partial: a W = 200 follower, 1 pF on its gate (against five times the gate area)
   and 3.5 uA more sink while EN = 1 (6.3 uW): 99 / 68 / 47 mV low. A 3 pF gate capacitor held VOFF at 0.38 V
   0.5 us after the supply ramp (0.78 V with 1 pF; 280 kohm on ~3.5 pF), not kept. Within 20 mV at
   +50 ns (the row `voff_acquisition_deviation`) a follower needs ~19 uA of quiescent current (~34 uW against the
   ~7 uW left to it) or a loop (a flipped voltage follower, which brings its own stability row): open.
   With the fix (`signoff sim`, 2026-12-21): `bias_startup` at tt, `bias_power` 31.0 uW (was 25), start-up met, VOFF
   1.035 V with EN = 1 and 1.067 V with EN = 0; `array_hd3` at fast, 85 C, 1.98 V (array extracted), off-switch
   stress 1.817 V against at most 1.76 V over the 12 points in the CI run of commit eebf35d (VOFF higher after DONE);
   `cal_top` at slow with the coil at 12.6 nH (the whole core's item 18): `voff_acq_dev_mv` 156.9 -> 118.9.
6. **VBD moved up to 0.61 mV between the two holds of a comparison** (`cal_top` at slow, comparison 2,
   `signoff sim` 2026-12-21, array extracted; 0.15 mV at tt; budget 0.3 mV). Cause: each read's reset and
   acquisition push charge from the follower gate FG through pkdet's 67 kohm of gate-bias resistors into VBD,
   whose source was ~100 kohm (86 kohm and the replica diode) on 1 pF: tau ~100 ns, the reads' spacing, so each
   hold saw the tail of the read before, and the level the detector pumps VBD to moves with the read's amplitude.
   Fix: an lvt source follower on the same string, its gate on a level-shift twin (one density, one source
   voltage), with more capacitance. At 2 uA (~17 kohm) and 1 pF VBD still moved 0.26 mV at tt and 0.14 mV at
   slow (comparison 2 at tt, where P and N read 7 and 8, far apart in amplitude); with 3.6 pF, 0.23 mV at tt;
   at 3 uA (~11 kohm, a copy and a half copy of XM1; `bias_startup` at tt 30.0 uW against 25.0) and 3.6 pF,
   with the logic's item 3, the largest change between two holds is 0.18 / 0.14 / 0.13 mV for VBD and
   0.15 / 0.09 / 0.12 mV for IBD at tt / slow / fast (`cal_top`, `signoff sim` 2026-12-21, array extracted, the
   bench's step; at slow with the coil at 12.6 nH 0.12 and 0.14 mV); `read_pair` at slow / fast: read
   difference 0.004 / 0.12 mV, code signal 5.04 / 5.64 mV, ripple 0.19 / 0.38 mV. VBD sits 0.64 V under the level shift's gate at slow, leaving the
   string's pfet 0.22 V at 1.62 V: VBD came out 2.7 mV under the string alone's there.
7. **VOFF's third attempt, a flipped voltage follower: its shunt leaked at ff** (design review C2; item 5's open
   end). The string's gate VGO on an lvt input (XMFOF) whose source is VOFF and whose drain VXO sits on R_X from VDD;
   VXO drives an lvt pfet shunt (XMSOF) from VDD; the sinks take what R_X does not. Scratch deck for items 7-12: the
   core with the extracted array and drivers, no logic or tone, code 15 from the supply ramp, then 15 -> 16 -> 7 -> 8
   -> 23 -> 24 from 3.0 us, 0.1-0.15 us apart; the figure is VOFF's worst deviation from its level over +50..+100 ns
   of each change (2026-12-21). On the design of item 5 it reads 119.6 mV at slow, where `cal_top` read 119 (CI run
   of commit 56cdfa9). Shunt W = 40, L = 0.35, R_X 200 kohm, the sinks as before (5.5 uA), 10.9 pF: 18.4 / 14.4 /
   108.9 mV at tt / slow / fast. Cause: at ff, 85 C the shunt carries ~5.6 uA at V_SG = 0, nearly the whole sink; VXO
   sits 33 mV under VDD, and after a turn-on's upward kick only the sink's remainder pulls VOFF down (~100 mV high
   for 100 ns). Not kept.
8. **Shunt L = 0.5 (a quarter of the leakage a um): slow or fast, not both.** W = 8-80, R_X 100-200 kohm, 5.5-7.5 uA
   of sink, 10.9 or 21.8 pF (scratch deck of item 7). Small shunts met fast and missed slow (W = 32, 150 kohm, 21.8
   pF: 9.1 / 114 mV at fast / slow): at ss, -40 C VXO bottoms at VOFF, so V_SG <= 0.89 V and W = 32 gives ~0.2 mA
   against a burst of ~8 pC. Wide ones (W = 80) read 26-30 mV at slow and overshot at fast by 50-200 mV: VXO returns
   through R_X (~30-50 ns on the wide gate) while the shunt keeps sourcing, and only the sink pulls back. The loop's
   DC output conductance is only gm1 (1 + gm2 R_X) ~0.5 mS: the channel lines' own tail (~10-20 uA at +50 ns) leaves
   20-40 mV. Not kept.
9. **0.3 pF from VXO to VOFF** (a feed-forward zero): more overshoot at fast, 106.6 mV. Not kept.
10. **An lvt pfet diode on VXO** (a 1:10 mirror into the shunt, to pull VXO back after a burst): it took the loop's
    gain, 73.8 / 106.5 mV at fast (W = 80 and W = 40 shunts). Not kept.
11. **The shunt's gate AC-coupled from VXO** (1 pF, its DC from a 1:8 replica at 0.5 uA through 500 kohm), so that
    its quiescent current is set whatever its leakage: the coupling capacitor's charge walked with each burst, 69 /
    125 mV at fast / slow. Not kept.
12. **Kept: a wide L = 0.5 shunt with a regular-Vt clamp on its gate.** Shunt W = 120 (~0.5 mA at V_SG 0.89 V at ss,
    -40 C; ~1.7 uA at V_SG = 0 at ff, 85 C); R_X 120 kohm; a pfet_01v8 diode W = 6, L = 0.15 on VXO, off at ss and
    cold, which at ff lifts VXO back after a burst before the shunt overshoots; input W = 40 (W = 80 kicked VGO 25 mV
    at slow through its gate); 21.8 pF on VOFF (the dip falls to 0.1-0.2 V, and the loop's dominant pole); the EN = 1
    sink 4.5 uA, 6.5 uA in all (5.5 uA more took `bias_power` to 40.4 uW at tt). Scratch deck: 13.7 / 13.9 / 15.8 mV
    at tt / slow / fast (12.1 / 12.1 / 12.0 with the 5.5 uA sink). VOFF sits ~30 mV lower: 1.007 V at tt with EN = 1
    and 1.023 V with EN = 0 (1.035 / 1.067 V before). `bias_startup` (`signoff sim`, 2026-12-21): `bias_power` 38.19
    uW at tt (36.1 in the CI run of 56cdfa9); start-up within 0.016 us (tt, slow, fast, 1 us ramp); VOFF 0.840 /
    1.192 V at slow / fast with EN = 1 (0.889 V at slow before); its lumped burst (16 channel lines as 1.5 kohm and
    10.9 pF) dips 76 mV at tt and rings once (+3 mV at +25 ns, -31 mV at +50 ns, -7 mV at +125 ns), where the real
    lines, each behind its R_CH, showed at most +14 mV after a dip in the scratch deck. Loop gain (`voff_loop`:
    broken at the shunt's gate by Middlebrook's two injections, whole core with the coil, codes 0 and 31, `signoff
    sim` 2026-12-21, extracted array): phase margin 76.6 / 96.5 / 79.7 degrees at tt / slow / fast (worst state),
    crossover 0.8-3.3 MHz, gain 19.1 / 10.5 / 20.8 dB with EN = 1; with EN = 0 the 2 uA sink leaves the shunt nearly
    off (3 dB at tt, none at slow). `array_hd3` at fast, 85 C, 1.98 V (`signoff sim`, 2026-12-21, extracted array):
    off-switch stress 1.841 V (1.817 V before; VOFF with EN = 0 at 1.230 V in `bias_startup` at fast, where the
    shunt's leakage nears the 2 uA sink), on-switch 1.958 V, junctions 0.041 V forward, HD3 -73.7 / -86.3 / -100.3
    dBc; `port_ac` at fast, -40 C, 1.62 V: Cmax/Cmin 3.0273, 2.9609 with the kit's junctions (unchanged);
    `array_settle` at slow: 1% settling 50.0 ns (53.8 before), switching point 25.5 ns (28.4). `cal_top` at slow
    (`signoff sim`, 2026-12-21, bench's coil 14.49 nH, extracted array, tone at trtol 0.02): `voff_acq_dev_mv` 14.05
    (119 in the CI run of 56cdfa9), VOFF 0.840 V before the tone; `read_amplitude_error_pct` 1.296 (1.71): the reads
    err -0.31 / -1.30 / +0.36 / +0.18 / +0.03 / +0.02 / -0.02 / -0.30 / +0.19 / -0.04%, the worst comparison 1's read
    of code 16, where bit 4 turns on (the cause left by the array's item 18, its units' R_G, not looked at here);
    best code 13, landed on 13 at edge 24; power 0.153 mW; largest change between two holds 190 uV for VBD
    (comparison 1) and 102 uV for IBD; warp 0.033 LSB (tone steps 15.0 ps median), over the acquisitions 0.033 LSB;
    detuning when parked 0.134 LSB. At fast (the same, 2026-12-21): `voff_acq_dev_mv` 12.18, worst read 0.42% (met), landed 19 on 19 at edge 24, power 0.262 mW, VBD 114 uV, IBD 106 uV, warp 0.035 LSB. tt not rerun.

## The logic

1. **The final code landed at edge 32, and at edge 33 if the synchronizer missed an edge** (second review
   of the plan, case 2). Fix: the sequencer resets to its second cycle and DRST is forced high by the
   synchronized reset, so release at edge 2 is t = 50 ns and the code is final at edge 31.
2. **Icarus 13's `$isunknown` returned 1 on known vectors** in the logic's bench. Fix: an XOR-reduction test.
3. **Reset held DRST high**, so the first comparison's detector reset came after 3 us of reset instead of
   after an acquisition (design review C3; the detector chain's item 26). Fix: the reset state holds DRST low
   (EN and SHR high, as before); det_rst is AND'ed with rst_sync so that the flops' asynchronous reset cannot
   glitch it. The final code's edge is unchanged (24 / 27 at tt / slow in `cal_top`); the logic's bench passes
   its 224 cases with the new reset levels.
4. **The flow's first floorplan was too small** (`benches/logic_flow.py`, 2026-12-22, 67 flops): a 70 x 70 um
   core held 3,860 um^2 of cells after resizing (81%), and CTS's detailed placement stopped (DPL-0036). Fix: a
   90 x 90 um core, ~50%.
5. **The logic took 280 uW at 20 MHz against its 60 uW budget** (first routed run, 67 flops, tt Liberty,
   2026-12-22). Three causes: a 0.5 ns clock uncertainty that held for hold too made the flow insert 116 delay
   cells on 93 endpoints; the stock CTS built 9 clkbuf_16 for 67 sinks; and the VCD, taken from the RTL,
   annotated only the 23 ports, the rest at OpenSTA's default activity. With the hold uncertainty at 0.05 ns,
   CTS on clkbuf_4/8 and the VCD from the routed netlist (all 1,209 pins): 97.2 uW, of which the flops 49 uW
   (dfrtp_1's clock pin alone takes 41 fJ a cycle at tt, 0.82 uW at 20 MHz) and the clock tree 30 uW. With 43
   flops (hi rebuilt from lo and the comparison count, the wait counted on {cnt, cyc}, man_code's synchronizer
   ending in code, en = not done) and CTS on clkbuf_4 in clusters of 50: 73.7 uW (flops 40.6, clock 17.9,
   combinational 15.1). Fix: two of the kit's latch clock gates (`OPENROAD_CLKGATE`, sky130_fd_sc_hd__dlclkp_1):
   mode, cnt, lo, code, done and no_tone are clocked only at the edges where they can move (cycles 1 and 4 of a
   comparison, the wait, a request, manual mode), man_code's first stage only in manual mode: 61.2 uW (flops
   25.1, clock 19.2, combinational 16.9), then no port buffers 60.5 uW, then CTS with no dummy load and its sink
   buffers loaded to their Liberty limit 58.3 uW (the flow's own runs, 2026-12-22, commit f9829ff and its
   config change).
6. **The flow took every core**: OpenROAD ran with `-threads 8` (ORFS's NUM_CORES defaults to nproc). Fix:
   NUM_CORES = 2 in `layout/logic/config.mk`.
7. **The no-tone check never flagged no tone** (`logic_tb`, `signoff sim` at tt, 2026-12-22, commit cf43e77: 40
   of 42 cases; both no-tone cases missed, the search ending at 0 and 31 with no_tone = 0). The check read the
   final code with the detector released against a half held in reset, as the shared interface set it; the
   detector's released level with no tone sits 237 mV above its reset level (pkdet on transistors at tt, fitted
   in the same run: no-tone level 0.237 V, reset level ~0 V), far above the ~0.1 mV offset, so the released half
   always won, tone or not. Fix: both halves released, the final code f against the far end 31 - f, on the half
   that a tone makes lose; with no tone both read the detector's own level and only the offset decides. The code
   is back on f at the 29th (f = 0) or the 31st (f = 31) rising edge.
8. **`logic_tb` crashed under the logic fault** (the halves' sense swapped, a scratch copy of commit f9829ff,
   `signoff sim` at tt, 2026-12-22): the search walked to 0 or 31 and ran the no-tone check, so the cases of
   manual code and recalibration ended before the second search did, and the bench stopped on an index (a crash
   is no catch). Fix: each such case runs five more cycles, and a run that ends before a search's end is a miss.
9. **`logic_tb` stopped on main after the branches were merged** (`signoff sim` at tt, 2026-12-22, the merge
   of the three branches): "bad operand type for abs(): 'tuple'". It repeated model_cal's fit step by step, and
   model_cal's `offset` had since begun to return the near-tie count beside the offset. Fix: model_cal's fit is two
   functions (`fit_array`, `fit_blocks`) that both benches call, decks unchanged.

## The model (model/, model_fit, model_cal)

1. **model_fit took 81 s a corner at tt** (`signoff sim`, 2026-12-22, extracted array), against "well under a
   minute" for a bench that a fault reruns at every corner. Its array deck had `array_ac`'s `.option itl1=1000`:
   13 of the 32 codes' operating points ran 1000 Newton iterations before gmin stepping. With ngspice's default
   the same deck took 25.6 s against 50.8 s (standalone, tt, scratch copy), every admittance within 9e-6 of the
   first. Fix: the model's decks keep the default; a false operating point at a code would show in model_fit as a
   code off the bit sum (cap_error_pct).
2. **model_cal over its budget with 32 AC analyses a draw**: each code's operating point on the extracted array
   costs ~0.75 s at slow (`array_ac`'s deck with a mismatch draw: 27.7 s for 32 codes, 4.2 s for the first).
   Fix: AC at code 0 and each bit alone (the model's C and loss), then at the three codes around the peak that
   their sum predicts, found in ngspice's control language in the same run; the draw's best code is taken among
   those three on transistors (the sum against them: 0.018% of amplitude, slow, 2026-12-22). model_fit holds the
   sum against all 32 codes at every corner.
3. **The tone ran through the whole block transient**: the detector's reads came first and their sine sources
   kept the step at a fraction of 790 MHz for the 3.5 us of comparisons after them: 88-102 s a draw. Fix: the
   reads after the comparisons, the tone only for them.
4. **An offset ramp of 11 comparisons** (0.5 mV steps, 3.5 us, 21 s standalone under load) stood in for
   `cmp_offset`'s 11 runs. Fix: a bisection in one run: the step dv on N's read is a pulse source altered
   between comparisons (`stop` / `alter @VDV[pulse]` / `resume`), five comparisons over +/-3 mV after one to warm
   up, a last bracket of 187.5 uV. A bracket at either end of the span fails the draw.
5. **The detector's straight-line fit put its no-tone level at 155 mV; a no-tone read gives 178 mV** (slow,
   sample 1, 2026-12-22; 0.06 mV in reset). The logic's no-tone check compares a released read with a held one, so
   that level matters. Fix: a third read with no tone and a power law through the three (exponent 1.2-1.6 over
   the first draws).
6. **The detector's reads on a bias still settling**: read at 1.2 us after a 0.3 us supply ramp, the no-tone level
   was 196 mV against 178 mV at 2.1 us (IBD moves ~15 mV from 1 to 2 us at slow). Fix: the reads 3 us after the
   supply reaches 95%, as `cal_top` releases reset.
7. **A stale OSDI build ignored the detector's new parameters**: ngspice warns "unrecognized parameter - ignored"
   and runs on. Runs of model_cal between the power law's commit and `make model` used the old detector with its
   defaults (the 2-draw checks of 2026-12-22, 03:00-03:05); the 200-draw run was built fresh.
8. **Time a draw: 23-25 s on one core at a load of ~4-5, 40 s at ~8** (`signoff sim ... model_cal --corner slow
   --samples 2`, 2026-12-22; `sample_s` printed by the bench from its own clock, split into `array_s` ~8 s,
   `blocks_s` ~15 s and the model with the logic ~1.5 s), against DR10's 15 s. Not met.
9. **Five of the 200 draws stopped on a decision off the rails** (`make model-yield`, 2026-12-22, draws 41, 93,
   152, 161, 176): the bisection puts dv within microvolts of the trip point by design, and there the latch had
   not reached a rail 24 ns after CK (0.22-1.00 V at 1.62 V). The bench had refused such a decision. Fix: read at
   VDD / 2, as the logic's bridge reads CMPO, and counted (`decisions_off_rail`). The five were rerun in their own
   folders with signoff's header, netlist and start-up file: one near-tie each again, all five within one code.
   Run outside signoff without its start-up file (`ngbehavior=hsa`), none of the three tried had a near-tie.
   `runs/model_yield.csv` holds the 195 draws of the run (the bench of commit f3567d7) and the five reruns (commit
   010ec33, which differs from it in reading such a decision and in the decks' checks of item 7).
10. **The no-tone check cannot flag on this detector.** The logic's check reads the final code with one S/H half
    released and the other held in reset, and flags no tone when the offset decides again. With no tone the
    released detector reads its no-tone level, 177-207 mV at the S/H input against 0.05-0.06 mV held in reset
    (model_cal's transistor reads, slow, 2026-12-22), so the check sees a tone every time: the model chain with no
    tone (sample 1's parameters, fresh OSDI) ends at code 0 with no_tone = 0; with a tone it lands on the best
    code (13), and with the peak moved to 31 or 0 it lands there, no_tone = 0. An earlier run that flagged no tone
    used the stale build of item 7 (no-tone level at the reset level). Fixed in the logic, not the model: both
    halves released, the final code against the far end (the logic's item 7; logic_tb's two no-tone cases pass).
11. **Time a draw 18-20 s; the detector's tone reads were not converged.** Before: 18.2 and 20.4 s
    (`signoff sim ... model_cal --corner slow --samples 2 -j 1`, extracted array, load 1.7-2.3, 2026-12-22;
    `sample_s`), split into `array_s` 5.5-6.4 s (set-up 2.3 s, nine AC points 3.2 s) and `blocks_s` 12-13 s. In
    cal_blocks (seed 1 standalone, `rusage`): set-up 1 s, ramp and first comparison 2 s, five comparisons 4.4 s,
    the quiet 1.85-3.28 us 2 s under the 1 ns ceiling, reads 2.7 s. A larger ceiling alone saved ~4 s but
    moved det_gain and det_expo; so did `.option klu` alone at the same ceiling and trtol (seed 1: 0.505 / 1.447
    to 0.575 / 1.615). Against a reference with the reads at trtol 0.1 (1 ns ceiling, KLU), seeds 1-6 of the
    same decks: the old deck was off by -0.080..+0.050 in det_gain, -0.13..+0.12 in det_expo, -0.8..+1.8 ns in
    det_tau, -1.4..+0.1 mV in det_vz. At A_LOW_SHARE = 0.8 the two tone reads sit ~25 mV apart, so ~2 mV of
    step error in each moves the exponent by ~0.2. Tried (branch commit 44973e7, not kept): KLU, a 10 ns ceiling, and
    the reads from 5 ns before T_ZERO at trtol 2. Against the same reference: det_gain -0.023..+0.049, det_expo -0.02..+0.16, det_tau
    0..+0.24 ns, det_vz +0.3..+1.9 mV (the quiet settling on long steps), offset and decisions unchanged on all
    six; against the old deck det_gain moves -0.06..+0.13 and det_expo -0.12..+0.29, inside the old deck's own
    spread. Array figures (best and peak code, c0, lsb) unchanged: that deck is untouched. After: 14.3 and
    15.4 s (same command and load). Not kept: still at DR10's 15 s, not under it (more under CI's load), det_vz
    and one seed's det_expo further from the reference than before, and KLU untried over 200 draws with a CI run
    left to show it. What is left: the array deck's 5-6 s, and reads far enough apart (or under tight step control)
    that the power law is well conditioned.
