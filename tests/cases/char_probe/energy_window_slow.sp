osm_pufsw_2 rise energy of A to Y_A at slow, 18.6 ps, 100 fF, with three window lengths
.lib cornerMOSlv.lib mos_ss
.include osm_pufsw_2.spice
.temp 125

vlow low 0 0
vhigh high 0 1.08

* windows of 7.871 ns (as osmira.char), 11.806 ns and 15.742 ns; A rises at 0.05 ns in 31 ps
vs1 s1 0 1.08
va1 a1 0 pwl(0 0 0.05n 0 0.081n 1.08 7.921n 1.08 7.952n 0)
x1 a1 low low high y1 z1 s1 0 osm_pufsw_2
cy1 y1 0 100f
cz1 z1 0 100f
vs2 s2 0 1.08
va2 a2 0 pwl(0 0 0.05n 0 0.081n 1.08 11.856n 1.08 11.887n 0)
x2 a2 low low high y2 z2 s2 0 osm_pufsw_2
cy2 y2 0 100f
cz2 z2 0 100f
vs3 s3 0 1.08
va3 a3 0 pwl(0 0 0.05n 0 0.081n 1.08 15.792n 1.08 15.823n 0)
x3 a3 low low high y3 z3 s3 0 osm_pufsw_2
cy3 y3 0 100f
cz3 z3 0 100f

.control
set num_threads=1
tran 1p 16n 0 5p
meas tran q1 integ i(vs1) from=0.05n to=7.921n
meas tran i1 find i(vs1) at=7.921n
meas tran q2 integ i(vs2) from=0.05n to=11.856n
meas tran i2 find i(vs2) at=11.856n
meas tran q3 integ i(vs3) from=0.05n to=15.792n
meas tran i3 find i(vs3) at=15.792n
* supply energy less the end current over the window, less CV2/2 of the 100 fF load, in fJ
let rise_1 = 1e15 * (1.08 * (-q1 + i1 * 7.871e-9) - 0.5 * 100e-15 * 1.08 * 1.08)
let rise_2 = 1e15 * (1.08 * (-q2 + i2 * 11.806e-9) - 0.5 * 100e-15 * 1.08 * 1.08)
let rise_3 = 1e15 * (1.08 * (-q3 + i3 * 15.742e-9) - 0.5 * 100e-15 * 1.08 * 1.08)
echo "rise_1 = $&rise_1"
echo "rise_2 = $&rise_2"
echo "rise_3 = $&rise_3"
quit
.endc
.end
