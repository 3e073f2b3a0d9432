// Pufcyc sequencer
`timescale 1ns/1ps
module pufcyc_seq (
  input  logic       clk,
  input  logic       en,      // synchronous to CLK; the registers' asynchronous reset (low)
  input  logic       fast,    // 1: two-clock wait (fast wake)
  input  logic       qh,      // upper comparator (VTH 0.675 V): input above VTH
  input  logic       ql,      // lower comparator (VTL 0.525 V): input above VTL
  output logic       smp,     // set A tracks VIN; comparator mux on VIN
  output logic       amp_a,   // set A amplifies
  output logic       amp_b,   // set B amplifies
  output logic       rst,     // op-amp unity-gain reset
  output logic       cmp_en,  // comparators fire at CLK falling in this clock
  output logic [7:0] code,
  output logic       valid
);
  typedef enum logic [1:0] {SLEEP, WAIT, FRAME} state_t;

  state_t      st, st_n;
  logic  [2:0] w, w_n;        // wait clocks counted so far
  logic  [3:0] n, n_n;        // frame clock that the coming edge starts
  logic signed [10:0] s, s_n; // partial sum of digits
  logic signed [1:0]  d;      // digit decided in the clock that ends at this edge

  // Digit from the two comparators: +1 above VTH, -1 below VTL, else 0.
  always_comb begin
    if (qh)       d = 2'sd1;
    else if (!ql) d = -2'sd1;
    else          d = 2'sd0;
  end

  // Next state: the clock that the coming edge starts (frame clocks 0-9, datasheet, timing)
  always_comb begin
    st_n = st;
    w_n  = w;
    n_n  = n;
    case (st)
      SLEEP: begin st_n = WAIT; w_n = 3'd1; end
      WAIT:  if (w == (fast ? 3'd2 : 3'd4)) begin st_n = FRAME; n_n = 4'd0; end
             else w_n = w + 3'd1;
      default: n_n = (n == 4'd9) ? 4'd0 : n + 4'd1;
    endcase
  end

  // Partial sum: D_k enters with weight 2^(9-k) at the edge that starts clock k (k = 1..8).
  always_comb begin
    s_n = s;
    if (st_n == FRAME && n_n >= 4'd1 && n_n <= 4'd8)
      s_n = ((n_n == 4'd1) ? 11'sd0 : s) + (11'(d) <<< (4'd9 - n_n));
  end

  wire       frame_n = (st_n == FRAME);
  wire       odd_n   = n_n[0];
  wire       step_n  = frame_n && n_n >= 4'd1 && n_n <= 4'd8;
  wire       done_n  = frame_n && n_n == 4'd9;   // this edge ends clock 8: D9 decided
  wire signed [11:0] total = 12'(s) + 12'(d) + 12'sd512;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      st <= SLEEP; w <= '0; n <= '0; s <= '0;
      code <= '0; valid <= 1'b0;
    end else begin
      st <= st_n; w <= w_n; n <= n_n; s <= s_n;
      valid  <= done_n;
      if (done_n)
        code <= (total < 0) ? 8'd0 : (total > 12'sd1023) ? 8'd255 : 8'(total >>> 2);
    end
  end

  // Controls that no decision moves change at CLK falling, for the clock that the next rising
  // edge starts: clkgen takes them at that edge, whatever their delay (second review, hold race).
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      smp <= 1'b0; amp_a <= 1'b0; amp_b <= 1'b0; rst <= 1'b0; cmp_en <= 1'b0;
    end else begin
      smp    <= !step_n;                       // wait, clock 0 and clock 9
      rst    <= !step_n;
      amp_a  <= step_n &&  odd_n;
      amp_b  <= step_n && !odd_n;
      cmp_en <= frame_n && n_n <= 4'd8;
    end
  end
endmodule
