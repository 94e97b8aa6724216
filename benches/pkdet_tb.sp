pkdet_tb: peak detector + ripple filter + sh_bp + cmp_sa through the comparison sequence (calibration, EN = 1)
* The tank node is a 790 MHz tone of 0.3 V peak from 300 ohm (stands for the tank's
* impedance); pkdet -> filter resistor (res_high_po W=0.35 L=8, as the core's) -> sh_bp -> cmp_sa -> 5 fF (the logic).
* Controls as the logic moves them, each through 1 kohm with 0.2 ns edges (T = 50 ns):
*   comparison 1 at 100 ns: k+1 is 2% smaller (code change at 250) -> cmpo_down_v, dp_dn_down_mv (also the warm-up:
*                           the bias nodes behind the 200 kohm resistors settle from power-up)
*   comparison 2 at 400 ns: equal amplitudes at k and k+1           -> dp_dn_equal_mv (systematic read difference),
*                           ripple_mv, idd_drst_ua, power_uw
*   comparison 3 at 700 ns: k+1 is 2% larger (code change at 850)  -> dp_dn_mv_per_2pct, gain, cmpo_up_v
*   1000 ns: reset, then DRST stays low 350 ns with SHB and SHT closed -> settle_mv, input load at 790 MHz
* ripple_mv: p-p at X (the S/H plate behind T, what is sampled) over the last 20 ns of the first acquisition;
* ripple_in_mv the same at the S/H input pin. settle_mv: |mean of X over 5 ns before 75 ns of acquisition - mean over
* 5 ns before 350 ns of acquisition|, both with the S/H loading (SHB, SHT closed); dp_dn_equal_mv: DP - DN just before
* the decision when both reads have the same amplitude (what settling, loading and ripple leave as a systematic error).
* Currents: i(V) of a 0 V source in each block's supply, positive into the block; power over comparison 2 (300 ns).
* Bias stand-ins (plain sources, not bias_ref): IBD = a 1 uA source into a diode-connected nfet_01v8 W=1 L=2 (the
* mirror unit pkdet expects), through 10 kohm; VBD 0.7 V through 10 kohm; VCM 0.9 V through 5 kohm;
* VOFF 0.55 VDD through 2 kohm (as the array's benches).
* The same block after DONE (EN = 0) at +10 dBm is benches/pkdet_off.sp.
* Figures: see the echo lines at the end (name = number).

.param fin = 790e6 amp = 0.3
Vdd vdd 0 pwl(0 0 10n {vdd})
* ---- the detector chain ----
Videt vdd vdd_det 0
Vish vdd vdd_sh 0
Vicmp vdd vdd_cmp 0
Venv env 0 pwl(0 0 20n {amp} 250n {amp} 255n {0.98*amp} 400n {0.98*amp} 405n {amp} 850n {amp} 855n {1.02*amp} 1000n {1.02*amp} 1005n {amp})
Btone tone 0 V = v(env)*sin(2*pi*fin*time)
Rtank tone in 300
Ven ens 0 pwl(0 0 10n {vdd})
Ren ens en 1k
Vdrst drsts 0 pwl(0 0 10n {vdd} 150n {vdd} 150.2n 0 275n 0 275.2n {vdd} 300n {vdd} 300.2n 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0
+ 575n 0 575.2n {vdd} 600n {vdd} 600.2n 0 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0 875n 0 875.2n {vdd} 900n {vdd} 900.2n 0
+ 1000n 0 1000.2n {vdd} 1050n {vdd} 1050.2n 0)
Rdrst drsts drst 1k
Vshb shbs 0 pwl(0 0 10n {vdd} 225n {vdd} 225.2n 0 400n 0 400.2n {vdd} 525n {vdd} 525.2n 0 700n 0 700.2n {vdd} 825n {vdd} 825.2n 0
+ 1000n 0 1000.2n {vdd})
Rshb shbs shb 1k
Vsht shts 0 pwl(0 0 10n {vdd} 225n {vdd} 225.2n 0 350n 0 350.2n {vdd} 525n {vdd} 525.2n 0 650n 0 650.2n {vdd} 825n {vdd} 825.2n 0
+ 950n 0 950.2n {vdd})
Rsht shts sht 1k
* one decision at 60 ns sets the SR latch before the first comparison
Vck cks 0 pwl(0 0 60n 0 60.2n {vdd} 85n {vdd} 85.2n 0 375n 0 375.2n {vdd} 400n {vdd} 400.2n 0 675n 0 675.2n {vdd} 700n {vdd} 700.2n 0
+ 975n 0 975.2n {vdd} 1000n {vdd} 1000.2n 0)
Rck cks ck 1k
Iibd vdd ibdr 1u
XMIBD ibdr ibdr 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ribd ibdr ibd 10k
Vvbd vbds 0 0.7
Rvbd vbds vbd 10k
Vvcm vcms 0 0.9
Rvcm vcms vcm 5k
Vvoff voffs 0 {0.55*vdd}
Rvoff voffs voff 2k
XDET vdd_det 0 in dout en drst ibd vbd voff pkdet
XRLP dout dlp 0 sky130_fd_pr__res_high_po W=0.35 L=8
XSH vdd_sh 0 dlp vcm sht shb dp dn sh_bp
XCMP vdd_cmp 0 dp dn ck cmpo cmp_sa
Clogic cmpo 0 5f

.save v(vdd) v(in) v(dout) v(dlp) v(xsh.xp) v(dp) v(dn) v(cmpo) i(videt) i(vish) i(vicmp)

.control
set numdgt=8
setplot const
let fin = 790e6
let amp = 0.3
let tper = 1/fin
tran 25p 1400n 0 25p
let dpdn = v(dp) - v(dn)
meas tran vd avg v(vdd) from=100n to=200n
meas tran idd_drst avg i(videt) from=580n to=600n
meas tran xmax max v(xsh.xp) from=505n to=525n
meas tran xmin min v(xsh.xp) from=505n to=525n
meas tran inmax max v(dlp) from=505n to=525n
meas tran inmin min v(dlp) from=505n to=525n
meas tran dd_dn find dpdn at=374n
meas tran dd_eq find dpdn at=674n
meas tran dd_up find dpdn at=974n
meas tran o_r1 avg v(dout) from=820n to=825n
meas tran o_r2 avg v(dout) from=970n to=975n
meas tran x_r1 avg v(xsh.xp) from=820n to=825n
meas tran x_r2 avg v(xsh.xp) from=970n to=975n
meas tran cmpo_dn find v(cmpo) at=399n
meas tran cmpo_up find v(cmpo) at=999n
meas tran ipk avg i(videt) from=400n to=700n
meas tran ish avg i(vish) from=400n to=700n
meas tran icmp avg i(vicmp) from=400n to=700n
meas tran x75 avg v(xsh.xp) from=1120n to=1125n
meas tran x350 avg v(xsh.xp) from=1395n to=1400n
meas tran dout_drst max v(dout) from=580n to=600n
meas tran dpmin min v(dp) from=100n to=1000n
meas tran dpmax max v(dp) from=100n to=1000n
meas tran dnmin min v(dn) from=100n to=1000n
meas tran dnmax max v(dn) from=100n to=1000n
let idd_drst_ua = idd_drst*1e6
let ripple_mv = (xmax - xmin)*1e3
let ripple_in_mv = (inmax - inmin)*1e3
let dp_dn_equal_mv = dd_eq*1e3
let dp_dn_mv_per_2pct = (dd_up - dd_eq)*1e3
let dp_dn_down_mv = (dd_dn - dd_eq)*1e3
let gain = (o_r2 - o_r1)/(0.02*amp)
let gain_x = (x_r2 - x_r1)/(0.02*amp)
let settle_mv = abs(x350 - x75)*1e3
let power_uw = ipk*vd*1e6
let sh_cmp_power_uw = (ish + icmp)*vd*1e6
let dpdn_min_v = dpmin + (dnmin - dpmin)*(dnmin lt dpmin)
let dpdn_max_v = dpmax + (dnmax - dpmax)*(dnmax gt dpmax)
echo "idd_drst_ua = $&idd_drst_ua"
echo "ripple_mv = $&ripple_mv"
echo "ripple_in_mv = $&ripple_in_mv"
echo "settle_mv = $&settle_mv"
echo "dp_dn_equal_mv = $&dp_dn_equal_mv"
echo "dp_dn_mv_per_2pct = $&dp_dn_mv_per_2pct"
echo "dp_dn_down_mv = $&dp_dn_down_mv"
echo "gain = $&gain"
echo "gain_x = $&gain_x"
echo "out_level_v = $&o_r1"
echo "out_reset_v = $&dout_drst"
echo "power_uw = $&power_uw"
echo "sh_cmp_power_uw = $&sh_cmp_power_uw"
echo "cmpo_up_v = $&cmpo_up"
echo "cmpo_down_v = $&cmpo_dn"
echo "dpdn_min_v = $&dpdn_min_v"
echo "dpdn_max_v = $&dpdn_max_v"
* input load of pkdet at 790 MHz in calibration: DFT of v(in) over 79 periods (100 ns) of the long acquisition
linearize v(in)
let sel = (time ge 1290e-9) * (time lt 1290e-9 + 79*tper)
let ac = 2*mean(sel*v(in)*cos(2*pi*fin*time))/mean(sel)
let as = 2*mean(sel*v(in)*sin(2*pi*fin*time))/mean(sel)
* source amp sin(w t) through 300 ohm: C = Im(Y)/w, Y = (Vs - V)/(R V), phasors V = ac - j as, Vs = -j amp
let cin_on_ff = -amp*ac/(2*pi*fin*300*(ac*ac + as*as))*1e15
let vin_pk_v = sqrt(ac*ac + as*as)
echo "cin_on_ff = $&cin_on_ff"
echo "vin_pk_v = $&vin_pk_v"
.endc
.end
