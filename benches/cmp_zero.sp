cmp_zero: cmp_sa at zero differential input (a tie, design review DR9) - CMPO must sit at a rail when the logic reads it
* INP and INN are one node, bias_ref's VCM (EN high). The supply ramps in 1 us; from 1.5 us CK runs with 0.2 ns edges
* through 1 kohm, high 25 ns per 250 ns as in the sequence, four decisions. The logic reads CMPO 25 ns after CK
* rises: out_level_v is CMPO at the last read, rail_dev_v the worst distance from a rail over the four reads
* (min(|CMPO|, |VDD - CMPO|)).

Vdd vdd 0 pwl(0 0 1u {vdd})
Ven ens 0 pwl(0 0 1u {vdd})
Ren ens en 1k
XREF vdd 0 en ibd vbd in voff bias_ref
Vck cks 0 pwl(0 0 1.725u 0 1.7252u {vdd} 1.75u {vdd} 1.7502u 0 1.975u 0 1.9752u {vdd} 2u {vdd} 2.0002u 0
+ 2.225u 0 2.2252u {vdd} 2.25u {vdd} 2.2502u 0 2.475u 0 2.4752u {vdd} 2.5u {vdd} 2.5002u 0)
Rck cks ck 1k
XCMP vdd 0 in in ck cmpo cmp_sa
Clogic cmpo 0 5f
.save v(cmpo) v(vdd) v(ck)

.control
set numdgt=8
tran 0.1n 2.51u 0 1n
meas tran o1 find v(cmpo) at=1.75u
meas tran o2 find v(cmpo) at=2u
meas tran o3 find v(cmpo) at=2.25u
meas tran o4 find v(cmpo) at=2.5u
meas tran vd find v(vdd) at=2.5u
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
