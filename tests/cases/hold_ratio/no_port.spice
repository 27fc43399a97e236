* osm_pufsw_2 without its C_N port
.subckt osm_pufsw_2 A B C Y_A Y_B VDD VSS
X0 s1_a A VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X1 n_a C s1_a VSS sg13_lv_nmos w=0.9u l=0.13u
X2 s1_b B VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X3 n_b C s1_b VSS sg13_lv_nmos w=0.9u l=0.13u
.ends osm_pufsw_2
