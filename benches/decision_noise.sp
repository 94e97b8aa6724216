decision_noise: noise of one decision, the detector chain on bias_ref (an estimate from .noise)
* pkdet on the tank's DC path (coil, 1 kohm, 50 ohm; no tone) -> filter resistor -> sh_bp -> cmp_sa; no array.
* Writes noise_read.txt, noise_freeze.txt, cmp_tran.txt, poly.txt for benches/post_decision_noise.py.
* No KLU: it breaks .noise.

Vdd vdd 0 {vdd}
Xref vdd 0 en ibd vbd vcm voff bias_ref
Xdet vdd 0 rf dout en drst ibd vbd voff pkdet
XRLP dout dlp 0 sky130_fd_pr__res_high_po W=0.35 L=8
Xsh vdd 0 dlp vcm shr shp shn dp dn sh_bp
Xcmp vdd 0 dn dp ck cmpo cmp_sa
* the tank's DC path and source impedance at the detector's input (coil 14.49 nH, Q 30; 1 kohm and 50 ohm)
Lcoil rf lx 14.49n
Rcoil lx 0 2.398
Rser rf t1 1k
Rsrc t1 t0 50
Vtone t0 0 dc 0 ac 1
Ven ens 0 {vdd}
Ren ens en 1k
Vdrst drsts 0 0
Rdrst drsts drst 1k
Vshr shrs 0 0
Rshr shrs shr 1k
Vshp shps 0 {vdd}
Rshp shps shp 1k
Vshn shns 0 0
Rshn shns shn 1k
* CK low at the operating points; one rising edge (sky130_fd_sc_hd-like 150 ps) for the decision
Vck cks 0 pulse(0 {vdd} 5n 150p 150p 100n 200n)
Rck cks ck 1k
* poly resistor check: its noise into 1 pF, and its resistance from 0.1 V across a copy
Vrc rc1 0 dc 0 ac 1
XRC rc1 rc2 0 sky130_fd_pr__res_high_po W=0.35 L=8
Crc rc2 0 1p
Vrr rr1 0 dc 0.1
XRR rr1 0 0 sky130_fd_pr__res_high_po W=0.35 L=8

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
shell rm -f noise_read.txt noise_freeze.txt cmp_tran.txt poly.txt
op
let vd = v(vdd)
set vdtxt = "$&vd"
let ir = -i(vrr)
let rpoly = 0.1 / ir
set rpolytxt = "$&rpoly"
noise v(xsh.xp) vtone dec 40 1k 100g
setplot previous
wrdata noise_read.txt onoise_spectrum
noise v(rc2) vrc dec 10 1k 1g
setplot previous
let s1k = onoise_spectrum[0]
echo "$rpolytxt $&s1k" > poly.txt
alter vshr dc = $vdtxt
alter vshp dc = 0
noise v(dp, dn) vtone dec 40 1k 100g
setplot previous
wrdata noise_freeze.txt onoise_spectrum
save v(ck) v(xcmp.p) v(xcmp.q) v(dp) v(dn) @m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 10p 25n 0 10p
wrdata cmp_tran.txt v(ck) v(xcmp.p) v(xcmp.q) v(dp) v(dn) @m.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
.endc
.end
