array_hd3: the whole core in shunt across a port, +10 dBm available from 50 ohms at 790 MHz
* The hd3_* rows and the project's rows on switch stress and junction bias at the RF peaks (design review L3, L6, L7,
* DR8): slot_tune_core (array, drivers, detector, S/H, comparator, reference) in the state the logic parks it in
* after DONE: EN = 0 (the detector's input switch open and the detector chain off), SHR = 1, DRST = 1,
* SHP = SHN = 0, CMPCK = 0; its code from DC levels through 1 kohm (the logic's output resistance). VOFF is
* bias_ref's, inside the core. The port: 2 V peak open circuit (+10 dBm available) through 50 ohm into RF, with no
* other load (the worst swing on the array).
* Codes 0, 16 and 31 in turn, each from its own operating point: 13 periods at steps of at most T/128 with Gear
* integration (below). The bias nodes
* settle under the tone for 4 periods (the review found HD3 steady from the fourth); the last 9 are written,
* with every switch device's terminal nodes and the detector switch's, to hd3_codeK.txt. The post script
* (benches/post_array_hd3.py) takes H3/H1 of v(rf) over the last 8 periods (coherent DFT) and the peak
* |Vgs|, |Vgd|, |Vds| and junction bias of every switch device.
* 13 periods in place of 28 (11 settling, 16 measured) for CI time: over the 12 points codes 0 and 16 moved by at
* most 0.20 and 0.59 dB, every stress and junction figure by at most 16 mV, and code 31 (-92 to -108 dBc, at the
* transient's numerical floor) by up to 6.6 dB (design notes, the array's item 15).

.param fin = 790e6
VDD VDD 0 {vdd}
XCORE VDD 0 RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO slot_tune_core
.include ../cells/slot_tune_core.spice
VB4 B4S 0 0
VB3 B3S 0 0
VB2 B2S 0 0
VB1 B1S 0 0
VB0 B0S 0 0
RB4 B4S B4 1k
RB3 B3S B3 1k
RB2 B2S B2 1k
RB1 B1S B1 1k
RB0 B0S B0 1k
* the parked levels after DONE, each through 1 kohm
VEN ENS 0 0
REN ENS EN 1k
VDRST DRSTS 0 {vdd}
RDRST DRSTS DRST 1k
VSHR SHRS 0 {vdd}
RSHR SHRS SHR 1k
VSHP SHPS 0 0
RSHP SHPS SHP 1k
VSHN SHNS 0 0
RSHN SHNS SHN 1k
VCK CKS 0 0
RCK CKS CMPCK 1k
VSIG SRC 0 dc 0 sin(0 2 {fin})
RPORT SRC RF 50
.options method=gear
* ngspice's default sparse solver, not KLU: on the extracted array with KLU, 4 of the 8 slow and fast points
* stopped at the transient's first step ('timestep too small' at pkdet's p-well diode, whose internal node sits
* behind the kit's ~1e-9 ohm), and with KLU and rshunt = 1e12 3 of the 4 fast ones; without KLU code 16 at fast,
* 85 C, 1.62 V ran in 94 s against 81 s with KLU and rshunt (design notes)
* Gear: under the default trapezoidal rule the first cut's forward-biased p-wells pumped and the fast corner stalled
* (design review L3). The whole core's transient also stopped ('timestep too small' on a bench source's branch)
* while the units carried the kit's well diodes; with the wells as linear capacitors (dtc_unit) it runs with the
* default tolerances, and abstol = 1e-10, vntol = 1e-7, rshunt = 1e12 moved no figure by more than 0.1 dB or 1 mV
* (tt, 85 C, 1.62 V). runs/hd3_step.csv shows the figures at half the step ceiling.

* The array is the extraction (signoff/slot_tune.toml): its nets are flat, named as the schematic's with '_' for the
* unit's '.' (xcore.xarr.xu4_0_pw is the schematic's xcore.xarr.xu4_0.pw), written out here because signoff renames
* only the nodes of an array instanced in the deck itself.
* Each unit's p-well starts its operating-point search at VSS, where R_W holds it: at ff and 85 C the search
* otherwise landed on a false point with the 16-unit bit's wells above VDD and VOFF pulled 0.4 V high (design notes).
.nodeset
+ v(xcore.xarr.xu4_0_pw)=0 v(xcore.xarr.xu4_1_pw)=0 v(xcore.xarr.xu4_2_pw)=0 v(xcore.xarr.xu4_3_pw)=0 v(xcore.xarr.xu4_4_pw)=0 v(xcore.xarr.xu4_5_pw)=0
+ v(xcore.xarr.xu4_6_pw)=0 v(xcore.xarr.xu4_7_pw)=0 v(xcore.xarr.xu4_8_pw)=0 v(xcore.xarr.xu4_9_pw)=0 v(xcore.xarr.xu4_10_pw)=0 v(xcore.xarr.xu4_11_pw)=0
+ v(xcore.xarr.xu4_12_pw)=0 v(xcore.xarr.xu4_13_pw)=0 v(xcore.xarr.xu4_14_pw)=0 v(xcore.xarr.xu4_15_pw)=0 v(xcore.xarr.xu3_0_pw)=0 v(xcore.xarr.xu3_1_pw)=0
+ v(xcore.xarr.xu3_2_pw)=0 v(xcore.xarr.xu3_3_pw)=0 v(xcore.xarr.xu3_4_pw)=0 v(xcore.xarr.xu3_5_pw)=0 v(xcore.xarr.xu3_6_pw)=0 v(xcore.xarr.xu3_7_pw)=0
+ v(xcore.xarr.xu2_0_pw)=0 v(xcore.xarr.xu2_1_pw)=0 v(xcore.xarr.xu2_2_pw)=0 v(xcore.xarr.xu2_3_pw)=0 v(xcore.xarr.xu1_0_pw)=0 v(xcore.xarr.xu1_1_pw)=0
+ v(xcore.xarr.xu0_0_pw)=0

* only what the figures need: the port, every array switch's terminals and the detector's input switch
.save v(rf)
.save v(xcore.xarr.xu4_0_t) v(xcore.xarr.xu4_0_m) v(xcore.xarr.xu4_0_b) v(xcore.xarr.xu4_0_g1) v(xcore.xarr.xu4_0_g2) v(xcore.xarr.xu4_0_pw)
.save v(xcore.xarr.xu4_1_t) v(xcore.xarr.xu4_1_m) v(xcore.xarr.xu4_1_b) v(xcore.xarr.xu4_1_g1) v(xcore.xarr.xu4_1_g2) v(xcore.xarr.xu4_1_pw)
.save v(xcore.xarr.xu4_2_t) v(xcore.xarr.xu4_2_m) v(xcore.xarr.xu4_2_b) v(xcore.xarr.xu4_2_g1) v(xcore.xarr.xu4_2_g2) v(xcore.xarr.xu4_2_pw)
.save v(xcore.xarr.xu4_3_t) v(xcore.xarr.xu4_3_m) v(xcore.xarr.xu4_3_b) v(xcore.xarr.xu4_3_g1) v(xcore.xarr.xu4_3_g2) v(xcore.xarr.xu4_3_pw)
.save v(xcore.xarr.xu4_4_t) v(xcore.xarr.xu4_4_m) v(xcore.xarr.xu4_4_b) v(xcore.xarr.xu4_4_g1) v(xcore.xarr.xu4_4_g2) v(xcore.xarr.xu4_4_pw)
.save v(xcore.xarr.xu4_5_t) v(xcore.xarr.xu4_5_m) v(xcore.xarr.xu4_5_b) v(xcore.xarr.xu4_5_g1) v(xcore.xarr.xu4_5_g2) v(xcore.xarr.xu4_5_pw)
.save v(xcore.xarr.xu4_6_t) v(xcore.xarr.xu4_6_m) v(xcore.xarr.xu4_6_b) v(xcore.xarr.xu4_6_g1) v(xcore.xarr.xu4_6_g2) v(xcore.xarr.xu4_6_pw)
.save v(xcore.xarr.xu4_7_t) v(xcore.xarr.xu4_7_m) v(xcore.xarr.xu4_7_b) v(xcore.xarr.xu4_7_g1) v(xcore.xarr.xu4_7_g2) v(xcore.xarr.xu4_7_pw)
.save v(xcore.xarr.xu4_8_t) v(xcore.xarr.xu4_8_m) v(xcore.xarr.xu4_8_b) v(xcore.xarr.xu4_8_g1) v(xcore.xarr.xu4_8_g2) v(xcore.xarr.xu4_8_pw)
.save v(xcore.xarr.xu4_9_t) v(xcore.xarr.xu4_9_m) v(xcore.xarr.xu4_9_b) v(xcore.xarr.xu4_9_g1) v(xcore.xarr.xu4_9_g2) v(xcore.xarr.xu4_9_pw)
.save v(xcore.xarr.xu4_10_t) v(xcore.xarr.xu4_10_m) v(xcore.xarr.xu4_10_b) v(xcore.xarr.xu4_10_g1) v(xcore.xarr.xu4_10_g2) v(xcore.xarr.xu4_10_pw)
.save v(xcore.xarr.xu4_11_t) v(xcore.xarr.xu4_11_m) v(xcore.xarr.xu4_11_b) v(xcore.xarr.xu4_11_g1) v(xcore.xarr.xu4_11_g2) v(xcore.xarr.xu4_11_pw)
.save v(xcore.xarr.xu4_12_t) v(xcore.xarr.xu4_12_m) v(xcore.xarr.xu4_12_b) v(xcore.xarr.xu4_12_g1) v(xcore.xarr.xu4_12_g2) v(xcore.xarr.xu4_12_pw)
.save v(xcore.xarr.xu4_13_t) v(xcore.xarr.xu4_13_m) v(xcore.xarr.xu4_13_b) v(xcore.xarr.xu4_13_g1) v(xcore.xarr.xu4_13_g2) v(xcore.xarr.xu4_13_pw)
.save v(xcore.xarr.xu4_14_t) v(xcore.xarr.xu4_14_m) v(xcore.xarr.xu4_14_b) v(xcore.xarr.xu4_14_g1) v(xcore.xarr.xu4_14_g2) v(xcore.xarr.xu4_14_pw)
.save v(xcore.xarr.xu4_15_t) v(xcore.xarr.xu4_15_m) v(xcore.xarr.xu4_15_b) v(xcore.xarr.xu4_15_g1) v(xcore.xarr.xu4_15_g2) v(xcore.xarr.xu4_15_pw)
.save v(xcore.xarr.xu3_0_t) v(xcore.xarr.xu3_0_m) v(xcore.xarr.xu3_0_b) v(xcore.xarr.xu3_0_g1) v(xcore.xarr.xu3_0_g2) v(xcore.xarr.xu3_0_pw)
.save v(xcore.xarr.xu3_1_t) v(xcore.xarr.xu3_1_m) v(xcore.xarr.xu3_1_b) v(xcore.xarr.xu3_1_g1) v(xcore.xarr.xu3_1_g2) v(xcore.xarr.xu3_1_pw)
.save v(xcore.xarr.xu3_2_t) v(xcore.xarr.xu3_2_m) v(xcore.xarr.xu3_2_b) v(xcore.xarr.xu3_2_g1) v(xcore.xarr.xu3_2_g2) v(xcore.xarr.xu3_2_pw)
.save v(xcore.xarr.xu3_3_t) v(xcore.xarr.xu3_3_m) v(xcore.xarr.xu3_3_b) v(xcore.xarr.xu3_3_g1) v(xcore.xarr.xu3_3_g2) v(xcore.xarr.xu3_3_pw)
.save v(xcore.xarr.xu3_4_t) v(xcore.xarr.xu3_4_m) v(xcore.xarr.xu3_4_b) v(xcore.xarr.xu3_4_g1) v(xcore.xarr.xu3_4_g2) v(xcore.xarr.xu3_4_pw)
.save v(xcore.xarr.xu3_5_t) v(xcore.xarr.xu3_5_m) v(xcore.xarr.xu3_5_b) v(xcore.xarr.xu3_5_g1) v(xcore.xarr.xu3_5_g2) v(xcore.xarr.xu3_5_pw)
.save v(xcore.xarr.xu3_6_t) v(xcore.xarr.xu3_6_m) v(xcore.xarr.xu3_6_b) v(xcore.xarr.xu3_6_g1) v(xcore.xarr.xu3_6_g2) v(xcore.xarr.xu3_6_pw)
.save v(xcore.xarr.xu3_7_t) v(xcore.xarr.xu3_7_m) v(xcore.xarr.xu3_7_b) v(xcore.xarr.xu3_7_g1) v(xcore.xarr.xu3_7_g2) v(xcore.xarr.xu3_7_pw)
.save v(xcore.xarr.xu2_0_t) v(xcore.xarr.xu2_0_m) v(xcore.xarr.xu2_0_b) v(xcore.xarr.xu2_0_g1) v(xcore.xarr.xu2_0_g2) v(xcore.xarr.xu2_0_pw)
.save v(xcore.xarr.xu2_1_t) v(xcore.xarr.xu2_1_m) v(xcore.xarr.xu2_1_b) v(xcore.xarr.xu2_1_g1) v(xcore.xarr.xu2_1_g2) v(xcore.xarr.xu2_1_pw)
.save v(xcore.xarr.xu2_2_t) v(xcore.xarr.xu2_2_m) v(xcore.xarr.xu2_2_b) v(xcore.xarr.xu2_2_g1) v(xcore.xarr.xu2_2_g2) v(xcore.xarr.xu2_2_pw)
.save v(xcore.xarr.xu2_3_t) v(xcore.xarr.xu2_3_m) v(xcore.xarr.xu2_3_b) v(xcore.xarr.xu2_3_g1) v(xcore.xarr.xu2_3_g2) v(xcore.xarr.xu2_3_pw)
.save v(xcore.xarr.xu1_0_t) v(xcore.xarr.xu1_0_m) v(xcore.xarr.xu1_0_b) v(xcore.xarr.xu1_0_g1) v(xcore.xarr.xu1_0_g2) v(xcore.xarr.xu1_0_pw)
.save v(xcore.xarr.xu1_1_t) v(xcore.xarr.xu1_1_m) v(xcore.xarr.xu1_1_b) v(xcore.xarr.xu1_1_g1) v(xcore.xarr.xu1_1_g2) v(xcore.xarr.xu1_1_pw)
.save v(xcore.xarr.xu0_0_t) v(xcore.xarr.xu0_0_m) v(xcore.xarr.xu0_0_b) v(xcore.xarr.xu0_0_g1) v(xcore.xarr.xu0_0_g2) v(xcore.xarr.xu0_0_pw)
.save v(xcore.xdet.a) v(xcore.xdet.ng1) v(xcore.xdet.m) v(xcore.xdet.ng2) v(xcore.xdet.fg) v(xcore.xdet.pws)
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
let per = 1/790e6
let tstop = 13*per
let tmax = per/128
let tstart = 4*per
set codes = ( 0 16 31 )
foreach code $codes
  let b4 = floor($code/16)
  let r = $code - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let vd = @vdd[dc]
  let x4 = vd*b4
  let x3 = vd*b3
  let x2 = vd*b2
  let x1 = vd*b1
  let x0 = vd*b0
  alter vb4 dc = $&x4
  alter vb3 dc = $&x3
  alter vb2 dc = $&x2
  alter vb1 dc = $&x1
  alter vb0 dc = $&x0
  tran $&tmax $&tstop $&tstart $&tmax
  wrdata hd3_code{$code}.txt all
  destroy all
end
.endc
.end
