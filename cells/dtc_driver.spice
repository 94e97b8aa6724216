* dtc_driver: the five switch drivers of the slot-tune array, SKY130.
* Per bit: B -> inverter -> nb; nb -> gate driver -> G = B, low level VSS, high level VDD x R_B/(R_S + R_B) ~ VDD - 2%;
* nb -> inverter -> bb; bb -> channel driver -> CH = not B, high level VOFF (a transmission gate from VOFF: an
* nfet_01v8_lvt on nb and a pfet_01v8_lvt on bb), low level VSS (nfet on bb).
* Loads (per unit of the bit): G sees 2 x R_G = 50 kohm into ~2 x 100 fF of gate; CH sees R_CH 50k || 100k || 25k = 14.3 kohm
* into C_top + C_bot = 640 fF. Bit 4 (16 units): G 3.1 kohm / 3.2 pF, CH 0.9 kohm / 10 pF.
* Sizes keep each driver's on-resistance to <= ~25% of its bit's load (the switching time is the units' own RC).
* RF reaches CH through the off units' top-node R_CH (31 x ~1.6 V / 50 kohm ~ 1 mA peak at code 0 and +10 dBm):
* VOFF and each CH line carry a MIM decoupling capacitor so that this current does not modulate the off bias.
* The channel pull-up works at |Vgs| = VOFF only (0.9 V at 1.62 V): pfet_01v8 there (|Vth| ~0.65-0.75 V at ss and
* cold) left ~0.15-0.2 V of overdrive, and no bottom channel node of bit 4 crossed VOFF/2 within 150 ns after 31 -> 0
* at slow (design review L4). pfet_01v8_lvt (L >= 0.35, |Vth| ~0.45 V) at the same width gives ~0.45 V of overdrive.
* The gate's high level sits ~2% under VDD. On, a unit's channel carries ~1/4 of the port's swing (0.40 V peak at
* +10 dBm) and its gate, behind R_G = 100 kohm and that resistor's substrate capacitance, follows it only ~96%: with
* G at VDD the on devices' peak |Vgs|, |Vgd| was VDD + ~0.02 V, 1.999-2.001 V at every 1.98 V point against the 1.98 V
* limit (array_hd3, schematic). No tracking short of 100% gets the peak to VDD or under, so the on state needs a DC
* margin; a longer R_G tracks worse (more substrate capacitance). G high = VDD x 490k/(490k + 10k + ~0.7k of pfet)
* = 1.942 V at 1.98 V leaves a peak of 1.949-1.954 V at 1.98 V (array_hd3, schematic with dummy units, tt/slow/fast,
* -40/85 C; 1.601-1.605 V at 1.62 V on the schematic before it). Cost: R_on ~3% higher at 1.62 V, Q at Cmax 29.94
* against 30.38 with G at VDD at slow, 85 C, 1.62 V (array_ac, schematic with the estimated loads; 26.98 on the present
* one; at tt and fast Q rose by up to 0.8: the line rides at RF and R_G loses less), and 4 uA per gate line that is
* on (<= 20 uA at code 31, 1.98 V).
* The rise: an nfet_01v8_lvt follower (gate on bb) takes G past VDD/2 fast and stops ~0.6 V under VDD; the pfet
* switch and R_S finish the rise; R_B bleeds the line only while the bit is on. R_S and R_B are one res_high_po width,
* so the level is a ratio of like resistors.
* Through R_S alone bit 4's gates reached only 1.02 V of 1.58 V 50 ns after a turn-on at slow (design notes, the
* array's item 18). Bits 4-2 add a boost: the same divider at 1/k of its resistance (k = 10, 5, 2: k copies of R_S,
* switches k times wider), on from the turn-on until an RC delay on bb ends (~0.15 us at slow), re-armed at once by
* the turn-off. Equal ratios, so the level does not step when the boost leaves (R_S/k first, then R_B/k); no static
* cost. The units' own R_G (100 kohm) then sets the rest: ~30 ns at slow. At RF the line sits behind ~11 kohm and rides
* with its gates, which adds a little to their tracking (peak excess over the DC Vgs 0.015-0.019 V against ~0.02 V).
* The channel's on level cannot take the margin instead: CH falls through VOFF/2 on the pull-down nfet into bit 4's
* 10 pF, and a level ~40 mV above VSS that does not slow that fall needs a source of <= ~0.2 kohm: ~0.2 mA static.
* Model bins (design review L9): every finger width sits inside one of the kit's bins, away from its edges:
* nfet_01v8 at L = 0.15 in fingers of 1.25-2 um (the 1-3 um bin, whose card keeps eta0 and u0 alike at tt, ss and ff),
* pfet_01v8 at L = 0.15 in fingers of 1.5-2 um, pfet_01v8_lvt at L = 0.35 in fingers of 4 um (3-5 um bin),
* nfet_01v8_lvt at L = 0.15 in fingers of 2 or 4 um.
* (nfet_01v8 W = 1, 3 and 5 um sit on bin edges; W = 6 as 2 or 3 fingers gave u0 < 0 at ff, 85 C.)
* Ports: VDD VSS VOFF B4 B3 B2 B1 B0 G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0
.subckt dtc_driver VDD VSS VOFF B4 B3 B2 B1 B0 G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0
* ---- bit 4: 16 units ----
XMI4N nb4 B4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input inverter: ~2 fF of input load, drives 2 stages
XMI4P nb4 B4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ input inverter, pfet 2x for ~equal edges
XMG4N G4 nb4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ G = B: pulls 32 gate resistors to VSS, well under the 3.125 kohm load
XMG4F VDD bb4 G4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ G = B, fast part of the rise: lvt follower to ~VDD - 0.6 V, past VDD/2 at every corner
XMG4P gp4 nb4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ G = B, end of the rise: switch of the high-level divider (~0.7 kohm)
XRGS4 gp4 G4 VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ R_S 10 kohm: high level = VDD x R_B/(R_S + R_B) ~ VDD - 2%
XRGB4 G4 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=490 $ R_B 490 kohm: bleeds 4 uA at 1.98 V only while the bit is on
* boost: the same divider at 1/10 of the resistance for ~0.1 us after the bit turns on (delay RC ~0.2 us)
XMG4A pa4 nb4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ boost switch, on with the bit
XMG4B pb4 bbd4 pa4 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 $ boost switch, off once the delay ends
XRGS4B pb4 G4 VSS sky130_fd_pr__res_high_po W=0.35 L=10 m=10 $ R_S/10: 10 copies of R_S, heads and all; the two switches are 2 x 20 x R_S's pfet
XRGB4B G4 qb4 VSS sky130_fd_pr__res_high_po W=0.35 L=48.6 $ R_B/10 with one head: same ratio, so no step when the boost ends
XMG4C qb4 nbe4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ boost's R_B switch
XRD4 bb4 dl4 VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ delay 200 kohm
XMD4R dl4 nb4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ re-arms the delay at once when the bit turns off
XCD4D dl4 VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ delay 1 pF
XMD4N nbd4 dl4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay inverter, long L against its slow input
XMD4P nbd4 dl4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ delay inverter
XME4N bbd4 nbd4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delayed bb
XME4P bbd4 nbd4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ delayed bb
XMF4N nbe4 bbd4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one stage later: R_B/k leaves after R_S/k
XMF4P nbe4 bbd4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ one stage later
XMB4N bb4 nb4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver of the channel stage
XMB4P bb4 nb4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ pre-driver, pfet 2x
XMC4N CH4 bb4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ CH = 0 (on): ~82 ohm vs the bit's 0.894 kohm R_CH load
XMC4U VOFF nb4 CH4 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ CH = VOFF (off), first part of the rise: gate at VDD, Vgs = VDD - CH, strong while CH is low
XMC4P CH4 bb4 VOFF VOFF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ CH = VOFF (off), end of the rise: lvt, |Vgs| = VOFF; own n-well on VOFF (no body effect), off with gate at VDD
* ---- bit 3: 8 units ----
XMI3N nb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input inverter: ~2 fF of input load, drives 2 stages
XMI3P nb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ input inverter, pfet 2x for ~equal edges
XMG3N G3 nb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ G = B: pulls 16 gate resistors to VSS, well under the 6.25 kohm load
XMG3F VDD bb3 G3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ G = B, fast part of the rise: lvt follower to ~VDD - 0.6 V, past VDD/2 at every corner
XMG3P gp3 nb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ G = B, end of the rise: switch of the high-level divider (~0.7 kohm)
XRGS3 gp3 G3 VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ R_S 10 kohm: high level = VDD x R_B/(R_S + R_B) ~ VDD - 2%
XRGB3 G3 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=490 $ R_B 490 kohm: bleeds 4 uA at 1.98 V only while the bit is on
* boost: the same divider at 1/5 of the resistance for ~0.1 us after the bit turns on (delay RC ~0.2 us)
XMG3A pa3 nb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ boost switch, on with the bit
XMG3B pb3 bbd3 pa3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ boost switch, off once the delay ends
XRGS3B pb3 G3 VSS sky130_fd_pr__res_high_po W=0.35 L=10 m=5 $ R_S/5: 5 copies of R_S, heads and all; the two switches are 2 x 10 x R_S's pfet
XRGB3B G3 qb3 VSS sky130_fd_pr__res_high_po W=0.35 L=97.6 $ R_B/5 with one head: same ratio, so no step when the boost ends
XMG3C qb3 nbe3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ boost's R_B switch
XRD3 bb3 dl3 VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ delay 200 kohm
XMD3R dl3 nb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ re-arms the delay at once when the bit turns off
XCD3D dl3 VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ delay 1 pF
XMD3N nbd3 dl3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay inverter, long L against its slow input
XMD3P nbd3 dl3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ delay inverter
XME3N bbd3 nbd3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delayed bb
XME3P bbd3 nbd3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ delayed bb
XMF3N nbe3 bbd3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one stage later: R_B/k leaves after R_S/k
XMF3P nbe3 bbd3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ one stage later
XMB3N bb3 nb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pre-driver of the channel stage
XMB3P bb3 nb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver, pfet 2x
XMC3N CH3 bb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ CH = 0 (on): ~164 ohm vs the bit's 1.79 kohm R_CH load
XMC3U VOFF nb3 CH3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CH = VOFF (off), first part of the rise: gate at VDD, Vgs = VDD - CH, strong while CH is low
XMC3P CH3 bb3 VOFF VOFF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ CH = VOFF (off), end of the rise: lvt, |Vgs| = VOFF; own n-well on VOFF (no body effect), off with gate at VDD
* ---- bit 2: 4 units ----
XMI2N nb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input inverter: ~2 fF of input load, drives 2 stages
XMI2P nb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ input inverter, pfet 2x for ~equal edges
XMG2N G2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ G = B: pulls 8 gate resistors to VSS, well under the 12.5 kohm load
XMG2F VDD bb2 G2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ G = B, fast part of the rise: lvt follower to ~VDD - 0.6 V, past VDD/2 at every corner
XMG2P gp2 nb2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ G = B, end of the rise: switch of the high-level divider (~0.7 kohm)
XRGS2 gp2 G2 VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ R_S 10 kohm: high level = VDD x R_B/(R_S + R_B) ~ VDD - 2%
XRGB2 G2 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=490 $ R_B 490 kohm: bleeds 4 uA at 1.98 V only while the bit is on
* boost: the same divider at 1/2 of the resistance for ~0.1 us after the bit turns on (delay RC ~0.2 us)
XMG2A pa2 nb2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ boost switch, on with the bit
XMG2B pb2 bbd2 pa2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ boost switch, off once the delay ends
XRGS2B pb2 G2 VSS sky130_fd_pr__res_high_po W=0.35 L=10 m=2 $ R_S/2: 2 copies of R_S, heads and all; the two switches are 2 x 4 x R_S's pfet
XRGB2B G2 qb2 VSS sky130_fd_pr__res_high_po W=0.35 L=244.6 $ R_B/2 with one head: same ratio, so no step when the boost ends
XMG2C qb2 nbe2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ boost's R_B switch
XRD2 bb2 dl2 VSS sky130_fd_pr__res_high_po W=0.35 L=200 $ delay 200 kohm
XMD2R dl2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ re-arms the delay at once when the bit turns off
XCD2D dl2 VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ delay 1 pF
XMD2N nbd2 dl2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delay inverter, long L against its slow input
XMD2P nbd2 dl2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ delay inverter
XME2N bbd2 nbd2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ delayed bb
XME2P bbd2 nbd2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ delayed bb
XMF2N nbe2 bbd2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one stage later: R_B/k leaves after R_S/k
XMF2P nbe2 bbd2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ one stage later
XMB2N bb2 nb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pre-driver of the channel stage
XMB2P bb2 nb2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver, pfet 2x
XMC2N CH2 bb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ CH = 0 (on): ~247 ohm vs the bit's 3.58 kohm R_CH load
XMC2U VOFF nb2 CH2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CH = VOFF (off), first part of the rise: gate at VDD, Vgs = VDD - CH, strong while CH is low
XMC2P CH2 bb2 VOFF VOFF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ CH = VOFF (off), end of the rise: lvt, |Vgs| = VOFF; own n-well on VOFF (no body effect), off with gate at VDD
* ---- bit 1: 2 units ----
XMI1N nb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input inverter: ~2 fF of input load, drives 2 stages
XMI1P nb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ input inverter, pfet 2x for ~equal edges
XMG1N G1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ G = B: pulls 4 gate resistors to VSS, well under the 25 kohm load
XMG1F VDD bb1 G1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ G = B, fast part of the rise: lvt follower to ~VDD - 0.6 V, past VDD/2 at every corner
XMG1P gp1 nb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ G = B, end of the rise: switch of the high-level divider (~0.7 kohm)
XRGS1 gp1 G1 VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ R_S 10 kohm: high level = VDD x R_B/(R_S + R_B) ~ VDD - 2%
XRGB1 G1 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=490 $ R_B 490 kohm: bleeds 4 uA at 1.98 V only while the bit is on
XMB1N bb1 nb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pre-driver of the channel stage
XMB1P bb1 nb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver, pfet 2x
XMC1N CH1 bb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CH = 0 (on): ~494 ohm vs the bit's 7.15 kohm R_CH load
XMC1U VOFF nb1 CH1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CH = VOFF (off), first part of the rise: gate at VDD, Vgs = VDD - CH, strong while CH is low
XMC1P CH1 bb1 VOFF VOFF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ CH = VOFF (off), end of the rise: lvt, |Vgs| = VOFF; own n-well on VOFF (no body effect), off with gate at VDD
* ---- bit 0: 1 unit ----
XMI0N nb0 B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input inverter: ~2 fF of input load, drives 2 stages
XMI0P nb0 B0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ input inverter, pfet 2x for ~equal edges
XMG0N G0 nb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ G = B: pulls 2 gate resistors to VSS, well under the 50 kohm load
XMG0F VDD bb0 G0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ G = B, fast part of the rise: lvt follower to ~VDD - 0.6 V, past VDD/2 at every corner
XMG0P gp0 nb0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ G = B, end of the rise: switch of the high-level divider (~0.7 kohm)
XRGS0 gp0 G0 VSS sky130_fd_pr__res_high_po W=0.35 L=10 $ R_S 10 kohm: high level = VDD x R_B/(R_S + R_B) ~ VDD - 2%
XRGB0 G0 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=490 $ R_B 490 kohm: bleeds 4 uA at 1.98 V only while the bit is on
XMB0N bb0 nb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pre-driver of the channel stage
XMB0P bb0 nb0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver, pfet 2x
XMC0N CH0 bb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ CH = 0 (on): ~790 ohm vs the bit's 14.3 kohm R_CH load
XMC0U VOFF nb0 CH0 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CH = VOFF (off), first part of the rise: gate at VDD, Vgs = VDD - CH, strong while CH is low
XMC0P CH0 bb0 VOFF VOFF sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CH = VOFF (off), end of the rise: lvt, |Vgs| = VOFF; own n-well on VOFF (no body effect), off with gate at VDD
* ---- decoupling of the off-state bias (cap_mim_m3_1, 2 fF/um^2 on (W+0.15)(L+0.15)) ----
XCDV VOFF VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 $ 2.0 pF: ~100 ohm at 790 MHz for the ~1 mA of RF the off units return
XCD4 CH4 VSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1.0 pF: 200 ohm at 790 MHz, below the 219 ohm pfet; 0.2 ns with it
XCD3 CH3 VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 $ 0.5 pF, half of bit 4's for half the units
XCD2 CH2 VSS sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0 $ 0.25 pF
XCD1 CH1 VSS sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7 $ 0.125 pF
XCD0 CH0 VSS sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 $ 62 fF
.ends dtc_driver
