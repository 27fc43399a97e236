* behavioural NAND latch with a Seitz filter; A's input threshold sits
* fake_lag volts above half the supply, so A must lead by fake_lag over the
* input slope
.subckt osm_arb_2 A B Q QB VDD VSS
bpa pa VSS V = v(VDD,VSS) * (1 - 1 / (1 + exp((v(VDD,VSS) / 2 + {fake_lag} - v(A,VSS)) / 0.02)) / (1 + exp((v(VDD,VSS) / 2 - v(N_B,VSS)) / 0.02)))
bpb pb VSS V = v(VDD,VSS) * (1 - 1 / (1 + exp((v(VDD,VSS) / 2 - v(B,VSS)) / 0.02)) / (1 + exp((v(VDD,VSS) / 2 - v(N_A,VSS)) / 0.02)))
rna pa N_A 1k
rnb pb N_B 1k
cna N_A VSS 10f
cnb N_B VSS 10f
bq Q VSS V = v(VDD,VSS) / (1 + exp((v(VDD,VSS) / 2 - v(N_B,VSS)) / 0.02)) / (1 + exp((v(N_A,VSS) - v(VDD,VSS) / 2) / 0.02))
bqb QB VSS V = v(VDD,VSS) / (1 + exp((v(VDD,VSS) / 2 - v(N_A,VSS)) / 0.02)) / (1 + exp((v(N_B,VSS) - v(VDD,VSS) / 2) / 0.02))
.ends
