`timescale 1ns / 1ps

module tislew_sar_tb;

  localparam real LSB_MV  = 1.2;
  localparam real BALANCE = 16.0;
  localparam real VMID    = 1.65;
  localparam real MARGIN  = 0.1;  // LSB from a rounding edge
  localparam real STEP_NS = 10.0;  // about a minute's run

  // lanes: 32 codes, both sides of 31 rounding edges, two offsets beyond the range
  localparam int CENTRES = 32;
  localparam int EDGES   = 62;
  localparam int BEYOND  = 2;
  localparam int SWEEP   = CENTRES + EDGES + BEYOND;
  localparam int RESETS  = 6;
  localparam int LANES   = SWEEP + RESETS + 1;

  localparam real RELEASE_NS = 2700.0;
  localparam real END_NS     = 290000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  vin = VMID;

  int lane_failures[LANES];
  int lane_searches[LANES];
  int lane_first_open[LANES];
  int lane_open_length[LANES];
  int lane_done_edge[LANES];
  int lane_wanted_searches[LANES];
  int lane_code[SWEEP];
  int bench_failures = 0;

  // clock edges off the model's step grid, so CMP never changes on an edge
  initial begin
    #0.25;
    forever #500 clk = ~clk;
  end

  initial begin
    #(RELEASE_NS) rst_n = 1'b1;
  end

  function automatic real offset_of(input int lane);
    int j;
    if (lane < CENTRES) return (BALANCE - lane) * LSB_MV;
    if (lane < CENTRES + EDGES) begin
      j = (lane - CENTRES) / 2 + 1;
      return (BALANCE + 0.5 - j + ((lane - CENTRES) % 2 ? -MARGIN : MARGIN)) * LSB_MV;
    end
    if (lane == CENTRES + EDGES) return 25.0;
    if (lane == CENTRES + EDGES + 1) return -25.0;
    return -7.3 * LSB_MV;
  endfunction

  // the code whose follower offset is smallest
  function automatic int best_code(input real offset_mv);
    int  best;
    real residual, least;
    best  = 0;
    least = 1.0e9;
    for (int k = 0; k < 32; k++) begin
      residual = offset_mv + (k - BALANCE) * LSB_MV;
      if (residual < 0.0) residual = -residual;
      if (residual < least) begin
        least = residual;
        best  = k;
      end
    end
    return best;
  endfunction

  task automatic fail(input int lane, input string what);
    bench_failures++;
    $display("FAIL lane %0d: %s", lane, what);
  endtask

  // sweep lanes: one search from the common reset, then the code held
  for (genvar i = 0; i < SWEEP; i++) begin : sweep
    localparam real OFFSET = offset_of(i);
    logic [4:0] trim;
    logic srch, open, done, cmp;
    real  vnear, vfar, iq;

    tislew_sar sar (.clk, .rst_n, .cmp, .trim, .srch, .open, .done);
    tislew_model #(.OFFSET_MV(OFFSET), .LSB_MV(LSB_MV), .BALANCE(BALANCE), .VMID(VMID),
                   .STEP_NS(STEP_NS)) model (
        .vin, .code(trim), .srch, .open, .vnear, .vfar, .iq, .cmp);
    tislew_sar_monitor #(.LANE(i)) monitor (
        .clk, .rst_n, .cmp, .trim, .srch, .open, .done, .failures(lane_failures[i]),
        .searches(lane_searches[i]), .first_open_edge(lane_first_open[i]),
        .open_length(lane_open_length[i]), .done_edge(lane_done_edge[i]));

    initial begin
      lane_wanted_searches[i] = 1;
      #(RELEASE_NS + 170000.0);
      lane_code[i] = trim;
      if (trim !== 5'(best_code(OFFSET)) || done !== 1'b1)
        fail(i, $sformatf("offset %.3f mV: code %0d done %b, expected code %0d", OFFSET, trim,
                          done, best_code(OFFSET)));
      if (i < CENTRES + EDGES && (vnear - vin > 0.5e-3 * LSB_MV || vin - vnear > 0.5e-3 * LSB_MV))
        fail(i, $sformatf("offset %.3f mV: trimmed follower %.3f mV from its input", OFFSET,
                          1e3 * (vnear - vin)));
    end
  end

  // reset lanes: a reset in the synchroniser, the wait, a follower, an open and a resolve
  // cycle, or after DONE; then a full search
  for (genvar i = 0; i < RESETS; i++) begin : reset
    localparam int  LANE   = SWEEP + i;
    localparam real OFFSET = -7.3 * LSB_MV;
    localparam real AT_US  = (i == 0) ? 1.3 : (i == 1) ? 20.2 : (i == 2) ? 60.3 : (i == 3) ? 85.2 : (i == 4) ? 109.3 : 140.0;
    logic [4:0] trim;
    logic srch, open, done, cmp;
    logic lane_rst_n = 1'b0;
    real  vnear, vfar, iq;

    tislew_sar sar (.clk, .rst_n(lane_rst_n), .cmp, .trim, .srch, .open, .done);
    tislew_model #(.OFFSET_MV(OFFSET), .LSB_MV(LSB_MV), .BALANCE(BALANCE), .VMID(VMID),
                   .STEP_NS(STEP_NS)) model (
        .vin, .code(trim), .srch, .open, .vnear, .vfar, .iq, .cmp);
    tislew_sar_monitor #(.LANE(LANE)) monitor (
        .clk, .rst_n(lane_rst_n), .cmp, .trim, .srch, .open, .done,
        .failures(lane_failures[LANE]), .searches(lane_searches[LANE]),
        .first_open_edge(lane_first_open[LANE]), .open_length(lane_open_length[LANE]),
        .done_edge(lane_done_edge[LANE]));

    initial begin
      lane_wanted_searches[LANE] = (i == RESETS - 1) ? 2 : 1;
      #(RELEASE_NS) lane_rst_n = 1'b1;
      #(AT_US * 1000.0) lane_rst_n = 1'b0;
      #1700.0 lane_rst_n = 1'b1;
      #140000.0;
      if (trim !== 5'(best_code(OFFSET)) || done !== 1'b1)
        fail(LANE, $sformatf("after the reset: code %0d done %b, expected code %0d", trim, done,
                             best_code(OFFSET)));
    end
  end

  // random CMP, changing between edges: every decision pattern, and the code held after DONE
  if (1) begin : noise
    localparam int LANE = SWEEP + RESETS;
    logic [4:0] trim;
    logic srch, open, done;
    logic cmp = 1'b0;
    logic [15:0] lfsr = 16'hace1;

    tislew_sar sar (.clk, .rst_n, .cmp, .trim, .srch, .open, .done);
    tislew_sar_monitor #(.LANE(LANE)) monitor (
        .clk, .rst_n, .cmp, .trim, .srch, .open, .done, .failures(lane_failures[LANE]),
        .searches(lane_searches[LANE]), .first_open_edge(lane_first_open[LANE]),
        .open_length(lane_open_length[LANE]), .done_edge(lane_done_edge[LANE]));

    initial lane_wanted_searches[LANE] = 1;
    always #137.3 begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmp  = lfsr[0];
    end
  end

  // every code reached
  initial begin
    bit reached;
    #(RELEASE_NS + 170001.0);
    for (int k = 0; k < 32; k++) begin
      reached = 1'b0;
      for (int lane = 0; lane < SWEEP; lane++) if (lane_code[lane] == k) reached = 1'b1;
      if (!reached) fail(-1, $sformatf("no search ends on code %0d", k));
    end
  end

  initial begin
    int total;
    #(END_NS);
    total = bench_failures;
    for (int lane = 0; lane < LANES; lane++) begin
      total += lane_failures[lane];
      if (lane_searches[lane] != lane_wanted_searches[lane]) begin
        total++;
        $display("FAIL lane %0d: %0d searches completed, expected %0d", lane,
                 lane_searches[lane], lane_wanted_searches[lane]);
      end
    end
    $display("lanes = %0d", LANES);
    $display("first_open_edge = %0d", lane_first_open[0]);
    $display("open_cycles = %0d", lane_open_length[0]);
    $display("done_edge = %0d", lane_done_edge[0]);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
