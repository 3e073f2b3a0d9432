// Pufcyc sequencer reset test
`timescale 1ns/1ps
module pufcyc_seq_reset_tb;
  localparam real TCLK = 250.0;
  localparam integer N = 8;
  // Cases {clock: 0 running, 1 stopped low, 2 stopped high; qh/ql/fast unknown in reset;
  //        EN unknown before it falls; fast after reset}
  function automatic logic [4:0] cfg(input integer k);
    case (k)
      0: return {2'd0, 1'b0, 1'b0, 1'b0};
      1: return {2'd0, 1'b1, 1'b0, 1'b0};
      2: return {2'd1, 1'b0, 1'b0, 1'b0};
      3: return {2'd2, 1'b1, 1'b0, 1'b0};
      4: return {2'd0, 1'b1, 1'b1, 1'b1};
      5: return {2'd1, 1'b1, 1'b1, 1'b0};
      6: return {2'd2, 1'b0, 1'b1, 1'b1};
      default: return {2'd0, 1'b0, 1'b0, 1'b1};
    endcase
  endfunction

  logic clk_run = 1'b0;
  always #(TCLK / 2) clk_run = !clk_run;

  logic [N-1:0] clk, en, fast, qh, ql;                 // every register starts unknown
  wire  [N-1:0] smp, amp_a, amp_b, rst, cmp_en, valid;
  wire  [N-1:0][7:0] code;
  bit   [N-1:0] clk_on;

  for (genvar k = 0; k < N; k++) begin : g
    pufcyc_seq dut (.clk(clk[k]), .en(en[k]), .fast(fast[k]), .qh(qh[k]), .ql(ql[k]),
                    .smp(smp[k]), .amp_a(amp_a[k]), .amp_b(amp_b[k]), .rst(rst[k]),
                    .cmp_en(cmp_en[k]), .code(code[k]), .valid(valid[k]));
    always @* clk[k] = clk_on[k] ? clk_run : (cfg(k) >> 3 == 2);
  end

  integer failures = 0, checks = 0, nvalid [0:N-1];

  function automatic void fail(input string msg);
    failures = failures + 1;
    if (failures <= 50) $display("FAIL at %0.3f ns: %s", $realtime, msg);
    else if (failures == 51) $display("FAIL: further failures not printed");
  endfunction

  function automatic logic [13:0] outs(input integer k);
    return {smp[k], amp_a[k], amp_b[k], rst[k], cmp_en[k], code[k], valid[k]};
  endfunction

  // every output known, and at its reset value (all low) if asked
  // (a variable: Icarus 13's $isunknown of a function call keeps a stale result)
  task automatic check(input string when, input bit at_reset);
    logic [13:0] o;
    for (integer k = 0; k < N; k++) begin
      o = outs(k);
      checks = checks + 1;
      if ($isunknown(o) || (at_reset && o !== '0))
        fail($sformatf("case %0d %s: smp amp_a amp_b rst cmp_en code valid = %b", k, when, o));
    end
  endtask

  for (genvar k = 0; k < N; k++) begin : gv
    always @(posedge valid[k]) nvalid[k] = nvalid[k] + 1;
  end

  initial begin : run
    integer      k;
    logic [13:0] o;
    for (k = 0; k < N; k++) begin
      nvalid[k] = 0;
      clk_on[k] = (cfg(k) >> 3 == 0);
      en[k]     = cfg(k) & 2 ? 1'bx : 1'b1;
      fast[k]   = cfg(k) & 4 ? 1'bx : cfg(k) & 1;
      qh[k]     = cfg(k) & 4 ? 1'bx : 1'b0;
      ql[k]     = cfg(k) & 4 ? 1'bx : 1'b1;
    end
    #559 for (k = 0; k < N; k++) begin                 // the test starts from unknown
      o = outs(k);
      if (!$isunknown(o)) fail($sformatf("case %0d: outputs known before reset", k));
    end
    #1 en = '0;                                        // asynchronous reset, mid-clock
    #1   check("1 ns after EN low", 1);
    repeat (20) begin                                  // across four clocks of EN low
      #50 check("while EN low", 1);
    end
    // inputs known, clocks started while EN is low, EN 100 ns before a rising edge
    wait (clk_run == 1'b1); @(negedge clk_run); #20;
    for (k = 0; k < N; k++) begin
      fast[k] = cfg(k) & 1; qh[k] = 1'b0; ql[k] = 1'b1; clk_on[k] = 1'b1;
    end
    #5 check("clock started, EN low", 1);
    @(posedge clk_run); #(TCLK - 100.0);
    en = '1;
    #1 check("after EN high", 1);
    #98 check("before e0", 1);
    // thirty clocks of running, digits toggling: nothing unknown
    repeat (60) begin
      @(clk_run); #1 check("running after reset", 0);
      if (!clk_run) begin qh = ~qh; if (qh[0]) ql = ~ql; end
    end
    for (k = 0; k < N; k++)
      if (nvalid[k] == 0) fail($sformatf("case %0d: no code after reset", k));
    if (checks == 0) $fatal(1, "nothing checked");
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #1ms;
    $fatal(1, "time-out");
  end
endmodule
