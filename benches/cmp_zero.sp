cmp_zero: cmp_sa at zero differential input (a tie, design review DR9) - CMPO must sit at a rail when the logic reads it
* INP and INN are one node, 0.9 V from a plain source through 5 kohm. The supply ramps in 10 ns; CK runs at 20 MHz
* with 0.2 ns edges through 1 kohm, high 25 ns per 300 ns as in the sequence, four decisions. The logic reads CMPO
* 25 ns after CK rises: out_level_v is CMPO at the last read, rail_dev_v the worst distance from a rail over the four
* reads (min(|CMPO|, |VDD - CMPO|)).

Vdd vdd 0 pwl(0 0 10n {vdd})
Vcm vcms 0 0.9
Rcm vcms in 5k
Vck cks 0 pwl(0 0 75n 0 75.2n {vdd} 100n {vdd} 100.2n 0 375n 0 375.2n {vdd} 400n {vdd} 400.2n 0
+ 675n 0 675.2n {vdd} 700n {vdd} 700.2n 0 975n 0 975.2n {vdd} 1000n {vdd} 1000.2n 0)
Rck cks ck 1k
XCMP vdd 0 in in ck cmpo cmp_sa
Clogic cmpo 0 5f
.save v(cmpo) v(vdd) v(ck)

.control
set numdgt=8
tran 50p 1010n 0 50p
meas tran o1 find v(cmpo) at=100n
meas tran o2 find v(cmpo) at=400n
meas tran o3 find v(cmpo) at=700n
meas tran o4 find v(cmpo) at=1000n
meas tran vd find v(vdd) at=1000n
let r1 = abs(o1) + (abs(vd - o1) - abs(o1))*(o1 gt vd/2)
let r2 = abs(o2) + (abs(vd - o2) - abs(o2))*(o2 gt vd/2)
let r3 = abs(o3) + (abs(vd - o3) - abs(o3))*(o3 gt vd/2)
let r4 = abs(o4) + (abs(vd - o4) - abs(o4))*(o4 gt vd/2)
let rd = r1
let rd = rd + (r2 - rd)*(r2 gt rd)
let rd = rd + (r3 - rd)*(r3 gt rd)
let rd = rd + (r4 - rd)*(r4 gt rd)
echo "out_level_v = $&o4"
echo "rail_dev_v = $&rd"
.endc
.end
