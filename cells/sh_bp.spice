* sh_bp: two-half sample-and-hold of the slot-tune detector, frozen together, SKY130.
* Two identical halves on the same input IN (the filtered detector output). Each half: an input switch T from IN
* to its plate X (filter capacitor C_X from X to VSS), a hold capacitor C_H from X to its output, and an output
* switch B from the output to VCM. A switch G joins the two plates XP and XN.
*   SHR = 1: both B and G closed: DP = DN = VCM, XP = XN = X0 (one level, VSS: Z ties the plates down).
*   SHR falls: both B open together (one gate node), then G and Z (a delay below): the outputs float at one instant,
*   and from then on VCM no longer reaches DP or DN.
*   SHP = 1: P's T closes (only after G has opened: its gate is NOR(not SHP, G's gate)), XP follows IN and DP moves
*   by alpha (XP - X0); SHP falls: T opens at once and XP holds V(k). SHN the same for N and V(k + 1).
*   So DP - DN = alpha (V(k) - V(k + 1)); the common mode stays near VCM (architecture, "One comparison").
* The core puts DN on the comparator's INP, so CMPO = 1 means V(k + 1) > V(k) ("rose").
* Every switch conducts at 1.62 V, -40 C, slow: T carries plates at 0..0.6 V with its gate at VDD (nfet_01v8_lvt,
* Vgs >= 1.0 V), G and Z carry VSS (Vgs = VDD); B carries VCM (0.79-0.97 V) as an lvt transmission gate (design review L1: a regular W = 4/8 gate at
* mid-rail was ~240 kohm at slow and cold).
* The ripple filter is the core's resistor (res_high_po W=0.35 L=8, ~8.1 kohm) into C_X (+ C_H in series with the
* floating output): tau ~7 ns while T is closed.
* Ports: VDD VSS IN VCM SHR SHP SHN DP DN   (controls: 1 = switch closed)
.subckt sh_bp VDD VSS IN VCM SHR SHP SHN DP DN

* ---- hold capacitors: cap_mim_m3_1, top plate (c0) on the floating output, met3 bottom plate on X ----
* 1.5 pF: alpha = C_H / (C_H + output parasitics + the comparator's 270 um^2 pair, ~0.3 pF) ~0.82; kT/C 53 uV
XCHP DP XP sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ 1.5 pF ((27.24+0.15)^2 um^2 at 2 fF/um^2), half P
XCHN DN XN sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ 1.5 pF, half N, its own instance
* ---- filter capacitors on X: 0.6 pF, so that X carries ~0.86 pF with C_H's series path as before; with the core's
* 8.1 kohm tau ~7 ns cuts the detector's 790 MHz ripple (DR6) and
* holds X against the comparator's kickback through C_H; 0.5 pF left 0.59 mV p-p at the S/H input pin at fast (with
* T at 4 um), against 0.5: the pin sees the ripple divided by R_filter against R_T + 1/(w C_X) ----
XCXP XP VSS sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 $ 0.6 pF ((17.17+0.15)^2 um^2 at 2 fF/um^2), half P
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 W=17.17 L=17.17 $ 0.6 pF, half N

* ---- T: IN to X, nfet_01v8_lvt, gate at VDD when on: Vgs >= 1.0 V at 1.62 V with X <= 0.6 V; W = 6 um (inside the
* 5-7 um bin), ~0.4 kohm: the ripple at the S/H input pin is the detector's ripple divided by R_filter against
* (R_T + 1/(w C_X)), and W = 1.5 um (~1.5 kohm) left 0.74 mV p-p at tt against 0.5; its opening charge moves X a few mV,
* alike in both halves (each opens from the same level with the same timing) ----
XMTP IN TPG XP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ T, half P
XMTN IN TNG XN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ T, half N
* ---- G: joins XP and XN while SHR is high, and Z ties both to VSS then, so X0 = 0 V: the plates need no discharge in
* the detector's 25 ns reset (with the plates only joined, X0 ~0.4 V left 25-30 mV on the plate at the reset's end),
* and after DONE (SHR parked high) no plate floats on off switches alone (a parked plate held only by off devices
* was the suspect of array_hd3's stalled steps). Regular nfet_01v8: on, both ends sit at VSS (Vgs = VDD); off, a
* held plate at ~0.4 V sees Vgs = 0 V on the low side (an lvt device would leak it away). W = 1.5 um (1-3 um bin).
* An opening's charge lands on a plate before its read, which T overwrites: it does not reach DP - DN ----
XMG XP GG XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ G
XMZP XP GG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Z, half P
XMZN XN GG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Z, half N
* ---- B: output to VCM, lvt transmission gate; it settles each output to VCM within 25 ns from the last kickback
* (~0.15 V) on 1.8 pF: nfet 3 x 4 um (3-5 um bin) and pfet 6 x 4 um at L = 0.35 (lvt pfet minimum), ~1 kohm at slow ----
XMBPN DP BN VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ B, half P
XMBPP DP BP VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ B, half P
XMBNN DN BN VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ B, half N
XMBNP DN BP VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ B, half N

* ---- control: B's gates (BN = SHR, BP = not SHR) hang on one node pair, so both B open at one instant ----
XMR1N BP SHR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ SHR inverter
XMR1P BP SHR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives two 24 um B pfets
XMR2N BN BP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ SHR buffer
XMR2P BN BP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ drives two 12 um B nfets
* G's gate: BN through two slow inverters (L = 1 um, ~0.5-1 ns each) and a buffer pair: G opens ~1-2 ns after B
XMD1N GD1 BN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMD1P GD1 BN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMD2N GD2 GD1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMD2P GD2 GD1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMG1N GB GD2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ sharpens the edge
XMG1P GB GD2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharpens the edge
XMG2N GG GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ G's gate
XMG2P GG GB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ G's gate
* GGD: GG through two more slow inverters: T's enable comes ~1 ns after G's gate has fallen, when G is off (with GG
* itself, T closed 80 ps after GG crossed mid-rail, G still conducting)
XMD3N GD3 GG VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMD3P GD3 GG VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMD4N GGD GD3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XMD4P GGD GD3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
* T's gates: TPG = NOR(not SHP, GGD): T closes only once G is open, and opens one gate delay after SHP falls
XMP1N SPB SHP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ not SHP
XMP1P SPB SHP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ not SHP
XMP2A TPA GGD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pull-up
XMP2B TPG SPB TPA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pull-up
XMP2C TPG SPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR pull-down
XMP2D TPG GGD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR pull-down
XMN1N SNB SHN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ not SHN, as P's
XMN1P SNB SHN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ not SHN
XMN2A TNA GGD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pull-up
XMN2B TNG SNB TNA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR series pull-up
XMN2C TNG SNB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR pull-down
XMN2D TNG GGD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR pull-down

* ---- estimated wire loads (matched between the halves) ----
Cw_xp XP VSS 30f $ C_H met3 bottom plate and C_X strap (~2% of 1.5 pF), half P
Cw_xn XN VSS 30f $ the same, half N
Cw_dp DP VSS 1f $ top plate strap to the B switch, ~20 um of met4
Cw_dn DN VSS 1f $ top plate strap, half N
.ends sh_bp
