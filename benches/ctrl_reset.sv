`timescale 1ns / 1ps
// reset test of avelo_ctrl: outputs known from reset on, whatever the inputs
module ctrl_reset;

  localparam real PERIOD_NS = 50.0;

  logic clk = 1'bx, rst_n = 1'bx, range_req = 1'bx, bias_ok = 1'bx;
  wire  range, ready;
  logic run = 0;
  int   unknown = 0, checks = 0;

  avelo_ctrl dut (.clk, .rst_n, .range_req, .bias_ok, .range, .ready);

  always #(PERIOD_NS / 2.0) if (run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  task automatic check(input string where);
    checks++;
    if (range !== 1'b0 && range !== 1'b1) begin
      unknown++;
      if (unknown <= 20) $display("FAIL at %0.3f us, %s: range is %b", $realtime / 1000.0, where, range);
    end
    if (ready !== 1'b0 && ready !== 1'b1) begin
      unknown++;
      if (unknown <= 20) $display("FAIL at %0.3f us, %s: ready is %b", $realtime / 1000.0, where, ready);
    end
  endtask

  task automatic cycles(input int n, input string where);
    repeat (n) begin
      #(PERIOD_NS);
      check(where);
    end
  endtask

  int seed = 11;
  logic [1:0] v;

  initial begin
    // everything unknown, clock stopped, then reset
    #(3 * PERIOD_NS);
    rst_n = 1'b0;
    #1;
    check("reset with clk, range_req, bias_ok unknown");
    // clock starts in reset, inputs still unknown, then z
    run = 1;
    repeat (10) begin
      #(PERIOD_NS);
      check("reset, clk running, inputs unknown");
    end
    range_req = 1'bz;
    bias_ok = 1'bz;
    repeat (10) begin
      #(PERIOD_NS);
      check("reset, clk running, inputs floating");
    end
    // each input state at release, then inputs moving
    for (int k = 0; k < 4; k++) begin
      {range_req, bias_ok} = k[1:0];
      #(PERIOD_NS * 0.37);
      rst_n = 1'b1;
      cycles(40, "after reset, inputs held");
      repeat (30) begin
        v = $urandom(seed);
        seed++;
        {range_req, bias_ok} = v;
        #(PERIOD_NS * (3 + ($urandom(seed) % 7)) + 13.1);
        check("after reset, inputs moving");
      end
      cycles(1200, "after reset, inputs held");
      // reset again from the running state, inputs unknown
      range_req = 1'bx;
      bias_ok = 1'bx;
      #(PERIOD_NS * 0.61);
      rst_n = 1'b0;
      #1;
      check("reset from running state");
      repeat (5) begin
        #(PERIOD_NS);
        check("reset, inputs unknown");
      end
    end
    // reset with the clock stopped high
    run = 0;
    #(PERIOD_NS);
    clk = 1'b1;
    {range_req, bias_ok} = 2'b11;
    rst_n = 1'b1;
    #(PERIOD_NS);
    rst_n = 1'b0;
    #1;
    check("reset, clk stopped");
    $display("checks: %0d samples of range and ready", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
