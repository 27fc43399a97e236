// osm_demo: four routed osm_pufsw_2 stages and the abutted slice osm_puf8, each between kit scan, launch and capture flops.
module osm_demo (clk, rst_n, scan_en, scan_in, puf_scan_in, launch, puf_launch,
                 scan_out, puf_scan_out, resp_a, resp_b, puf_q, puf_qb);
  input  clk;
  input  rst_n;
  input  scan_en;              // both challenge chains
  input  scan_in;
  input  puf_scan_in;
  input  launch;
  input  puf_launch;
  output scan_out;
  output puf_scan_out;
  output resp_a;
  output resp_b;
  output puf_q;
  output puf_qb;

  wire c0, c1, c2, c3;
  wire cn0, cn1, cn2, cn3;
  wire race0;
  wire race_a1, race_b1, race_a2, race_b2, race_a3, race_b3, race_a4, race_b4;
  wire puf_c0, puf_c1, puf_c2, puf_c3, puf_c4, puf_c5, puf_c6, puf_c7;
  wire puf_cn0, puf_cn1, puf_cn2, puf_cn3, puf_cn4, puf_cn5, puf_cn6, puf_cn7;
  wire race_puf;
  wire arb_q, arb_qb;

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

  // SLICE CHALLENGE SCAN CHAIN
  sg13g2_sdfrbp_1 puf_chal0 (.CLK(clk), .RESET_B(rst_n), .D(puf_c0), .SCD(puf_scan_in), .SCE(scan_en), .Q(puf_c0), .Q_N(puf_cn0));
  sg13g2_sdfrbp_1 puf_chal1 (.CLK(clk), .RESET_B(rst_n), .D(puf_c1), .SCD(puf_c0), .SCE(scan_en), .Q(puf_c1), .Q_N(puf_cn1));
  sg13g2_sdfrbp_1 puf_chal2 (.CLK(clk), .RESET_B(rst_n), .D(puf_c2), .SCD(puf_c1), .SCE(scan_en), .Q(puf_c2), .Q_N(puf_cn2));
  sg13g2_sdfrbp_1 puf_chal3 (.CLK(clk), .RESET_B(rst_n), .D(puf_c3), .SCD(puf_c2), .SCE(scan_en), .Q(puf_c3), .Q_N(puf_cn3));
  sg13g2_sdfrbp_1 puf_chal4 (.CLK(clk), .RESET_B(rst_n), .D(puf_c4), .SCD(puf_c3), .SCE(scan_en), .Q(puf_c4), .Q_N(puf_cn4));
  sg13g2_sdfrbp_1 puf_chal5 (.CLK(clk), .RESET_B(rst_n), .D(puf_c5), .SCD(puf_c4), .SCE(scan_en), .Q(puf_c5), .Q_N(puf_cn5));
  sg13g2_sdfrbp_1 puf_chal6 (.CLK(clk), .RESET_B(rst_n), .D(puf_c6), .SCD(puf_c5), .SCE(scan_en), .Q(puf_c6), .Q_N(puf_cn6));
  sg13g2_sdfrbp_1 puf_chal7 (.CLK(clk), .RESET_B(rst_n), .D(puf_c7), .SCD(puf_c6), .SCE(scan_en), .Q(puf_c7), .Q_N(puf_cn7));
  assign puf_scan_out = puf_c7;

  // SLICE LAUNCH
  sg13g2_dfrbp_1 puf_launch_ff (.CLK(clk), .RESET_B(rst_n), .D(puf_launch), .Q(race_puf), .Q_N());

  // SLICE (one launch pin; the slice's own fork and wires decide the race)
  osm_puf8 puf (.L(race_puf),
                .C0(puf_c0), .C0_N(puf_cn0), .C1(puf_c1), .C1_N(puf_cn1),
                .C2(puf_c2), .C2_N(puf_cn2), .C3(puf_c3), .C3_N(puf_cn3),
                .C4(puf_c4), .C4_N(puf_cn4), .C5(puf_c5), .C5_N(puf_cn5),
                .C6(puf_c6), .C6_N(puf_cn6), .C7(puf_c7), .C7_N(puf_cn7),
                .Q(arb_q), .QB(arb_qb));

  // SLICE CAPTURE (the arbiter holds its decision while A and B are high)
  sg13g2_dfrbp_1 puf_cap_q (.CLK(clk), .RESET_B(rst_n), .D(arb_q), .Q(puf_q), .Q_N());
  sg13g2_dfrbp_1 puf_cap_qb (.CLK(clk), .RESET_B(rst_n), .D(arb_qb), .Q(puf_qb), .Q_N());
endmodule
