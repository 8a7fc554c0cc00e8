// keep this time unit: d_cosim takes its tick from it, and Icarus defaults to 1 s
`timescale 1ns / 1ps

module tislew_sar #(
    parameter int unsigned WAIT            = 40,   // bias settles within 20 us of the ramp
    parameter int unsigned FOLLOW          = 4,
    parameter int unsigned OPEN_CYC        = 12,   // OUT moves ~180 times the residual
    parameter bit          CMP_HIGH_CLEARS = 1'b1
) (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous
    input  logic       cmp,     // OUT > VMID, asynchronous
    output logic [4:0] trim,
    output logic       srch,
    output logic       open,
    output logic       done
);

  // phase counter
  localparam int unsigned MAXC = (WAIT > FOLLOW)
                                 ? ((WAIT > OPEN_CYC) ? WAIT : OPEN_CYC)
                                 : ((FOLLOW > OPEN_CYC) ? FOLLOW : OPEN_CYC);
  localparam int unsigned CW = (MAXC > 1) ? $clog2(MAXC) : 1;

  localparam logic [CW-1:0] N_WAIT   = CW'(WAIT - 1);
  localparam logic [CW-1:0] N_FOLLOW = CW'(FOLLOW - 1);
  localparam logic [CW-1:0] N_OPEN   = CW'(OPEN_CYC - 1);

  typedef enum logic [2:0] {
    S_WAIT   = 3'd0,
    S_FOLLOW = 3'd1,
    S_OPEN   = 3'd2,
    S_DECIDE = 3'd3,
    S_DONE   = 3'd4
  } state_t;

  state_t          state;
  logic [  CW-1:0] cnt;      // cycles left in the phase, less one
  logic [     4:0] ptr;      // bit under trial, one-hot
  logic            cmp_q;
  logic [     1:0] run_q;
  logic            run;

  // every other flip-flop waits for run, so a release of rst_n close to an edge can upset only
  // this synchroniser.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) run_q <= 2'b00;
    else        run_q <= {run_q[0], 1'b1};
  end
  assign run = run_q[1];

  // CMP = 1: code too high
  logic keep;
  assign keep = CMP_HIGH_CLEARS ? ~cmp_q : cmp_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_WAIT;
      cnt   <= N_WAIT;
      ptr   <= 5'b10000;
      trim  <= 5'b10000;  // code 16
      cmp_q <= 1'b0;
      srch  <= 1'b1;
      open  <= 1'b0;
      done  <= 1'b0;
    end else if (run) begin
      case (state)
        S_WAIT: begin
          if (cnt == '0) begin
            state <= S_FOLLOW;
            cnt   <= N_FOLLOW;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end

        S_FOLLOW: begin
          if (cnt == '0) begin
            state <= S_OPEN;
            cnt   <= N_OPEN;
            open  <= 1'b1;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end

        S_OPEN: begin
          if (cnt == '0) begin
            state <= S_DECIDE;
            cmp_q <= cmp;
            open  <= 1'b0;
          end else begin
            cnt <= cnt - 1'b1;
          end
        end

        S_DECIDE: begin
          // keep or clear, set the next bit
          trim <= (trim & ~ptr) | (keep ? ptr : 5'b00000) | (ptr >> 1);
          ptr  <= ptr >> 1;
          cnt  <= N_FOLLOW;
          if (ptr[0]) begin
            state <= S_DONE;
            srch  <= 1'b0;
            done  <= 1'b1;
          end else begin
            state <= S_FOLLOW;
          end
        end

        S_DONE: ;

        // unreachable encodings end untrimmed
        default: begin
          state <= S_DONE;
          trim  <= 5'b10000;
          srch  <= 1'b0;
          open  <= 1'b0;
          done  <= 1'b1;
        end
      endcase
    end
  end

endmodule
