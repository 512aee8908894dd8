# avelo_ctrl, the range controller

avelo_ctrl (`rtl/avelo_ctrl.sv`, sg13g2 cells on dvdd) takes the range that the PMIC asks for and
drives the filter's `range` pin with it, and tells the ADC when the filter's output can be trusted.
It synchronises `range_req` and `bias_ok` to `clk` (two flip-flops each), passes the synchronised
request to `range`, and holds `ready` low after reset, until `bias_ok` is up, and after each range
change for the settling time of the new range. A change, or a rise of `bias_ok`, loads a count of
the range now asked for: 100 cycles to fast (5 us at 20 MHz) and 1000 to light-load (50 us), the
settling times of the specification's range-change budget (Architecture, Budgets). `ready` is high
once the count is at zero and `bias_ok` is up.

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
waits are 5 us and 50 us there; at a slower clock each wait is longer by the ratio, 20 times at
1 MHz (100 us and 1 ms), which only delays `ready`. ctrl_bench runs the whole sequence at both
ends, 50 ns and 1000 ns periods, with failures = 0
(`signoff sim signoff/avelo.toml ctrl_bench ctrl_reset`). Below 1 MHz the waits grow past 1 ms
and the synchronisers' latency past 2 us; nothing was run there.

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

`signoff sim signoff/avelo.toml ctrl_flow --out build/mine/ctrl_flow` at commit 9d01cc6, in
the worktree and again in a clean clone: the same figures, in 71 s each (the flow 70 s) on two
cores.

| figure | value | where |
|---|---|---|
| setup_slack_ns | 39.21 | slow corner (fast: 39.67): flip-flop `range` to the output `range`, 0.79 ns of arrival against the 40 ns that the output delay leaves |
| hold_slack_ns | 0.118 | fast corner (slow: 0.280): the synchroniser's first to second stage, after hold repair |
| route_violations | 0 | 47, 4 and 0 over the router's three iterations |

The logic is 64 cells after synthesis (17 flip-flops, 1299 um2) and 1439 um2 placed, 15% of the
core. The setup slack is wide because the logic is a few gates deep; what binds it is the fifth of
the period given to each port, not the cells. The hold slack is the flow's 0.1 ns margin plus a
little. Not run: a timing check of the routed netlist in signoff's own sign-off (the filter's
configuration is of kind models, and the controller has no block configuration), a gate-level
simulation of the routed netlist, and KLayout's DRC and LVS of the flow's layout.
