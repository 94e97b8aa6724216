* dtc_unit: one capacitor-transistor-capacitor (CTC) branch of the slot-tune array, SKY130.
* RF - C_top - two stacked nfet_01v8 in an isolated p-well - C_bot - VSS.
* On:  G = VDD, CH = 0    -> the stack conducts, C ~ C_top*C_bot/(C_top+C_bot) = 120 fF (127 fF with the parasitics).
* Off: G = 0,   CH = VOFF -> every device at Vgs = -VOFF, junctions reverse biased, C ~ 30 fF (tt, 790 MHz).
* Ports: RF VSS VDD G CH (VDD biases the deep n-well only, through its own resistor).
*
* Off at +10 dBm (code 0) the top node T swings ~1.65 V peak around VOFF (0.9-1.1 V) while C_bot holds the bottom
* node B near VSS. Two things keep the off stack safe at the RF peaks:
*  - the p-well follows the stack (bootstrap): a p-well held at RF ground by its junctions to the deep n-well leaves
*    T's junction forward biased at T's negative peak (0.3-0.35 V in the first cut, which pumped the well and stalled
*    the fast corner's transient) and lets the middle node's junctions pin M near ground, so the top device took
*    75% of the swing (|Vgd| 1.97-2.13 V). Here a 20 fF MIM drives the p-well from T and the deep n-well floats at
*    RF behind 100 kohm: the well swings ~45% of T, the middle node follows it, the split is ~55/45, and every
*    junction stays within 0.1 V of zero bias or reverse (array_hd3, whole core after DONE, schematic, tt/slow/fast
*    at -40/85 C and 1.62/1.98 V: most forward junction 0.073 V, off devices' peak |Vgd| 1.87 V).
*  - two devices share the swing: |Vgs|, |Vgd| <= VOFF + ~0.7 V.
* The cost is Cmin: ~30 fF off per unit against ~26 fF with the well at RF ground (TR ~4.2 at tt against 4.9).

.subckt dtc_unit RF VSS VDD G CH

* ---- capacitors: cap_mim_m3_1, 160 fF each ((8.794+0.15)^2 um^2 at 2 fF/um^2) ----
* C_top: met3 bottom plate (c1) on RF, so its plate parasitic is a fixed load on RF and not on the stack node
XCT T RF sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF: one unit sets the branch's on capacitance
* C_bot = 3 units: on, the channel sits at 1/4 of the RF swing (bias-resistor loss Q = 3 w tau_CH) and C_on = 120 fF;
* 4 units would add 7% to C_on for 25% more settling time
XCB1 B VSS sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF, bottom plate (c1) on VSS
XCB2 B VSS sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF, own instance for its own mismatch draw
XCB3 B VSS sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF

* ---- switch stack: N = 2 nfet_01v8, each W = 60 um as 15 fingers of 4 um, L = 0.17 ----
* Model bin: W/nf = 4 um and L = 0.17 sit inside nfet_01v8's 3-5 um, 0.15-0.18 um bin (nshort_model.24), away from
* both edges. At L = 0.15 the ff corner's shorter Leff (0.115 um) leaves the bin's fitted range and the card
* extrapolates (5 um fingers: eta0 -0.0175, u0 half of tt); at L = 0.17 ff's Leff is 0.135 um, inside it, and the
* effective eta0 is +0.0090 / 0.0172 / 0.0236 and u0 0.0218 / 0.0255 / 0.0285 at ff / tt / ss.
* N = 2: at code 0 ~1.65 V peak falls across the off stack; with the bootstrapped well it splits ~55/45, so
* |Vgs|, |Vgd| <= VOFF + 0.7 V ~ 1.85 V at 1.98 V (target 1.98 V). One device would see VOFF + 1.65 V.
* W = 60 um: R_on ~ 13 ohm each at Vgs = 1.8 V, stack ~26 ohm -> Q_switch ~ 60 with 120 fF (unit alone: Q 41-42 with
* the bias resistors, ff 85 C to ss -40 C).
* ad/as/pd/ps: 15 fingers, 8 drain and 8 source strips of 4 um x 0.29 um (perimeter with the gate edge, permod 1)
XM1 T G1 M PW sky130_fd_pr__nfet_01v8 L=0.17 W=60 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ top device, drain on C_top
XM2 M G2 B PW sky130_fd_pr__nfet_01v8 L=0.17 W=60 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ bottom device, source on C_bot

* ---- bias resistors: res_high_po W = 0.35 um, ~1 kohm per um of length; body on VSS ----
* R_G = 100 kohm per gate: off, the gate sees Cgs + Cgd ~ 30 fF, and 100 kohm is 15x its 6.7 kohm reactance at 790 MHz
* (>= 10/(w C)), so the gate rides with its channel; on, tau_G ~ 100 kohm x ~100 fF = 10 ns.
XRG1 G G1 VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm, top gate
XRG2 G G2 VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm, bottom gate
* R_CH: off, each channel node charges alone: tau_bot = 25 k x 480 f = 12 ns, tau_top = 50 k x ~180 f = 9 ns;
* on, the nodes are one and the five bias resistors (3 x R_CH, 2 x R_G) load it with ~11 kohm: Q_bias ~ 3 w tau ~ 100
XRCT CH T VSS sky130_fd_pr__res_high_po W=0.35 L=50 $ 50 kohm to the top node (C_top 160 fF + ~20 fF junction)
XRCM CH M VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm to the middle node (~50 fF of junction and overlap)
XRCB CH B VSS sky130_fd_pr__res_high_po W=0.35 L=25 $ 25 kohm to the bottom node (C_bot 480 fF)

* ---- p-well: DC at VSS through R_W, driven at RF from T (bootstrap) ----
* R_W = 30 kohm: holds the well at VSS in DC (every off junction then reverse biased by VOFF) and is ~20x the
* reactance of the well's ~100 fF at 790 MHz, so it does not undo the bootstrap (unit alone, on at ff 85 C: Q 41.2
* against 41.3 with 100 kohm). 100 kohm gave the well's DC a ~10 ns time constant: when the tone starts, the well
* first rides up ~0.35 V and T's junction reached 0.33 V forward for ~15 periods (array_hd3, fast, -40 C, 1.62 V)
XRW PW VSS VSS sky130_fd_pr__res_high_po W=0.35 L=30 $ 30 kohm p-well tie
* C_TP = 20 fF: with the junctions (T, M, B ~25 fF each) and the floating deep n-well it sets the well's swing to
* ~45% of T's; 0 fF left T's junction 0.29 V forward at ff, -40 C, 1.62 V; 25 fF adds ~1.5 fF more to the off C for
* 0.05 V more reverse bias
XCTP PW T sky130_fd_pr__cap_mim_m3_1 W=3.01 L=3.01 $ 20 fF ((3.01+0.15)^2 um^2 at 2 fF/um^2), p-well bootstrap from T

* ---- deep n-well: DC at VDD through R_DNW, floating at RF ----
* drawn (layout/dtc_array.tcl): p-well ~18 x 7 um inside a deep n-well of 21 x 9.9 um; the unit alone
* extracts ~17 fF p-well to deep n-well and ~31 fF deep n-well to substrate
* The well junctions are estimated linear capacitors at their bias (estimated wire loads), as the extracted netlist
* will give them (Magic extracts the wells as capacitors, and LVS takes no well diode in the schematic: tool notes).
* The kit's pw2dn / ps2dn diodes (series resistance ~1e-9 ohm) in their place stopped the whole core's +10 dBm
* transient with 'timestep too small' at tt 85 C 1.62 V, fast -40 C 1.62 V and slow 85 C 1.98 V under Gear and the
* trapezoidal rule alike; with these two capacitors it ran (design notes). Both junctions stay reverse biased by
* more than 1 V at every RF peak (the deep n-well rides with the p-well), so what is left out is their
* capacitance's ~5% modulation, not a conducting junction.
* R_DNW = 100 kohm from the deep n-well's n-tap ring to VDD: the deep n-well rides with the p-well at RF (its ~60 fF
* to the well in series with ~60 fF to the substrate), halving the well's load on the stack; 100 kohm is ~30x the
* reactance of 60 fF at 790 MHz, its time constant ~6 ns, and only leakage flows through it. A kit resistor, not an
* ideal one, so that it passes LVS.
XRDNW DNW VDD VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm deep n-well tie

* ---- wells and wiring ----
* No well diode and no estimated wire load: the array is drawn (layout/dtc_array.tcl) and its extraction
* gives the p-well to deep n-well and deep n-well to substrate junctions as linear capacitances from the
* drawn areas, and the wiring, plate and fringe capacitances. The kit's pw2dn/ps2dn devices have no
* layout counterpart in Magic and fail LVS ("0 in the layout, 1 in the schematic").
.ends dtc_unit
