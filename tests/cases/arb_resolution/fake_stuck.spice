* an arbiter whose Q follows A, so B never wins
.subckt osm_arb_2 A B Q QB VDD VSS
eq Q VSS A VSS 1
eqb QB VSS VSS VSS 1
.ends
