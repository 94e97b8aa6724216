* warp: the bench's tank in AC and in transients at five step ceilings (design review C1)
* cmid and lsb from cal_top's state deck at tt, array extracted (SLOT_TUNE_ONLY_AC=1 signoff sim cal_top,
* 2026-12-21, commit 036efff): c_cal_0 / 15 / 31 = 1.33316 / 2.7531 / 4.26967 pF;
* lsb = (c_cal_31 - c_cal_0) / 31, C(15.5) = c_cal_15 + lsb / 2
.param lcoil=14.49n
.param rcoil=2.3975
.param cmid=2.80046p
* Coil as in cal_top, Q 30 as a series resistance (w L / 30)
LCOIL RF LX {lcoil}
RCOIL LX 0 {rcoil}
* The core near code 15.5, one linear capacitor
CCORE RF 0 {cmid}
* 0 dBm available from 50 ohm (open-circuit peak), through 1 kohm
VTONE T 0 dc 0 ac 0.6324555 sin(0 0.6324555 790meg)
RSRC T T1 50
RSER T1 RF 1k
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
let cmid = 2.80046e-12
let lsb = 94.726e-15
echo "cmid = $&cmid" > warp_const.txt
echo "lsb = $&lsb" >> warp_const.txt
* AC reference, then each ceiling; 100 ns: the loaded tank (tau ~4 ns) settles within 1e-6 by 60 ns
foreach f 0.970 0.975 0.980 0.985 0.990 0.995 1.000 1.005 1.010 1.015 1.020 1.025 1.030
  let cval = $f * cmid
  alter ccore = $&cval
  ac lin 1 790meg 790meg
  let mag = abs(v(rf))
  echo "$f $&mag" >> warp_ac.txt
  destroy all
end
foreach h 60e-12 40e-12 20e-12 10e-12 5e-12
  foreach f 0.970 0.975 0.980 0.985 0.990 0.995 1.000 1.005 1.010 1.015 1.020 1.025 1.030
    let cval = $f * cmid
    alter ccore = $&cval
    tran $h 100e-9 0 $h
    wrdata warp_tran_{$h}_{$f}.txt v(rf)
    destroy all
  end
end
.endc
.end
