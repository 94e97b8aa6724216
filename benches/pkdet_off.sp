pkdet_off: pkdet after DONE (EN = 0) on a port driven with +10 dBm available from 50 ohm (second review, case 1)
* The port: 2 V peak open circuit at 790 MHz through 50 ohm, across 1 pF (a plain capacitor standing in for the array
* at code 0, so the port swings ~1.9 V peak); a second, identical port without pkdet is the reference.
* pkdet as it sits after DONE (design review L6): EN = 0 and DRST = 1 (the logic's parked levels, each through 1 kohm
* from the supply), IBD, VBD and VOFF from bias_ref with its EN = 0 (IBD and VBD at VSS, VOFF kept).
* Start: the supply and DRST ramp from 0 V in 0.1 us with the tone off. VOFF (bias_ref's follower on its 11 pF)
* needs ~2 us to come within 0.1 mV of its final level at slow, so the bias gets 3 us, at 1 ns steps; then the tone
* starts, runs 40 periods to settle, and 16 periods are resampled at T/64 for a coherent DFT (max step T/1024): only
* these 56 periods run at RF steps.
* ngspice 45 starts every analysis from zero, so the settled bias reaches the RF transient through ngspice's transient
* operating point (optran: a transient at 1 ns steps from all nodes at 0 V with the sources at their t = 0 values,
* i.e. the supply steps to VDD; its end state is the RF transient's t = 0; optran's ramp time has no effect in
* ngspice 45). The real start runs first: the same 3 us from 0 V with the supply ramp. start_dev_mv is the largest
* difference of VOFF, A, M, FG and PWS between the two starts; above 1 mV (bias not settled, or the supply step
* landing elsewhere than the ramp) the deck stops (exit 1) before the RF transient and its rows fail.
* Figures: pkdet_off_hd3_dbc and ref_off_hd3_dbc (HD3 at each port), pkdet_off_cload_ff (capacitance pkdet adds to the
* port at 790 MHz, from each port's admittance), pkdet_off_vgs_max_v (most positive Vgs or Vgd of either switch
* device: the turn-on direction), pkdet_off_vg_abs_max_v (peak |Vgs|, |Vgd|), pkdet_off_vds_max_v, pkdet_off_fwd_junction_v
* (most forward bias of the switch p-well to any channel node; negative = reverse biased), a_swing_v (peak swing of
* the IN-side channel node about VOFF), port_peak_v, start_dev_mv.

.param fin = 790e6
Vdd vdd 0 pwl(0 0 0.1u {vdd})
Vport src 0 dc 0 sin(0 2 {fin} 1)
Rp2 src p2 50
Cp2 p2 0 1p
Rp3 src p3 50
Cp3 p3 0 1p
Ren en 0 1k
Vdrst drsts 0 pwl(0 0 0.1u {vdd})
Rdrst drsts drst 1k
XREF vdd 0 en ibd vbd vcm voff bias_ref
XOFF vdd 0 p2 dout en drst ibd vbd voff pkdet
.save v(vdd) v(drsts) v(voff) v(p2) v(p3) v(xoff.a) v(xoff.m) v(xoff.fg) v(xoff.ng1) v(xoff.ng2) v(xoff.pws)

.control
set numdgt=8
setplot const
let fin = 790e6
let tper = 1/fin
let tst = 40*tper
let tsp = 56*tper
let tstep = tper/64
* step ceiling T/1024: at T/256 the HD3 figures scattered by 2.8 dB (tt) and 6 dB (slow) between runs whose bias
* agreed within 0.02 mV, and the junction figure by 13 mV; at T/1024 by 0.1-0.7 dB and 0.5 mV (design notes)
let tmax = tper/1024
let tbias = 3e-6
* the real start: supply and DRST ramp in 0.1 us, the tone is off (its delay, 1 s, is past the run)
tran 1n $&tbias 0 1n
let nl = length(time) - 1
let vsup = v(vdd)[nl]
let vdrs = v(drsts)[nl]
let r1 = v(voff)[nl]
let r2 = v(xoff.a)[nl]
let r3 = v(xoff.m)[nl]
let r4 = v(xoff.fg)[nl]
let r5 = v(xoff.pws)[nl]
set r1 = "$&r1"
set r2 = "$&r2"
set r3 = "$&r3"
set r4 = "$&r4"
set r5 = "$&r5"
* the same state at the RF transient's t = 0: sources at their end values, tone from t = 0, bias by optran
alter @vdd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vdrst[pwl] = [ 0 $&vdrs 1 $&vdrs ]
alter @vport[sin] = [ 0 2 $&fin 0 ]
optran 0 0 0 1n $&tbias 0
op
let d1 = abs(v(voff) - $r1)
let d2 = abs(v(xoff.a) - $r2)
let d3 = abs(v(xoff.m) - $r3)
let d4 = abs(v(xoff.fg) - $r4)
let d5 = abs(v(xoff.pws) - $r5)
let sdev = d1
let sdev = sdev + (d2 - sdev)*(d2 gt sdev)
let sdev = sdev + (d3 - sdev)*(d3 gt sdev)
let sdev = sdev + (d4 - sdev)*(d4 gt sdev)
let sdev = sdev + (d5 - sdev)*(d5 gt sdev)
let sdev = 1000*sdev
echo "start_dev_mv = $&sdev"
if sdev > 1
  echo "pkdet_off: the optran start is $&sdev mV from the ramped start; no RF transient"
  quit 1
end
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
