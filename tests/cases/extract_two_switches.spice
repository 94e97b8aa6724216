* Self-made test input for layout/merge_fingers.py: a flat extraction as Magic writes it, two switches of one
* unit, the first drawn as three fingers (one of them turned round), the second as two, with a MIM, a resistor
* and a wiring capacitor around them.
.subckt dtc_array RF VSS VDD G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0
X0 xu4_0_m xu4_0_g1 xu4_0_t xu4_0_pw sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=0.17
X1 xu4_0_t RF sky130_fd_pr__cap_mim_m3_1 l=8.79 w=8.79
X2 xu4_0_t xu4_0_g1 xu4_0_m xu4_0_pw sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.31 as=1.2 ps=8.6 w=4 l=0.17
X3 xu4_0_m xu4_0_g2 xu4_0_b xu4_0_pw sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.7 ps=5 w=4 l=0.17
X4 net_1_2 xu4_0_g1 VSS sky130_fd_pr__res_high_po_0p35 l=25
X5 xu4_0_m xu4_0_g1 xu4_0_t xu4_0_pw sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.31 as=0.62 ps=4.31 w=4 l=0.17
X6 xu4_0_b xu4_0_g2 xu4_0_m xu4_0_pw sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.5 ps=4 w=4 l=0.17
Cw0 xu4_0_m xu4_0_t 1.0e-14
.ends dtc_array
