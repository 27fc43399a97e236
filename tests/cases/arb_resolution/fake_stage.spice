* osm_pufsw_2 with C = 0 as an ideal follower, so the arbiter sees the source ramps
.subckt osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS
eya Y_A VSS A VSS 1
eyb Y_B VSS B VSS 1
.ends
