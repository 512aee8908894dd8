# avelo_ctrl, the range controller

avelo_ctrl (`rtl/avelo_ctrl.sv`, sg13g2 cells on dvdd) takes the range that the PMIC asks for and
drives the filter's `range` pin with it, and tells the ADC when the filter's output can be trusted.
It synchronises `range_req` and `bias_ok` to `clk` (two flip-flops each), passes the synchronised
request to `range`, and holds `ready` low after reset, until `bias_ok` is up, and after each range
change for the settling time of the new range. A change loads a count of the range now asked for:
200 cycles to fast (10 us at 20 MHz) and 1000 to light-load (50 us). A rise of `bias_ok`, at a
power-up or after a dropout, loads the long count, 1000 cycles, whatever the range, and wins over a
change seen at the same clock edge. `ready` is high once the count is at zero and `bias_ok` is up.
Each wait covers the filter's own settling, measured on transistors (below).

| port | dir | function |
|---|---|---|
| clk | in | clock, 1 MHz to 20 MHz |
| rst_n | in | asynchronous reset, active low: `range` light-load (0), count 0, `ready` low |
| range_req | in | range asked for, 1 = fast; asynchronous to clk |
| bias_ok | in | from avelo_bias: the reference is up and avdd above its supply-good threshold; asynchronous to clk |
| range | out | to avelo_ls and the filter: 1 = fast, 0 = light-load |
| ready | out | the filter has settled in the present range |

## Clock range

We give clk 1 MHz to 20 MHz. The counts are sized for 20 MHz, the greatest clock, so the settling
waits are 10 us and 50 us there; at a slower clock each wait is longer by the ratio, 20 times at
1 MHz (100 us and 1 ms), which only delays `ready`. ctrl_bench runs the whole sequence at both
ends, 50 ns and 1000 ns periods, with failures = 0
(`signoff sim signoff/avelo.toml ctrl_bench ctrl_reset`). Below 1 MHz the waits grow past 1 ms
and the synchronisers' latency past 2 us; nothing was run there.

## Waits and the filter's settling

The benches ready_light and ready_fast (`signoff/avelo.toml`) run the whole filter from a 20 us
ramp of both supplies, reset released at 21 us, with `range` moved where avelo_ctrl at a 20 MHz
clk moves it (the replay below) and 0.3 V differential held at the input. ready_light powers up
in light-load and changes to fast at 78 us; ready_fast powers up with fast asked for (so `range` moves to fast at reset's release) and changes to light-load at 78 us.
`avelo.post ready` reads the differential output at each of ready's rises against the settled
output of that segment (its last 1 us, once its last 5 us move less than 0.6 mV), and the time
the output takes to come within 6 mV of it for good, from the range pin's move or from bias_ok's
rise. 6 mV is 1% of the 0.6 V peak differential full scale, the range-change budget's "settled to
1%" (AVELO architecture, Budgets). Rows ready_error_* (at most 6 mV) and settle_* (at most the
wait) hold them at the 12 points.

`signoff sim signoff/avelo.toml ready_light ready_fast` at the 12 points (tt, slow and fast, each
at 2.7 and 3.6 V and at -40 and 125 C), extracted integrator cell, on this controller; CI's run of
69161cc gave the same figures:

| event | ready's wait at 20 MHz | filter settled to 6 mV | where worst | error at ready's rise |
|---|---|---|---|---|
| change to fast, from the range pin's move | 10 us | 3.31 to 6.23 us | slow, -40 C, 2.7 V | 0.0005 mV or less |
| change to light-load, from the move | 50 us | 1.16 to 1.64 us | slow, 125 C, 2.7 V | 0.0001 mV or less |
| power-up in light-load, from bias_ok's rise | 50 us after the controller sees it | 6.08 to 16.91 us | slow, -40 C, 2.7 V | 0.0019 mV or less |
| power-up with fast asked for, from bias_ok's rise | 50 us after the controller sees it | 4.94 to 13.15 us | slow, -40 C, 3.6 V | 0 mV |

In a power-up the controller sees bias_ok at reset's release (21 us) when bias_ok rose before it,
so ready rises 50.9 to 57.7 us after bias_ok's rise in these runs. The benches hold no XSPICE
device: the whole filter with avelo_ctrl in the run by d_cosim stopped on 'timestep too small' at
the range pin at most points unless every step was short, so range moves through the
controller's buffer at the instant avelo_ctrl moves it (125 ns after the request), and avelo.post
replays avelo_ctrl in Icarus (`benches/ready_replay.sv`) on the run's own reset, request and
bias_ok, fails the run unless the pin moved within 10 ns of the controller's range, and reads the
output at the controller's ready rises (docs/failures/ready-before-settled.md). Each run takes
about 3.5 minutes (ready_light) and 5 minutes (ready_fast) on one core. Not run: mismatch samples
on these benches.

The filter itself misses the architecture's budget of 5 us to fast at -40 C at tt and at the slow corner; ready's
wait of 10 us covers it (docs/failures/ready-before-settled.md). ctrl_bench's model of the rule
holds ready low for the longer of the documented wait and these settling times (typed into
`benches/ctrl_bench.sv` from the run above), and wants it high once the documented wait is over;
its sequence includes a power-up with fast asked for, at 20 MHz and at 1 MHz.

## Layout flow

`flow/ctrl_flow.sh` (`make ctrl-flow`; bench ctrl_flow in `signoff/avelo.toml`) runs the kit's
stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2) with
`flow/config.mk` and `flow/constraint.sdc`, from synthesis to detailed routing and the final
report, with two cores, in `$SIGNOFF_DIR` or build/ctrl_flow. It prints three figures, read by
`avelo/ctrl_flow.py`, and stops with no figure when a tool is missing, the flow stops or a report
can't be read.

| setting | value |
|---|---|
| Verilog | `rtl/avelo_ctrl.sv` through Yosys's read_slang (SYNTH_HDL_FRONTEND = slang) |
| clock | clk, 50 ns (20 MHz) |
| inputs and outputs | 10 ns (a fifth of the period) of input delay on rst_n, range_req and bias_ok, 10 ns of output delay and 10 fF of load on range and ready |
| derate | 5%: set_timing_derate -early 0.95, -late 1.05, on cells and wires, data and clock |
| corners | CORNERS = slow fast: sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C, timed and repaired together; HOLD_SLACK_MARGIN 0.1 ns |
| floorplan | die 140 x 140 um, core 100 x 100 um (the power ring wants a core of 100 um) |
| clock tree | CTS_CLUSTER_SIZE 8 (Liberty's fanout limit of 8), CTS_BUF_DISTANCE 100 |
| slack | `flow/corner_slack.tcl`, after the final report with the extracted (OpenRCX) parasitics: the worst setup and hold path at each corner; the figures are the worse corner of each |
| routing | violations left after detailed routing: the router's own count (detailedroute__route__drc_errors) |

## Figures

`signoff sim signoff/avelo.toml ctrl_flow` on the controller with the 200-cycle wait after a
change to fast and the long count at each rise of bias_ok, in the worktree: 124 s for the flow on
two cores, on a machine shared with other runs.

| figure | value | where |
|---|---|---|
| setup_slack_ns | 39.19 | slow corner (fast: 39.67) |
| hold_slack_ns | 0.118 | fast corner (slow: 0.280) |
| route_violations | 0 | 33, 11, 4 and 0 over the router's four iterations |

The logic is 65 cells after synthesis (17 flip-flops, 1274 um2) and 1413 um2 placed, 15% of the
core. The setup slack is wide because the logic is a few gates deep; what binds it is the fifth of
the period given to each port, not the cells. The hold slack is the flow's 0.1 ns margin plus a
little. Not run: a timing check of the routed netlist in signoff's own sign-off (the filter's
configuration is of kind models, and the controller has no block configuration), a gate-level
simulation of the routed netlist, and KLayout's DRC and LVS of the flow's layout.
