* cmp_sa: StrongARM latch comparator with an SR latch, for the slot-tune detector, SKY130.
* CK = 0: reset, P, Q, XA, XB and the tail node TS precharged to VDD, tail off: every internal node is held, so
* nothing floats between the two inputs while they are read (design review T1: a floating tail crept 28-39 mV
* and pulled a held input by up to 10 mV); the SR latch holds the last decision on OUT.
* CK = 1: the input pair discharges P and Q, the cross-coupled pair regenerates, XA (INP > INN) or XB falls,
* and the SR latch (NOR pair behind two inverters) sets OUT = 1 (INP > INN) or OUT = 0, always at a rail.
* At an exact tie (no tone) the decision still resolves within a few ns (simulated: the opposite of the previous one),
* so OUT is at a rail when the logic reads it (DR9).
* Ports: VDD VSS INP INN CK OUT   (input common mode ~VCM, 0.79-0.97 V, from sh_bp; in the core INP = DN)
.subckt cmp_sa VDD VSS INP INN CK OUT

* ---- input pair: nfet_01v8_lvt, W L = 90 um^2 each, 6 um fingers, L = 3 (both inside a model bin) ----
* lvt: the input common mode is VCM, 0.78 V at slow (1.62 V, -40 C), where a regular-Vt pair of L = 4 barely
* conducted and did not decide within 25 ns (read_pair at slow: CMPO stayed 0 against DN - DP = 6.4 mV).
* sigma_Vth ~3.4 mV um / sqrt(90) = 0.36 mV per device, 0.5 mV for the pair (budget 1 mV with the S/H and latch;
* the first cut's 40 um^2 pair with 1 um^2 latch devices gave 1.42 mV); long L: low gm/Cgs does not matter with 25 ns
* to decide, and the pair works near weak inversion (high gm/I), so the latch's own mismatch is divided by a large
* integration gain. Held off in reset (source at VDD), its input is overlap capacitance only, so sh_bp's alpha stays
* ~0.8; its kickback as the tail turns on comes after DP - DN has been read
XM1 P INP TS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ input, INP side
XM2 Q INN TS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ input, INN side
* tail: W/L = 2/0.5 limits the peak current to ~50 uA (supply spike, kickback into the S/H outputs)
XMT TS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ clocked tail
* tail hold: TS at VDD while CK = 0 (T1: one pfet here cut the held-input drift to 2-3 uV); minimum device
XMRT TS CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ holds TS

* ---- regenerative latch: W L = 6 um^2 (sigma 1.4 mV n, 2.4 mV p), referred to the input through the pair's
* integration gain ~0.1-0.2 mV (1 um^2 in the first cut added ~0.9 mV); 4 um fingers, L = 1.5, inside a bin ----
XM3 XA XB P VSS sky130_fd_pr__nfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch nfet, A side
XM4 XB XA Q VSS sky130_fd_pr__nfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch nfet, B side
XM5 XA XB VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch pfet, A side
XM6 XB XA VDD VDD sky130_fd_pr__pfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch pfet, B side

* ---- precharge: small pfets (1.5 um, inside a bin), ~30 fF per node in a few ns ----
XMRA XA CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset XA
XMRB XB CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset XB
XMRP P CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset P
XMRQ Q CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset Q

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
