`timescale 1ns / 1ps
// self-checking bench of avelo_ctrl around a model of its rule
module ctrl_bench;

  // RULE: the documented waits (README's pins, docs/ctrl.md), in clk cycles
  localparam int WAIT_FAST  = 200;   // after a change to fast
  localparam int WAIT_LONG  = 1000;  // after a change to light-load, and after bias_ok's rise in either range
  // the filter's settling to 6 mV from the transistor runs (benches ready_light and ready_fast, the
  // worst of the 12 points, extracted; docs/ctrl.md): ready must not rise before these, whatever
  // the clock
  localparam real SETTLE_TO_FAST_NS  = 6230.0;   // after the range pin's move to fast (slow, -40 C, 2.7 V)
  localparam real SETTLE_TO_LIGHT_NS = 1640.0;   // after the move to light-load (slow, 125 C, 2.7 V)
  localparam real SETTLE_UP_FAST_NS  = 13150.0;  // after bias_ok's rise, fast asked for (slow, -40 C, 3.6 V)
  localparam real SETTLE_UP_LIGHT_NS = 16920.0;  // after bias_ok's rise, light-load (slow, -40 C, 2.7 V)
  localparam real PERIOD_MIN_NS   = 50.0;     // 20 MHz, the greatest clk
  localparam real PERIOD_MAX_NS   = 1000.0;   // 1 MHz, the least clk

  // TOLERANCES, in clk periods
  localparam real LAT_MIN = 2.0;  // synchroniser and output register
  localparam real LAT_MAX = 4.0;
  localparam real GRAIN   = 1.0;  // count granularity

  logic clk = 0, rst_n = 0, range_req = 0, bias_ok = 0;
  wire  range, ready;
  real  period = PERIOD_MIN_NS;

  avelo_ctrl dut (.clk, .rst_n, .range_req, .bias_ok, .range, .ready);

  always #(period / 2.0) clk = ~clk;

  // MODEL: count starts (range change, bias_ok rise, reset release). Each holds ready low for the
  // longer of its documented wait and the filter's settling time, and wants it high after the wait.
  localparam int NEV = 4096;
  real ev_t[NEV];
  real ev_low[NEV];          // ready low this long after the start
  real ev_wait[NEV];         // the documented wait at this clock
  int  nev = 0;
  real req_change_t = -1.0e12;
  real ok_low_t = 0.0;       // bias_ok low, as seen from this time

  function automatic real longer(input real a, input real b);
    return a > b ? a : b;
  endfunction

  // a start at the same instant as the last one is one start to the synchronisers: the longer wait
  task automatic add_event(input real t, input real settle, input int cycles);
    real wait_ns;
    wait_ns = cycles * period;
    if (nev > 0 && ev_t[nev - 1] == t) begin
      ev_low[nev - 1]  = longer(ev_low[nev - 1], longer(settle, wait_ns));
      ev_wait[nev - 1] = longer(ev_wait[nev - 1], wait_ns);
      return;
    end
    if (nev == NEV) $fatal(1, "event log full");
    ev_t[nev] = t;
    ev_low[nev] = longer(settle, wait_ns);
    ev_wait[nev] = wait_ns;
    nev++;
  endtask

  task automatic add_change(input real t, input logic to_fast);
    if (to_fast) add_event(t, SETTLE_TO_FAST_NS, WAIT_FAST);
    else add_event(t, SETTLE_TO_LIGHT_NS, WAIT_LONG);
  endtask

  task automatic add_power_up(input real t, input logic fast);
    add_event(t, fast ? SETTLE_UP_FAST_NS : SETTLE_UP_LIGHT_NS, WAIT_LONG);
  endtask

  always @(range_req) if (rst_n === 1'b1) begin
    req_change_t = $realtime;
    add_change($realtime, range_req);
  end

  always @(posedge bias_ok) if (rst_n === 1'b1) add_power_up($realtime, range_req);
  always @(negedge bias_ok) if (rst_n === 1'b1) ok_low_t = $realtime;

  // out of reset, range is light-load: with fast asked for, that is a change; with bias_ok up, the
  // synchronisers see it rise
  always @(posedge rst_n) begin
    req_change_t = $realtime;
    if (bias_ok) add_power_up($realtime, range_req);
    else add_change($realtime, range_req);
    if (!bias_ok) ok_low_t = $realtime;
  end

  // CHECKS on every clock, mid-period
  int failures = 0, n_low = 0, n_high = 0, n_range = 0;
  int f_early = 0, f_late = 0, f_range = 0, f_reset = 0, f_unknown = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL at %0.3f us, clk %0.0f ns: %s (range_req %b bias_ok %b range %b ready %b)",
               $realtime / 1000.0, period, what, range_req, bias_ok, range, ready);
  endtask

  always @(negedge clk) begin : check
    real t, lat_min, lat_max, grain, e, s;
    int  i;
    logic must_low, must_high;
    t = $realtime;
    lat_min = LAT_MIN * period;
    lat_max = LAT_MAX * period;
    grain = GRAIN * period;

    if ((^{range, ready}) === 1'bx) begin
      f_unknown++;
      fail("range or ready unknown");
    end else if (rst_n !== 1'b1) begin
      if (range !== 1'b0 || ready !== 1'b0) begin
        f_reset++;
        fail("range or ready high in reset");
      end
    end else begin
      // range follows range_req
      if (t - req_change_t >= lat_max) begin
        n_range++;
        if (range !== range_req) begin
          f_range++;
          fail("range differs from range_req");
        end
      end
      // ready low: bias_ok seen low, or the latest count seen not ended
      must_low = !bias_ok && (t - ok_low_t >= lat_max);
      i = nev - 1;
      while (i >= 0 && ev_t[i] > t - lat_max) i--;
      if (i >= 0 && t < ev_t[i] + lat_min + ev_low[i]) must_low = 1;
      // ready high: bias_ok up and the latest count's documented wait ended at this clk
      e = ev_t[nev - 1];
      s = ev_wait[nev - 1];
      must_high = bias_ok && (t >= e + lat_max + s + grain);
      if (must_low) n_low++;
      if (must_high) n_high++;
      if (must_low && must_high) fail("model: ready both low and high");
      if (must_low && ready !== 1'b0) begin
        f_early++;
        fail("ready high before the settling time or with bias_ok low");
      end
      if (must_high && ready !== 1'b1) begin
        f_late++;
        fail("ready low after the count");
      end
    end
  end

  // STIMULUS, asynchronous to clk
  int seed = 7;

  task automatic hold(input real ns);
    real jitter;
    jitter = ($urandom(seed) % 1000) * period / 1000.0;
    seed = seed + 1;
    #(ns + jitter);
  endtask

  task automatic sequence_at(input real clk_period);
    real kf, kl;
    kf = WAIT_FAST * clk_period;   // the waits at this clk
    kl = WAIT_LONG * clk_period;

    // dvdd and clk up, avdd late: reset, then bias_ok long after
    rst_n = 0;
    bias_ok = 0;
    range_req = 0;
    hold(3 * clk_period);
    period = clk_period;
    hold(10 * clk_period);
    rst_n = 1;
    hold(0.5 * kl);
    range_req = 1;             // request while bias_ok is low
    hold(0.7 * kl);
    range_req = 0;
    hold(1.3 * kl);
    bias_ok = 1;               // new count of light-load
    hold(1.2 * kl);

    // each range change
    range_req = 1;
    hold(1.5 * kf);
    range_req = 0;
    hold(1.2 * kl);

    // requests faster than the settling time
    repeat (4) begin
      range_req = ~range_req;
      hold(0.3 * kf + 5 * clk_period);
    end
    repeat (3) begin
      range_req = ~range_req;
      hold(6 * clk_period);
    end
    hold(1.5 * kf);
    range_req = 1;
    hold(0.5 * kf);
    range_req = 0;             // to light-load before fast settles
    hold(0.4 * kl);
    range_req = 1;             // to fast before light-load settles
    hold(0.6 * kf);
    range_req = 0;
    hold(1.2 * kl);
    range_req = 1;
    hold(2 * kf);

    // avdd drops out and returns, in fast
    bias_ok = 0;
    hold(0.5 * kf);
    bias_ok = 1;
    hold(1.5 * kf);
    bias_ok = 0;               // short dropout
    hold(8 * clk_period);
    bias_ok = 1;
    hold(0.5 * kf);
    bias_ok = 0;               // dropout in the count
    hold(8 * clk_period);
    bias_ok = 1;
    hold(1.5 * kf);

    // and in light-load, with a request while it is out
    range_req = 0;
    hold(1.2 * kl);
    bias_ok = 0;
    hold(0.2 * kl);
    range_req = 1;
    hold(0.1 * kl);
    range_req = 0;
    hold(0.1 * kl);
    bias_ok = 1;
    hold(0.5 * kl);
    bias_ok = 0;
    hold(0.1 * kl);
    range_req = 1;
    bias_ok = 1;               // request and return together
    hold(1.5 * kf);

    // reset with fast requested and bias_ok up: the long wait
    rst_n = 0;
    hold(5 * clk_period);
    rst_n = 1;
    hold(1.2 * kl);
    range_req = 0;
    hold(1.2 * kl);

    // power-up in fast: reset released with fast asked for, bias_ok rising later
    rst_n = 0;
    bias_ok = 0;
    range_req = 1;
    hold(5 * clk_period);
    rst_n = 1;
    hold(0.5 * kl);
    bias_ok = 1;               // the long wait, not the fast one
    hold(1.2 * kl);
    range_req = 0;
    hold(1.2 * kl);
  endtask

  initial begin
    $display("rule: waits of %0d clk cycles after a change to fast, %0d after a change to light-load or bias_ok's rise; clk %0.0f to %0.0f MHz",
             WAIT_FAST, WAIT_LONG, 1000.0 / PERIOD_MAX_NS, 1000.0 / PERIOD_MIN_NS);
    $display("filter's settling: %0.2f us to fast, %0.2f us to light-load, %0.2f and %0.2f us after bias_ok's rise in fast and light-load",
             SETTLE_TO_FAST_NS / 1000.0, SETTLE_TO_LIGHT_NS / 1000.0,
             SETTLE_UP_FAST_NS / 1000.0, SETTLE_UP_LIGHT_NS / 1000.0);
    $display("tolerances: latency %0.0f to %0.0f clk periods, count granularity %0.0f period",
             LAT_MIN, LAT_MAX, GRAIN);
    sequence_at(PERIOD_MIN_NS);
    sequence_at(PERIOD_MAX_NS);
    $display("checks: %0d clocks with ready held low, %0d with ready held high, %0d of range",
             n_low, n_high, n_range);
    $display("failed: ready early %0d, ready late %0d, range %0d, in reset %0d, unknown %0d",
             f_early, f_late, f_range, f_reset, f_unknown);
    if (n_low == 0 || n_high == 0 || n_range == 0) begin
      $display("error: a check never ran");
      $fatal(1);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
