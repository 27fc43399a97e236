osm_pufsw_2 held by B through the crossed branch, operating point

.lib cornerMOSlv.lib mos_ff
.temp -40
.include {netlist}

vdd vdd 0 1.32

* A B C C_N Y_A Y_B VDD VSS
x1 0 vdd vdd 0 y_a y_b vdd 0 osm_pufsw_2

.control
set num_threads=1
op
let fraction = v(x1.n_a) / v(vdd)
let other = v(x1.n_b) / v(vdd)
echo "fraction = $&fraction"
echo "other = $&other"
.endc
.end
