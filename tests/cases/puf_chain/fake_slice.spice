* osm_puf8 stand-in with set delays: rail A takes 1 ns, rail B 1 ns plus
* fake_straight, fake_crossed or fake_alternating, chosen by C0 and C1
* (low low, high high, low high). fake_swing scales rail B, and Q and QB
* stand at fake_q and fake_qb of the supply.
.subckt osm_puf8 L C0 C0_N C1 C1_N C2 C2_N C3 C3_N C4 C4_N C5 C5_N C6 C6_N C7 C7_N Q QB VDD VSS

* RAIL A
ea da VSS L VSS 2
ra da ta 50
ta ta VSS Y_A7 VSS z0=50 td=1n
rta Y_A7 VSS 50

* RAIL B, ONE LINE A CHALLENGE
eb db VSS L VSS 2
rbs db ts 50
tbs ts VSS bs VSS z0=50 td={1n+fake_straight}
rtbs bs VSS 50
rbc db tc 50
tbc tc VSS bc VSS z0=50 td={1n+fake_crossed}
rtbc bc VSS 50
rbl db tl 50
tbl tl VSS bl VSS z0=50 td={1n+fake_alternating}
rtbl bl VSS 50
bsel Y_B7 VSS v=fake_swing*(v(bs)*(1-v(C0)/v(VDD))*(1-v(C1)/v(VDD)) + v(bc)*v(C0)/v(VDD)*v(C1)/v(VDD) + v(bl)*(1-v(C0)/v(VDD))*v(C1)/v(VDD))

* DECISION
bq Q VSS v=fake_q*v(VDD)
bqb QB VSS v=fake_qb*v(VDD)
.ends
