pkdet_off: pkdet after DONE (EN = 0) on a port driven with +10 dBm available from 50 ohm (second review, case 1)
* The port: 2 V peak open circuit at 790 MHz through 50 ohm, across 1 pF (a plain capacitor standing in for the array
* at code 0, so the port swings ~1.9 V peak); a second, identical port without pkdet is the reference.
* pkdet as it sits after DONE (design review L6): EN = 0 and DRST = 1 (the logic's parked levels, each through 1 kohm
* from the supply), IBD, VBD and VOFF from bias_ref with its EN = 0 (IBD and VBD at VSS, VOFF kept).
* The supply ramps in 0.1 us (VOFF settles in ~0.3 us); the tone starts at 0.5 us, runs 40 periods to settle, then 16
* periods are resampled at T/64 for a coherent DFT (max step T/256).
* Figures: pkdet_off_hd3_dbc and ref_off_hd3_dbc (HD3 at each port), pkdet_off_cload_ff (capacitance pkdet adds to the
* port at 790 MHz, from each port's admittance), pkdet_off_vgs_max_v (most positive Vgs or Vgd of either switch
* device: the turn-on direction), pkdet_off_vg_abs_max_v (peak |Vgs|, |Vgd|), pkdet_off_vds_max_v, pkdet_off_fwd_junction_v
* (most forward bias of the switch p-well to any channel node; negative = reverse biased), a_swing_v (peak swing of
* the IN-side channel node about VOFF), port_peak_v.

.param fin = 790e6
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vport src 0 dc 0 sin(0 2 {fin} 0.5u)
Rp2 src p2 50
Cp2 p2 0 1p
Rp3 src p3 50
Cp3 p3 0 1p
Ren en 0 1k
Vdrst drsts 0 pwl(0 0 0.1u {vdd})
Rdrst drsts drst 1k
XREF vdd 0 en ibd vbd vcm voff bias_ref
XOFF vdd 0 p2 dout en drst ibd vbd voff pkdet
.save v(voff) v(p2) v(p3) v(xoff.a) v(xoff.m) v(xoff.fg) v(xoff.ng1) v(xoff.ng2) v(xoff.pws)

.control
set numdgt=8
setplot const
let fin = 790e6
let tper = 1/fin
let tst = 0.5e-6 + 40*tper
let tsp = 0.5e-6 + 56*tper
let tstep = tper/64
let tmax = tper/256
tran $&tstep $&tsp $&tst $&tmax
let vg1a = maximum(v(xoff.ng1) - v(xoff.a))
let vg1m = maximum(v(xoff.ng1) - v(xoff.m))
let vg2m = maximum(v(xoff.ng2) - v(xoff.m))
let vg2f = maximum(v(xoff.ng2) - v(xoff.fg))
let vgs_on = vg1a
let vgs_on = vgs_on + (vg1m - vgs_on)*(vg1m gt vgs_on)
let vgs_on = vgs_on + (vg2m - vgs_on)*(vg2m gt vgs_on)
let vgs_on = vgs_on + (vg2f - vgs_on)*(vg2f gt vgs_on)
let a1 = maximum(abs(v(xoff.ng1) - v(xoff.a)))
let a2 = maximum(abs(v(xoff.ng1) - v(xoff.m)))
let a3 = maximum(abs(v(xoff.ng2) - v(xoff.m)))
let a4 = maximum(abs(v(xoff.ng2) - v(xoff.fg)))
let vg_abs = a1
let vg_abs = vg_abs + (a2 - vg_abs)*(a2 gt vg_abs)
let vg_abs = vg_abs + (a3 - vg_abs)*(a3 gt vg_abs)
let vg_abs = vg_abs + (a4 - vg_abs)*(a4 gt vg_abs)
let d1 = maximum(abs(v(xoff.a) - v(xoff.m)))
let d2 = maximum(abs(v(xoff.m) - v(xoff.fg)))
let vds_abs = d1 + (d2 - d1)*(d2 gt d1)
let f1 = maximum(v(xoff.pws) - v(xoff.a))
let f2 = maximum(v(xoff.pws) - v(xoff.m))
let f3 = maximum(v(xoff.pws) - v(xoff.fg))
let fwd = f1
let fwd = fwd + (f2 - fwd)*(f2 gt fwd)
let fwd = fwd + (f3 - fwd)*(f3 gt fwd)
let apk = maximum(abs(v(xoff.a) - v(voff)))
echo "pkdet_off_vgs_max_v = $&vgs_on"
echo "pkdet_off_vg_abs_max_v = $&vg_abs"
echo "pkdet_off_vds_max_v = $&vds_abs"
echo "pkdet_off_fwd_junction_v = $&fwd"
echo "a_swing_v = $&apk"
linearize v(p2) v(p3)
let tt = time[0,1023] - time[0]
let v2 = v(p2)[0,1023]
let v3 = v(p3)[0,1023]
let c21 = 2*mean(v2*cos(2*pi*fin*tt))
let s21 = 2*mean(v2*sin(2*pi*fin*tt))
let c23 = 2*mean(v2*cos(6*pi*fin*tt))
let s23 = 2*mean(v2*sin(6*pi*fin*tt))
let c31 = 2*mean(v3*cos(2*pi*fin*tt))
let s31 = 2*mean(v3*sin(2*pi*fin*tt))
let c33 = 2*mean(v3*cos(6*pi*fin*tt))
let s33 = 2*mean(v3*sin(6*pi*fin*tt))
* the window starts a whole number of periods after the tone, so the source is 2 sin(w tt) in it;
* C = Im(Y)/w with Y = (Vs - V)/(50 V), phasors V = c - j s, Vs = -2j
let cp2 = -2*c21/(2*pi*fin*50*(c21*c21 + s21*s21))
let cp3 = -2*c31/(2*pi*fin*50*(c31*c31 + s31*s31))
let hd3a = 10*log10((c23*c23 + s23*s23)/(c21*c21 + s21*s21))
let hd3r = 10*log10((c33*c33 + s33*s33 + 1e-30)/(c31*c31 + s31*s31))
let cload = (cp2 - cp3)*1e15
let ppk = sqrt(c21*c21 + s21*s21)
echo "pkdet_off_hd3_dbc = $&hd3a"
echo "ref_off_hd3_dbc = $&hd3r"
echo "pkdet_off_cload_ff = $&cload"
echo "port_peak_v = $&ppk"
.endc
.end
