`timescale 1ns / 1ps

module tislew_sar_monitor #(
    parameter int LANE        = 0,
    parameter int SYNC        = 2,
    parameter int WAIT        = 40,
    parameter int FOLLOW      = 4,
    parameter int OPEN_CYCLES = 12,
    parameter int RESOLVE     = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [4:0] trim,
    input  logic       srch,
    input  logic       open,
    input  logic       done,
    output int         failures,
    output int         searches,
    output int         first_open_edge,
    output int         open_length,
    output int         done_edge
);

  // clock edges after the release of rst_n
  localparam int FIRST_OPEN = SYNC + WAIT + FOLLOW;
  localparam int PERIOD     = OPEN_CYCLES + RESOLVE + FOLLOW;
  localparam int DONE_EDGE  = FIRST_OPEN + 4 * PERIOD + OPEN_CYCLES + RESOLVE;

  int         edges;
  logic [4:0] taken;
  int         open_rise = -1;

  initial begin
    failures = 0;
    searches = 0;
    edges = -1;
    taken = '0;
    first_open_edge = -1;
    open_length = -1;
    done_edge = -1;
  end

  task automatic fail(input string what);
    failures++;
    if (failures <= 4) $display("FAIL lane %0d at %.3f us: %s", LANE, $realtime / 1000.0, what);
  endtask

  function automatic string show(input logic s, input logic o, input logic d, input logic [4:0] c);
    return $sformatf("srch %b open %b done %b code %0d", s, o, d, c);
  endfunction

  // code while bit 4 - step is under trial, from the comparisons so far
  function automatic logic [4:0] trial_code(input int step);
    logic [4:0] code;
    code = 5'b10000;
    for (int b = 0; b < step; b++) begin
      if (taken[4-b]) code[4-b] = 1'b0;
      if (b < 4) code[3-b] = 1'b1;
    end
    return code;
  endfunction

  // reset state
  always @(negedge rst_n) begin
    edges = -1;
    taken = '0;
    #1;
    if (!rst_n && {srch, open, done, trim} !== {1'b1, 1'b0, 1'b0, 5'd16})
      fail({"reset: ", show(srch, open, done, trim), ", expected srch 1 open 0 done 0 code 16"});
  end

  always @(posedge rst_n) edges = 0;

  // edge count and comparison samples
  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      edges++;
      for (int step = 0; step < 5; step++)
        if (edges == FIRST_OPEN + step * PERIOD + OPEN_CYCLES) taken[4-step] = cmp;
    end
  end

  // phase lengths seen on the outputs
  always @(posedge open) open_rise = edges;
  always @(negedge open) if (rst_n && open_length < 0 && open_rise >= 0) open_length = edges - open_rise;
  always @(posedge open) if (rst_n && first_open_edge < 0) first_open_edge = edges;
  always @(posedge done) if (rst_n && done_edge < 0) done_edge = edges;

  // expected outputs half a cycle after each edge
  always @(negedge clk) begin : compare
    logic       s, o, d;
    logic [4:0] c;
    string      phase;
    int         m, step, r;

    if (rst_n !== 1'b1) begin
      if (rst_n === 1'b0 && {srch, open, done, trim} !== {1'b1, 1'b0, 1'b0, 5'd16})
        fail({"in reset: ", show(srch, open, done, trim)});
      disable compare;
    end
    if (edges < 0) disable compare;

    s = 1'b1;
    o = 1'b0;
    d = 1'b0;
    c = 5'd16;
    if (edges < SYNC + WAIT) begin
      phase = "wait";
    end else if (edges < FIRST_OPEN) begin
      phase = "follower, bit 4";
    end else begin
      m    = edges - FIRST_OPEN;
      step = m / PERIOD;
      r    = m % PERIOD;
      if (step > 4 || (step == 4 && r >= OPEN_CYCLES + RESOLVE)) begin
        phase = "done";
        c = trial_code(4);
        if (taken[0]) c[0] = 1'b0;
        s = 1'b0;
        d = 1'b1;
      end else if (r < OPEN_CYCLES) begin
        phase = $sformatf("open, bit %0d", 4 - step);
        c = trial_code(step);
        o = 1'b1;
      end else if (r < OPEN_CYCLES + RESOLVE) begin
        phase = $sformatf("resolve, bit %0d", 4 - step);
        c = trial_code(step);
      end else begin
        phase = $sformatf("follower, bit %0d", 3 - step);
        c = trial_code(step + 1);
      end
    end

    if (open === 1'b1 && srch !== 1'b1) fail($sformatf("edge %0d: open without srch", edges));
    if ({s, o, d, c} !== {srch, open, done, trim})
      fail($sformatf("edge %0d (%s): %s, expected %s", edges, phase, show(srch, open, done, trim),
                     show(s, o, d, c)));
    if (edges == DONE_EDGE) searches++;
  end

endmodule
