osm_pufsw_2 return to zero at C = 0, absolute crossings for the balance bench

vdd vdd 0 {vdd}
vss vss 0 0
vc c 0 0
vcn cn 0 {vdd}
vcnext cnext 0 0
vcnnext cnnext 0 {vdd}
vlaunch a 0 pwl(0 0 100p 0 150p {vdd} 600p {vdd} 650p 0)
vlink b a 0

xdut a b c cn ya yb vdd vss osm_pufsw_2
xnext ya yb cnext cnnext za zb vdd vss osm_pufsw_2
cwirea ya 0 0.8f
cwireb yb 0 0.8f
cwireza za 0 0.8f
cwirezb zb 0 0.8f

.control
set num_threads=1
tran 0.2p 1000p
* 0.6 V is half the typ supply, the only corner this deck is run at
meas tran launch_fall when v(a)=0.6 fall=1
meas tran ya_fall when v(ya)=0.6 fall=1
meas tran yb_fall when v(yb)=0.6 fall=1
let return_a = (ya_fall - launch_fall) * 1e12
let return_b = (yb_fall - launch_fall) * 1e12
echo "check_return_a_ps = $&return_a"
echo "check_return_b_ps = $&return_b"
.endc

.end
