* cmp_sa: StrongARM latch comparator with an SR latch, for the slot-tune detector, SKY130.
* CK = 0: reset, P, Q, XA, XB and the tail node TS precharged to VDD, tail off: every internal node is held, so
* nothing floats between the two inputs while they are read (design review T1: a floating tail crept 28-39 mV
* and pulled a held input by up to 10 mV); the SR latch holds the last decision on OUT.
* CK = 1: the input pair discharges P and Q, the cross-coupled pair regenerates, XA (INP > INN) or XB falls,
* and the SR latch (NOR pair behind two inverters) sets OUT = 1 (INP > INN) or OUT = 0, always at a rail.
* At an exact tie (no tone) the decision still resolves within CK's 25 ns (cmp_zero; the opposite of the previous one),
* so OUT is at a rail when the logic reads it (DR9).
* Ports: VDD VSS INP INN CK OUT   (input common mode ~VCM, 0.79-0.97 V, from sh_bp; in the core INP = DN)
.subckt cmp_sa VDD VSS INP INN CK OUT

* ---- input pair: nfet_01v8_lvt, W L = 270 um^2 each, 6 um fingers, L = 3 (both inside a model bin) ----
* lvt: the input common mode is VCM, 0.78 V at slow (1.62 V, -40 C), where a regular-Vt pair of L = 4 barely
* conducted and did not decide within 25 ns (read_pair at slow: CMPO stayed 0 against DN - DP = 6.4 mV).
* The lvt coefficient is 5.46 mV um, not nfet_01v8's 3.36: 0.33 mV per device, 0.47 mV for the pair. Held off in
* reset (source at VDD), its input is ~1.1 fF/um^2 of depleted gate, which sh_bp's C_H (1.5 pF) keeps at alpha ~0.82
XM1 P INP TS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=90 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ input, INP side
XM2 Q INN TS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=90 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ input, INN side
* tail: W/L = 2/0.5 limits the peak current to ~50 uA (supply spike, kickback into the S/H outputs)
XMT TS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clocked tail
* tail hold: TS at VDD while CK = 0 (T1: one pfet here cut the held-input drift to 2-3 uV); minimum device
XMRT TS CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ holds TS

* ---- regenerative latch: the nfets set most of its offset (P and Q are near VSS when XA, XB part, so their
* Vth difference meets DP - DN times an integration gain of only ~5); W L = 12 um^2 at L = 0.5 for speed ----
XM3 XA XB P VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ latch nfet, A side
XM4 XB XA Q VSS sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ latch nfet, B side
XM5 XA XB VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch pfet, A side
XM6 XB XA VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch pfet, B side

* ---- precharge: XA, XB on CK (small pfets); P, Q on CKD, wide: their Vth sets P's and Q's start ----
XMRA XA CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset XA
XMRB XB CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset XB
XMRP P CKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ reset P, 1.5 um fingers
XMRQ Q CKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 $ reset Q

* ---- CKD: CK delayed ~1 ns (two slow inverters, a sharp pair): P and Q stay held while the pair's channel forms,
* whose charge otherwise lifted them ~0.9 V over VDD into the pfets' drain junctions; a longer hold slowed the
* decision at slow and raised the latch nfets' share of the offset ----
XKD1N CKB1 CK VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XKD1P CKB1 CK VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XKD2N CKB2 CKB1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XKD2P CKB2 CKB1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ slow inverter
XKD3N CKB3 CKB2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ sharpens the edge
XKD3P CKB3 CKB2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sharpens the edge
XKD4N CKD CKB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drives XMRP, XMRQ
XKD4P CKD CKB3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives XMRP, XMRQ

* ---- XA/XB buffers: identical inverters, so both latch nodes carry the same load in every reset ----
* (first cut hung NAND gates directly on XA/XB: one NAND's pull-down channel was formed and the other's not, so the
* loads depended on the stored decision and the comparator repeated its last decision against 1 mV inputs)
XIAP SA XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ SA = not XA
XIAN SA XA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ SA = not XA
XIBP SB XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ SB = not XB
XIBN SB XB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ SB = not XB

* ---- SR latch of two NOR2 (active-high set/reset): OUT = NOR(SB, OUTB), OUTB = NOR(SA, OUT) ----
* SA rises (INP > INN) -> OUTB = 0 -> OUT = 1; in reset SA = SB = 0 and the latch holds; minimum devices
XLA1 LA SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ NOR A series pull-up
XLA2 OUT OUTB LA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ NOR A series pull-up
XLA3 OUT SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR A pull-down
XLA4 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR A pull-down
XLB1 LB SA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ NOR B series pull-up
XLB2 OUTB OUT LB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ NOR B series pull-up
XLB3 OUTB SA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR B pull-down
XLB4 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ NOR B pull-down

* ---- estimated wire loads (matched between the sides) ----
Cw_xa XA VSS 1f $ latch node to its inverter, ~20 um of met1
Cw_xb XB VSS 1f $ latch node to its inverter, ~20 um of met1
Cw_out OUT VSS 2f $ to the logic's input pin, ~40 um of met2
.ends cmp_sa
