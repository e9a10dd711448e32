`timescale 1ns/1ps

// Reset test for cal_sar that fails on any unknown output.
module tb_cal_sar_reset;

  localparam realtime PERIOD = 50.0;
  localparam int DONE_EDGE = 134;        // edge 1 is the first after release
  localparam int EDGE_LIMIT = 300;
  localparam logic [16:0] RESET_OUTPUTS = {9'h100, 8'b1001_0000};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;             // held high first, so the logic powers up unknown
  logic       cmp = 1'bx;
  logic       bias_good = 1'bx;         // unknown until the detector's supply is up
  logic [8:0] code;
  logic       rst_cap, int_r, int_t, dump, rev, strobe, done, at_limit;

  int target = 0;
  int passed = 0;
  int failed = 0;

  cal_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  wire [16:0] outputs = {code, rst_cap, int_r, int_t, dump, rev, strobe, done, at_limit};

  // COMPARATOR MODEL

  // Unknown outside the strobe, so any use of cmp at another edge leaks X.
  always @(posedge strobe)
    #10 cmp = (code > target);

  always @(negedge strobe)
    #1 cmp = 1'bx;

  // UNKNOWN CHECK

  logic watching = 1'b0;
  int   samples;
  int   unknown_samples;
  int   edge_count;
  int   done_edge;

  always @(negedge clk)
    if (watching) begin
      samples++;
      if ((^outputs) === 1'bx)
        unknown_samples++;
    end

  always @(posedge clk)
    if (watching) begin
      edge_count++;
      #1 if (done === 1'b1 && done_edge < 0)
        done_edge = edge_count;
    end

  // HELPERS

  string reasons;

  task automatic start_watch;
    samples = 0;
    unknown_samples = 0;
    watching = 1'b1;
  endtask

  task automatic check_reset_state(input string when);
    if ((^outputs) === 1'bx)
      reasons = {reasons, $sformatf(" unknown output %b %s;", outputs, when)};
    else if (outputs !== RESET_OUTPUTS)
      reasons = {reasons, $sformatf(" outputs %h %s, expected %h;", outputs, when, RESET_OUTPUTS)};
  endtask

  task automatic follow_to_done(input int target_code, input int hold_edges = 0);
    target = target_code;
    edge_count = 0;
    done_edge = -1;
    if (hold_edges > 0) begin
      repeat (hold_edges) @(posedge clk);
      check_reset_state($sformatf("after %0d edges with bias_good low", hold_edges));
      @(negedge clk);
      #7 bias_good = 1'b1;
    end
    for (int n = 0; n < EDGE_LIMIT + hold_edges && done !== 1'b1; n++)
      @(negedge clk);
    repeat (10) @(posedge clk);

    if (done_edge != DONE_EDGE + hold_edges)
      reasons = {reasons, $sformatf(" done at edge %0d, expected %0d;", done_edge, DONE_EDGE + hold_edges)};
    if (code !== target_code[8:0])
      reasons = {reasons, $sformatf(" final code %0d, expected %0d;", code, target_code)};
  endtask

  // Release mid-cycle, away from both clock edges.
  task automatic release_and_finish(input int target_code, input int hold_edges = 0);
    @(negedge clk);
    #7 rst_n = 1'b1;
    follow_to_done(target_code, hold_edges);
  endtask

  task automatic report(input string name);
    watching = 1'b0;
    if (unknown_samples != 0)
      reasons = {reasons, $sformatf(" %0d of %0d samples unknown;", unknown_samples, samples)};
    if (reasons == "") begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s:%s", name, reasons);
    end
    reasons = "";
  endtask

  // CASES

  initial begin
    reasons = "";

    // Power-up with unknown state and bias_good unknown, then reset asserted
    // mid-cycle, and the reference up 60 edges after the release
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b0;
    #1 start_watch();
    check_reset_state("1 ns after reset");
    repeat (4) @(posedge clk);
    check_reset_state("during reset with bias_good unknown");
    bias_good = 1'b0;
    release_and_finish(300, 60);
    report("reset_from_power_up");

    // Reset while the replica integrates onto CR
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    start_watch();
    target = 77;
    @(negedge clk);
    #7 rst_n = 1'b1;
    for (int n = 0; n < EDGE_LIMIT && !(int_r === 1'b1 && code[5] === 1'b1); n++)
      @(negedge clk);
    #10 rst_n = 1'b0;
    #1 check_reset_state("1 ns after reset during int_r");
    repeat (2) @(posedge clk);
    release_and_finish(77);
    report("reset_during_conversion");

    // Reset after done, with the clock gated off
    start_watch();
    #3 rst_n = 1'b0;
    #1 check_reset_state("1 ns after reset with the clock gated");
    repeat (2) @(posedge clk);
    release_and_finish(1);
    report("reset_after_done");

    // Reset pulse of 2 ns during the conversion
    start_watch();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    target = 510;
    @(negedge clk);
    #7 rst_n = 1'b1;
    repeat (50) @(posedge clk);
    #10 rst_n = 1'b0;
    #1 check_reset_state("1 ns into a 2 ns reset pulse");
    #1 rst_n = 1'b1;
    follow_to_done(510);
    report("reset_short_pulse");

    $display("END tb_cal_sar_reset %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
