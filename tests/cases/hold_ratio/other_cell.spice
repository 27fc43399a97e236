* a netlist without osm_pufsw_2
.subckt osm_other A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.13u
.ends osm_other
