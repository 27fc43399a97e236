osm_puf8 arrival difference at the arbiter, all-straight, all-crossed and alternating challenges

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TIMING
* Arrivals are timed from the launch clock's 50% point. The slow corner's
* last arrival comes about 1.9 ns into the run. A step of 0.2p moved a
* difference of 1.74 ps by 0.002 ps against 1p.
.param first=300p
.param ramp=31p
.param stop=2.2n
.param step=1p
.csparam supply={vdd}
.csparam stop={stop}
.csparam step={step}

* CHALLENGE
* bitK = 1 crosses stage K, and the first run is all-straight.
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0 bit6=0 bit7=0
vc0 c0 0 {vdd*bit0}
vcn0 cn0 0 {vdd*(1-bit0)}
vc1 c1 0 {vdd*bit1}
vcn1 cn1 0 {vdd*(1-bit1)}
vc2 c2 0 {vdd*bit2}
vcn2 cn2 0 {vdd*(1-bit2)}
vc3 c3 0 {vdd*bit3}
vcn3 cn3 0 {vdd*(1-bit3)}
vc4 c4 0 {vdd*bit4}
vcn4 cn4 0 {vdd*(1-bit4)}
vc5 c5 0 {vdd*bit5}
vcn5 cn5 0 {vdd*(1-bit5)}
vc6 c6 0 {vdd*bit6}
vcn6 cn6 0 {vdd*(1-bit6)}
vc7 c7 0 {vdd*bit7}
vcn7 cn7 0 {vdd*(1-bit7)}

* LAUNCH
* launch_ff is the demo block's launch flop, sg13g2_dfrbp_1 with D high, and
* its Q drives A and B as one net. ramp is the clock's full edge of 18.6 ps
* from 20 to 80%, the kit's first slew index.
vrst rst 0 pwl(0 0 100p 0 120p {vdd})
vclk clk 0 pwl(0 0 {first} 0 {first+ramp} {vdd})
xlaunch race launch_qn clk vdd rst vdd vss sg13g2_dfrbp_1

* SLICE AND CAPTURE LOAD
* Y_A7 and Y_B7 are the slice's nets from stage7 to the arbiter.
* capture is the D pin of sg13g2_dfrbp_1: rise_capacitance 0.00141663 pF in
* the kit's sg13g2_stdcell_typ_1p20V_25C.lib, taken at both corners
.param capture=1.42f
xdut race c0 cn0 c1 cn1 c2 cn2 c3 cn3 c4 cn4 c5 cn5 c6 cn6 c7 cn7 q qb vdd vss osm_puf8
cloadq q 0 {capture}
cloadqb qb 0 {capture}
.save v(clk) v(xdut.y_a7) v(xdut.y_b7) v(q) v(qb)

.control
set num_threads=1
let half = supply / 2
set half = "$&half"

* ALL STRAIGHT
tran $&step $&stop 0 $&step
meas tran launch_s when v(clk)=$half rise=1
meas tran arrive_a_s when v(xdut.y_a7)=$half rise=1
meas tran arrive_b_s when v(xdut.y_b7)=$half rise=1
let straight_a = (arrive_a_s - launch_s) * 1e12
let straight_b = (arrive_b_s - launch_s) * 1e12
set straight = $curplot

* ALL CROSSED
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
alterparam bit3=1
alterparam bit4=1
alterparam bit5=1
alterparam bit6=1
alterparam bit7=1
reset
tran $&step $&stop 0 $&step
meas tran launch_c when v(clk)=$half rise=1
meas tran arrive_a_c when v(xdut.y_a7)=$half rise=1
meas tran arrive_b_c when v(xdut.y_b7)=$half rise=1
let crossed_a = (arrive_a_c - launch_c) * 1e12
let crossed_b = (arrive_b_c - launch_c) * 1e12
set crossed = $curplot

* ALTERNATING
alterparam bit0=0
alterparam bit1=1
alterparam bit2=0
alterparam bit3=1
alterparam bit4=0
alterparam bit5=1
alterparam bit6=0
alterparam bit7=1
reset
tran $&step $&stop 0 $&step
meas tran launch_l when v(clk)=$half rise=1
meas tran arrive_a_l when v(xdut.y_a7)=$half rise=1
meas tran arrive_b_l when v(xdut.y_b7)=$half rise=1
let alternating_a = (arrive_a_l - launch_l) * 1e12
let alternating_b = (arrive_b_l - launch_l) * 1e12

* DIFFERENCES
* rail A less rail B, so a negative difference means A arrives first
let straight_a = {$straight}.straight_a
let straight_b = {$straight}.straight_b
let crossed_a = {$crossed}.crossed_a
let crossed_b = {$crossed}.crossed_b
let straight_skew = straight_a - straight_b
let crossed_skew = crossed_a - crossed_b
let alternating_skew = alternating_a - alternating_b
* compose reads "2 -3" as one value, 2-3, so only magnitudes go in
let straight_size = abs(straight_skew)
let crossed_size = abs(crossed_skew)
let alternating_size = abs(alternating_skew)
compose sizes values $&straight_size $&crossed_size $&alternating_size
let worst = vecmax(sizes)

echo "arrival_a_straight_ps = $&straight_a"
echo "arrival_b_straight_ps = $&straight_b"
echo "arrival_a_crossed_ps = $&crossed_a"
echo "arrival_b_crossed_ps = $&crossed_b"
echo "arrival_a_alternating_ps = $&alternating_a"
echo "arrival_b_alternating_ps = $&alternating_b"
echo "straight_skew_ps = $&straight_skew"
echo "crossed_skew_ps = $&crossed_skew"
echo "alternating_skew_ps = $&alternating_skew"
echo "worst_skew_ps = $&worst"
.endc

.end
