// d_cosim wrapper of the Pufcyc sequencer: one input vector and one output vector, because
// ngspice's vlnggen may reorder separate ports. d_cosim maps the first element of an instance's
// list to the highest bit, so the instance lists the bits from the top down (checked in ngspice 45:
// [ql qh fast en clk] and [valid code7 .. code0 cmp_en db2 .. smp]). Bit maps:
//   i[0] clk  i[1] en  i[2] fast  i[3] qh  i[4] ql
//   o[0] smp  o[1] amp_a  o[2] amp_b  o[3] rst  o[6:4] da  o[9:7] db  o[10] cmp_en
//   o[18:11] code  o[19] valid
`timescale 1ns/1ps
module pufcyc_seq_cosim (
  input  logic [4:0]  i,
  output logic [19:0] o
);
  pufcyc_seq u_seq (
    .clk(i[0]), .en(i[1]), .fast(i[2]), .qh(i[3]), .ql(i[4]),
    .smp(o[0]), .amp_a(o[1]), .amp_b(o[2]), .rst(o[3]), .da(o[6:4]), .db(o[9:7]),
    .cmp_en(o[10]), .code(o[18:11]), .valid(o[19])
  );
endmodule
