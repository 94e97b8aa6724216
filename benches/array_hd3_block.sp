array_hd3_block: dtc_driver + dtc_array in shunt across a 50 ohm port, +10 dBm available at 790 MHz (design-time deck)
* Not a row bench: the hd3_* rows are the lead's array_hd3 on the whole core. This deck holds the array and its driver alone.
* Port: 2 V peak open circuit (+10 dBm available) through 50 ohm into RF. Codes 0, 16 and 31 in turn.
* Each transient runs 40 periods to let the bias nodes settle under the tone, then saves 16 periods (coherent window),
* resampled at T/64: H1 and H3 of v(rf) by a DFT over exactly 16 periods -> hd3_codeK_dbc = 20 log10(|H3|/|H1|).
* Stress: peak |Vgs|, |Vgd|, |Vds| of both stack devices of every one of the 31 units over the same 16 periods,
* printed as the max over devices at codes 0 and 31 (stress_vgs_codeK etc.), plus the peak forward bias of the
* channel-node junctions to the p-well (fwd_junction_codeK, negative = still reverse biased).
* VOFF: a plain DC source of 0.55 x VDD through 2 kohm (stands in for bias_ref's follower).

.param fin = 790e6
Vdd vdd 0 {vdd}
Vvoff voffs 0 {0.55*vdd}
Rvoff voffs voff 2k
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Xdrv vdd 0 voff b4 b3 b2 b1 b0 g4 g3 g2 g1 g0 ch4 ch3 ch2 ch1 ch0 dtc_driver
Xarr rf 0 vdd g4 g3 g2 g1 g0 ch4 ch3 ch2 ch1 ch0 dtc_array
* the port: +10 dBm available from 50 ohm
Vsig src 0 dc 0 sin(0 2 {fin})
Rport src rf 50

* save only what the figures need: the port and each unit's stack nodes
.save v(rf) v(vdd)
.save v(xarr.xu4_0.t) v(xarr.xu4_0.m) v(xarr.xu4_0.b) v(xarr.xu4_0.g1) v(xarr.xu4_0.g2) v(xarr.xu4_0.pw)
.save v(xarr.xu4_1.t) v(xarr.xu4_1.m) v(xarr.xu4_1.b) v(xarr.xu4_1.g1) v(xarr.xu4_1.g2) v(xarr.xu4_1.pw)
.save v(xarr.xu4_2.t) v(xarr.xu4_2.m) v(xarr.xu4_2.b) v(xarr.xu4_2.g1) v(xarr.xu4_2.g2) v(xarr.xu4_2.pw)
.save v(xarr.xu4_3.t) v(xarr.xu4_3.m) v(xarr.xu4_3.b) v(xarr.xu4_3.g1) v(xarr.xu4_3.g2) v(xarr.xu4_3.pw)
.save v(xarr.xu4_4.t) v(xarr.xu4_4.m) v(xarr.xu4_4.b) v(xarr.xu4_4.g1) v(xarr.xu4_4.g2) v(xarr.xu4_4.pw)
.save v(xarr.xu4_5.t) v(xarr.xu4_5.m) v(xarr.xu4_5.b) v(xarr.xu4_5.g1) v(xarr.xu4_5.g2) v(xarr.xu4_5.pw)
.save v(xarr.xu4_6.t) v(xarr.xu4_6.m) v(xarr.xu4_6.b) v(xarr.xu4_6.g1) v(xarr.xu4_6.g2) v(xarr.xu4_6.pw)
.save v(xarr.xu4_7.t) v(xarr.xu4_7.m) v(xarr.xu4_7.b) v(xarr.xu4_7.g1) v(xarr.xu4_7.g2) v(xarr.xu4_7.pw)
.save v(xarr.xu4_8.t) v(xarr.xu4_8.m) v(xarr.xu4_8.b) v(xarr.xu4_8.g1) v(xarr.xu4_8.g2) v(xarr.xu4_8.pw)
.save v(xarr.xu4_9.t) v(xarr.xu4_9.m) v(xarr.xu4_9.b) v(xarr.xu4_9.g1) v(xarr.xu4_9.g2) v(xarr.xu4_9.pw)
.save v(xarr.xu4_10.t) v(xarr.xu4_10.m) v(xarr.xu4_10.b) v(xarr.xu4_10.g1) v(xarr.xu4_10.g2) v(xarr.xu4_10.pw)
.save v(xarr.xu4_11.t) v(xarr.xu4_11.m) v(xarr.xu4_11.b) v(xarr.xu4_11.g1) v(xarr.xu4_11.g2) v(xarr.xu4_11.pw)
.save v(xarr.xu4_12.t) v(xarr.xu4_12.m) v(xarr.xu4_12.b) v(xarr.xu4_12.g1) v(xarr.xu4_12.g2) v(xarr.xu4_12.pw)
.save v(xarr.xu4_13.t) v(xarr.xu4_13.m) v(xarr.xu4_13.b) v(xarr.xu4_13.g1) v(xarr.xu4_13.g2) v(xarr.xu4_13.pw)
.save v(xarr.xu4_14.t) v(xarr.xu4_14.m) v(xarr.xu4_14.b) v(xarr.xu4_14.g1) v(xarr.xu4_14.g2) v(xarr.xu4_14.pw)
.save v(xarr.xu4_15.t) v(xarr.xu4_15.m) v(xarr.xu4_15.b) v(xarr.xu4_15.g1) v(xarr.xu4_15.g2) v(xarr.xu4_15.pw)
.save v(xarr.xu3_0.t) v(xarr.xu3_0.m) v(xarr.xu3_0.b) v(xarr.xu3_0.g1) v(xarr.xu3_0.g2) v(xarr.xu3_0.pw)
.save v(xarr.xu3_1.t) v(xarr.xu3_1.m) v(xarr.xu3_1.b) v(xarr.xu3_1.g1) v(xarr.xu3_1.g2) v(xarr.xu3_1.pw)
.save v(xarr.xu3_2.t) v(xarr.xu3_2.m) v(xarr.xu3_2.b) v(xarr.xu3_2.g1) v(xarr.xu3_2.g2) v(xarr.xu3_2.pw)
.save v(xarr.xu3_3.t) v(xarr.xu3_3.m) v(xarr.xu3_3.b) v(xarr.xu3_3.g1) v(xarr.xu3_3.g2) v(xarr.xu3_3.pw)
.save v(xarr.xu3_4.t) v(xarr.xu3_4.m) v(xarr.xu3_4.b) v(xarr.xu3_4.g1) v(xarr.xu3_4.g2) v(xarr.xu3_4.pw)
.save v(xarr.xu3_5.t) v(xarr.xu3_5.m) v(xarr.xu3_5.b) v(xarr.xu3_5.g1) v(xarr.xu3_5.g2) v(xarr.xu3_5.pw)
.save v(xarr.xu3_6.t) v(xarr.xu3_6.m) v(xarr.xu3_6.b) v(xarr.xu3_6.g1) v(xarr.xu3_6.g2) v(xarr.xu3_6.pw)
.save v(xarr.xu3_7.t) v(xarr.xu3_7.m) v(xarr.xu3_7.b) v(xarr.xu3_7.g1) v(xarr.xu3_7.g2) v(xarr.xu3_7.pw)
.save v(xarr.xu2_0.t) v(xarr.xu2_0.m) v(xarr.xu2_0.b) v(xarr.xu2_0.g1) v(xarr.xu2_0.g2) v(xarr.xu2_0.pw)
.save v(xarr.xu2_1.t) v(xarr.xu2_1.m) v(xarr.xu2_1.b) v(xarr.xu2_1.g1) v(xarr.xu2_1.g2) v(xarr.xu2_1.pw)
.save v(xarr.xu2_2.t) v(xarr.xu2_2.m) v(xarr.xu2_2.b) v(xarr.xu2_2.g1) v(xarr.xu2_2.g2) v(xarr.xu2_2.pw)
.save v(xarr.xu2_3.t) v(xarr.xu2_3.m) v(xarr.xu2_3.b) v(xarr.xu2_3.g1) v(xarr.xu2_3.g2) v(xarr.xu2_3.pw)
.save v(xarr.xu1_0.t) v(xarr.xu1_0.m) v(xarr.xu1_0.b) v(xarr.xu1_0.g1) v(xarr.xu1_0.g2) v(xarr.xu1_0.pw)
.save v(xarr.xu1_1.t) v(xarr.xu1_1.m) v(xarr.xu1_1.b) v(xarr.xu1_1.g1) v(xarr.xu1_1.g2) v(xarr.xu1_1.pw)
.save v(xarr.xu0_0.t) v(xarr.xu0_0.m) v(xarr.xu0_0.b) v(xarr.xu0_0.g1) v(xarr.xu0_0.g2) v(xarr.xu0_0.pw)

.control
set numdgt=8
op
let vd = v(vdd)
set vdtxt = "$&vd"
setplot const
destroy all
let vd = $vdtxt
set sd = "_dbc"
let tper = 1/790e6
let tst = 40*tper
let tsp = 56*tper
let tstep = tper/64
let tmax = tper/256
foreach code 0 16 31
  let kk = $code
  let b4 = floor(kk/16)
  let r = kk - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let x4 = vd*b4
  let x3 = vd*b3
  let x2 = vd*b2
  let x1 = vd*b1
  let x0 = vd*b0
  alter vb4 dc = $&x4
  alter vb3 dc = $&x3
  alter vb2 dc = $&x2
  alter vb1 dc = $&x1
  alter vb0 dc = $&x0
  tran $&tstep $&tsp $&tst $&tmax
  * stress, max over the 31 units' two devices, over the saved 16 periods
  let vgs = 0
  let vgd = 0
  let vds = 0
  let fwd = -10
  foreach u u4_0 u4_1 u4_2 u4_3 u4_4 u4_5 u4_6 u4_7 u4_8 u4_9 u4_10 u4_11 u4_12 u4_13 u4_14 u4_15 u3_0 u3_1 u3_2 u3_3 u3_4 u3_5 u3_6 u3_7 u2_0 u2_1 u2_2 u2_3 u1_0 u1_1 u0_0
    let vgs = vgs + (maximum(abs(v(xarr.x{$u}.g1) - v(xarr.x{$u}.m))) - vgs) * (maximum(abs(v(xarr.x{$u}.g1) - v(xarr.x{$u}.m))) gt vgs)
    let vgs = vgs + (maximum(abs(v(xarr.x{$u}.g2) - v(xarr.x{$u}.b))) - vgs) * (maximum(abs(v(xarr.x{$u}.g2) - v(xarr.x{$u}.b))) gt vgs)
    let vgd = vgd + (maximum(abs(v(xarr.x{$u}.g1) - v(xarr.x{$u}.t))) - vgd) * (maximum(abs(v(xarr.x{$u}.g1) - v(xarr.x{$u}.t))) gt vgd)
    let vgd = vgd + (maximum(abs(v(xarr.x{$u}.g2) - v(xarr.x{$u}.m))) - vgd) * (maximum(abs(v(xarr.x{$u}.g2) - v(xarr.x{$u}.m))) gt vgd)
    let vds = vds + (maximum(abs(v(xarr.x{$u}.t) - v(xarr.x{$u}.m))) - vds) * (maximum(abs(v(xarr.x{$u}.t) - v(xarr.x{$u}.m))) gt vds)
    let vds = vds + (maximum(abs(v(xarr.x{$u}.m) - v(xarr.x{$u}.b))) - vds) * (maximum(abs(v(xarr.x{$u}.m) - v(xarr.x{$u}.b))) gt vds)
    let fwd = fwd + (maximum(v(xarr.x{$u}.pw) - v(xarr.x{$u}.t)) - fwd) * (maximum(v(xarr.x{$u}.pw) - v(xarr.x{$u}.t)) gt fwd)
    let fwd = fwd + (maximum(v(xarr.x{$u}.pw) - v(xarr.x{$u}.b)) - fwd) * (maximum(v(xarr.x{$u}.pw) - v(xarr.x{$u}.b)) gt fwd)
  end
  set vgstxt = "$&vgs"
  set vgdtxt = "$&vgd"
  set vdstxt = "$&vds"
  set fwdtxt = "$&fwd"
  * coherent DFT of v(rf) over exactly 16 periods (1024 points at T/64; the 1025th repeats the first)
  linearize v(rf)
  let n = 1024
  let tt = time[0,1023] - time[0]
  let vv = v(rf)[0,1023]
  let a1 = mean(vv*cos(2*pi*790e6*tt))
  let b1 = mean(vv*sin(2*pi*790e6*tt))
  let a3 = mean(vv*cos(6*pi*790e6*tt))
  let b3 = mean(vv*sin(6*pi*790e6*tt))
  let hd3 = 10*log10((a3*a3 + b3*b3)/(a1*a1 + b1*b1))
  let vpk = 2*sqrt(a1*a1 + b1*b1)
  set hd3txt = "$&hd3"
  set vpktxt = "$&vpk"
  setplot const
  destroy all
  echo "hd3_code$code$sd = $hd3txt"
  echo "vrf_peak_code$code = $vpktxt"
  echo "stress_vgs_code$code = $vgstxt"
  echo "stress_vgd_code$code = $vgdtxt"
  echo "stress_vds_code$code = $vdstxt"
  echo "fwd_junction_code$code = $fwdtxt"
end
.endc
.end
