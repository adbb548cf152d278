// Single-vector wrapper of chop_seq for ngspice's d_cosim.
`timescale 1ns / 1ps
module chop_seq_cosim (
    input  logic [10:0] din,   // clk rst_n chop_en chop_state[1:0] trim_d[4:0] trim_load
    output logic [7:0]  dout   // cx cy co trim[4:0]
);
  chop_seq sequencer (
      .clk(din[0]), .rst_n(din[1]), .chop_en(din[2]), .chop_state(din[4:3]),
      .trim_d(din[9:5]), .trim_load(din[10]),
      .cx(dout[0]), .cy(dout[1]), .co(dout[2]), .trim(dout[7:3]));
endmodule
