// fixture, not product logic: after DONE it holds code k, k - 1, k + 1, then the balance code 16
`timescale 1ns / 1ps  // d_cosim takes its tick length from the time unit

module tislew_sar_step #(
    parameter int unsigned HOLD = 8  // cycles of the 1 MHz clock for each code after the search
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       srch,
    output logic       open,
    output logic       done
);

  logic [4:0] sar_trim;

  tislew_sar u_sar (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
      .trim (sar_trim),
      .srch (srch),
      .open (open),
      .done (done)
  );

  localparam int unsigned CW = $clog2(HOLD);

  logic          stepping;   // the step code has taken over from the search's code
  logic [   1:0] phase;      // 0: k, 1: k-1, 2: k+1, 3: 16 held
  logic [CW-1:0] cnt;        // cycles left in the phase, minus one
  logic [   4:0] k_q;        // the search's result
  logic [   4:0] step_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stepping  <= 1'b0;
      phase     <= 2'd0;
      cnt       <= '0;
      k_q       <= 5'd16;
      step_code <= 5'd16;
    end else if (done && !stepping) begin
      // first edge after D: take over with k itself (equal inputs, so the switch is clean)
      stepping  <= 1'b1;
      phase     <= 2'd0;
      cnt       <= CW'(HOLD - 2);
      k_q       <= sar_trim;
      step_code <= sar_trim;
    end else if (stepping && phase != 2'd3) begin
      if (cnt == '0) begin
        phase <= phase + 2'd1;
        cnt   <= CW'(HOLD - 1);
        case (phase)
          2'd0:    step_code <= (k_q == 5'd0) ? 5'd0 : k_q - 5'd1;
          2'd1:    step_code <= (k_q == 5'd31) ? 5'd31 : k_q + 5'd1;
          default: step_code <= 5'd16;
        endcase
      end else begin
        cnt <= cnt - 1'b1;
      end
    end
  end

  assign trim = stepping ? step_code : sar_trim;

endmodule
