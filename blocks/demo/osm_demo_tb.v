// Scan, launch, capture and path tracing of osm_demo on the kit flop models.
`timescale 1ns / 1ps

module osm_demo_tb;
  reg  clk = 1'b0;
  reg  rst_n = 1'b0;
  reg  scan_en = 1'b0;
  reg  scan_in = 1'b0;
  reg  launch = 1'b0;
  wire scan_out, resp_a, resp_b;

  reg [3:0] chain = 4'b0000;        // expected chal3..chal0
  reg [3:0] challenge;
  integer checks = 0;
  integer errors = 0;

  osm_demo dut (
    .clk(clk), .rst_n(rst_n), .scan_en(scan_en), .scan_in(scan_in), .launch(launch),
    .scan_out(scan_out), .resp_a(resp_a), .resp_b(resp_b)
  );

  always #5 clk = ~clk;

  // CHECKS
  task automatic check(input string what, input logic got, input logic want);
    checks = checks + 1;
    if (got !== want) begin
      errors = errors + 1;
      $display("MISMATCH %s = %b, expected %b (challenge %b, %.3f ns)", what, got, want, challenge, $realtime);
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

  // SCAN
  // Inputs change and outputs are read at the falling edge, half a period
  // away from the rising edge that acts on them.
  task automatic shift(input logic [3:0] bits);
    scan_en = 1'b1;
    for (int k = 3; k >= 0; k--) begin
      scan_in = bits[k];
      @(posedge clk);
      chain = {chain[2:0], bits[k]};
      @(negedge clk);
      check("scan_out", scan_out, chain[3]);
    end
    scan_en = 1'b0;
    scan_in = ~bits[0];
    @(posedge clk);
    @(negedge clk);
    check_chain();
  endtask

  // LAUNCH
  // want is the stage outputs expected while launch_ff is high. race0 falls
  // at the edge that captures the rails, and only the stage delays of the
  // cell model keep race_a4 and race_b4 steady past it, so the bench must be
  // compiled with -gspecify. The checks 50 ps after each edge fail without.
  task automatic fire(input logic [7:0] want);
    check("resp_a before launch", resp_a, 1'b0);
    check("resp_b before launch", resp_b, 1'b0);
    launch = 1'b1;
    @(posedge clk);
    #0.05;
    check("race_a4 at launch", dut.race_a4, 1'b0);
    check("race_b4 at launch", dut.race_b4, 1'b0);
    @(negedge clk);
    check("race0", dut.race0, 1'b1);
    check_race(want);
    launch = 1'b0;
    @(posedge clk);
    #0.05;
    check("race_a4 at capture", dut.race_a4, want[6]);
    check("race_b4 at capture", dut.race_b4, want[7]);
    @(negedge clk);
    check("resp_a", resp_a, want[6]);
    check("resp_b", resp_b, want[7]);
    check("race0 after launch", dut.race0, 1'b0);
    check_race(8'h00);
    @(posedge clk);
    @(negedge clk);
    check("resp_a after launch", resp_a, 1'b0);
    check("resp_b after launch", resp_b, 1'b0);
    check_chain();
  endtask

  // ONE RAIL
  // Stage 0's output on the other rail is held low, so the edge enters
  // stage 1 on rail (0 for A, 1 for B) and each later stage crosses when its
  // bit is 1. A force on stage0.A or stage0.B would hold race0 itself,
  // because Icarus merges both port nets with it.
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

  task automatic fire_on(input logic rail);
    if (rail) force dut.race_a1 = 1'b0;
    else      force dut.race_b1 = 1'b0;
    fire(trace(rail, challenge));
    if (rail) release dut.race_a1;
    else      release dut.race_b1;
    #1 check_race(8'h00);
  endtask

  // SEQUENCE
  initial begin
    challenge = 4'b0000;
    repeat (2) @(negedge clk);
    check("scan_out in reset", scan_out, 1'b0);
    check("resp_a in reset", resp_a, 1'b0);
    check("resp_b in reset", resp_b, 1'b0);
    check_chain();
    rst_n = 1'b1;
    @(negedge clk);

    for (int value = 0; value < 16; value++) begin
      challenge = value;
      shift(challenge);
      fire(8'hff);
      fire_on(1'b0);
      fire_on(1'b1);
    end

    if (errors == 0) begin
      $display("osm_demo_tb: PASS %0d checks", checks);
      $finish;
    end
    $fatal(1, "osm_demo_tb: FAIL %0d of %0d checks", errors, checks);
  end

  localparam int clock_limit = 1000;

  initial begin
    repeat (clock_limit) @(posedge clk);
    $fatal(1, "osm_demo_tb: no end after %0d clocks", clock_limit);
  end
endmodule
