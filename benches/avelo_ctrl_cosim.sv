`timescale 1ns / 1ps
// avelo_ctrl in the func run by ngspice's d_cosim: one input and one output vector, bits matched
// to the bridge nodes left to right from the most significant
module avelo_ctrl_cosim (
    input  logic [3:0] in,   // {clk, rst_n, range_req, bias_ok}
    output logic [1:0] out   // {range, ready}
);

  avelo_ctrl ctrl (
      .clk      (in[3]),
      .rst_n    (in[2]),
      .range_req(in[1]),
      .bias_ok  (in[0]),
      .range    (out[1]),
      .ready    (out[0])
  );

endmodule
