`timescale 1ns/1ps

// Self-checking testbench for cal_sar around a behavioural comparator.
module tb_cal_sar;

  localparam realtime PERIOD = 50.0;
  localparam int DONE_EDGE = 134;        // edge 1 is the first after release
  localparam int DONE_AFTER_START = 131; // from the edge of cycle 0 to done
  localparam int WAIT_CYCLES = 32;
  localparam int BIT_CYCLES = 11;
  localparam int FIRST_CYCLE_EDGE = 3;  // two synchroniser edges come first
  localparam int EDGE_LIMIT = 300;
  localparam int AFTER_DONE_EDGES = 40;
  localparam int SETTLE_CYCLES = 7;     // code held this long before each int_r

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       bias_good = 1'b1;
  logic [8:0] code;
  logic       rst_cap, int_r, int_t, dump, rev, strobe, done, at_limit;

  int     target;
  integer seed = 11;
  int     passed = 0;
  int     failed = 0;

  cal_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL

  // The decision settles 10 ns into the strobe and holds until it ends.
  // Outside the strobe the output is random, so a sample taken at any
  // other edge shows up as a wrong code.
  always @(posedge strobe)
    #10 cmp = (code > target);

  always @(clk)
    if (!strobe)
      #1 if (!strobe) cmp = $random(seed);

  // MONITORS

  logic    checking = 1'b0;
  logic    after_done = 1'b0;
  int      edge_count;
  int      sequence_start;              // edge of cycle 0, moved by the hold
  int      hold_from, hold_to;          // edges on which the reset outputs are expected
  int      done_edge;
  int      sequence_errors;
  int      first_sequence_error;
  int      int_r_pulses, int_t_pulses, strobe_pulses;
  int      width_errors, overlap_errors;
  int      toggles_after_done, gated_edges_after_done;
  int      code_changes, settle_errors;
  realtime int_r_rise, int_t_rise, strobe_rise, code_change;

  wire [16:0] outputs = {code, rst_cap, int_r, int_t, dump, rev, strobe, done, at_limit};

  function automatic logic [16:0] expected_outputs(input int cycle, input int target_code);
    int         step, phase, bit_index;
    logic [8:0] above, trial, expected_code;

    if (cycle < WAIT_CYCLES)
      return {9'h100, 8'b1001_0000};

    if (cycle >= WAIT_CYCLES + 9 * BIT_CYCLES) begin
      expected_code = target_code;
      return {expected_code, 8'b1001_0010 | ((target_code == 0 || target_code == 511) ? 8'd1 : 8'd0)};
    end

    step      = cycle - WAIT_CYCLES;
    phase     = step % BIT_CYCLES;
    bit_index = 8 - step / BIT_CYCLES;
    trial     = 9'd1 << bit_index;
    above     = target_code & ~((trial << 1) - 9'd1);

    if (phase == 10)
      expected_code = above | (target_code & trial) | (trial >> 1);
    else
      expected_code = above | trial;

    return {expected_code,
            phase < 6 || phase == 10,                 // rst_cap
            phase == 6,                               // int_r
            phase == 8,                               // int_t
            !(phase == 6 || phase == 8),              // dump
            phase == 7 || phase == 8,                 // rev
            phase == 9,                               // strobe
            2'b00};                                   // done, at_limit
  endfunction

  always @(posedge clk)
    if (checking) begin
      edge_count++;
      if (edge_count == sequence_start) begin
        code_changes = 0;
        int_r_pulses = 0;
        int_t_pulses = 0;
        strobe_pulses = 0;
      end
      #1 if (done === 1'b1 && done_edge < 0)
        done_edge = edge_count;
    end

  function automatic logic [16:0] expected_at(input int edge_number);
    if (edge_number >= hold_from && edge_number <= hold_to)
      return expected_outputs(-1, target);
    return expected_outputs(edge_number - sequence_start, target);
  endfunction

  always @(negedge clk)
    if (checking && outputs !== expected_at(edge_count)) begin
      if (sequence_errors == 0)
        first_sequence_error = edge_count;
      sequence_errors++;
    end

  always @(posedge int_r)  int_r_rise  = $realtime;
  always @(posedge int_t)  int_t_rise  = $realtime;
  always @(posedge strobe) strobe_rise = $realtime;

  always @(negedge int_r)
    if (checking) begin
      int_r_pulses++;
      if ($realtime - int_r_rise != PERIOD) width_errors++;
    end

  always @(negedge int_t)
    if (checking) begin
      int_t_pulses++;
      if ($realtime - int_t_rise != PERIOD) width_errors++;
    end

  always @(negedge strobe)
    if (checking) begin
      strobe_pulses++;
      if ($realtime - strobe_rise != PERIOD) width_errors++;
    end

  always @(int_r or int_t)
    if (checking && int_r === 1'b1 && int_t === 1'b1)
      overlap_errors++;

  always @(outputs)
    if (after_done) toggles_after_done++;

  // CODE MOVES

  // Each trial code must come in on a single edge and stand for the whole
  // settling time before its first window opens.
  always @(code)
    if (checking && !after_done) begin
      code_changes++;
      code_change = $realtime;
    end

  always @(posedge int_r)
    if (checking && $realtime - code_change < SETTLE_CYCLES * PERIOD)
      settle_errors++;

  always @(posedge dut.gated_clock)
    if (after_done) gated_edges_after_done++;

  // CASES

  // bias_good is low for the first low_edges edges after the release, and
  // drops again for drop_edges edges after edge drop_edge. Each change comes
  // mid-cycle, and the synchroniser delays its effect by two edges.
  task automatic run_case(input string name, input int target_code, input int low_edges = 0,
                          input int drop_edge = 0, input int drop_edges = 0);
    string      reasons;
    logic [8:0] final_code;
    logic       final_limit;
    int         edge_limit;

    target = target_code;
    reasons = "";
    rst_n = 1'b0;
    bias_good = (low_edges == 0);
    repeat (3) @(posedge clk);

    edge_count = 0;
    sequence_start = low_edges + FIRST_CYCLE_EDGE;
    hold_from = 1;
    hold_to = low_edges + FIRST_CYCLE_EDGE - 1;
    edge_limit = EDGE_LIMIT + low_edges + drop_edges;
    done_edge = -1;
    sequence_errors = 0;
    int_r_pulses = 0;
    int_t_pulses = 0;
    strobe_pulses = 0;
    width_errors = 0;
    overlap_errors = 0;
    toggles_after_done = 0;
    gated_edges_after_done = 0;
    code_changes = 0;
    settle_errors = 0;
    code_change = $realtime;

    // Release mid-cycle, away from both clock edges.
    @(negedge clk);
    #7 rst_n = 1'b1;
    checking = 1'b1;

    fork
      if (low_edges > 0) begin
        wait (edge_count == low_edges);
        @(negedge clk) #7 bias_good = 1'b1;
      end
      if (drop_edges > 0) begin
        wait (edge_count == drop_edge);
        @(negedge clk) #7 bias_good = 1'b0;
        hold_from = drop_edge + FIRST_CYCLE_EDGE;
        hold_to = drop_edge + drop_edges + FIRST_CYCLE_EDGE - 1;
        wait (edge_count == drop_edge + drop_edges);
        @(negedge clk) #7 bias_good = 1'b1;
        wait (edge_count >= hold_from);
        sequence_start = drop_edge + drop_edges + FIRST_CYCLE_EDGE;
      end
    join_none

    for (int n = 0; n < edge_limit && done !== 1'b1; n++)
      @(negedge clk);

    #1 after_done = 1'b1;
    repeat (AFTER_DONE_EDGES) @(posedge clk);
    @(negedge clk);
    final_code = code;
    final_limit = at_limit;
    checking = 1'b0;
    after_done = 1'b0;

    if (done_edge < 0)
      reasons = {reasons, $sformatf(" done never rose within %0d edges;", edge_limit)};
    else if (done_edge != sequence_start + DONE_AFTER_START)
      reasons = {reasons, $sformatf(" done rose at edge %0d, expected %0d;", done_edge,
                                    sequence_start + DONE_AFTER_START)};
    if (final_code !== target_code[8:0])
      reasons = {reasons, $sformatf(" final code %0d;", final_code)};
    if (final_limit !== (target_code == 0 || target_code == 511))
      reasons = {reasons, $sformatf(" at_limit %b;", final_limit)};
    if (int_r_pulses != 9 || int_t_pulses != 9)
      reasons = {reasons, $sformatf(" %0d int_r and %0d int_t pulses;", int_r_pulses, int_t_pulses)};
    if (strobe_pulses != 9)
      reasons = {reasons, $sformatf(" %0d strobe pulses;", strobe_pulses)};
    if (width_errors != 0)
      reasons = {reasons, $sformatf(" %0d pulses not one period wide;", width_errors)};
    if (overlap_errors != 0)
      reasons = {reasons, $sformatf(" int_r and int_t overlapped %0d times;", overlap_errors)};
    if (sequence_errors != 0)
      reasons = {reasons, $sformatf(" %0d cycles off the phase table, first at cycle %0d;",
                                    sequence_errors, first_sequence_error)};
    // Eight moves to the next trial, and one more if the last bit is rejected.
    if (code_changes != 8 + (target_code % 2 == 0 ? 1 : 0))
      reasons = {reasons, $sformatf(" code changed %0d times;", code_changes)};
    if (settle_errors != 0)
      reasons = {reasons, $sformatf(" %0d windows opened less than %0d cycles after a code change;",
                                    settle_errors, SETTLE_CYCLES)};
    if (toggles_after_done != 0)
      reasons = {reasons, $sformatf(" %0d output changes after done;", toggles_after_done)};
    if (gated_edges_after_done != 0)
      reasons = {reasons, $sformatf(" %0d gated clock edges after done;", gated_edges_after_done)};

    if (reasons == "") begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s:%s", name, reasons);
    end
  endtask

  initial begin
    run_case("target_0", 0);
    run_case("target_1", 1);
    run_case("target_2", 2);
    run_case("target_37", 37);
    run_case("target_127", 127);
    run_case("target_128", 128);
    run_case("target_255", 255);
    run_case("target_256", 256);
    run_case("target_257", 257);
    run_case("target_300", 300);
    run_case("target_383", 383);
    run_case("target_510", 510);
    run_case("target_511", 511);

    // START-UP HOLD

    // Held low for 2,000 cycles, as over a 100 us supply ramp, then released
    run_case("hold_2000_cycles", 169, 2000);
    run_case("hold_released_late", 300, 57);

    // Drops of one and three cycles during the count and in mid-search
    run_case("drop_during_count", 203, 0, 20, 1);
    run_case("drop_mid_search", 152, 0, 60, 3);
    run_case("drop_last_bit", 511, 0, 125, 1);
    $display("END tb_cal_sar %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
