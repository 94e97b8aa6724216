cmp_offset: input offset of sh_bp + cmp_sa by bisection over the S/H input step between the two reads
* One comparison as the logic runs it (T = 50 ns): the S/H input is driven like the detector's output through the
* core's filter resistor (res_high_po W=0.35 L=8): 0 V while DRST is high, VIN for the read of k, VIN + dv for k + 1.
* Controls through 1 kohm with 0.2 ns edges; VCM 0.9 V through 5 kohm (plain source standing for bias_ref).
* 12 runs bisect dv over +/-5 mV (2.4 uV resolution); the run keeps its mismatch draw across alterparam and reset.
* offset_mv: the dv (at the S/H input) at which CMPO flips from 0 to 1, i.e. the input-referred offset of the S/H and
* comparator together; the signal at DP - DN is alpha ~0.8 times that. cmpo_lo_v/cmpo_hi_v: CMPO at the two ends of
* the search (must be 0 and VDD, or the search did not bracket the trip point).

.param dv = 0 vin = 0.4
Vdd vdd 0 pwl(0 0 10n {vdd})
Vdet d0 0 pwl(0 0 150n 0 152n {vin} 275n {vin} 276n 0 300n 0 302n {vin+dv} 420n {vin+dv})
XRF d0 shin 0 sky130_fd_pr__res_high_po W=0.35 L=8
Vvcm vcms 0 0.9
Rvcm vcms vcm 5k
Vshb shbs 0 pwl(0 0 10n {vdd} 225n {vdd} 225.2n 0)
Vsht shts 0 pwl(0 0 10n {vdd} 225n {vdd} 225.2n 0 350n 0 350.2n {vdd})
* a first decision at 60 ns sets the SR latch; the measured one at 375 ns
Vck cks 0 pwl(0 0 60n 0 60.2n {vdd} 85n {vdd} 85.2n 0 375n 0 375.2n {vdd} 400n {vdd} 400.2n 0)
Rshb shbs shb 1k
Rsht shts sht 1k
Rck cks ck 1k
XSH vdd 0 shin vcm sht shb dp dn sh_bp
XCMP vdd 0 dp dn ck cmpo cmp_sa
Clogic cmpo 0 5f
.save v(cmpo) v(dp) v(dn) v(vdd)

.control
set numdgt=8
let lo = -5e-3
let hi = 5e-3
let vdd1 = 0
alterparam dv = -5e-3
reset
tran 50p 410n 0 50p
meas tran olo find v(cmpo) at=399n
meas tran vddm find v(vdd) at=399n
set olotxt = "$&olo"
set vddtxt = "$&vddm"
destroy all
alterparam dv = 5e-3
reset
tran 50p 410n 0 50p
meas tran ohi find v(cmpo) at=399n
set ohitxt = "$&ohi"
destroy all
setplot const
let lo = -5e-3
let hi = 5e-3
let vh = $vddtxt/2
let k = 0
while k < 12
  let mid = (lo + hi)/2
  alterparam dv = $&mid
  reset
  tran 50p 410n 0 50p
  meas tran om find v(cmpo) at=399n
  set omtxt = "$&om"
  destroy all
  setplot const
  let omv = $omtxt
  if omv > vh
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset_mv = (lo + hi)/2*1e3
echo "offset_mv = $&offset_mv"
echo "cmpo_lo_v = $olotxt"
echo "cmpo_hi_v = $ohitxt"
.endc
.end
