`timescale 1ns / 1ps
// avelo_ctrl replayed for the ready benches: rst_n, range_req and bias_ok change once each at the
// instants that avelo.post read from the analog run, clk runs at 20 MHz (the greatest clk: the
// shortest waits), and each change of range and ready is printed with its time in ns.
// vvp -n ready_replay.vvp +rst=NS +req0=0|1 +req=NS +ok=NS +stop=NS
module ready_replay;

  localparam real PERIOD_NS = 50.0;  // 20 MHz; rising edges at 25 ns + k 50 ns

  logic clk = 1'b0, rst_n = 1'b0, range_req, bias_ok = 1'b0;
  wire  range, ready;
  real  rst_ns, req_ns, ok_ns, stop_ns;
  int   req0;

  avelo_ctrl dut (.clk, .rst_n, .range_req, .bias_ok, .range, .ready);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  always @(range) if ($realtime > 0) $display("range %0d %0.3f", range, $realtime);
  always @(ready) if ($realtime > 0) $display("ready %0d %0.3f", ready, $realtime);

  initial begin
    if (!$value$plusargs("rst=%f", rst_ns) || !$value$plusargs("req0=%d", req0) ||
        !$value$plusargs("req=%f", req_ns) || !$value$plusargs("ok=%f", ok_ns) ||
        !$value$plusargs("stop=%f", stop_ns)) begin
      $display("error: give +rst, +req0, +req, +ok and +stop");
      $fatal(1);
    end
    range_req = req0[0];
    fork
      #(rst_ns) rst_n = 1'b1;
      #(req_ns) range_req = ~req0[0];
      #(ok_ns) bias_ok = 1'b1;
      #(stop_ns) $finish;
    join
  end

endmodule
