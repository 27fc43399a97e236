osm_arb_2 race at 0.5 ps of skew, each side first, in both run orders

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TIMING
* A launch's window runs from its first source edge to the start of the
* return, when the decision is read. The second launch waits for the
* return, which is slow at the slow corner (about 550 ps to settle).
.param ramp=31p
.param first=100p
.param window=1.5n
.param rest=1n
.param second={first+window+rest}
.param skew=0.5p
.param step=0.2p

* ORDER
* order = 1 launches A first and then B first, order = -1 the opposite.
* Each source's edge is delayed by 0 or the skew in each launch.
.param order=1
.param lag_a1={skew*(1-order)/2}
.param lag_b1={skew*(1+order)/2}
.param lag_a2={lag_b1}
.param lag_b2={lag_a1}
.csparam supply={vdd}
.csparam end1={first+window}
.csparam end2={second+window}
.csparam stop={second+window+ramp}
.csparam step={step}
.save v(q) v(qb)

* LAUNCH
* ramp is the full edge of 18.6 ps from 20 to 80%, the kit's first slew index
vla la 0 pwl(0 0 {first+lag_a1} 0 {first+lag_a1+ramp} {vdd} {first+window} {vdd} {first+window+ramp} 0
+ {second+lag_a2} 0 {second+lag_a2+ramp} {vdd} {second+window} {vdd} {second+window+ramp} 0)
vlb lb 0 pwl(0 0 {first+lag_b1} 0 {first+lag_b1+ramp} {vdd} {first+window} {vdd} {first+window+ramp} 0
+ {second+lag_b2} 0 {second+lag_b2+ramp} {vdd} {second+window} {vdd} {second+window+ramp} 0)

* LAST STAGE
* The eighth stage of the slice, straight, with one cell width of Metal2
* from each output to the arbiter (about 0.17 fF/um).
.param wire=0.8f
vc c 0 0
vcn cn 0 {vdd}
xlast la lb c cn a b vdd vss osm_pufsw_2
cwirea a 0 {wire}
cwireb b 0 {wire}

* ARBITER AND CAPTURE LOAD
* capture is the D pin of sg13g2_dfrbp_1: rise_capacitance 0.00141663 pF in
* the kit's sg13g2_stdcell_typ_1p20V_25C.lib (0.00133949 pF in the slow
* library), taken at both corners
.param capture=1.42f
xdut a b q qb vdd vss osm_arb_2
cloadq q 0 {capture}
cloadqb qb 0 {capture}

.control
set num_threads=1
let high = 0.9 * supply
let low = 0.1 * supply

* A FIRST, THEN B FIRST
tran $&step $&stop 0 $&step
meas tran q_ab1 find v(q) at=$&end1
meas tran qb_ab1 find v(qb) at=$&end1
meas tran q_ab2 find v(q) at=$&end2
meas tran qb_ab2 find v(qb) at=$&end2
let q_won1 = q_ab1 gt high and qb_ab1 lt low
let qb_won1 = qb_ab1 gt high and q_ab1 lt low
let q_won2 = q_ab2 gt high and qb_ab2 lt low
let qb_won2 = qb_ab2 gt high and q_ab2 lt low
let decided = q_won1 + qb_won1 + q_won2 + qb_won2
let right = q_won1 + qb_won2
set ab = $curplot

* B FIRST, THEN A FIRST
* The sample keeps its mismatch across reset, so both orders race the
* same arbiter.
alterparam order=-1
reset
tran $&step $&stop 0 $&step
meas tran q_ba1 find v(q) at=$&end1
meas tran qb_ba1 find v(qb) at=$&end1
meas tran q_ba2 find v(q) at=$&end2
meas tran qb_ba2 find v(qb) at=$&end2
let q_won1 = q_ba1 gt high and qb_ba1 lt low
let qb_won1 = qb_ba1 gt high and q_ba1 lt low
let q_won2 = q_ba2 gt high and qb_ba2 lt low
let qb_won2 = qb_ba2 gt high and q_ba2 lt low
let decided = q_won1 + qb_won1 + q_won2 + qb_won2
let right = qb_won1 + q_won2

* COUNTS
let decisions = {$ab}.decided + decided
let wrong = 4 - {$ab}.right - right
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong"
.endc

.end
