// Pufcyc sequencer, d_cosim wrapper
// One input and one output vector: vlnggen may reorder separate ports. d_cosim maps the first
// element of an instance's list to the highest bit (ngspice 45), so instances list bits top down.
`timescale 1ns/1ps
module pufcyc_seq_cosim (
  input  logic [4:0]  i,
  output logic [13:0] o
);
  pufcyc_seq u_seq (
    .clk(i[0]), .en(i[1]), .fast(i[2]), .qh(i[3]), .ql(i[4]),
    .smp(o[0]), .amp_a(o[1]), .amp_b(o[2]), .rst(o[3]), .cmp_en(o[4]), .code(o[12:5]),
    .valid(o[13])
  );
endmodule
