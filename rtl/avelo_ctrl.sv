// Range controller of the AVELO filter: synchronises range_req and bias_ok, drives range and holds ready low while the filter settles.
module avelo_ctrl #(
    parameter int FAST_CYCLES  = 200,   // 10 us at 20 MHz: after a change to fast
    parameter int LIGHT_CYCLES = 1000   // 50 us at 20 MHz: after a change to light-load and after bias_ok's rise
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic bias_ok,
    output logic range,
    output logic ready
);

  localparam int W = $clog2(LIGHT_CYCLES);

  // SYNCHRONISERS
  logic [1:0] req_sync, ok_sync;
  logic       req_s, ok_s, ok_d;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req_sync <= 2'b00;
      ok_sync  <= 2'b00;
      ok_d     <= 1'b0;
    end else begin
      req_sync <= {req_sync[0], range_req};
      ok_sync  <= {ok_sync[0], bias_ok};
      ok_d     <= ok_s;
    end

  assign req_s = req_sync[1];
  assign ok_s  = ok_sync[1];

  // SETTLING COUNT
  // a range change starts the count of the new range; a rise of bias_ok (a power-up or a return
  // from a dropout) starts the long count whatever the range, and wins over a change seen with it
  logic         start, ok_rise;
  logic [W-1:0] count;

  assign ok_rise = ok_s && !ok_d;
  assign start   = (req_s != range) || ok_rise;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      range <= 1'b0;
      count <= '0;
      ready <= 1'b0;
    end else begin
      range <= req_s;
      if (start) count <= (req_s && !ok_rise) ? W'(FAST_CYCLES - 1) : W'(LIGHT_CYCLES - 1);
      else if (count != 0) count <= count - 1'b1;
      ready <= ok_s && !start && (count == 0);
    end

endmodule
