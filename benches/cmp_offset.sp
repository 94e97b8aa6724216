cmp_offset: input offset of sh_bp + cmp_sa by bisection over the step between the two reads at the S/H input
* The sequence of one comparison (architecture, "One comparison", T = 50 ns), twice: a first comparison at 1.5 us sets
* the SR latch and the plates' history, the measured one starts at tc = 1.75 us. The S/H input is driven as the
* detector drives it, through the core's filter resistor (res_high_po W=0.35 L=8): 0 V while DRST is high, VIN while
* P reads k, VIN + dv while N reads k + 1. VCM from bias_ref (EN high from the supply ramp of 1 us); DN on the
* comparator's INP as in the core. Controls from 0/VDD sources with 0.2 ns edges through 1 kohm.
* 9 runs bisect dv over +/-5 mV (a last bracket of 19.5 uV, its middle printed; 12 runs took a fifth longer for
* a bracket of 2.4 uV, where the row's limit is a 1 mV sigma); the run keeps its mismatch draw across alterparam and reset.
* offset_mv: the dv (at the S/H input) at which CMPO flips from 0 to 1, the input-referred offset of the S/H and the
* comparator together; the signal at DP - DN is alpha ~0.8 times that. cmpo_lo_v / cmpo_hi_v: CMPO at the two ends
* of the search (must be 0 and VDD, or the search did not bracket the trip point).

.param dv = 0 vin = 0.4
.param tc = 1.75u
Vdd vdd 0 pwl(0 0 1u {vdd})
Ven ens 0 pwl(0 0 1u {vdd})
Ren ens en 1k
XREF vdd 0 en ibd vbd vcm voff bias_ref
Vdet d0 0 pwl(0 0 {tc-200n} 0 {tc-199n} {vin} {tc-125n} {vin} {tc-124n} 0 {tc-100n} 0 {tc-99n} {vin}
+ {tc+25n} {vin} {tc+26n} 0 {tc+50n} 0 {tc+51n} {vin} {tc+125n} {vin} {tc+126n} 0 {tc+150n} 0 {tc+151n} {vin+dv})
XRF d0 shin 0 sky130_fd_pr__res_high_po W=0.35 L=8
* two comparisons: the first starts at tc - 250 ns
Vshr shrs 0 pwl(0 0 1u {vdd} {tc-225n} {vdd} {tc-224.8n} 0 {tc} 0 {tc+0.2n} {vdd} {tc+25n} {vdd} {tc+25.2n} 0)
Vdrst drsts 0 pwl(0 0 1u {vdd} {tc-200n} {vdd} {tc-199.8n} 0 {tc-125n} 0 {tc-124.8n} {vdd} {tc-100n} {vdd} {tc-99.8n} 0
+ {tc+25n} 0 {tc+25.2n} {vdd} {tc+50n} {vdd} {tc+50.2n} 0 {tc+125n} 0 {tc+125.2n} {vdd} {tc+150n} {vdd} {tc+150.2n} 0)
Vshp shps 0 pwl(0 0 {tc-225n} 0 {tc-224.8n} {vdd} {tc-150n} {vdd} {tc-149.8n} 0 {tc+25n} 0 {tc+25.2n} {vdd} {tc+100n} {vdd}
+ {tc+100.2n} 0)
Vshn shns 0 pwl(0 0 {tc-125n} 0 {tc-124.8n} {vdd} {tc-50n} {vdd} {tc-49.8n} 0 {tc+125n} 0 {tc+125.2n} {vdd} {tc+200n} {vdd}
+ {tc+200.2n} 0)
Vck cks 0 pwl(0 0 {tc-25n} 0 {tc-24.8n} {vdd} {tc} {vdd} {tc+0.2n} 0 {tc+225n} 0 {tc+225.2n} {vdd} {tc+250n} {vdd}
+ {tc+250.2n} 0)
Rshr shrs shr 1k
Rdrst drsts drst 1k
Rshp shps shp 1k
Rshn shns shn 1k
Rck cks ck 1k
XSH vdd 0 shin vcm shr shp shn dp dn sh_bp
XCMP vdd 0 dn dp ck cmpo cmp_sa
Clogic cmpo 0 5f
Cw_dp dp 0 2f
Cw_dn dn 0 2f
* abstol stays at its default (1e-12): 1e-10 let a floating output gather a false 0.41 mV in this bench at nominal
.save v(cmpo) v(dp) v(dn) v(vdd)

.control
set numdgt=8
alterparam dv = -5e-3
reset
tran 0.1n 2.01u 0 1n
meas tran olo find v(cmpo) at=1.999u
meas tran vddm find v(vdd) at=1.999u
set olotxt = "$&olo"
set vddtxt = "$&vddm"
destroy all
alterparam dv = 5e-3
reset
tran 0.1n 2.01u 0 1n
meas tran ohi find v(cmpo) at=1.999u
set ohitxt = "$&ohi"
destroy all
setplot const
let lo = -5e-3
let hi = 5e-3
let vh = $vddtxt/2
let k = 0
while k < 9
  let mid = (lo + hi)/2
  alterparam dv = $&mid
  reset
  tran 0.1n 2.01u 0 1n
  meas tran om find v(cmpo) at=1.999u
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
