* osm_puf8 stand-in of ideal switches (1k on) and grounded capacitors, timed for typ.
* Each rail node follows the one before it (L for stage0) through a pull-up and
* a pull-down switch, so every net draws exactly its C V^2 from VDD in an
* evaluation. Rail A wins: xarbiter_n_a falls once y_a7 is high and Q follows
* its complement. One kit inverter on y_a3 brings device capacitance and some
* short-circuit current. The fake_ resistors are open until a test sets them.
.param fake_sag_rail=1e15 fake_lift_rail=1e15 fake_sag_q=1e15 fake_lift_q=1e15 fake_lift_qb=1e15
.subckt osm_puf8 VDD VSS Q QB L C0 C0_N C1 C1_N C2 C2_N C3 C3_N C4 C4_N C5 C5_N C6 C6_N C7 C7_N
.model fake_high sw vt=0.6 vh=0 ron=1k roff=1e12
.model fake_low sw vt=-0.6 vh=0 ron=1k roff=1e12
.model fake_close sw vt=0.6 vh=0 ron=1m roff=1e15

* RAILS
sup_a0 VDD y_a0 L VSS fake_high
sdown_a0 y_a0 VSS VSS L fake_low
Cw_a0 y_a0 VSS 4f
sup_a1 VDD y_a1 y_a0 VSS fake_high
sdown_a1 y_a1 VSS VSS y_a0 fake_low
Cw_a1 y_a1 VSS 4f
sup_a2 VDD y_a2 y_a1 VSS fake_high
sdown_a2 y_a2 VSS VSS y_a1 fake_low
Cw_a2 y_a2 VSS 4f
sup_a3 VDD y_a3 y_a2 VSS fake_high
sdown_a3 y_a3 VSS VSS y_a2 fake_low
Cw_a3 y_a3 VSS 4f
sup_a4 VDD y_a4 y_a3 VSS fake_high
sdown_a4 y_a4 VSS VSS y_a3 fake_low
Cw_a4 y_a4 VSS 4f
sup_a5 VDD y_a5 y_a4 VSS fake_high
sdown_a5 y_a5 VSS VSS y_a4 fake_low
Cw_a5 y_a5 VSS 4f
sup_a6 VDD y_a6 y_a5 VSS fake_high
sdown_a6 y_a6 VSS VSS y_a5 fake_low
Cw_a6 y_a6 VSS 4f
sup_a7 VDD y_a7 y_a6 VSS fake_high
sdown_a7 y_a7 VSS VSS y_a6 fake_low
Cw_a7 y_a7 VSS 4f
sup_b0 VDD y_b0 L VSS fake_high
sdown_b0 y_b0 VSS VSS L fake_low
Cw_b0 y_b0 VSS 4f
sup_b1 VDD y_b1 y_b0 VSS fake_high
sdown_b1 y_b1 VSS VSS y_b0 fake_low
Cw_b1 y_b1 VSS 4f
sup_b2 VDD y_b2 y_b1 VSS fake_high
sdown_b2 y_b2 VSS VSS y_b1 fake_low
Cw_b2 y_b2 VSS 4f
sup_b3 VDD y_b3 y_b2 VSS fake_high
sdown_b3 y_b3 VSS VSS y_b2 fake_low
Cw_b3 y_b3 VSS 4f
sup_b4 VDD y_b4 y_b3 VSS fake_high
sdown_b4 y_b4 VSS VSS y_b3 fake_low
Cw_b4 y_b4 VSS 4f
sup_b5 VDD y_b5 y_b4 VSS fake_high
sdown_b5 y_b5 VSS VSS y_b4 fake_low
Cw_b5 y_b5 VSS 4f
sup_b6 VDD y_b6 y_b5 VSS fake_high
sdown_b6 y_b6 VSS VSS y_b5 fake_low
Cw_b6 y_b6 VSS 4f
sup_b7 VDD y_b7 y_b6 VSS fake_high
sdown_b7 y_b7 VSS VSS y_b6 fake_low
Cw_b7 y_b7 VSS 4f
Cw_vdd y_a0 VDD 1f
Cw_l L VSS 3f

* STAGE0 INNER NODE, LOW WHILE L IS HIGH
sup_n VDD xstage0_n_a VSS L fake_low
sdown_n xstage0_n_a VSS L VSS fake_high
Cw_n xstage0_n_a VSS 2f

* KIT INVERTER
Xinv_p xspare_out y_a3 VDD VDD sg13_lv_pmos ad=0.171p pd=1.28u as=0.171p ps=1.28u w=0.9u l=0.13u pre_layout=0
Xinv_n xspare_out y_a3 VSS VSS sg13_lv_nmos ad=85.5f pd=0.83u as=85.5f ps=0.83u w=0.45u l=0.13u pre_layout=0
Cw_spare xspare_out VSS 0.5f

* ARBITER
sup_na VDD xarbiter_n_a VSS y_a7 fake_low
sdown_na xarbiter_n_a VSS y_a7 VSS fake_high
Cw_na xarbiter_n_a VSS 2f
sup_nb VDD xarbiter_n_b VSS VSS fake_low
sdown_nb xarbiter_n_b VSS VSS VSS fake_high
Cw_nb xarbiter_n_b VSS 2f
sup_q VDD Q VSS xarbiter_n_a fake_low
sdown_q Q VSS xarbiter_n_a VSS fake_high
Cw_q Q VSS 1f
sup_qb VDD QB VSS xarbiter_n_b fake_low
sdown_qb QB VSS xarbiter_n_b VSS fake_high
Cw_qb QB VSS 1f

* LEVELS A TEST CAN SPOIL
* late closes at 4 ns, inside the return at typ; L closes the QB lift for the
* launch. The lifts draw from their own source, so VDD's energy is left alone.
vlate late VSS pwl(0 0 4000p 0 4010p 1.2)
vlift lift VSS 1.2
rsag_rail y_b3 VSS {fake_sag_rail}
rlift_rail lift lift_rail {fake_lift_rail}
slift_rail lift_rail y_b3 late VSS fake_close
rsag_q Q VSS {fake_sag_q}
rlift_q lift lift_q {fake_lift_q}
slift_q lift_q Q late VSS fake_close
rlift_qb lift lift_qb {fake_lift_qb}
slift_qb lift_qb QB L VSS fake_close
.ends osm_puf8
