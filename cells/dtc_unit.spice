* dtc_unit: one capacitor-transistor-capacitor (CTC) branch of the slot-tune array, SKY130.
* RF - C_top - two stacked nfet_01v8 in a deep n-well - C_bot - VSS.
* On:  G = VDD, CH = 0    -> the stack conducts, C ~ C_top*C_bot/(C_top+C_bot) = 120 fF.
* Off: G = 0,   CH = VOFF -> every device at Vgs = -VOFF, junctions reverse biased, C ~ 20 fF (tt, 790 MHz).
* Ports: RF VSS VDD G CH (VDD biases the deep n-well only).
.subckt dtc_unit RF VSS VDD G CH

* ---- capacitors: cap_mim_m3_1, 160 fF each ((8.794+0.15)^2 um^2 at 2 fF/um^2) ----
* C_top: met3 bottom plate (c1) on RF, so its plate parasitic is a fixed load on RF and not on the stack node
XCT T RF sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF: one unit sets the branch's on capacitance
* C_bot = 3 units: on, the channel sits at 1/4 of the RF swing (bias-resistor loss Q = 3 w tau_CH) and C_on = 120 fF;
* 4 units would add 7% to C_on for 25% more settling time
XCB1 B VSS sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF, bottom plate (c1) on VSS
XCB2 B VSS sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF, own instance for its own mismatch draw
XCB3 B VSS sky130_fd_pr__cap_mim_m3_1 W=8.794 L=8.794 $ 160 fF

* ---- switch stack: N = 2 nfet_01v8, each W = 60 um (12 fingers of 5 um), L = 0.15 ----
* N = 2: at code 0 the port swings ~1.95 V peak and ~1.8 V of it falls across the off stack; one device would see
* |Vgd| ~ VOFF + 0.9 V ~ 1.9-2.0 V at the fast corner (over the 1.98 V target) and swing Vgs to within ~0.1 V of turn-on.
* Two share it: ~0.9 V Vds each, |Vgs|,|Vgd| <= VOFF + 0.45 V.
* W = 60 um: R_on ~ 12.8 ohm each (767 ohm um at Vgs = 1.8 V), stack 25.6 ohm -> Q_switch ~ 65 with 120 fF;
* C_off ~ 7.4 fF per device (Cgs = Cgd ~ 15 fF at Vgs = -1 V), stack ~ 3.7 fF plus junction paths.
* ad/as/pd/ps: 12 fingers, 6 drain and 7 source strips of 5 um x 0.29 um
XM1 T G1 M PW sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ top device, drain on C_top
XM2 M G2 B PW sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ bottom device, source on C_bot

* ---- bias resistors: res_high_po W = 0.35 um, ~1 kohm per um of length; body on VSS ----
* R_G = 100 kohm per gate: off, the gate sees Cgs + Cgd ~ 30 fF, and 100 kohm is 15x its 6.7 kohm reactance at 790 MHz
* (>= 10/(w C)), so the gate rides at the channel midpoint; on, tau_G ~ 100 kohm x ~100 fF = 10 ns.
XRG1 G G1 VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm, top gate
XRG2 G G2 VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm, bottom gate
* R_CH: off, each channel node charges alone: tau_bot = 25 k x 480 f = 12 ns, tau_top = 50 k x ~180 f = 9 ns;
* on, the nodes are one and the five bias resistors (3 x R_CH, 2 x R_G) load it with ~11 kohm: Q_bias ~ 3 w tau ~ 100
XRCT CH T VSS sky130_fd_pr__res_high_po W=0.35 L=50 $ 50 kohm to the top node (C_top 160 fF + ~20 fF junction)
XRCM CH M VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm to the middle node (~50 fF of junction and overlap)
XRCB CH B VSS sky130_fd_pr__res_high_po W=0.35 L=25 $ 25 kohm to the bottom node (C_bot 480 fF)
* R_W = 100 kohm: 15x the p-well's ~6 kohm reactance (~130 fF to DNW and junctions), so it costs ~no Q; holds the well at VSS in DC
XRW PW VSS VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm p-well tie

* ---- deep n-well: p-well ~22 x 9 um (two 12-finger devices and a p-well tap ring), DNW ~26 x 13 um ----
XDPW PW DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=200 perim=62 $ p-well to deep n-well
XDNW VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=340 perim=78 $ deep n-well to substrate

* ---- estimated wire loads ----
* The deep n-well reaches VDD through its n-well ring and the DNW sheet (~200 ohm for a 26 x 13 um well tapped on
* one side); the kit has no model for it. Without it the kit's pw2dn junction, whose series resistance is ~1e-9 ohm,
* sits straight on the ideal supply and the +10 dBm transient stops with 'timestep too small' (design notes).
Rw_dnw DNW VDD 200 $ DNW tap and sheet resistance, estimated
Cw_bp RF VSS 4.8f $ C_top's met3 bottom plate to substrate, ~3% of 160 fF (not in the kit's MIM model)
Cw_t T VSS 1f $ C_top top plate to drain strap, ~20 um of met1/met2 over the well
Cw_m M VSS 0.5f $ shared middle strap, ~10 um of met1
Cw_b B VSS 1f $ drain strap to C_bot, ~20 um of met1/met2
.ends dtc_unit
