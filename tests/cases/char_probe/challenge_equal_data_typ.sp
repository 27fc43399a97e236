osm_pufsw_2 C and C_N toggle with A equal to B, typ, 96.6 ps, 6 fF
.lib cornerMOSlv.lib mos_tt
.include osm_pufsw_2.spice
.temp 25

vlow low 0 0
vhigh high 0 1.2
vc c 0 pwl(0 0 0.1n 0 0.261n 1.2 2.1n 1.2 2.261n 0)
vcn cn 0 pwl(0 1.2 0.1n 1.2 0.261n 0 2.1n 0 2.261n 1.2)

* A and B low (1), both high (2)
vs1 s1 0 1.2
x1 low low c cn ya1 yb1 s1 0 osm_pufsw_2
cya1 ya1 0 6f
cyb1 yb1 0 6f
vs2 s2 0 1.2
x2 high high c cn ya2 yb2 s2 0 osm_pufsw_2
cya2 ya2 0 6f
cyb2 yb2 0 6f

.control
set num_threads=1
tran 0.5p 4.6n 0 1p
meas tran qr1 integ i(vs1) from=0.1n to=2.1n
meas tran ir1 find i(vs1) at=2.1n
meas tran qf1 integ i(vs1) from=2.1n to=4.1n
meas tran if1 find i(vs1) at=4.1n
meas tran qr2 integ i(vs2) from=0.1n to=2.1n
meas tran ir2 find i(vs2) at=2.1n
meas tran qf2 integ i(vs2) from=2.1n to=4.1n
meas tran if2 find i(vs2) at=4.1n
meas tran dip2 min v(ya2) from=0.1n to=4.1n
* supply energy of a C rise and fall, less the end current over each 2 ns window, in fJ
let cycle_low = 1e15 * 1.2 * (-qr1 + ir1 * 2e-9 - qf1 + if1 * 2e-9)
let cycle_high = 1e15 * 1.2 * (-qr2 + ir2 * 2e-9 - qf2 + if2 * 2e-9)
echo "cycle_low = $&cycle_low"
echo "cycle_high = $&cycle_high"
quit
.endc
.end
