.subckt osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS
r1 A Y_A {nothing}
.ends
