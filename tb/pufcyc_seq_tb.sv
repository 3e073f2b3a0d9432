// Pufcyc sequencer bench
`timescale 1ns/1ps
module pufcyc_seq_tb;
  localparam real TCLK = 250.0;                       // 4 MHz
  localparam real LSB  = 0.6 / 256.0;
  localparam real VTH  = 0.675, VTL = 0.525;
  localparam integer NSET = 9;
  localparam integer NMAX = 1024;
  localparam integer NPRINT = 50;                     // failure lines printed

  logic       clk = 1'b0, en = 1'b1, fast = 1'b0, qh = 1'b0, ql = 1'b0;
  wire        smp, amp_a, amp_b, rst, cmp_en, valid;
  wire  [7:0] code;

  pufcyc_seq dut (.clk(clk), .en(en), .fast(fast), .qh(qh), .ql(ql), .smp(smp), .amp_a(amp_a),
                  .amp_b(amp_b), .rst(rst), .cmp_en(cmp_en), .code(code), .valid(valid));

  always #(TCLK / 2) clk = !clk;

  integer failures = 0, checked = 0, nvalid = 0;
  real    t_first[0:1];                               // first code after EN (lead 100 ns), wait 4 / 2

  function automatic void fail(input string msg);
    failures = failures + 1;
    if (failures <= NPRINT) $display("FAIL at %0.3f ns: %s", $realtime, msg);
    else if (failures == NPRINT + 1) $display("FAIL: further failures not printed");
  endfunction

  // ---- Ideal transfer, from the specification ----
  // LSB = 0.6 V / 256; S rounds 512 (VIN - 0.6 V) / 0.3 V, so code = (S + 512) >> 2 steps 1/8 LSB
  // below VR0 + k LSB (design review): code = clamp(floor((VIN - VR0) / LSB + 1/8), 0, 255).
  function automatic real pos(input real v);          // position in LSB, transition at integers
    return (v - 0.3) / LSB + 0.125;
  endfunction

  function automatic integer ideal_code(input real v);
    if (pos(v) < 0.0) return 0;
    if (pos(v) >= 255.0) return 255;
    return $rtoi($floor(pos(v)));
  endfunction

  // A neighbour code passes only within 1/4 LSB of the transition between the two.
  function automatic bit code_ok(input real v, input integer c, input bit exact);
    integer i;
    i = ideal_code(v);
    if (c == i) return 1'b1;
    if (exact) return 1'b0;
    if (c == i - 1 && pos(v) - i <= 0.25) return 1'b1;
    if (c == i + 1 && i + 1 - pos(v) <= 0.25) return 1'b1;
    return 1'b0;
  endfunction

  logic [31:0] rng = 32'd20261225;                    // fixed seed, xorshift32
  function automatic real urand();                    // [0, 1)
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng / 4294967296.0;
  endfunction

  // ---- Behavioural converter ----
  real vin = 0.0, out_v = 0.0, vs_a = 0.0, vs_b = 0.0, oh = 0.0, ol = 0.0;
  bit  c_smp, c_ampa, c_ampb, c_rst, c_cmpen;          // controls clkgen took at the last rising edge

  real vr_a = 0.0, vr_b = 0.0;                         // each set's digit register, as VR(D)

  // The core registers each set's digit from QH and QL at the edge where it starts amplifying.
  function automatic real vr(input logic h, input logic l);
    return h ? 0.9 : (!l ? 0.3 : 0.6);
  endfunction

  always @(negedge en) begin
    {c_smp, c_ampa, c_ampb, c_rst, c_cmpen} = '0;
    out_v = 0.0;                                       // op-amp pulled to VSS in sleep
  end

  always @(posedge clk) if (en) begin
    // tops open: a set that starts amplifying holds its bottom voltage
    if (amp_a && !c_ampa) vs_a = c_smp ? vin : out_v;
    if (amp_b && !c_ampb) vs_b = out_v;
    {c_smp, c_ampa, c_ampb, c_rst, c_cmpen} = {smp, amp_a, amp_b, rst, cmp_en};
    if (c_ampa) vr_a = vr(qh, ql);
    if (c_ampb) vr_b = vr(qh, ql);
    if (c_ampa && c_smp) fail("amp_a with smp");
    if (c_ampa + c_ampb + c_rst > 1) fail($sformatf("amp_a %b amp_b %b rst %b together", c_ampa, c_ampb, c_rst));
    #2;
    if (!en || c_ampa + c_ampb + c_rst != 1) out_v = 0.0;
    else if (c_ampa) out_v = 2.0 * vs_a - vr_a;
    else if (c_ampb) out_v = 2.0 * vs_b - vr_b;
    else             out_v = 0.3;                      // unity-gain reset
    if (out_v < 0.0) out_v = 0.0;                      // rails
    if (out_v > 1.2) out_v = 1.2;
  end

  always @(negedge clk) if (en && c_cmpen) begin
    qh <= #10 ((c_smp ? vin : out_v) > VTH + oh);
    ql <= #10 ((c_smp ? vin : out_v) > VTL + ol);
  end

  // ---- Output timing: controls at CLK falling, code and valid at CLK rising ----
  realtime t_rise = -1.0, t_fall = -1.0;
  always @(posedge clk) t_rise = $realtime;
  always @(negedge clk) t_fall = $realtime;
  always @(smp or amp_a or amp_b or rst or cmp_en)
    if (en && $realtime > 0 && $realtime != t_fall) fail("a control moved off CLK falling");
  always @(code or valid)
    if (en && $realtime > 0 && $realtime != t_rise) fail("code or valid moved off CLK rising");
  always @(posedge valid) nvalid = nvalid + 1;

  // ---- Inputs of one offset set ----
  real    vlist[0:NMAX-1];
  bit     strict[0:NMAX-1];                            // exact code required
  integer nlist;

  task automatic add(input real v, input bit ex);
    vlist[nlist] = v; strict[nlist] = ex; nlist = nlist + 1;
  endtask

  function automatic real beyond(input integer k);
    case (k)
      0: return 0.0;     1: return 0.1;     2: return 0.2;     3: return 0.29;
      4: return 0.299;   5: return 0.2999;  6: return 0.9001;  7: return 0.901;
      8: return 0.91;    9: return 1.0;     10: return 1.1;    default: return 1.2;
    endcase
  endfunction

  task automatic make_list();
    integer c;
    nlist = 0;
    for (c = 0; c < 12; c = c + 1) add(beyond(c), 1'b1);            // 0 below, 255 above
    for (c = 0; c < 256; c = c + 1) add(0.3 + (c + 0.375) * LSB, 1'b1);  // code centres
    // 0.3 LSB off a transition: exact (these offsets moved a transition 0.12 LSB at most)
    for (c = 1; c < 256; c = c + 8) begin
      add(0.3 + (c - 0.125 - 0.3) * LSB, 1'b1);
      add(0.3 + (c - 0.125 + 0.3) * LSB, 1'b1);
    end
    for (c = 0; c < 150; c = c + 1) add(0.28 + 0.64 * urand(), 1'b0);  // random, 0.28-0.92 V
  endtask

  function automatic real junk(input real v);          // VIN while it must not be used
    return (v < 0.6) ? v + 0.25 : v - 0.25;
  endfunction

  // ---- One burst: EN rises lead ns before e0, nfr frames, EN drops dd clocks after the last
  // valid (nfr = 0: dd clocks after e0), toff ns after that edge ----
  task automatic burst(input integer first, input integer nfr, input bit f, input real lead,
                       input integer dd, input real toff, input integer lowclk);
    integer  w, m, m_drop, mv, j;
    realtime t_en, t_edge;
    w = f ? 2 : 4;
    @(posedge clk);
    repeat (lowclk) begin
      #0.2 if (valid !== 1'b0) fail("valid while EN low");
      @(posedge clk);
    end
    #(TCLK - lead);
    fast = f;
    vin  = (nfr > 0) ? vlist[first] : 0.3 + 0.6 * urand();
    en   = 1'b1;
    t_en = $realtime;
    m_drop = (nfr > 0) ? w + 9 + 10 * (nfr - 1) + dd : dd;
    for (m = 0; m <= m_drop; m = m + 1) begin
      @(posedge clk);
      t_edge = $realtime;
      #0.2;
      mv = m - (w + 9);
      if (mv >= 0 && mv % 10 == 0 && mv / 10 < nfr) begin
        j = first + mv / 10;
        if (valid !== 1'b1) fail($sformatf("no valid for VIN = %0.6f V (wait %0d)", vlist[j], w));
        else begin
          checked = checked + 1;
          if (!code_ok(vlist[j], code, strict[j]))
            fail($sformatf("VIN = %0.6f V: code %0d, ideal %0d (offsets %0.0f, %0.0f mV)",
                           vlist[j], code, ideal_code(vlist[j]), oh * 1e3, ol * 1e3));
          if (mv == 0) begin
            if (t_edge - t_en != lead + (w + 9) * TCLK)
              fail($sformatf("first code %0.3f ns after EN", t_edge - t_en));
            if (lead == 100.0) t_first[f] = t_edge - t_en;
          end
        end
      end else if (valid !== 1'b0) fail($sformatf("valid at clock %0d after e0 (wait %0d)", m, w));
      #0.8;
      if (m >= w && (m - w) % 10 == 1) vin = junk(vin);             // after the sampling edge
      if (m >= w && (m - w) % 10 == 9) begin                         // next frame's input
        j = (m - w) / 10 + 1;
        vin = (j < nfr) ? vlist[first + j] : 0.3 + 0.6 * urand();
      end
    end
    #(toff - 1.0);
    en = 1'b0;
    #0.1 if (valid !== 1'b0) fail("valid stays after EN low");
  endtask

  // ---- Offset sets within the +-75 mV redundancy, both signs on each comparator ----
  task automatic offsets(input integer s, output real h, output real l);   // VTH, VTL offsets
    case (s)
      0: begin h =  0.000; l =  0.000; end
      1: begin h =  0.040; l =  0.040; end
      2: begin h = -0.040; l = -0.040; end
      3: begin h =  0.040; l = -0.040; end
      4: begin h = -0.040; l =  0.040; end
      5: begin h =  0.070; l =  0.070; end
      6: begin h = -0.070; l = -0.070; end
      7: begin h =  0.070; l = -0.070; end
      default: begin h = -0.070; l = 0.070; end
    endcase
  endtask
  function automatic real lead_of(input integer b);   // spec: 20-200 ns before e0
    return (b % 3 == 0) ? 100.0 : (b % 3 == 1) ? 20.0 : 200.0;
  endfunction
  function automatic real toff_of(input integer b);   // EN drop after its edge
    return (b % 4 == 0) ? 1.5 : (b % 4 == 1) ? 60.0 : (b % 4 == 2) ? 130.0 : 249.0;
  endfunction

  initial begin : run
    integer s, i, b, nfr, dd;
    bit     f;
    t_first[0] = -1.0; t_first[1] = -1.0;
    #10 en = 1'b0;
    b = 0;
    for (s = 0; s < NSET; s = s + 1) begin
      offsets(s, oh, ol);
      make_list();
      i = 0;
      while (i < nlist) begin
        f = b % 2;
        if (b % 7 == 6) begin                           // EN drops in the wait or first frame
          nfr = 0;
          dd  = (b / 7) % ((f ? 2 : 4) + 9);
        end else begin
          nfr = 1 + $rtoi(40.0 * urand());
          if (nfr > nlist - i) nfr = nlist - i;
          dd  = (3 * b) % 10;
        end
        burst(i, nfr, f, lead_of(b), dd, toff_of(b), b % 3);
        i = i + nfr;
        b = b + 1;
      end
    end
    repeat (2) @(posedge clk);
    if (nvalid != checked) fail($sformatf("%0d valid pulses for %0d expected codes", nvalid, checked));
    if ($test$plusargs("summary"))
      $display("%0d codes in %0d bursts; first code %0.1f ns (wait 4), %0.1f ns (wait 2) after EN",
               checked, b, t_first[0], t_first[1]);
    if (checked == 0) $fatal(1, "no code checked");
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #100ms;
    $fatal(1, "time-out");
  end
endmodule
