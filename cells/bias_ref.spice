* bias_ref: beta-multiplier (constant-gm) reference with start-up, and the bias levels of slot-tune.
* Ports: VDD VSS EN IBD VBD VCM VOFF
*   IBD  gate of the detector's nfet sink mirror: nfet_01v8 L=2 at 1 uA per um of width at tt (XMNIB is W=2,
*        2 uA); pkdet's W=12 L=2 sink takes 13 uA at tt (10 slow, 17 fast). Same L, drain at 0.3-1.2 V, fingers
*        of 2 um or wider.
*   VBD  follower gate bias = V_GS(XMNVBD) + 2 uA x XRVBD: 0.71 V at tt (0.77 slow, 0.66 fast). XMNVBD is pkdet's
*        follower at its density (nfet_01v8_lvt L=0.15, 0.75 uA/um, no body effect), so VBD - V_GS(follower)
*        ~ 2 uA x XRVBD; an lvt source follower drives the port.
*        Move it with XRVBD's length: ~20 mV per 10 um (res_high_po W=0.35 is ~1 kohm/um).
*   VCM  S/H common mode ~VDD/2: lvt source follower on an EN-gated string VDD-R-replica-R-diode-VSS with
*        equal R (the two V_GS nearly cancel); 3.6 pF MIM on the node.
*   VOFF ~1.0 V at 1.8 V: flipped voltage follower on a second, always-on string (lvt input, lvt pfet shunt
*        from VDD); 21.8 pF MIM on the node.
* EN = 1: all on. EN = 0: IBD, VBD, VCM and their branches carry no current and sit at VSS; the core
* and VOFF stay alive. Supply current (bias_startup, tt, 1.8 V): see the design notes, the reference's items 5-7.
* The core's two-mirror loop has a gain below one at its operating point; VOFF's follower is the one feedback
* loop (bench voff_loop). No deep n-well: each lvt follower and its replica share the substrate body and sit at the same
* source voltage, so their body effects match. (A deep n-well would need the kit's pw2dn junction, whose series
* resistance scales to ~1e-11 ohm and breaks ngspice's transient on any p-well node that is not stiff.)

.subckt bias_ref VDD VSS EN IBD VBD VCM VOFF

* ---- core: nfet pair with ratio K = 8 and source resistor; pfet 1:1 mirror on top ----
* mirror unit: one pfet_01v8 finger W=2 L=1 at 0.5 uA; every mirror pfet has 2 um fingers (narrow-width
* Vth shift would skew the ratios); moderate inversion keeps |V_GS| ~1.1 V for headroom at 1.62 V slow
XM3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ mirror diode, 4 units, 2 uA
XM4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, feeds XM1
* XM1 at 0.5 uA/um and L=2: weak-to-moderate inversion, I ~ n UT ln(K) / Rs; W L = 8 um^2 for matching
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, sets VN
XM2 VP VN NR VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ K = 8 x XM1, one device
* Rs: 2 uA from a delta-V_GS of ~85 mV; W=1 for matching and low 1/f noise
XRS NR VSS VSS sky130_fd_pr__res_high_po W=1 L=130 $ ~43 kohm

* ---- start-up ----
* XMSU1 is a weak pull-up (the only static cost, ~0.7 uA at tt); XMSU2 (a copy of XM1, 2 uA) pulls SU low
* once the core runs, and XMSU3 is then off. From 0 V, SU follows VDD and XMSU3 pulls VP toward VSS, so the
* pfet mirror drives XM1 until VN rises. (An injector from VP into VN instead can pin VP at VN: a dead state
* at slow, cold, where the pfets need |V_GS| > 1.1 V.)
XMSU1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: weak
XMSU2 SU VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA > pull-up at every corner
XMSU3 VP SU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector VP -> VSS

* ---- EN inverter (ENB = 1 turns the outputs off) ----
XMI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gates only
XMI2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size

* ---- IBD: 2 uA into a diode at the detector sink's density ----
XMPIB PIB VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units = 2 uA
XMSIB IBD ENB PIB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN switch, mV drop
XMNIB IBD IBD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/um, L=2 as the detector's sink
XMDIB IBD ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN=0: IBD to VSS
* 0.25 pF holds IBD against the detector drains' Cgd kicks; C/gm ~10 ns
XCIB IBD VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.25 pF

* ---- VBD: lvt source follower on a string VDD - 2 uA - shift - R - replica - VSS ----
* The string's node VBX = V_GS(XMNVBD) + 2 uA x XRVBD is the level; the follower copies it to VBD with ~11 kohm
* out (the string alone: ~100 kohm against pkdet's kicks through its gate-bias resistors: design notes). XMNLS and
* XMFBD run at one density and one source voltage, so V_GS(XMNLS) cancels V_GS(XMFBD).
XMPBD PBD VP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units = 2 uA
XMSBD VBG ENB PBD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN switch
* 0.2 uA/um: VBG 0.57 V above VBX at tt, 0.64 V at slow, leaving XMPBD 0.22 V at 1.62 V (VBD 2.7 mV under the string's)
XMNLS VBG VBG VBX VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ level shift, follower's twin
XRVBD VBX NBD VSS sky130_fd_pr__res_high_po W=0.35 L=86 $ ~86 kohm: ~0.17 V over the replica; the length moves VBD
XMNVBD NBD NBD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.7 L=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ pkdet follower replica, 2 uA
XMDBG VBG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN=0: VBG to VSS
* 0.5 pF: the follower's gate stays put while its source is kicked
XCBG VBG VSS sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 $ 0.5 pF
XMFBD VDD VBG VBD VSS sky130_fd_pr__nfet_01v8_lvt W=15 L=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ VBD follower, 1/gm ~11 kohm
* 3 uA sink (5.4 uW): a copy of XM1 and a half copy, each in its own model bin's fingers
XMKBD KBD VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, copy of XM1
XMKBH KBD VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, half of XM1
XMSKB VBD EN KBD VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN switch of the sink
XMDBD VBD ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN=0: VBD to VSS
* 3.6 pF: holds VBD against the detector's kicks through its gate-bias resistors (~50 ns tails each read);
* RF leaking back meets ~56 ohm at 790 MHz (decoupling: one m= draw is fine)
XCBD VBD VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2 $ 3.6 pF

* ---- VOFF: string VDD - R1 - replica - R2 - diode - VSS, always on (~1 uA); flipped voltage follower ----
* VRO = r VDD + (1 - r) V_D - r V_GS(replica), r = R2/(R1 + R2) ~0.69: ~1.0 V at tt
XRO1 VDD VGO VSS sky130_fd_pr__res_high_po W=0.35 L=280 $ ~280 kohm
* replica at 1 uA / 20 um; the input at I_X ~2-4 uA / 40 um sits ~30 mV lower: VOFF ~1.0 V at tt
XMROF VGO VGO VRO VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ replica
XRO2 VRO NDO VSS sky130_fd_pr__res_high_po W=0.35 L=620 $ ~620 kohm
XMDOF NDO NDO VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ offsets most of V_GS
* Loop: VOFF low -> XMFOF pulls VXO down -> XMSOF sources from VDD. XMFOF's current is V_SG(XMSOF) / R_X, the
* rest of the sink goes through XMSOF; loop gain ~gm(XMSOF) R_X. Stability: bench voff_loop.
XMFOF VXO VGO VOFF VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ input, lvt for headroom
XRXO VDD VXO VSS sky130_fd_pr__res_high_po W=0.35 L=120 $ R_X ~120 kohm: VXO's pole above the loop's crossover
* shunt: ~0.5 mA at V_SG 0.9 V at ss, -40 C (a burst's ~8 pC in tens of ns); L=0.5, not 0.35: at ff, 85 C a
* W=40 L=0.35 leaked ~5.6 uA at V_SG = 0, nearly the whole sink, and VOFF could not be pulled back down
XMSOF VOFF VXO VDD VDD sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.3 $ shunt
* regular-Vt diode: strong only at ff, where it lifts VXO back after a burst before the shunt overshoots VOFF
XMCOF VXO VXO VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ VXO clamp
XMKOF VOFF VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA sink, copy of XM1
* EN = 1: 4.5 uA more, the loop's gain and speed while the reads are taken
XMKOE KOE VN VSS VSS sky130_fd_pr__nfet_01v8 W=9 L=2 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ 4.5 uA, 2.25 copies of XM1
XMSOE VOFF EN KOE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN switch of the sink
* the input's gate stays put while its source dips; R1 C = 0.3 us at power-up (3 pF held VOFF back ~0.5 us)
XCGO VGO VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF
* 12 x 1.82 pF on VOFF: the first ns of a burst, and the loop's dominant pole (decoupling: one m= draw is fine)
XCOF VOFF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=12 $ 21.8 pF

* ---- VCM: EN-gated string VDD - R - replica - R - diode - VSS with equal R: VRC ~ VDD/2; lvt follower ----
XMSCD RC0 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN switch of the string
XRC1 RC0 VGC VSS sky130_fd_pr__res_high_po W=0.35 L=448 $ ~450 kohm, ~1 uA
XMRCM VGC VGC VRC VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica, 0.2 uA/um
XRC2 VRC NDC VSS sky130_fd_pr__res_high_po W=0.35 L=448 $ equal to XRC1
* regular-Vt diode: its V_GS is close to the lvt replica's with body effect at 0.9 V, so VRC ~ VDD/2
XMDCM NDC NDC VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ offsets V_GS
XMDGC VGC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN=0: gate to VSS
* follower: 2 uA at 0.2 uA/um, 1/gm ~20 kohm; with 3.6 pF, tau ~75 ns
XMFCM VDD VGC VCM VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ VCM follower
XMKCM KCM VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA sink
XMSKC VCM EN KCM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ EN switch of the sink
XMDCV VCM ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ EN=0: VCM to VSS
XCGC VGC VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.25 pF on the follower gate
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2 $ 3.6 pF: a 5 fC S/H kick moves VCM 1.4 mV, ~0.4 mV left at the sample

* ---- estimated wire loads ----
Cw_vn VN VSS 10f $ VN to 5 nfet gates, ~100 um of met1
Cw_vp VP VSS 15f $ VP to 6 pfet gates, ~150 um of met1
Cw_ibd IBD VSS 20f $ IBD to the detector, ~200 um of met2
Cw_vbd VBD VSS 20f $ VBD to the detector, ~200 um of met2
Cw_vcm VCM VSS 30f $ VCM to the S/H, ~300 um of met2
Cw_voff VOFF VSS 40f $ VOFF to the drivers, ~400 um of met2
Cw_enb ENB VSS 5f $ ENB to 8 gates inside the cell
.ends bias_ref
