`timescale 1ns/1ps

// Successive-approximation search for the shared transconductor bias code.
module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // high when the trial code is too high
    input  logic       bias_good, // reference current at its full value
    output logic [8:0] code,
    output logic       rst_cap,
    output logic       int_r,
    output logic       int_t,
    output logic       dump,
    output logic       rev,
    output logic       strobe,
    output logic       done,
    output logic       at_limit
);

  localparam logic [5:0] WAIT_CYCLES = 6'd32;
  localparam logic [8:0] START_CODE = 9'h100;

  // Phases of one bit: reset cycles, CR window, park, CT window, strobe, and
  // the decision edge that also moves the code. The decision cycle and the
  // reset cycles before the CR window give the tuning bias seven cycles to
  // settle after every code move.
  localparam logic [3:0] PHASE_INT_R = 4'd6;
  localparam logic [3:0] PHASE_PARK = PHASE_INT_R + 4'd1;
  localparam logic [3:0] PHASE_INT_T = PHASE_INT_R + 4'd2;
  localparam logic [3:0] PHASE_STROBE = PHASE_INT_R + 4'd3;
  localparam logic [3:0] PHASE_LAST = PHASE_INT_R + 4'd4;

  typedef enum logic [1:0] {
    WAITING,
    CONVERTING,
    FINISHED
  } stage_t;

  logic       reset_in_n;
  logic       clock_enable;
  logic       gated_clock;
  logic [1:0] release_sync;
  logic       reset_n;
  logic [1:0] good_sync;
  logic       bias_ready;

  stage_t     stage, stage_next;
  logic [5:0] wait_count, wait_count_next;
  logic [3:0] phase, phase_next;
  logic [8:0] trial, trial_next;      // one-hot bit under test
  logic       converting_next;

  // CLOCK GATE

  // The enable is latched while clk is low, so a gated pulse is never cut
  // short. Once done is set the registers see no further edge until reset.
  always_latch
    if (!clk)
      clock_enable <= !done;

  assign gated_clock = clk & clock_enable;

  // RESET SYNCHRONISER

  // d_cosim sets its inputs before any process starts, so a reset held low
  // from time zero gives the port no negedge. always_comb runs once at time
  // zero after every process has started, which turns it into one.
  always_comb
    reset_in_n = rst_n;

  always_ff @(posedge gated_clock or negedge reset_in_n)
    if (!reset_in_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // START-UP HOLD SYNCHRONISER

  // This pair shares the reset synchroniser's asynchronous reset, so a
  // bias_good that is already high reaches bias_ready on the same edge as the
  // reset release and the normal sequence keeps its length.
  always_ff @(posedge gated_clock or negedge reset_in_n)
    if (!reset_in_n)
      good_sync <= 2'b00;
    else
      good_sync <= {good_sync[0], bias_good};

  assign bias_ready = good_sync[1];

  // SEQUENCE

  always_comb begin
    stage_next      = stage;
    wait_count_next = wait_count;
    phase_next      = phase;
    trial_next      = trial;

    // A drop of bias_good before done sends the logic back to the start of the
    // count, with the reset code and phases, because decisions taken on a
    // sagging reference cannot be trusted. After done the clock is stopped and
    // only rst_n starts a new search.
    if (!bias_ready) begin
      stage_next      = WAITING;
      wait_count_next = 6'd0;
      phase_next      = 4'd0;
      trial_next      = 9'd0;
    end else case (stage)
      WAITING:
        if (wait_count == WAIT_CYCLES) begin
          stage_next = CONVERTING;
          phase_next = 4'd0;
          trial_next = START_CODE;
        end else begin
          wait_count_next = wait_count + 6'd1;
        end

      CONVERTING:
        if (phase != PHASE_LAST)
          phase_next = phase + 4'd1;
        else if (trial == 9'd1)
          stage_next = FINISHED;
        else begin
          phase_next = 4'd0;
          trial_next = trial >> 1;
        end

      default: ;
    endcase
  end

  assign converting_next = (stage_next == CONVERTING);

  // REGISTERS

  // Every output is decoded from the next state and registered, so the
  // phase lines carry no decoding glitch.
  always_ff @(posedge gated_clock or negedge reset_n)
    if (!reset_n) begin
      stage      <= WAITING;
      wait_count <= 6'd0;
      phase      <= 4'd0;
      trial      <= 9'd0;
      code       <= START_CODE;
      rst_cap    <= 1'b1;
      int_r      <= 1'b0;
      int_t      <= 1'b0;
      dump       <= 1'b1;
      rev        <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
      at_limit   <= 1'b0;
    end else begin
      stage      <= stage_next;
      wait_count <= wait_count_next;
      phase      <= phase_next;
      trial      <= trial_next;

      // The decision and the next trial bit land on the same edge, seven
      // cycles ahead of the next window, so the tuning bias never passes
      // through a code that is not tried and has those cycles to settle.
      // The first trial equals the reset code and needs no edge of its own.
      if (stage_next == WAITING)
        code <= START_CODE;
      else if (converting_next && phase_next == PHASE_LAST)
        code <= (cmp ? code & ~trial : code) | (trial >> 1);

      rst_cap  <= !converting_next || phase_next < PHASE_INT_R || phase_next == PHASE_LAST;
      int_r    <= converting_next && phase_next == PHASE_INT_R;
      int_t    <= converting_next && phase_next == PHASE_INT_T;
      dump     <= !(converting_next && (phase_next == PHASE_INT_R || phase_next == PHASE_INT_T));
      rev      <= converting_next && (phase_next == PHASE_PARK || phase_next == PHASE_INT_T);
      strobe   <= converting_next && phase_next == PHASE_STROBE;
      done     <= stage_next == FINISHED;
      at_limit <= stage_next == FINISHED && (code == 9'd0 || code == 9'h1ff);
    end

endmodule
