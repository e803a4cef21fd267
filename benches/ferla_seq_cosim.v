// FERLA sequencer for ngspice's d_cosim

`timescale 1ns / 1ps

// A d_cosim model's ports come in the order that the Verilog compiler picks,
// so the sequencer is seen through one input vector and one output vector.
// An instance lists each vector's bits from the highest down.
module ferla_seq_cosim (
  input  [3:0]  in,
  output [29:0] out
);
  ferla_seq seq (
    .clk(in[0]), .rst_n(in[1]), .expose_req(in[2]), .frame_req(in[3]),
    .en(out[0]), .frz(out[1]), .shr(out[2]), .rst0(out[3]), .rst1(out[4]), .rstb(out[5]),
    .sel0(out[6]), .sel1(out[7]), .selb(out[8]), .s0(out[9]), .s1(out[10]), .zs0(out[11]),
    .zs1(out[12]), .r(out[13]), .zr(out[14]), .c00(out[15]), .c01(out[16]), .c10(out[17]),
    .c11(out[18]), .o00(out[19]), .o01(out[20]), .o10(out[21]), .o11(out[22]), .zo(out[23]),
    .sa(out[24]), .zsa(out[25]), .ra(out[26]), .zra(out[27]), .adc(out[28]), .busy(out[29])
  );
endmodule
