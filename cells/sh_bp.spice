* sh_bp: bottom-plate sampled sample-and-hold for the slot-tune detector, two matched halves, SKY130.
* Each half: input switch T (SHT) from its input to plate X, capacitor C_H from X to the output, output switch B
* (SHB) from the output to VCM. With both closed the output sits at VCM and C_H holds X - VCM.
* SHB opens: the output floats and keeps that charge (the sample of V(k)); SHT opens ~1 ns later (delay below), so
* its charge injection never reaches the held charge. SHT closes again: X goes to V(k+1) and the output moves by
* alpha (V(k+1) - V(k)), alpha = C_H / (C_H + output parasitics + comparator input).
* DN is the dummy half: the same switches, capacitors and controls, its input on VSS through a replica of the core's
* filter resistor, so both outputs see the same impedances when SHB opens and their injection cancels in DP - DN.
* (With the dummy input on VCM instead, every switch edge that disturbs VCM reached DP - DN differentially: 0.6 mV at
* a tie with VCM from 5 kohm, 11 mV from 20 kohm; on VSS it is < 0.05 mV and < 0.15 mV.)
* The ripple filter's capacitor is C_X on each half's plate X, here, not in the core: the comparator's ~160 mV
* common-mode kickback reaches X through C_H, and with X held only through the T switch (whose on-resistance depends
* on X's level, ~0.45 V on the signal half, 0 V on the dummy) the halves took it differently: 5.7 mV of offset per volt
* of level difference. With C_X directly on X: 0.3 mV per volt.
* The core's filter is then the resistor alone: OUT(pkdet) - R (res_high_po W=0.35 L=8, ~8.1 kohm) - IN;
* tau = (R + R_T) (C_X + C_H) ~ 9 ns while T is closed.
* Ports: VDD VSS IN VCM SHT SHB DP DN  (SHT/SHB = 1: switch closed; VCM ~0.9 V, the comparator's input common mode;
* VCM sees only the common-mode kicks of the B switches, ~0.1 mV differential error from 20 kohm)
.subckt sh_bp VDD VSS IN VCM SHT SHB DP DN

* ---- hold capacitors: cap_mim_m3_1, top plate (c0) on the floating output, met3 bottom plate on X ----
* 0.5 pF: alpha = 0.79 measured (comparator input in reset ~0.12 pF, switches and wires ~0.02 pF); kT/C 91 uV per sample;
* larger would slow the detector, which sees it through the filter (tau_det = C_total n Vt / I)
XCHP DP XP sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF ((15.66+0.15)^2 um^2 at 2 fF/um^2), signal half
XCHN DN XN sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF, dummy half, own instance

* ---- ripple-filter capacitors on X (0.5 pF): with the core's 8.1 kohm, tau ~ 9 ns cuts the detector's 790 MHz
* ripple ~45x (DR6); they hold X stiff against the comparator's kickback on both halves alike ----
XCXP XP VSS sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF filter capacitor, signal half, bottom plate on VSS
XCXN XN VSS sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF, dummy half
* ---- replica of the core's filter resistor for the dummy input (must stay equal to the core's XRLP) ----
XRRP VSS XR VSS sky130_fd_pr__res_high_po W=0.35 L=8 $ ~8.1 kohm, as the core's filter resistor

* ---- switches: transmission gates, the same in both halves ----
* T: X from ~0 (detector reset) to ~0.5 V; nfet W = 2 carries the low end, pfet W = 2 the top; ~1-2 kohm, adds to the
* filter's R. Its injection at opening moves X only (undone when T closes again); W = 8 moved X 5x more for nothing
XMTPN IN STI XP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ T, signal half
XMTPP IN STB XP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ T, signal half
XMTNN XR STI XN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ T, dummy half
XMTNP XR STB XN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ T, dummy half
* B: output to VCM (0.9 V, mid-rail: both devices work at Vgs ~ 0.7-0.9 V). When the detector's reset edges move X
* by ~0.45 V, the output is kicked by alpha x 0.45 V and B must bring it back within 0.1 mV in 73 ns: W = 1/2 um
* (~20 kohm) left 1.2 mV; W = 4/8 um (~3 kohm, tau ~ 2 ns) leaves 0.04 mV. n and p charges roughly cancel at 0.9 V,
* and what is left is matched by the dummy half
XMBPN DP SBI VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B, signal half
XMBPP DP SBB VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ B, signal half
XMBNN DN SBI VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ B, dummy half
XMBNP DN SBB VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ B, dummy half

* ---- control buffers: SHB through two inverters, SHT through two slow inverters and the same two ----
* SBI = SHB, SBB = not SHB; the B gates of both halves hang on the same two nodes, so they switch together
XMB1N SBB SHB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SHB inverter
XMB1P SBB SHB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SHB inverter
XMB2N SBI SBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SHB buffer
XMB2P SBI SBB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SHB buffer
* delay: two inverters of L = 1 um, W = 0.42 um: ~0.45 ns each, SHT opens ~0.9 ns after SHB at tt (2.3 ns with a
* 9 fF MIM load on each, dropped)
XMD1N SD1 SHT VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow inverter
XMD1P SD1 SHT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow inverter, pulls SD1 up as SHT falls
XMD2N SD2 SD1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow inverter, pulls SD2 down
XMD2P SD2 SD1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow inverter
XMT1N STB SD2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SHT inverter, as SHB's
XMT1P STB SD2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SHT inverter, as SHB's
XMT2N STI STB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SHT buffer
XMT2P STI STB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ SHT buffer

* ---- estimated wire loads (matched between the halves) ----
Cw_xp XP VSS 10f $ C_H met3 bottom plate to substrate (~2% of 0.5 pF), signal half
Cw_xn XN VSS 10f $ C_H met3 bottom plate, dummy half
Cw_dp DP VSS 1f $ top plate strap to the B switch, ~20 um of met4
Cw_dn DN VSS 1f $ top plate strap, dummy half
.ends sh_bp
