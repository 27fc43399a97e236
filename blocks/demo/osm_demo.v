// osm_demo: four routed osm_pufsw_2 stages into a routed osm_arb_2, and the abutted slice osm_puf8, each between kit scan, launch and capture flops.
module osm_demo (clk, rst_n, scan_en, scan_in, puf_scan_in, launch, puf_launch,
                 scan_out, puf_scan_out, resp_q, resp_qb, puf_q, puf_qb);
  input  clk;
  input  rst_n;
  input  scan_en;              // both challenge chains
  input  scan_in;
  input  puf_scan_in;
  input  launch;
  input  puf_launch;
  output scan_out;
  output puf_scan_out;
  output resp_q;
  output resp_qb;
  output puf_q;
  output puf_qb;

  wire c0, c1, c2, c3;
  wire cn0, cn1, cn2, cn3;
  wire race0;
  wire race_a1, race_b1, race_a2, race_b2, race_a3, race_b3, race_a4, race_b4;
  wire chain_q, chain_qb;
  wire puf_bit0, puf_bit1, puf_bit2, puf_bit3, puf_bit4, puf_bit5, puf_bit6, puf_bit7;
  wire puf_bitn0, puf_bitn1, puf_bitn2, puf_bitn3, puf_bitn4, puf_bitn5, puf_bitn6, puf_bitn7;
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

  // ARBITER (routed, beside the slice's own)
  osm_arb_2 arb (.A(race_a4), .B(race_b4), .Q(chain_q), .QB(chain_qb));

  // CAPTURE
  sg13g2_dfrbp_1 cap_q (.CLK(clk), .RESET_B(rst_n), .D(chain_q), .Q(resp_q), .Q_N());
  sg13g2_dfrbp_1 cap_qb (.CLK(clk), .RESET_B(rst_n), .D(chain_qb), .Q(resp_qb), .Q_N());

  // SLICE CHALLENGE SCAN CHAIN
  sg13g2_sdfrbp_1 puf_chal0 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit0), .SCD(puf_scan_in), .SCE(scan_en), .Q(puf_bit0), .Q_N(puf_bitn0));
  sg13g2_sdfrbp_1 puf_chal1 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit1), .SCD(puf_bit0), .SCE(scan_en), .Q(puf_bit1), .Q_N(puf_bitn1));
  sg13g2_sdfrbp_1 puf_chal2 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit2), .SCD(puf_bit1), .SCE(scan_en), .Q(puf_bit2), .Q_N(puf_bitn2));
  sg13g2_sdfrbp_1 puf_chal3 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit3), .SCD(puf_bit2), .SCE(scan_en), .Q(puf_bit3), .Q_N(puf_bitn3));
  sg13g2_sdfrbp_1 puf_chal4 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit4), .SCD(puf_bit3), .SCE(scan_en), .Q(puf_bit4), .Q_N(puf_bitn4));
  sg13g2_sdfrbp_1 puf_chal5 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit5), .SCD(puf_bit4), .SCE(scan_en), .Q(puf_bit5), .Q_N(puf_bitn5));
  sg13g2_sdfrbp_1 puf_chal6 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit6), .SCD(puf_bit5), .SCE(scan_en), .Q(puf_bit6), .Q_N(puf_bitn6));
  sg13g2_sdfrbp_1 puf_chal7 (.CLK(clk), .RESET_B(rst_n), .D(puf_bit7), .SCD(puf_bit6), .SCE(scan_en), .Q(puf_bit7), .Q_N(puf_bitn7));
  assign puf_scan_out = puf_bit7;

  // SLICE CHALLENGE DRIVERS (C from Q_N, C_N from Q, one inv_4 each)
  sg13g2_inv_4 puf_drv_c0 (.A(puf_bitn0), .Y(puf_c0));
  sg13g2_inv_4 puf_drv_cn0 (.A(puf_bit0), .Y(puf_cn0));
  sg13g2_inv_4 puf_drv_c1 (.A(puf_bitn1), .Y(puf_c1));
  sg13g2_inv_4 puf_drv_cn1 (.A(puf_bit1), .Y(puf_cn1));
  sg13g2_inv_4 puf_drv_c2 (.A(puf_bitn2), .Y(puf_c2));
  sg13g2_inv_4 puf_drv_cn2 (.A(puf_bit2), .Y(puf_cn2));
  sg13g2_inv_4 puf_drv_c3 (.A(puf_bitn3), .Y(puf_c3));
  sg13g2_inv_4 puf_drv_cn3 (.A(puf_bit3), .Y(puf_cn3));
  sg13g2_inv_4 puf_drv_c4 (.A(puf_bitn4), .Y(puf_c4));
  sg13g2_inv_4 puf_drv_cn4 (.A(puf_bit4), .Y(puf_cn4));
  sg13g2_inv_4 puf_drv_c5 (.A(puf_bitn5), .Y(puf_c5));
  sg13g2_inv_4 puf_drv_cn5 (.A(puf_bit5), .Y(puf_cn5));
  sg13g2_inv_4 puf_drv_c6 (.A(puf_bitn6), .Y(puf_c6));
  sg13g2_inv_4 puf_drv_cn6 (.A(puf_bit6), .Y(puf_cn6));
  sg13g2_inv_4 puf_drv_c7 (.A(puf_bitn7), .Y(puf_c7));
  sg13g2_inv_4 puf_drv_cn7 (.A(puf_bit7), .Y(puf_cn7));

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
