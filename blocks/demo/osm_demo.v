// osm_demo: four routed osm_pufsw_2 stages. Kit scan flops hold the
// challenge (Q to C, Q_N to C_N), a kit flop launches one rising edge into
// both rails of stage 0, and two kit flops capture the rails of stage 3.
// Written as a netlist; the flow reads it without synthesis.
//
// Shift: scan_en high, one challenge bit a clock, chal3 first in.
// Race:  scan_en low (the challenge holds), launch high for one clock,
//        then low again before the challenge changes.
module osm_demo (clk, rst_n, scan_en, scan_in, launch, scan_out, resp_a, resp_b);
  input  clk;
  input  rst_n;
  input  scan_en;
  input  scan_in;
  input  launch;
  output scan_out;
  output resp_a;
  output resp_b;

  wire c0, c1, c2, c3;
  wire cn0, cn1, cn2, cn3;
  wire race0;
  wire race_a1, race_b1, race_a2, race_b2, race_a3, race_b3, race_a4, race_b4;

  // CHALLENGE SCAN CHAIN (D = Q holds the bit while scan_en is low)
  sg13g2_sdfrbp_1 chal0 (.CLK(clk), .RESET_B(rst_n), .D(c0), .SCD(scan_in), .SCE(scan_en), .Q(c0), .Q_N(cn0));
  sg13g2_sdfrbp_1 chal1 (.CLK(clk), .RESET_B(rst_n), .D(c1), .SCD(c0), .SCE(scan_en), .Q(c1), .Q_N(cn1));
  sg13g2_sdfrbp_1 chal2 (.CLK(clk), .RESET_B(rst_n), .D(c2), .SCD(c1), .SCE(scan_en), .Q(c2), .Q_N(cn2));
  sg13g2_sdfrbp_1 chal3 (.CLK(clk), .RESET_B(rst_n), .D(c3), .SCD(c2), .SCE(scan_en), .Q(c3), .Q_N(cn3));
  assign scan_out = c3;

  // LAUNCH
  sg13g2_dfrbp_1 launch_ff (.CLK(clk), .RESET_B(rst_n), .D(launch), .Q(race0), .Q_N());

  // SWITCH CHAIN (C high crosses: Y_A = C ? B : A, Y_B = C ? A : B)
  osm_pufsw_2 stage0 (.A(race0),   .B(race0),   .C(c0), .C_N(cn0), .Y_A(race_a1), .Y_B(race_b1));
  osm_pufsw_2 stage1 (.A(race_a1), .B(race_b1), .C(c1), .C_N(cn1), .Y_A(race_a2), .Y_B(race_b2));
  osm_pufsw_2 stage2 (.A(race_a2), .B(race_b2), .C(c2), .C_N(cn2), .Y_A(race_a3), .Y_B(race_b3));
  osm_pufsw_2 stage3 (.A(race_a3), .B(race_b3), .C(c3), .C_N(cn3), .Y_A(race_a4), .Y_B(race_b4));

  // CAPTURE
  sg13g2_dfrbp_1 cap_a (.CLK(clk), .RESET_B(rst_n), .D(race_a4), .Q(resp_a), .Q_N());
  sg13g2_dfrbp_1 cap_b (.CLK(clk), .RESET_B(rst_n), .D(race_b4), .Q(resp_b), .Q_N());
endmodule
