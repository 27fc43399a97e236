* an arbiter whose outputs stop half way
.subckt osm_arb_2 A B Q QB VDD VSS
eq Q VSS A VSS 0.5
eqb QB VSS B VSS 0.5
.ends
