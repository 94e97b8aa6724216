* dtc_array: 5-bit binary-weighted CTC switched capacitor array of slot-tune, SKY130.
* 31 dtc_unit branches, each its own instance so that each draws its own mismatch: 16, 8, 4, 2, 1 for bits 4..0.
* Bit k: G<k> = VDD and CH<k> = 0 switches its 2^k units on; G<k> = 0 and CH<k> = VOFF switches them off.
* Ports: RF VSS VDD G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0 (VDD biases the deep n-wells only).
.include dtc_unit.spice

.subckt dtc_array RF VSS VDD G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0
* bit 4: 16 units
XU4_0 RF VSS VDD G4 CH4 dtc_unit
XU4_1 RF VSS VDD G4 CH4 dtc_unit
XU4_2 RF VSS VDD G4 CH4 dtc_unit
XU4_3 RF VSS VDD G4 CH4 dtc_unit
XU4_4 RF VSS VDD G4 CH4 dtc_unit
XU4_5 RF VSS VDD G4 CH4 dtc_unit
XU4_6 RF VSS VDD G4 CH4 dtc_unit
XU4_7 RF VSS VDD G4 CH4 dtc_unit
XU4_8 RF VSS VDD G4 CH4 dtc_unit
XU4_9 RF VSS VDD G4 CH4 dtc_unit
XU4_10 RF VSS VDD G4 CH4 dtc_unit
XU4_11 RF VSS VDD G4 CH4 dtc_unit
XU4_12 RF VSS VDD G4 CH4 dtc_unit
XU4_13 RF VSS VDD G4 CH4 dtc_unit
XU4_14 RF VSS VDD G4 CH4 dtc_unit
XU4_15 RF VSS VDD G4 CH4 dtc_unit
* bit 3: 8 units
XU3_0 RF VSS VDD G3 CH3 dtc_unit
XU3_1 RF VSS VDD G3 CH3 dtc_unit
XU3_2 RF VSS VDD G3 CH3 dtc_unit
XU3_3 RF VSS VDD G3 CH3 dtc_unit
XU3_4 RF VSS VDD G3 CH3 dtc_unit
XU3_5 RF VSS VDD G3 CH3 dtc_unit
XU3_6 RF VSS VDD G3 CH3 dtc_unit
XU3_7 RF VSS VDD G3 CH3 dtc_unit
* bit 2: 4 units
XU2_0 RF VSS VDD G2 CH2 dtc_unit
XU2_1 RF VSS VDD G2 CH2 dtc_unit
XU2_2 RF VSS VDD G2 CH2 dtc_unit
XU2_3 RF VSS VDD G2 CH2 dtc_unit
* bit 1: 2 units
XU1_0 RF VSS VDD G1 CH1 dtc_unit
XU1_1 RF VSS VDD G1 CH1 dtc_unit
* bit 0: 1 unit
XU0_0 RF VSS VDD G0 CH0 dtc_unit

* ---- dummy units (layout/dtc_array.tcl) ----
* A ring of 28 around the 4 x 8 inner positions and one inner position (point-symmetric to bit 0),
* so that every active unit has the same neighbours: each is off and tied down (RF, G, CH on VSS),
* its deep n-well biased like the others. Wiring loads come from the extraction.
XD_0 VSS VSS VDD VSS VSS dtc_unit
XD_1 VSS VSS VDD VSS VSS dtc_unit
XD_2 VSS VSS VDD VSS VSS dtc_unit
XD_3 VSS VSS VDD VSS VSS dtc_unit
XD_4 VSS VSS VDD VSS VSS dtc_unit
XD_5 VSS VSS VDD VSS VSS dtc_unit
XD_6 VSS VSS VDD VSS VSS dtc_unit
XD_7 VSS VSS VDD VSS VSS dtc_unit
XD_8 VSS VSS VDD VSS VSS dtc_unit
XD_9 VSS VSS VDD VSS VSS dtc_unit
XD_10 VSS VSS VDD VSS VSS dtc_unit
XD_11 VSS VSS VDD VSS VSS dtc_unit
XD_12 VSS VSS VDD VSS VSS dtc_unit
XD_13 VSS VSS VDD VSS VSS dtc_unit
XD_14 VSS VSS VDD VSS VSS dtc_unit
XD_15 VSS VSS VDD VSS VSS dtc_unit
XD_16 VSS VSS VDD VSS VSS dtc_unit
XD_17 VSS VSS VDD VSS VSS dtc_unit
XD_18 VSS VSS VDD VSS VSS dtc_unit
XD_19 VSS VSS VDD VSS VSS dtc_unit
XD_20 VSS VSS VDD VSS VSS dtc_unit
XD_21 VSS VSS VDD VSS VSS dtc_unit
XD_22 VSS VSS VDD VSS VSS dtc_unit
XD_23 VSS VSS VDD VSS VSS dtc_unit
XD_24 VSS VSS VDD VSS VSS dtc_unit
XD_25 VSS VSS VDD VSS VSS dtc_unit
XD_26 VSS VSS VDD VSS VSS dtc_unit
XD_27 VSS VSS VDD VSS VSS dtc_unit
XD_28 VSS VSS VDD VSS VSS dtc_unit
.ends dtc_array
