osm_pufsw_2 second deck: A to Y_A and pin A at slow (mos_ss, 1.08 V, 125 C)
.lib cornerMOSlv.lib mos_ss
.include osm_pufsw_2.spice
.temp 125

vsup vdd 0 1.08
vlow low 0 0

* A to Y_A at 329.4 ps slew (0.549 ns ramp) and 6 fF, with B low and with B high
va a 0 pwl(0 0 0.2n 0 0.749n 1.08 3.2n 1.08 3.749n 0)
x1 a low low vdd ya1 yb1 vdd 0 osm_pufsw_2
x2 a vdd low vdd ya2 yb2 vdd 0 osm_pufsw_2
cya1 ya1 0 6f
cyb1 yb1 0 6f
cya2 ya2 0 6f
cyb2 yb2 0 6f

* pin A by charge at 1 fF, 18.6 ps and 96.6 ps slew, B low
vq3 a3 0 pwl(0 0 0.2n 0 0.231n 1.08 3.2n 1.08 3.231n 0)
vq4 a4 0 pwl(0 0 0.2n 0 0.361n 1.08 3.2n 1.08 3.361n 0)
x3 a3 low low vdd ya3 yb3 vdd 0 osm_pufsw_2
x4 a4 low low vdd ya4 yb4 vdd 0 osm_pufsw_2
cya3 ya3 0 1f
cyb3 yb3 0 1f
cya4 ya4 0 1f
cyb4 yb4 0 1f

* pin A by small signal, held low and held high
vac5 a5 0 dc 0 ac 1
vac6 a6 0 dc 1.08 ac 1
x5 a5 low low vdd ya5 yb5 vdd 0 osm_pufsw_2
x6 a6 low low vdd ya6 yb6 vdd 0 osm_pufsw_2
cya5 ya5 0 1f
cyb5 yb5 0 1f
cya6 ya6 0 1f
cyb6 yb6 0 1f

.control
set num_threads=1
tran 1p 4.5n 0 2p
meas tran rise_delay_1 trig v(a) val=0.54 rise=1 targ v(ya1) val=0.54 rise=1
meas tran rise_slew_1 trig v(ya1) val=0.216 rise=1 targ v(ya1) val=0.864 rise=1
meas tran fall_delay_1 trig v(a) val=0.54 fall=1 targ v(ya1) val=0.54 fall=1
meas tran fall_slew_1 trig v(ya1) val=0.864 fall=1 targ v(ya1) val=0.216 fall=1
meas tran rise_delay_2 trig v(a) val=0.54 rise=1 targ v(ya2) val=0.54 rise=1
meas tran rise_slew_2 trig v(ya2) val=0.216 rise=1 targ v(ya2) val=0.864 rise=1
meas tran fall_delay_2 trig v(a) val=0.54 fall=1 targ v(ya2) val=0.54 fall=1
meas tran fall_slew_2 trig v(ya2) val=0.864 fall=1 targ v(ya2) val=0.216 fall=1
meas tran rise_charge_3 integ i(vq3) from=0.2n to=1.2n
meas tran fall_charge_3 integ i(vq3) from=3.2n to=4.2n
meas tran rise_charge_4 integ i(vq4) from=0.2n to=1.2n
meas tran fall_charge_4 integ i(vq4) from=3.2n to=4.2n
ac lin 1 1meg 1meg
let low_cap = abs(imag(i(vac5))) / (2 * pi * 1e6)
let high_cap = abs(imag(i(vac6))) / (2 * pi * 1e6)
echo "low_cap = $&low_cap"
echo "high_cap = $&high_cap"
quit
.endc
.end
