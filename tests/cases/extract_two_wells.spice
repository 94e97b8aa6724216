* Self-made test input for layout/kit_junctions.py: a flat extraction of two units' wells as Magic writes them,
* xu4_0 and xu0_0 active, xd_0 a dummy, each with its two well capacitors, and other capacitors on the same nets.
.subckt dtc_array RF VSS VDD G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0
Cw1 xu4_0_dnw xu4_0_pw 1.70385e-14
Cw2 VSS xu4_0_dnw 2.9516e-14
Cw3 VSS xu4_0_pw 1.96696e-15
Cw4 xu4_0_b xu4_0_dnw 1.09307e-15
Cw5 xu0_0_pw xu0_0_dnw 1.70385e-14
Cw6 xu0_0_dnw VSS 2.9516e-14
Cw7 xd_0_dnw xd_0_pw 1.70385e-14
Cw8 VSS xd_0_dnw 3.003e-14
X1 xu4_0_t RF sky130_fd_pr__cap_mim_m3_1 l=8.79 w=8.79
.ends dtc_array
* a line after the array stays
XOTHER a b c other
