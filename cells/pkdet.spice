* pkdet: AC-coupled NMOS source-follower peak detector on the tank node, SKY130.
* IN - C_S - input switch (two nfet_01v8_lvt in a deep n-well, EN) - follower gate FG (DC = VBD) ;
* follower (nfet_01v8_lvt in its own p-well tied to OUT) charges the hold node OUT at the tone's peaks,
* a mirror sink (gate IBD) discharges it; DRST = 1 cuts the follower's drain and pulls OUT to VSS.
* Calibration (EN = 1): switch gates at VDD, channel at VBD -> OUT ~ VBD + peak(FG) - Vgs(follower).
* After DONE (EN = 0): switch gates at 0 V, channel nodes at VOFF, gates and p-well ride on bootstrap
* capacitors, so the off stack floats at RF with each device at Vgs ~ -VOFF (design review, second round, case 1).
* Ports: VDD VSS IN OUT EN DRST IBD VBD VOFF
*  IBD: gate voltage of an nfet_01v8 W=1 L=2 mirror unit carrying 1 uA (bias_ref); this block sinks 12 units (12 uA while DRST = 0).
*  VBD: follower gate bias, 0.7 V (no DC current drawn). VOFF: off level of the switch channel, ~1.0 V (0.55 VDD).
*  OUT: ~0.36 V at 0.3 V peak on IN (tt); feeds sh_bp through the core's filter resistor (res_high_po W=0.35 L=8).
.subckt pkdet VDD VSS IN OUT EN DRST IBD VBD VOFF

* ---- series capacitor: cap_mim_m3_1, met3 bottom plate (c1) on IN so its plate parasitic loads RF, not FG ----
* 300 fF: on, FG carries C_S/(C_S + ~45 fF of switch, well, bias-resistor and follower parasitics) ~ 0.87 of the
* tank swing (200 fF gave 0.83); off, the port sees C_S in series with the floating stack, ~20 fF more on Cmin (~3%).
XCS A IN sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 $ 300 fF ((12.1+0.15)^2 um^2 at 2 fF/um^2)

* ---- input switch: two nfet_01v8 in series, one shared p-well PWS in a deep n-well on VDD ----
* Two devices: off at +10 dBm the node A swings ~1.86 V peak while FG stays quiet; split over two devices (0.7/1.0 V
* simulated) |Vgs|,|Vgd| <= 1.55 V and Vgs stays <= -0.40 V; one device would reach VOFF + 0.9 V ~ 1.9 V.
* lvt: on at Vgs = VDD - VBD ~ 0.9 V even with the body at VSS (Vsb = VBD) at the slow corner.
* W = 4 um: on at Vgs = VDD - VBD ~ 1.0-1.2 V, ~0.6-1 kohm each; with ~20 fF on FG the pole is > 5 GHz.
XMS1 A NG1 M PWS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, IN side
XMS2 M NG2 FG PWS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, follower side
* bootstrap capacitors, min-size MIM (9.2 fF): each gate rides at the midpoint of its device's channel nodes
* (its overlap capacitance alone, ~1 fF, would need R_G of several Mohm); equal pairs keep the midpoint
XCG1A NG1 A sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9.2 fF gate 1 to A
XCG1M NG1 M sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9.2 fF gate 1 to M
XCG2M NG2 M sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9.2 fF gate 2 to M
XCG2F NG2 FG sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ 9.2 fF gate 2 to FG
* p-well bootstrap to the middle node: 60 fF against the well's ~17 fF to the deep n-well, so the well follows M
* (~a/2) and the junctions on A and FG stay reverse biased at the swing's extremes (34 fF left A's junction 0.05 V
* forward at +10 dBm)
XCPW PWS M sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 $ 60 fF p-well to M
* balance: M also carries the well's load (~13 fF through XCPW) and R_CH's substrate half, so without this it sat
* at ~a/4 and the IN-side device took 1.5 V of the 1.86 V (|Vgd| 1.92 V); 34 fF A-M brings the split to ~0.7/1.0 V.
* On, the switch shorts A to M: no cost
XCAM A M sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ 34 fF A to M
* p-well ~6 x 4 um (two W = 4 um devices and a tap), deep n-well ~10 x 8 um
XDPWS PWS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=24 perim=20 $ switch p-well to deep n-well
XDNWS VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36 $ switch deep n-well to substrate

* ---- bias resistors: res_high_po W = 0.35 um (~1 kohm per um), body on VSS ----
* R_G = 200 kohm: 20x the reactance of the two 9.2 fF bootstrap caps at 790 MHz; tau ~ 200k x 20 fF = 4 ns
XRG1 EN NG1 VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kohm gate 1
XRG2 EN NG2 VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kohm gate 2
* R_CH = 200 kohm to each channel node from CHB (VBD on, VOFF off); on, the three in parallel (67 kohm) load FG at
* ~1.5% of C_S's 1 kohm reactance, and reset FG's DC with tau ~ 67k x 0.22 pF ~ 15 ns (< 75 ns acquisition)
XRCA CHB A VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kohm to A
XRCM CHB M VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kohm to M
XRCF CHB FG VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kohm to FG (the follower gate's DC)
* R_W = 200 kohm p-well tie: the well sits at VSS in DC and rides on XCPW at RF
XRW PWS VSS VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ 200 kohm p-well tie

* ---- channel bias driver CHB = not EN: high level VOFF, low level VBD ----
* only DC into the bias resistors: minimum devices; pfet in its own n-well on VOFF (works at |Vgs| = VOFF)
* the pull-up to VOFF works at |Vgs| = VOFF only (~0.87 V at slow): a regular pfet_01v8 there, near its threshold at
* ss, -40 C, left the channel nodes at ~10 mV 0.4 us after VOFF came up, and the off switch turned on at the tone's
* peaks (pkdet_off at slow: Vgs +0.59 V); lvt, L = 0.35 (its least), one 4 um finger inside its model bin
XMCP CHB EN VOFF VOFF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CHB = VOFF when EN = 0
XMCN CHB EN VBD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ CHB = VBD when EN = 1
* ENB = not EN for the follower's supply switch
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ minimum inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ minimum inverter

* ---- follower ----
* nfet_01v8_lvt in its own p-well tied to OUT (no body effect: d OUT / d peak ~ 1 - n Vt/(2 peak) ~ 0.9
* instead of ~1/n with the body on VSS). lvt: ~0.15 V less Vgs than nfet_01v8, so OUT ~ 0.4 V keeps the sink saturated.
* W = 16 um keeps it in weak inversion at the peaks: effective n Vt 46 mV (59 mV at W = 4 um), and the slow end of the
* acquisition has tau = C_total n Vt / I
XMF ND FG OUT OUT sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ follower, 4 fingers of 4 um
XDPWF OUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=30 perim=24 $ follower p-well (OUT) to deep n-well, ~6 x 5 um
XDNWF VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=80 perim=36 $ follower deep n-well to substrate
* supply switch (design review DR2): the follower conducts only when EN = 1 and DRST = 0, so the discharge switch
* never fights it and no current flows after DONE; W = 6 um each keeps ND > OUT + 0.3 V through the ~0.5 mA charging peaks after reset
XMPD1 ND1 DRST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off while DRST = 1
XMPD2 ND ENB ND1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off while EN = 0
* discharge switch: ~1 kohm, empties OUT (1.2 pF, tau ~1.5 ns) and, through the filter, the S/H side in the 25 ns reset
XMD OUT DRST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset to VSS
* sink: 12 units of the IBD mirror (W = 1, L = 2 at 1 uA) -> 12 uA: tau = (1.2 pF hold + ~0.6 pF filter and S/H)
* x 46 mV / 12 uA ~ 7 ns; L = 2 for output resistance at OUT ~ 0.4 V; 6 um fingers (inside a model bin)
XMK OUT KG VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 12 uA droop current
* gate hold (design review L2: DRST pulls OUT, the sink's drain, to VSS; the sink goes into triode and its gate charge
* kicked IBD ~38 mV at each fall of DRST): the sink's gate KG is cut from IBD while DRST (or its delayed copy DD) is
* high, so the charge it takes in triode stays on KG and comes back when OUT is up again; KG rejoins IBD ~3 ns after
* DRST falls, once the follower has charged OUT. IBD sees neither edge.
XMKG IBD KON KG VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ KG to IBD, Vgs >= 1 V
XCKG KG VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 0.98 pF beside the sink's ~0.2 pF gate: holds KG while cut
* bleed: res_high_po ~250 kohm from IBD: tau ~0.3 us with XCKG, so KG follows IBD whenever DRST stays high for long
* (without one KG sat at 0 V; design notes, detector items 14, 15), while a 25 ns reset lets through ~8% of KG's own
* excursion. The logic holds DRST low in reset, so KG is cut only in the 25 ns resets, each time with OUT up (item 26)
XRKB IBD KG VSS sky130_fd_pr__res_high_po W=0.35 L=250 $ ~250 kohm bleed
XMKZ KG ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ EN = 0: KG to VSS, nothing floats after DONE
* DD: DRST through two slow inverters (L = 1 um, ~1.5 ns each); KON = NOR(DRST, DD): KG is cut one gate delay after
* DRST rises (before the discharge switch has pulled OUT down) and rejoins ~3 ns after DRST falls
XMKA1N DD1 DRST VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMKA1P DD1 DRST VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMKA2N DD DD1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMKA2P DD DD1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMKN1 KNA DRST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pull-up
XMKN2 KON DD KNA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pull-up
XMKN3 KON DRST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR pull-down
XMKN4 KON DD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR pull-down

* ---- hold capacitor ----
* 1.2 pF: the droop ripple at OUT is I/(C f) = 12 uA/(1.2 pF x 790 MHz) ~ 13 mV p-p, which the ~5 ns filter into the
* S/H cuts ~25x (DR6); larger would slow the acquisition (tau above)
XCH OUT VSS sky130_fd_pr__cap_mim_m3_1 W=24.34 L=24.34 $ 1.2 pF, bottom plate on VSS

* ---- estimated wire loads ----
Cw_in IN VSS 4f $ C_S met3 bottom plate to substrate (~2%) plus ~30 um of met4 from the RF bus
Cw_a A VSS 1f $ C_S top plate to the switch, ~20 um of met2
Cw_m M VSS 0.5f $ middle strap, ~10 um of met1
Cw_fg FG VSS 1.5f $ switch to follower gate, ~30 um of met1/met2
Cw_out OUT VSS 3f $ hold node strap to the hold cap and the sink, ~60 um of met2
.ends pkdet
