array_settle: dtc_driver + dtc_array, capacitance against time after code changes (settling and switching point)
* Readout: the array's admittance at 790 MHz in the transient. A 0.2 V peak 790 MHz tone drives RF through 50 ohm;
* over a sliding window of exactly one period (T/32 grid, from integrals of v and i times cos and sin) the complex
* I/V gives Y(t) and C(t) = Im(Y)/w, the same definition as array_ac, with 1.27 ns resolution. A tone is used and not a
* slow ramp or current because below ~20 MHz the bias resistors shunt the stack nodes and the array no longer shows
* its 790 MHz capacitance. The tone's amplitude is small against the bias (junctions stay reverse biased).
* Code changes stress the carries: 15 -> 16 at 20 ns, 16 -> 15 at 170 ns, 15 -> 0 at 320 ns, 0 -> 31 at 470 ns,
* 31 -> 0 at 620 ns; each has 150 ns. B4..B0 have 200 ps edges through 1 kohm.
* VOFF: bias_ref's own follower (design review L4, L5), EN low as after DONE (VOFF is always on); its dip on a
* 16-unit turn-off is part of what this bench measures.
* Figures:
*   settle_ns: worst over the changes of the time from the code change (mid-edge of B) until C stays within 1% of
*              its final value (mean over the last 18 ns of that change's 150 ns); the window's end time is used.
*   switch_ns: worst over the changes and the switching bits of the time until that bit's branch has passed its
*              switching point, defined as both: its gate line G crossed VDD/2, and its bottom channel node (the
*              slowest, on C_bot) crossed VOFF/2 (rising when it turns off, falling when it turns on).
*              One unit per bit is measured (unit 0; the units of a bit are alike on the schematic).
*              A crossing not found within the change's 150 ns prints switch_ns = 10000 (a failure, not a time).
*   c_final_codeK_pf: the final C after each change, to compare with array_ac.

.param tper = {1/790e6}
Vdd vdd 0 {vdd}
Xref vdd 0 en ibd vbd vcm voff bias_ref
Ven ens 0 0
Ren ens en 1k
* codes: 15, 16 @20n, 15 @170n, 0 @320n, 31 @470n, 0 @620n
Vb4 b4s 0 pwl(0 0 20n 0 20.2n {vdd} 170n {vdd} 170.2n 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0)
Vb3 b3s 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 170n 0 170.2n {vdd} 320n {vdd} 320.2n 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0)
Vb2 b2s 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 170n 0 170.2n {vdd} 320n {vdd} 320.2n 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0)
Vb1 b1s 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 170n 0 170.2n {vdd} 320n {vdd} 320.2n 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0)
Vb0 b0s 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 170n 0 170.2n {vdd} 320n {vdd} 320.2n 0 470n 0 470.2n {vdd} 620n {vdd} 620.2n 0)
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k
Xdrv vdd 0 voff b4 b3 b2 b1 b0 g4 g3 g2 g1 g0 ch4 ch3 ch2 ch1 ch0 dtc_driver
Xarr rf 0 vdd g4 g3 g2 g1 g0 ch4 ch3 ch2 ch1 ch0 dtc_array
* the readout tone, 0.2 V peak through 50 ohm
Vsig src 0 dc 0 sin(0 0.2 790meg)
Rsig src rf 50
* KLU: the extracted array (~1,300 nodes, 3,400 devices) solves several times faster than with the default sparse
* solver; this bench runs no .noise (KLU breaks it)
.options klu

.save v(vdd) v(voff) v(src) v(rf) v(g4) v(g3) v(g2) v(g1) v(g0)
.save v(xarr.xu4_0.b) v(xarr.xu3_0.b) v(xarr.xu2_0.b) v(xarr.xu1_0.b) v(xarr.xu0_0.b)

.control
set numdgt=8
set pf = "_pf"
let tp = 1/790e6
let tstep = tp/32
let tmax = tp/40
tran $&tstep 770n 0 $&tmax
let vd = v(vdd)[0]
let vo = v(voff)[0]
let hv = vd/2
let ho = vo/2
* each bit's unit-0 bottom node under one name, written out in full so that signoff's renaming for the extracted
* array (xarr.xu4_0.b becomes xarr.xu4_0_b) reaches it; a name built from {$b} is not renamed
let ub4 = v(xarr.xu4_0.b)
let ub3 = v(xarr.xu3_0.b)
let ub2 = v(xarr.xu2_0.b)
let ub1 = v(xarr.xu1_0.b)
let ub0 = v(xarr.xu0_0.b)
* ---- switching points ----
let swmax = 0
let swfail = 0
* events: time of the B edge, code before, code after
compose tev values 20n 170n 320n 470n 620n
compose cfrom values 15 16 15 0 31
compose cto values 16 15 0 31 0
let e = 0
while e < 5
  let te = tev[e]
  let tm = te + 0.1n
  let tend = te + 150n
  let cf = cfrom[e]
  let ct = cto[e]
  foreach b 0 1 2 3 4
    let bo = floor(cf/2^$b) - 2*floor(cf/2^($b+1))
    let bn = floor(ct/2^$b) - 2*floor(ct/2^($b+1))
    if bo ne bn
      let tg = -1
      let tc = -1
      if bn gt bo
        meas tran tg when v(g{$b})=$&hv rise=1 from=$&te to=$&tend
        meas tran tc when ub{$b}=$&ho fall=1 from=$&te to=$&tend
      else
        meas tran tg when v(g{$b})=$&hv fall=1 from=$&te to=$&tend
        meas tran tc when ub{$b}=$&ho rise=1 from=$&te to=$&tend
      end
      if tg lt 0
        let swfail = swfail + 1
      end
      if tc lt 0
        let swfail = swfail + 1
      end
      let ts = tg
      if tc gt tg
        let ts = tc
      end
      let ts = ts - tm
      if ts gt swmax
        let swmax = ts
      end
    end
  end
  let e = e + 1
end
let switch_ns = swmax*1e9
if swfail gt 0
  let switch_ns = 1e4
end
set swtxt = "$&switch_ns"
* ---- capacitance against time: sliding one-period DFT of v(rf) and i into rf ----
linearize v(src) v(rf)
* linearize makes a new current plot: the event lists again
compose tev values 20n 170n 320n 470n 620n
compose cto values 16 15 0 31 0
let n = length(time)
let ph = 2*pi*790e6*time
let ir = (v(src) - v(rf))/50
let ivc = integ(v(rf)*cos(ph))
let ivs = integ(v(rf)*sin(ph))
let iic = integ(ir*cos(ph))
let iis = integ(ir*sin(ph))
let vc = ivc[32,n-1] - ivc[0,n-33]
let vs = ivs[32,n-1] - ivs[0,n-33]
let ic = iic[32,n-1] - iic[0,n-33]
let is = iis[32,n-1] - iis[0,n-33]
let tw = time[32,n-1]
let cap = (ic*vs - is*vc)/(vc*vc + vs*vs)/(2*pi*790e6)
let stmax = 0
let e = 0
while e < 5
  let te = tev[e]
  let tm = te + 0.1n
  let inwin = (tw ge te) * (tw lt (te + 150n))
  let intail = (tw ge (te + 130n)) * (tw lt (te + 148n))
  let cfin = mean(cap*intail)/mean(intail)
  let bad = (abs(cap/cfin - 1) gt 0.01) * inwin
  let tlast = maximum(tw*bad)
  let st = 0
  if tlast gt tm
    let st = tlast - tm
  end
  if st gt stmax
    let stmax = st
  end
  let ct = cto[e]
  let cfp = cfin*1e12
  let ctn = ct
  echo "c_final_code$&ctn$pf = $&cfp"
  let e = e + 1
end
let settle_ns = stmax*1e9
echo "settle_ns = $&settle_ns"
echo "switch_ns = $swtxt"
.endc
.end
