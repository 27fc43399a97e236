osm_pufsw_2 race balance, A and B launched together, C = 0 then C = 1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CHALLENGE
* The stage under test starts straight (C = 0) and is turned over in the
* control block. The next stage keeps C = 0 in both runs, so only the paths
* of the stage under test change between them.
vc c 0 0
vcn cn 0 {vdd}
vcnext cnext 0 0
vcnnext cnnext 0 {vdd}

* LAUNCH
* One source drives A and B, so both rails race the same edge.
vlaunch a 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0)
vlink b a 0

* STAGE UNDER TEST AND ITS LOAD
.param wire=0.8f
xdut a b c cn ya yb vdd vss osm_pufsw_2
xnext ya yb cnext cnnext za zb vdd vss osm_pufsw_2
* one cell width of Metal2 to the next data strap, at about 0.17 fF/um
cwirea ya 0 {wire}
cwireb yb 0 {wire}
cwireza za 0 {wire}
cwirezb zb 0 {wire}

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply / 2
set half = "$&half"

* STRAIGHT
tran 0.2p 1000p
meas tran rise_a_c0 trig v(a) val=$half rise=1 targ v(ya) val=$half rise=1
meas tran rise_b_c0 trig v(a) val=$half rise=1 targ v(yb) val=$half rise=1
meas tran fall_a_c0 trig v(a) val=$half fall=1 targ v(ya) val=$half fall=1
meas tran fall_b_c0 trig v(a) val=$half fall=1 targ v(yb) val=$half fall=1
set straight = $curplot

* CROSSED
alter vc dc=$&supply
alter vcn dc=0
tran 0.2p 1000p
meas tran rise_a_c1 trig v(a) val=$half rise=1 targ v(ya) val=$half rise=1
meas tran rise_b_c1 trig v(a) val=$half rise=1 targ v(yb) val=$half rise=1
meas tran fall_a_c1 trig v(a) val=$half fall=1 targ v(ya) val=$half fall=1
meas tran fall_b_c1 trig v(a) val=$half fall=1 targ v(yb) val=$half fall=1

* DELAYS
let delay_a_c0 = {$straight}.rise_a_c0 * 1e12
let delay_b_c0 = {$straight}.rise_b_c0 * 1e12
let delay_a_c1 = rise_a_c1 * 1e12
let delay_b_c1 = rise_b_c1 * 1e12
let return_a_c0 = {$straight}.fall_a_c0 * 1e12
let return_b_c0 = {$straight}.fall_b_c0 * 1e12
let return_a_c1 = fall_a_c1 * 1e12
let return_b_c1 = fall_b_c1 * 1e12

* RISING SKEWS
let rails_c0 = abs(delay_a_c0 - delay_b_c0)
let rails_c1 = abs(delay_a_c1 - delay_b_c1)
let paths_a = abs(delay_a_c0 - delay_a_c1)
let paths_b = abs(delay_b_c0 - delay_b_c1)
compose skews values $&rails_c0 $&rails_c1 $&paths_a $&paths_b
let worst = vecmax(skews)

* FALLING SKEWS
let return_rails_c0 = abs(return_a_c0 - return_b_c0)
let return_rails_c1 = abs(return_a_c1 - return_b_c1)
let return_paths_a = abs(return_a_c0 - return_a_c1)
let return_paths_b = abs(return_b_c0 - return_b_c1)

echo "delay_a_c0_ps = $&delay_a_c0"
echo "delay_b_c0_ps = $&delay_b_c0"
echo "delay_a_c1_ps = $&delay_a_c1"
echo "delay_b_c1_ps = $&delay_b_c1"
echo "rails_c0_ps = $&rails_c0"
echo "rails_c1_ps = $&rails_c1"
echo "paths_a_ps = $&paths_a"
echo "paths_b_ps = $&paths_b"
echo "worst_skew_ps = $&worst"
echo "return_a_c0_ps = $&return_a_c0"
echo "return_b_c0_ps = $&return_b_c0"
echo "return_a_c1_ps = $&return_a_c1"
echo "return_b_c1_ps = $&return_b_c1"
echo "return_rails_c0_ps = $&return_rails_c0"
echo "return_rails_c1_ps = $&return_rails_c1"
echo "return_paths_a_ps = $&return_paths_a"
echo "return_paths_b_ps = $&return_paths_b"
.endc

.end
