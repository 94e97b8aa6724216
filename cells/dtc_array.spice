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

* ---- estimated wire loads ----
Cw_rf RF VSS 20f $ RF bus: ~400 um of met4/met5 spine over the 31 cells at ~0.05 fF/um
Cw_g4 G4 VSS 25f $ bit-4 gate line, ~500 um of met2 to 32 gate resistors
Cw_g3 G3 VSS 13f $ bit-3 gate line, ~250 um
Cw_g2 G2 VSS 7f $ bit-2 gate line
Cw_g1 G1 VSS 4f $ bit-1 gate line
Cw_g0 G0 VSS 3f $ bit-0 gate line
Cw_ch4 CH4 VSS 25f $ bit-4 channel-bias line, ~500 um of met2
Cw_ch3 CH3 VSS 13f $ bit-3 channel-bias line
Cw_ch2 CH2 VSS 7f $ bit-2 channel-bias line
Cw_ch1 CH1 VSS 4f $ bit-1 channel-bias line
Cw_ch0 CH0 VSS 3f $ bit-0 channel-bias line
.ends dtc_array
