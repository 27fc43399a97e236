* osm_pufsw_2 whose rail A node carries another name
.subckt osm_pufsw_2 A B C C_N Y_A Y_B VDD VSS
X0 s1_a A VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X1 n_x C_N s1_a VSS sg13_lv_nmos w=0.9u l=0.13u
X2 s1_b B VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X3 n_b C_N s1_b VSS sg13_lv_nmos w=0.9u l=0.13u
.ends osm_pufsw_2
