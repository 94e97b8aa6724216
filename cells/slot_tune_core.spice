* slot_tune_core: the whole analog core of slot-tune, on transistors.
* The switched array and its drivers, the peak detector on the tank node, the RC low-pass
* into the bottom-plate sample-and-hold, the StrongARM comparator and the reference.
* Ports as in the architecture ("Ports"); B, EN, DRST, SHR, SHP, SHN, CMPCK come from the logic,
* CMPO goes to it. VSS is circuit and RF ground.
.subckt slot_tune_core VDD VSS RF B4 B3 B2 B1 B0 EN DRST SHR SHP SHN CMPCK CMPO
XDRV VDD VSS VOFF B4 B3 B2 B1 B0 G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0 dtc_driver
XARR RF VSS VDD G4 G3 G2 G1 G0 CH4 CH3 CH2 CH1 CH0 dtc_array
XDET VDD VSS RF DOUT EN DRST IBD VBD VOFF pkdet
* Ripple filter between the detector and the S/H (design review DR6): this resistor and each sh_bp plate's
* ~0.9 pF (its 0.6 pF filter capacitor and C_H's series path) make tau ~ 7 ns while a half's T is closed.
* Both halves read through this one resistor.
XRLP DOUT DLP VSS sky130_fd_pr__res_high_po W=0.35 L=8 $ ~8.3 kohm with its heads
XSH VDD VSS DLP VCM SHR SHP SHN DP DN sh_bp
* DN (the read of k + 1) on INP: CMPO = 1 means the swing rose from k to k + 1
XCMP VDD VSS DN DP CMPCK CMPO cmp_sa
XREF VDD VSS EN IBD VBD VCM VOFF bias_ref
* ---- estimated wire loads ----
Cw_rf RF VSS 15f $ RF bus from the pad to the array and detector, ~300 um of met4 at 0.05 fF/um
Cw_voff VOFF VSS 10f $ VOFF from bias_ref to the driver, ~200 um of met2
Cw_dout DOUT VSS 3f $ detector output to the filter, ~50 um of met2
Cw_dp DP VSS 2f $ S/H to comparator, ~40 um of met2 (matched with DN)
Cw_dn DN VSS 2f $ S/H to comparator, ~40 um of met2 (matched with DP)
.ends slot_tune_core
