* osm_puf8 wiring, balanced on every position
.subckt osm_puf8 L C0 C0_N C1 C1_N C2 C2_N C3 C3_N C4 C4_N C5 C5_N C6 C6_N C7 C7_N Q QB VDD VSS
Cw0 L VSS 4.1e-15
Cw1 L y_a0 1.70e-16
Cw2 L y_b0 1.70e-16
Cw3 y_a0 VSS 3.4900e-15
Cw4 y_b0 VSS 3.4900e-15
Cw5 y_a0 y_a1 1.100e-16
Cw6 y_b0 y_b1 1.100e-16
Cw7 y_a1 VSS 3.4900e-15
Cw8 y_b1 VSS 3.4900e-15
Cw9 y_a1 y_a2 1.100e-16
Cw10 y_b1 y_b2 1.100e-16
Cw11 y_a2 VSS 3.4900e-15
Cw12 y_b2 VSS 3.4900e-15
Cw13 y_a2 y_a3 1.100e-16
Cw14 y_b2 y_b3 1.100e-16
Cw15 y_a3 VSS 3.4900e-15
Cw16 y_b3 VSS 3.4900e-15
Cw17 y_a3 y_a4 1.100e-16
Cw18 y_b3 y_b4 1.100e-16
Cw19 y_a4 VSS 3.4900e-15
Cw20 y_b4 VSS 3.4900e-15
Cw21 y_a4 y_a5 1.100e-16
Cw22 y_b4 y_b5 1.100e-16
Cw23 y_a5 VSS 3.4900e-15
Cw24 y_b5 VSS 3.4900e-15
Cw25 y_a5 y_a6 1.100e-16
Cw26 y_b5 y_b6 1.100e-16
Cw27 y_a6 VSS 3.4900e-15
Cw28 y_b6 VSS 3.4900e-15
Cw29 y_a6 y_a7 1.100e-16
Cw30 y_b6 y_b7 1.100e-16
Cw31 y_a7 VSS 3.4900e-15
Cw32 y_b7 VSS 3.4900e-15
Cw33 y_a3 y_b3 0.05f
XM1 y_a0 L VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends osm_puf8
