bias_startup: bias_ref from all nodes at 0 V, supply ramp {tramp}, then its outputs under their loads
* Figures: settle_us (reference current within 5% of its final value, from the supply reaching 95%),
* iref_ua (core branch), idet_ua (the detector's sink on IBD), vbd_v, vcm_v, voff_v, idd_ua, power_uw (bias_ref
* alone, 3 us after the supply reaches 95%, when cal_top releases reset), vbd_drift_uv and ibd_drift_uv (over the
* 150 ns after that instant: both move DP - DN, through the detector's output between its two reads), vcm_drift_mv
* (worst change of VCM from a freeze to its decision, the S/H switching: common mode only after the freeze), voff_dip_mv, voff_err125_mv and voff_rec_ns (a 16-unit turn-off drawn from VOFF: the dip,
* the deficit 125 ns after the change, when the detector's value is read, and the time back to within 10 mV).
* Loads: pkdet's sink (nfet_01v8 W=12 L=2) on IBD with its drain at 0.4 V and its follower's gate on VBD;
* sh_bp and cmp_sa on VCM through two comparisons of the sequence;
* on VOFF one driver inverter feeding 16 units' channel nodes, lumped as 1.5 kohm (16 x 24 kohm R_CH) and
* 10.9 pF (16 x ~0.68 pF of C_top + C_bot).
* Times: t95 = 0.95 tramp; trel = t95 + 3 us (reset release in cal_top); comparisons of 250 ns from trel;
* the VOFF burst at trel + 0.9 us; EN falls at ten = tramp + 4.9 us. The final value of the reference is its mean
* over the 0.5 us before ten, and settle_us looks at t95 .. ten. With EN = 0 (last 0.2 us): idd_en0_ua, and
* ibd_en0_mv, vbd_en0_mv, vcm_en0_mv (all to VSS) and voff_en0_v (kept).

.param t95 = {0.95*tramp}
.param trel = {0.95*tramp + 3u}
.param tb = {0.95*tramp + 3.9u}
.param ten = {tramp + 4.9u}
.param tstop = {tramp + 5.5u}

* ---- supply: linear ramp from 0 V, 50 mohm source; the DUT's own current through VIDD ----
VSUP vsup 0 pwl(0 0 {tramp} {vdd})
RSUP vsup vdd 0.05
VIDD vdd vdd_dut 0
* parameter probes for the control block
VPVDD pvdd 0 {vdd}
VPT95 pt95 0 {t95}
VPREL prel 0 {trel}
VPTB ptb 0 {tb}
VPSTP pstop 0 {tstop}
VPTEN pten 0 {ten}

* ---- EN: a logic output on the supply (1 kohm, 150 ps edges), high from reset, low at ten (calibration done) ----
VENL en_l 0 pwl(0 1 {ten} 1 {ten+0.15n} 0)
BEN en_s 0 v = v(vdd)*v(en_l)
REN en_s en 1k

XDUT vdd_dut 0 en ibd vbd vcm voff bias_ref

* ---- reference current: a copy of Rs across the core's Rs node (probe only, outside the cell) ----
BCOPY ncopy 0 v = v(xdut.nr)
XRCOPY ncopy ncopy_a 0 sky130_fd_pr__res_high_po W=1 L=130
VIREF ncopy_a 0 0

* ---- IBD load: pkdet's sink (12 uA at tt), drain held at 0.4 V (its output level with no tone) ----
XMDET ndet ibd 0 0 sky130_fd_pr__nfet_01v8 W=12 L=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
VIDET vdet ndet 0
BDETS vdet 0 v = min(0.4, v(vdd))

* ---- VBD load: pkdet's follower gate (nfet_01v8_lvt W=16 L=0.15, source and drain on VSS: its gate capacitance) ----
XMFOL 0 vbd 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- VCM load: sh_bp and cmp_sa themselves (the IP's transistors), through two comparisons of the sequence ----
* (architecture, "One comparison": SHR 0-25 ns, DRST 25-50 and 125-150, SHP 25-100, SHN 125-200, CK 225-250), each
* control from a 0/VDD source with 0.15 ns edges through 1 kohm, high from the ramp where the reset state holds it
* high; both on the supply ahead of VIDD, so idd and power_uw stay bias_ref's own. sh_bp's input is the core's
* filter resistor to VSS (no detector here: the plates read 0 V; the outputs still switch between VCM and floating).
VSHRS shr_s 0 pwl(0 0 {tramp} {vdd} {trel+25n} {vdd} {trel+25.15n} 0 {trel+250n} 0 {trel+250.15n} {vdd}
+ {trel+275n} {vdd} {trel+275.15n} 0)
RSHR shr_s shr 1k
VSHPS shp_s 0 pwl(0 0 {trel+25n} 0 {trel+25.15n} {vdd} {trel+100n} {vdd} {trel+100.15n} 0
+ {trel+275n} 0 {trel+275.15n} {vdd} {trel+350n} {vdd} {trel+350.15n} 0)
RSHP shp_s shp 1k
VSHNS shn_s 0 pwl(0 0 {trel+125n} 0 {trel+125.15n} {vdd} {trel+200n} {vdd} {trel+200.15n} 0
+ {trel+375n} 0 {trel+375.15n} {vdd} {trel+450n} {vdd} {trel+450.15n} 0)
RSHN shn_s shn 1k
VCKS ck_s 0 pwl(0 0 {trel+225n} 0 {trel+225.15n} {vdd} {trel+250n} {vdd} {trel+250.15n} 0
+ {trel+475n} 0 {trel+475.15n} {vdd} {trel+500n} {vdd} {trel+500.15n} 0)
RCK ck_s ck 1k
XRLP 0 shin 0 sky130_fd_pr__res_high_po W=0.35 L=8
XSH vdd 0 shin vcm shr shp shn dp dn sh_bp
XCMP vdd 0 dn dp ck cmpo cmp_sa
CLOGIC cmpo 0 5f

* ---- VOFF load: one driver inverter (pfet from VOFF) on 16 units' channel nodes ----
* The pull-up is an lvt pfet: a pfet_01v8 with its source at VOFF ~1.0 V has |V_GS| ~ |V_th| and takes ~250 ns
* to charge the channel nodes; the lvt device is the stronger (worse-case) load for VOFF. Its input is the
* bit, a logic output: 1 (unit on, channel at 0 V) until tb, then 0 for 300 ns (turn-off: channel to VOFF).
VBITL bit_l 0 pwl(0 1 {tb} 1 {tb+0.15n} 0 {tb+300n} 0 {tb+300.15n} 1)
BBIT bit_s 0 v = v(vdd)*v(bit_l)
RBIT bit_s bit 1k
XMDP ch bit voff voff sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDN ch bit 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRCH ch chn 0 sky130_fd_pr__res_high_po W=2 L=7.5
XCCH chn 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=6

.tran 1n {tstop} 0 5n uic

.control
save v(vdd) v(xdut.nr) i(viref) i(vidd) i(videt) v(ibd) v(vbd) v(vcm) v(voff) v(pvdd) v(pt95) v(prel) v(ptb) v(pstop) v(pten)
run
let vddv = v(pvdd)[0]
let t95 = v(pt95)[0]
let trel = v(prel)[0]
let tb = v(ptb)[0]
let tstop = v(pstop)[0]
let ten = v(pten)[0]
let iref = i(viref)

* the supply must have reached 95% at t95 (checks the ramp the figures are timed from)
let t_supply95 = -1
meas tran t_supply95 when v(vdd)=0.95*vddv rise=1
* final value of the reference current: mean over the 0.5 us before EN falls
let iref_final = 0
meas tran iref_final avg iref from=ten-0.5u to=ten
* the last time from t95 to ten that the current lies outside +/-5% of final
let outside = abs(iref/iref_final - 1) gt 0.05
let after = (time ge t_supply95) * (time le ten)
let tout = vecmax(outside * after * time)
let settle = tout - t_supply95
if settle < 0
  let settle = 0
end

* levels and supply current at reset release (mean over the 100 ns before it)
let idd_at_rel = 0
let iref_at_rel = 0
let idet_at_rel = 0
let vbd_at_rel = 0
let vcm_at_rel = 0
let voff_at_rel = 0
meas tran idd_at_rel avg i(vidd) from=trel-100n to=trel
meas tran iref_at_rel avg iref from=trel-100n to=trel
meas tran idet_at_rel avg i(videt) from=trel-100n to=trel
meas tran vbd_at_rel avg v(vbd) from=trel-100n to=trel
meas tran vcm_at_rel avg v(vcm) from=trel-100n to=trel
meas tran voff_at_rel avg v(voff) from=trel-100n to=trel

* drift of the detector's biases over the 150 ns after reset release
let vbd_rel = 0
let vbd_rel150 = 0
let ibd_rel = 0
let ibd_rel150 = 0
meas tran vbd_rel find v(vbd) at=trel
meas tran vbd_rel150 find v(vbd) at=trel+150n
meas tran ibd_rel find v(ibd) at=trel
meas tran ibd_rel150 find v(ibd) at=trel+150n

* VCM: change over the 200 ns from each freeze (SHR falls, t = 25 ns) to its decision (t = 225 ns); after the common
* freeze it moves only the common mode of DP and DN
let vcm_sample1 = 0
let vcm_decide1 = 0
let vcm_sample2 = 0
let vcm_decide2 = 0
meas tran vcm_sample1 find v(vcm) at=trel+25n
meas tran vcm_decide1 find v(vcm) at=trel+225n
meas tran vcm_sample2 find v(vcm) at=trel+275n
meas tran vcm_decide2 find v(vcm) at=trel+475n
let dc1 = abs(vcm_decide1 - vcm_sample1)
let dc2 = abs(vcm_decide2 - vcm_sample2)
let vcmdrift = dc1
if dc2 > dc1
  let vcmdrift = dc2
end

* VOFF burst: dip below its level just before tb, and the time until it is back within 10 mV
let voff_before = 0
let voff_min = 0
meas tran voff_before avg v(voff) from=tb-50n to=tb
let voff_125 = 0
meas tran voff_min min v(voff) from=tb to=tb+290n
meas tran voff_125 find v(voff) at=tb+125n
let vlow = abs(voff_before - v(voff)) gt 0.01
let win = (time ge tb) * (time le tb+1.2u)
let trec = vecmax(vlow * win * time) - tb
if trec < 0
  let trec = 0
end

* EN = 0: supply current and the levels of the switched outputs over the last 0.2 us
let idd_en0 = 0
let ibd_en0 = -1
let vbd_en0 = -1
let vcm_en0 = -1
let voff_en0 = 0
meas tran idd_en0 avg i(vidd) from=tstop-0.2u to=tstop
meas tran ibd_en0 max v(ibd) from=tstop-0.2u to=tstop
meas tran vbd_en0 max v(vbd) from=tstop-0.2u to=tstop
meas tran vcm_en0 max v(vcm) from=tstop-0.2u to=tstop
meas tran voff_en0 avg v(voff) from=tstop-0.2u to=tstop

* every event must have been found (a failed meas leaves its initial value)
let ok = 1
if t_supply95 <= 0
  let ok = 0
  echo "bias_startup: the supply never reached 95%"
end
if iref_final < 0.2u
  let ok = 0
  echo "bias_startup: the reference did not start (final current below 0.2 uA)"
end
if idd_at_rel <= 0
  let ok = 0
  echo "bias_startup: no supply current at reset release"
end
if vbd_rel150 <= 0
  let ok = 0
  echo "bias_startup: VBD not measured"
end
if vcm_decide2 <= 0
  let ok = 0
  echo "bias_startup: VCM not measured"
end
if vcm_en0 < 0
  let ok = 0
  echo "bias_startup: levels with EN = 0 not measured"
end
if voff_125 <= 0
  let ok = 0
  echo "bias_startup: VOFF not measured"
end
if ok > 0
  let settle_us = settle*1e6
  let iref_ua = iref_at_rel*1e6
  let idet_ua = idet_at_rel*1e6
  let idd_ua = idd_at_rel*1e6
  let power_uw = idd_at_rel*vddv*1e6
  let vbd_drift_uv = abs(vbd_rel150 - vbd_rel)*1e6
  let ibd_drift_uv = abs(ibd_rel150 - ibd_rel)*1e6
  let vcm_drift_mv = vcmdrift*1e3
  let voff_dip_mv = (voff_before - voff_min)*1e3
  let voff_rec_ns = trec*1e9
  let voff_err125_mv = (voff_before - voff_125)*1e3
  echo "settle_us = $&settle_us"
  echo "iref_ua = $&iref_ua"
  echo "idet_ua = $&idet_ua"
  echo "idd_ua = $&idd_ua"
  echo "power_uw = $&power_uw"
  echo "vbd_v = $&vbd_at_rel"
  echo "vcm_v = $&vcm_at_rel"
  echo "voff_v = $&voff_at_rel"
  echo "vbd_drift_uv = $&vbd_drift_uv"
  echo "ibd_drift_uv = $&ibd_drift_uv"
  echo "vcm_drift_mv = $&vcm_drift_mv"
  echo "voff_dip_mv = $&voff_dip_mv"
  echo "voff_err125_mv = $&voff_err125_mv"
  echo "voff_rec_ns = $&voff_rec_ns"
  let idd_en0_ua = idd_en0*1e6
  let ibd_en0_mv = ibd_en0*1e3
  let vbd_en0_mv = vbd_en0*1e3
  let vcm_en0_mv = vcm_en0*1e3
  echo "idd_en0_ua = $&idd_en0_ua"
  echo "ibd_en0_mv = $&ibd_en0_mv"
  echo "vbd_en0_mv = $&vbd_en0_mv"
  echo "vcm_en0_mv = $&vcm_en0_mv"
  echo "voff_en0_v = $&voff_en0"
end
.endc
.end
