// Scan, launch, capture and path tracing of osm_demo on the kit flop models.
`timescale 1ns / 1ps

module osm_demo_tb;
  reg  clk = 1'b0;
  reg  rst_n = 1'b0;
  reg  scan_en = 1'b0;
  reg  scan_in = 1'b0;
  reg  puf_scan_in = 1'b0;
  reg  launch = 1'b0;
  reg  puf_launch = 1'b0;
  wire scan_out, puf_scan_out, resp_q, resp_qb, puf_q, puf_qb;

  reg [3:0] chain = 4'b0000;        // expected chal3..chal0
  reg [7:0] puf_chain = 8'h00;      // expected puf_chal7..puf_chal0
  reg [3:0] challenge;
  reg [7:0] puf_challenge;
  integer checks = 0;
  integer errors = 0;

  osm_demo dut (
    .clk(clk), .rst_n(rst_n), .scan_en(scan_en), .scan_in(scan_in), .puf_scan_in(puf_scan_in),
    .launch(launch), .puf_launch(puf_launch), .scan_out(scan_out), .puf_scan_out(puf_scan_out),
    .resp_q(resp_q), .resp_qb(resp_qb), .puf_q(puf_q), .puf_qb(puf_qb)
  );

  always #5 clk = ~clk;

  // CHECKS
  task automatic check(input string what, input logic got, input logic want);
    checks = checks + 1;
    if (got !== want) begin
      errors = errors + 1;
      $display("MISMATCH %s = %b, expected %b (challenge %b, slice %b, %.3f ns)",
               what, got, want, challenge, puf_challenge, $realtime);
    end
  endtask

  task automatic check_chain;
    logic [3:0] c, cn, pin_c, pin_cn;
    c = {dut.c3, dut.c2, dut.c1, dut.c0};
    cn = {dut.cn3, dut.cn2, dut.cn1, dut.cn0};
    pin_c = {dut.stage3.C, dut.stage2.C, dut.stage1.C, dut.stage0.C};
    pin_cn = {dut.stage3.C_N, dut.stage2.C_N, dut.stage1.C_N, dut.stage0.C_N};
    for (int k = 0; k < 4; k++) begin
      check($sformatf("c%0d", k), c[k], chain[k]);
      check($sformatf("cn%0d", k), cn[k], ~chain[k]);
      check($sformatf("stage%0d.C", k), pin_c[k], chain[k]);
      check($sformatf("stage%0d.C_N", k), pin_cn[k], ~chain[k]);
    end
  endtask

  // the slice's ports and the challenge pins of its own stages
  task automatic check_puf_chain;
    logic [7:0] c, cn, port_c, port_cn, pin_c, pin_cn;
    c = {dut.puf_c7, dut.puf_c6, dut.puf_c5, dut.puf_c4, dut.puf_c3, dut.puf_c2, dut.puf_c1, dut.puf_c0};
    cn = {dut.puf_cn7, dut.puf_cn6, dut.puf_cn5, dut.puf_cn4, dut.puf_cn3, dut.puf_cn2, dut.puf_cn1, dut.puf_cn0};
    port_c = {dut.puf.C7, dut.puf.C6, dut.puf.C5, dut.puf.C4, dut.puf.C3, dut.puf.C2, dut.puf.C1, dut.puf.C0};
    port_cn = {dut.puf.C7_N, dut.puf.C6_N, dut.puf.C5_N, dut.puf.C4_N,
               dut.puf.C3_N, dut.puf.C2_N, dut.puf.C1_N, dut.puf.C0_N};
    pin_c = {dut.puf.stage7.C, dut.puf.stage6.C, dut.puf.stage5.C, dut.puf.stage4.C,
             dut.puf.stage3.C, dut.puf.stage2.C, dut.puf.stage1.C, dut.puf.stage0.C};
    pin_cn = {dut.puf.stage7.C_N, dut.puf.stage6.C_N, dut.puf.stage5.C_N, dut.puf.stage4.C_N,
              dut.puf.stage3.C_N, dut.puf.stage2.C_N, dut.puf.stage1.C_N, dut.puf.stage0.C_N};
    for (int k = 0; k < 8; k++) begin
      check($sformatf("puf_c%0d", k), c[k], puf_chain[k]);
      check($sformatf("puf_cn%0d", k), cn[k], ~puf_chain[k]);
      check($sformatf("puf.C%0d", k), port_c[k], puf_chain[k]);
      check($sformatf("puf.C%0d_N", k), port_cn[k], ~puf_chain[k]);
      check($sformatf("puf.stage%0d.C", k), pin_c[k], puf_chain[k]);
      check($sformatf("puf.stage%0d.C_N", k), pin_cn[k], ~puf_chain[k]);
    end
  endtask

  // Stage outputs, index 2k for race_a(k+1) and 2k+1 for race_b(k+1).
  function automatic logic [7:0] race;
    race = {dut.race_b4, dut.race_a4, dut.race_b3, dut.race_a3,
            dut.race_b2, dut.race_a2, dut.race_b1, dut.race_a1};
  endfunction

  task automatic check_race(input logic [7:0] want);
    logic [7:0] got;
    got = race();
    for (int k = 0; k < 8; k++)
      check($sformatf("race_%s%0d", k % 2 ? "b" : "a", k / 2 + 1), got[k], want[k]);
  endtask

  // Slice stage outputs, index 2k for Y_Ak and 2k+1 for Y_Bk.
  function automatic logic [15:0] puf_race;
    puf_race = {dut.puf.Y_B7, dut.puf.Y_A7, dut.puf.Y_B6, dut.puf.Y_A6,
                dut.puf.Y_B5, dut.puf.Y_A5, dut.puf.Y_B4, dut.puf.Y_A4,
                dut.puf.Y_B3, dut.puf.Y_A3, dut.puf.Y_B2, dut.puf.Y_A2,
                dut.puf.Y_B1, dut.puf.Y_A1, dut.puf.Y_B0, dut.puf.Y_A0};
  endfunction

  task automatic check_puf_race(input logic [15:0] want);
    logic [15:0] got;
    got = puf_race();
    for (int k = 0; k < 16; k++)
      check($sformatf("puf.Y_%s%0d", k % 2 ? "B" : "A", k / 2), got[k], want[k]);
  endtask

  // SCAN
  // Inputs change and outputs are read at the falling edge, half a period
  // away from the rising edge that acts on them. Both chains shift together
  // for eight clocks, so the routed chain takes its four bits twice.
  task automatic shift(input logic [3:0] bits, input logic [7:0] puf_bits);
    scan_en = 1'b1;
    for (int k = 7; k >= 0; k--) begin
      scan_in = bits[k % 4];
      puf_scan_in = puf_bits[k];
      @(posedge clk);
      chain = {chain[2:0], bits[k % 4]};
      puf_chain = {puf_chain[6:0], puf_bits[k]};
      @(negedge clk);
      check("scan_out", scan_out, chain[3]);
      check("puf_scan_out", puf_scan_out, puf_chain[7]);
    end
    scan_en = 1'b0;
    scan_in = ~bits[0];
    puf_scan_in = ~puf_bits[0];
    @(posedge clk);
    @(negedge clk);
    check_chain();
    check_puf_chain();
  endtask

  // LAUNCH
  // routed and slice say which races are launched. want is the stage
  // outputs expected while launch_ff is high and decision the routed
  // arbiter's {QB, Q}; puf_want and puf_decision are the slice's while
  // puf_launch_ff is high. race0 and race_puf fall at the edge that captures
  // both arbiters, and only the stage delays of the cell model keep the
  // arbiters' inputs steady past it, so the bench must be compiled with
  // -gspecify. The checks 50 ps after each edge fail without.
  task automatic fire(input logic routed, input logic slice, input logic [7:0] want,
                      input logic [1:0] decision, input logic [15:0] puf_want,
                      input logic [1:0] puf_decision);
    logic decided_q, decided_qb, chain_q, chain_qb;
    check("resp_q before launch", resp_q, 1'b0);
    check("resp_qb before launch", resp_qb, 1'b0);
    check("puf_q before launch", puf_q, 1'b0);
    check("puf_qb before launch", puf_qb, 1'b0);
    launch = routed;
    puf_launch = slice;
    @(posedge clk);
    #0.05;
    check("race_a4 at launch", dut.race_a4, 1'b0);
    check("race_b4 at launch", dut.race_b4, 1'b0);
    check("puf.Y_A7 at launch", dut.puf.Y_A7, 1'b0);
    check("puf.Y_B7 at launch", dut.puf.Y_B7, 1'b0);
    @(negedge clk);
    check("race0", dut.race0, routed);
    check_race(want);
    check("chain_q", dut.chain_q, decision[0]);
    check("chain_qb", dut.chain_qb, decision[1]);
    check("race_puf", dut.race_puf, slice);
    check_puf_race(puf_want);
    check("arb_q", dut.arb_q, puf_decision[0]);
    check("arb_qb", dut.arb_qb, puf_decision[1]);
    launch = 1'b0;
    puf_launch = 1'b0;
    @(posedge clk);
    #0.05;
    check("race_a4 at capture", dut.race_a4, want[6]);
    check("race_b4 at capture", dut.race_b4, want[7]);
    chain_q = dut.chain_q;
    chain_qb = dut.chain_qb;
    check("chain_q at capture", chain_q, decision[0]);
    check("chain_qb at capture", chain_qb, decision[1]);
    decided_q = dut.arb_q;
    decided_qb = dut.arb_qb;
    check("arb_q at capture", decided_q, puf_decision[0]);
    check("arb_qb at capture", decided_qb, puf_decision[1]);
    @(negedge clk);
    check("resp_q", resp_q, chain_q);
    check("resp_qb", resp_qb, chain_qb);
    check("resp_q xor resp_qb", resp_q ^ resp_qb, routed);
    check("puf_q", puf_q, decided_q);
    check("puf_qb", puf_qb, decided_qb);
    check("puf_q xor puf_qb", puf_q ^ puf_qb, slice);
    check("race0 after launch", dut.race0, 1'b0);
    check_race(8'h00);
    check("chain_q after launch", dut.chain_q, 1'b0);
    check("chain_qb after launch", dut.chain_qb, 1'b0);
    check("race_puf after launch", dut.race_puf, 1'b0);
    check_puf_race(16'h0000);
    check("arb_q after launch", dut.arb_q, 1'b0);
    check("arb_qb after launch", dut.arb_qb, 1'b0);
    @(posedge clk);
    @(negedge clk);
    check("resp_q after launch", resp_q, 1'b0);
    check("resp_qb after launch", resp_qb, 1'b0);
    check("puf_q after launch", puf_q, 1'b0);
    check("puf_qb after launch", puf_qb, 1'b0);
    check_chain();
    check_puf_chain();
  endtask

  // ONE RAIL
  // Stage 0's output on the other rail is held low, so the edge enters
  // stage 1 on rail (0 for A, 1 for B) and each later stage crosses when its
  // bit is 1. A force on stage0.A or stage0.B would hold race0 itself,
  // because Icarus merges both port nets with it; the same holds for the
  // slice's A and B and race_puf.
  function automatic logic [7:0] trace(input logic rail, input logic [3:0] bits);
    logic side;
    side = rail;
    trace = 8'h00;
    trace[side] = 1'b1;
    for (int k = 1; k < 4; k++) begin
      side = side ^ bits[k];
      trace[2 * k + side] = 1'b1;
    end
  endfunction

  function automatic logic [15:0] puf_trace(input logic rail, input logic [7:0] bits);
    logic side;
    side = rail;
    puf_trace = 16'h0000;
    puf_trace[side] = 1'b1;
    for (int k = 1; k < 8; k++) begin
      side = side ^ bits[k];
      puf_trace[2 * k + side] = 1'b1;
    end
  endfunction

  // {QB, Q}: a lone edge on A sets the arbiter's latch, and a lone edge on
  // B finds it cleared. Bits above a chain's last stage are 0.
  function automatic logic [1:0] alone(input logic rail, input logic [7:0] bits);
    alone = rail ^ (^bits[7:1]) ? 2'b10 : 2'b01;
  endfunction

  task automatic fire_on(input logic rail);
    if (rail) begin
      force dut.race_a1 = 1'b0;
      force dut.puf.Y_A0 = 1'b0;
    end else begin
      force dut.race_b1 = 1'b0;
      force dut.puf.Y_B0 = 1'b0;
    end
    fire(1'b1, 1'b1, trace(rail, challenge), alone(rail, {4'b0000, challenge}),
         puf_trace(rail, puf_challenge), alone(rail, puf_challenge));
    if (rail) begin
      release dut.race_a1;
      release dut.puf.Y_A0;
    end else begin
      release dut.race_b1;
      release dut.puf.Y_B0;
    end
    #1;
    check_race(8'h00);
    check_puf_race(16'h0000);
  endtask

  // SEQUENCE
  // Each race is launched alone once, so that the other one is seen to stay
  // low. Every stage model has the same delay for both rails (the straight
  // and crossed arcs differ by 0.5 ps and round to one 1 ps step), so in a
  // plain launch both edges reach each arbiter in the same time step. The
  // latch model wakes with A and B already high, loads nothing and keeps the
  // 0 that A low cleared into it, so QB wins every tie, routed or in the
  // slice.
  initial begin
    challenge = 4'b0000;
    puf_challenge = 8'h00;
    repeat (2) @(negedge clk);
    check("scan_out in reset", scan_out, 1'b0);
    check("puf_scan_out in reset", puf_scan_out, 1'b0);
    check("resp_q in reset", resp_q, 1'b0);
    check("resp_qb in reset", resp_qb, 1'b0);
    check("puf_q in reset", puf_q, 1'b0);
    check("puf_qb in reset", puf_qb, 1'b0);
    check_chain();
    check_puf_chain();
    rst_n = 1'b1;
    @(negedge clk);

    for (int value = 0; value < 256; value++) begin
      challenge = value % 16;
      puf_challenge = value;
      shift(challenge, puf_challenge);
      fire(1'b1, 1'b0, 8'hff, 2'b10, 16'h0000, 2'b00);
      fire(1'b0, 1'b1, 8'h00, 2'b00, 16'hffff, 2'b10);
      fire_on(1'b0);
      fire_on(1'b1);
    end

    if (errors == 0) begin
      $display("osm_demo_tb: PASS %0d checks", checks);
      $finish;
    end
    $fatal(1, "osm_demo_tb: FAIL %0d of %0d checks", errors, checks);
  end

  localparam int clock_limit = 8000;

  initial begin
    repeat (clock_limit) @(posedge clk);
    $fatal(1, "osm_demo_tb: no end after %0d clocks", clock_limit);
  end
endmodule
