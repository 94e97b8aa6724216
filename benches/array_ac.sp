array_ac: dtc_driver + dtc_array, admittance at 790 MHz at each of the 32 codes
* The array's RF port is driven by an AC voltage source (the admittance port): Y = I/V, C = Im(Y)/w, Q = Im(Y)/Re(Y).
* The code reaches the driver as DC levels on B4..B0 through 1 kohm (the logic's output resistance, roughly).
* VOFF: bias_ref's own follower (design review L5: no ideal source stands in for it); bias_ref's EN is low, as
* after DONE (VOFF is always on; IBD, VBD and VCM are then off and unloaded here).
* Writes array_ac.txt (code re(Y) im(Y), one line a code); the post script (benches/post_array_ac.py,
* slot-tune's measurement package) prints cmax_over_cmin, q_cmax, step_error_lsb and C at each code.

Vdd vdd 0 {vdd}
Xref vdd 0 en ibd vbd vcm voff bias_ref
Ven ens 0 0
Ren ens en 1k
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
Vrf rf 0 dc 0 ac 1
* more DC iterations: at ff and 85 C the default 100 fell back to gmin stepping at some codes, whose result
* left high-impedance bias nodes off their true point (C off by up to 0.2 pF, a non-monotonic code)
.option itl1=1000
* Each unit's p-well starts its operating-point search at VSS, where R_W holds it: at ff and 85 C the search
* otherwise lands on a false point with the 16-unit bit's wells above VDD and VOFF pulled 0.4 V high (design notes).
.nodeset v(xarr.xu4_0.pw)=0 v(xarr.xu4_1.pw)=0 v(xarr.xu4_2.pw)=0 v(xarr.xu4_3.pw)=0
+ v(xarr.xu4_4.pw)=0 v(xarr.xu4_5.pw)=0 v(xarr.xu4_6.pw)=0 v(xarr.xu4_7.pw)=0 v(xarr.xu4_8.pw)=0
+ v(xarr.xu4_9.pw)=0 v(xarr.xu4_10.pw)=0 v(xarr.xu4_11.pw)=0 v(xarr.xu4_12.pw)=0 v(xarr.xu4_13.pw)=0
+ v(xarr.xu4_14.pw)=0 v(xarr.xu4_15.pw)=0 v(xarr.xu3_0.pw)=0 v(xarr.xu3_1.pw)=0 v(xarr.xu3_2.pw)=0
+ v(xarr.xu3_3.pw)=0 v(xarr.xu3_4.pw)=0 v(xarr.xu3_5.pw)=0 v(xarr.xu3_6.pw)=0 v(xarr.xu3_7.pw)=0
+ v(xarr.xu2_0.pw)=0 v(xarr.xu2_1.pw)=0 v(xarr.xu2_2.pw)=0 v(xarr.xu2_3.pw)=0 v(xarr.xu1_0.pw)=0
+ v(xarr.xu1_1.pw)=0 v(xarr.xu0_0.pw)=0
* The drivers' nodes and the code lines start the search in the parked off state (code 0: B low, nb high, bb low,
* the boosts' delays empty, G at VSS, CH near VOFF), whatever the code: from 0 V, at tt, -40 C, 1.98 V the Newton iterations failed at every
* code and fell to gmin stepping after itl1's 1000 (303 s a code on the extracted array, 2 s on the schematic).
* From this start codes 0, 1 and 31 converged directly (3 to 4 s on the extracted array); from mid-rail code 1 did not.
.nodeset v(b4)=0 v(b3)=0 v(b2)=0 v(b1)=0 v(b0)=0
+ v(xdrv.nb4)={vdd} v(xdrv.nb3)={vdd} v(xdrv.nb2)={vdd} v(xdrv.nb1)={vdd} v(xdrv.nb0)={vdd}
+ v(xdrv.bb4)=0 v(xdrv.bb3)=0 v(xdrv.bb2)=0 v(xdrv.bb1)=0 v(xdrv.bb0)=0
+ v(g4)=0 v(g3)=0 v(g2)=0 v(g1)=0 v(g0)=0
+ v(ch4)={0.57*vdd} v(ch3)={0.57*vdd} v(ch2)={0.57*vdd} v(ch1)={0.57*vdd} v(ch0)={0.57*vdd}
+ v(xdrv.dl4)=0 v(xdrv.dl3)=0 v(xdrv.dl2)=0 v(xdrv.nbd4)={vdd} v(xdrv.nbd3)={vdd} v(xdrv.nbd2)={vdd}
+ v(xdrv.bbd4)=0 v(xdrv.bbd3)=0 v(xdrv.bbd2)=0 v(xdrv.nbe4)={vdd} v(xdrv.nbe3)={vdd} v(xdrv.nbe2)={vdd}
+ v(xdrv.pa4)=0 v(xdrv.pa3)=0 v(xdrv.pa2)=0 v(xdrv.pb4)=0 v(xdrv.pb3)=0 v(xdrv.pb2)=0
+ v(xdrv.qb4)=0 v(xdrv.qb3)=0 v(xdrv.qb2)=0 v(xdrv.gp4)=0 v(xdrv.gp3)=0 v(xdrv.gp2)=0 v(xdrv.gp1)=0 v(xdrv.gp0)=0
* KLU: ~3x faster than the default solver on the extracted array's ~1,300 nodes and 3,400 devices; this bench
* runs AC only (KLU breaks .noise)
.option klu

.control
set numdgt=12
shell rm -f array_ac.txt
op
let vd = v(vdd)
set vdtxt = "$&vd"
* loop counters and results live in the const plot, which every analysis plot can read
setplot const
destroy all
let vd = $vdtxt
let w = 2*pi*790e6
let k = 0
while k < 32
  let b4 = floor(k/16)
  let r = k - 16*b4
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
  * each code's AC analysis solves its own operating point from the .nodeset above. A reset before each code
  * (re-reading the deck, ~1.9 s a code) once cured points that drifted at ff and 85 C (C off by up to 0.2 pF),
  * before the drivers' nodeset; without it all 32 codes' admittances are the same to 2e-6 pF at the fast
  * corner's four points and tt's, and a run takes 12-19 s in place of ~50 s (design notes, the array's item 16)
  alter vb4 dc = $&x4
  alter vb3 dc = $&x3
  alter vb2 dc = $&x2
  alter vb1 dc = $&x1
  alter vb0 dc = $&x0
  ac lin 1 790meg 790meg
  let yre = -real(i(vrf))
  let yim = -imag(i(vrf))
  set yretxt = "$&yre"
  set yimtxt = "$&yim"
  setplot const
  destroy all
  echo "$&k $yretxt $yimtxt" >> array_ac.txt
  let k = k + 1
end
.endc
.end
