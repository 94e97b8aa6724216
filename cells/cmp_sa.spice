* cmp_sa: StrongARM latch comparator with an SR latch, for the slot-tune detector, SKY130.
* CK = 0: reset, P, Q, XA, XB precharged to VDD, tail off; the SR latch holds the last decision on OUT.
* CK = 1: the input pair discharges P and Q, the cross-coupled pair regenerates, XA (INP > INN) or XB falls,
* and the SR latch (NOR pair behind two inverters) sets OUT = 1 (INP > INN) or OUT = 0, always at a rail.
* At an exact tie (no tone) the decision still resolves within a few ns (simulated: the opposite of the previous one),
* so OUT is at a rail when the logic reads it (DR9).
* Ports: VDD VSS INP INN CK OUT   (input common mode ~0.9 V, from sh_bp)
.subckt cmp_sa VDD VSS INP INN CK OUT

* ---- input pair: W L = 40 um^2 each ----
* sigma_Vth = 3.36 mV um / sqrt(40) = 0.53 mV per device, 0.75 mV for the pair (budget 1 mV with the S/H and latch);
* L = 4 um: low gm/Cgs does not matter with 25 ns to decide, and the pair works near weak inversion (high gm/I), so the
* latch's own mismatch is divided by a large integration gain. Its ~0.12 pF input (tail off) sets sh_bp's alpha ~0.8,
* and its kickback (~160 mV common mode on DP/DN as the tail turns on) is why sh_bp holds X on a capacitor
XM1 P INP TS VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input, INP side
XM2 Q INN TS VSS sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input, INN side
* tail: W/L = 2/0.5 limits the peak current to ~50 uA (supply spike, kickback into the S/H outputs)
XMT TS CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail

* ---- regenerative latch: W L = 1 um^2, so its mismatch (3.4 mV n, 5.9 mV p) referred through the integration gain
* stays ~0.2-0.3 mV ----
XM3 XA XB P VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nfet, A side
XM4 XB XA Q VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch nfet, B side
XM5 XA XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet, A side
XM6 XB XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet, B side

* ---- precharge: minimum pfets, ~20 fF per node in a few ns ----
XMRA XA CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset XA
XMRB XB CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset XB
XMRP P CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset P
XMRQ Q CK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset Q

* ---- XA/XB buffers: identical inverters, so both latch nodes carry the same load in every reset ----
* (first cut hung NAND gates directly on XA/XB: one NAND's pull-down channel was formed and the other's not, so the
* loads depended on the stored decision and the comparator repeated its last decision against 1 mV inputs)
XIAP SA XA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SA = not XA
XIAN SA XA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ SA = not XA
XIBP SB XB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SB = not XB
XIBN SB XB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ SB = not XB

* ---- SR latch of two NOR2 (active-high set/reset): OUT = NOR(SB, OUTB), OUTB = NOR(SA, OUT) ----
* SA rises (INP > INN) -> OUTB = 0 -> OUT = 1; in reset SA = SB = 0 and the latch holds; minimum devices
XLA1 LA SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR A series pull-up
XLA2 OUT OUTB LA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR A series pull-up
XLA3 OUT SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR A pull-down
XLA4 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR A pull-down
XLB1 LB SA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR B series pull-up
XLB2 OUTB OUT LB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR B series pull-up
XLB3 OUTB SA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR B pull-down
XLB4 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR B pull-down

* ---- estimated wire loads (matched between the sides) ----
Cw_xa XA VSS 1f $ latch node to its inverter, ~20 um of met1
Cw_xb XB VSS 1f $ latch node to its inverter, ~20 um of met1
Cw_out OUT VSS 2f $ to the logic's input pin, ~40 um of met2
.ends cmp_sa
