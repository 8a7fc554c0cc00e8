`timescale 1ns / 1ps

module tislew_sar_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic [4:0] trim;
  logic       srch, open, done;
  logic [7:0] unknown = '0;
  logic       watching = 1'b0;
  logic [15:0] lfsr = 16'h1d0b;
  string      view = "rtl";

  tislew_sar sar (.clk, .rst_n, .cmp, .trim, .srch, .open, .done);

  wire [7:0] outputs = {trim, srch, open, done};

  // unknown output bits, from the first check after reset on
  task automatic check();
    for (int k = 0; k < 8; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown[k] = 1'b1;
  endtask

  always @(outputs) if (watching) check();
  always @(negedge clk) if (watching) check();

  // clock, reset and CMP start unknown; the reset comes with the clock stopped
  initial begin
    #100 clk = 1'b0;
    #100 rst_n = 1'b0;
    #1;
    watching = 1'b1;
    check();
    #2000.25;
    forever #500 clk = ~clk;
  end

  // CMP stays unknown through the reset, then changes between edges
  initial begin
    #8700 rst_n = 1'b1;
    forever #137.3 begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmp  = lfsr[0];
    end
  end

  initial begin
    void'($value$plusargs("view=%s", view));
    #(8700 + 200000);
    $display("reset_unknowns = %0d", $countones(unknown));
    if (unknown != '0)
      $display("FAIL (%s): output bits unknown after reset: %b (trim srch open done)", view, unknown);
    $finish;
  end

endmodule
