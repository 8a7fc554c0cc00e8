// tislew_sar_step: bench fixture of the trim bench, not product logic.
//
// The search logic (tislew_sar, unchanged, default parameters) runs as in the product; once it
// has finished, this wrapper steps the trim code it found, so that one transient (an Icarus
// d_cosim instance runs once per ngspice process) can read the follower's offset at the chosen
// code k and at both neighbours (design review R2: k must give the smallest magnitude), and
// then at the DAC's balance code 16, the channel as it would run untrimmed (design review R18).
//
// Ports: those of tislew_sar, in the same order, so the harness tislew_sar_io takes this
// compiled file in its place (instance parameter vvp).
//
// After DONE rises at clock edge D (SRCH = 0 from there on, as in the product):
//   edges D          .. D +   HOLD   code k       (the search's result)
//   edges D +   HOLD .. D + 2 HOLD   code k - 1   (0 stays 0)
//   edges D + 2 HOLD .. D + 3 HOLD   code k + 1   (31 stays 31)
//   from  D + 3 HOLD                 code 16 (the balance code), held until reset
// srch, open and done are the search logic's own outputs. During the search trim is the
// search logic's own output, so the search itself is exactly the product's.
// HOLD must be at least 2.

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
