# ready rises before the filter has settled: after a change to fast, and after a power-up in fast

**Seen.** The benches ready_light and ready_fast (the whole filter from a 20 us ramp of both
supplies, reset released at 21 us, 0.3 V differential held at the input, avelo_ctrl at a 20 MHz
clk; `signoff sim signoff/avelo.toml ready_light ready_fast --corner slow`, extracted integrator
cell) on the controller as it was, with 100 clk cycles after a change to fast and the count of the
range asked for at bias_ok's rise. In their first form the controller ran in the analog run by
d_cosim (50 ns largest step, 60 ns output delay); in the form kept, avelo.post replays it on the
run (below; the replayed rows are the run of the 12 points read with the old controller):

| slow corner (ss, wcs), 2.7 V, -40 C | ready's wait | output settled to 6 mV | error at ready's rise |
|---|---|---|---|
| change from light-load to fast, d_cosim | 5.00 us after the range pin's move | 6.22 us after it | 182.1 mV |
| the same, replayed | 5.00 us | 6.23 us | 183.8 mV |
| power-up with fast asked for, d_cosim | 7.26 us after bias_ok's rise (5 us after reset's release) | 8.68 us after bias_ok's rise | 281.0 mV |
| the same, replayed | 7.21 us after bias_ok's rise | 8.64 us | 281.1 mV |

6 mV is 1% of the 0.6 V peak differential full scale, the range-change budget's "settled to 1%"
(AVELO architecture, Budgets). The power-up in light-load (error 0.0004 mV) and the change to
light-load (0 mV) were covered by the 1000-cycle wait.

**Cause.** When `range` goes to fast, slices 2 to 10 of all four transconductors turn on and both
outputs and node pair M fall together by about 0.6 V; the CM loops pull them back, and at the cold
slow corner that takes longer than 5 us. In a power-up with fast asked for, reset's release (or a
bias_ok rise with fast asked for) made the controller load the fast count, so ready rose 5 us
after the same enable transient, where the pins promise 1000 cycles after bias_ok's rise. func
did not show it: its windows read the gain and ripple of a tone over a period from ready's rise,
which an error that decays in about 1 us moves little, and func powers up in light-load.

**Fix** (rtl/avelo_ctrl.sv). The wait after a change to fast is 200 clk cycles, 10 us at 20 MHz,
against 6.23 us of settling at worst over the 12 points (docs/ctrl.md gives each); a rise of
bias_ok loads the long count, 1000 cycles, whatever the range, and wins over a change seen at the
same clock edge. ctrl_bench's model holds ready low for the longer of the documented wait and the
settling time from these runs, and gains a power-up with fast asked for. The architecture's
budget of 5 us to fast is still missed by the filter itself at -40 C at tt and at the slow corner (6.23 us at slow,
-40 C, 2.7 V; 5.13 to 5.54 us at tt, -40 C and at slow, -40 C, 3.6 V); the circuit's enable transient was not
changed. With the fix every error at ready's rise is 0.0019 mV or less over the 12 points. Not run:
mismatch samples on these benches.

**The benches' own trials** (`signoff sim` at the slow corner or at the 12 points, and ngspice
on copies of a run folder; extracted cell). The first form ran avelo_ctrl in the analog run by
d_cosim, as func does, with its clock made inside the co-simulated wrapper so that the clock's
edges set no analog time point:

- d_cosim's output delay of 30 ns with a 100 ns largest step: at ready's rise, 'time reversal ...
  in Icarus Shim VPI' (the cut-back of func-cosim-time-reversal.md), which voids the run.
- a delay longer than the largest step (250 ns and 200 ns, 120 ns and 100 ns): 'Timestep too small
  ... trouble with node "vcm"' on the range pin's edge when it comes after a long step on a settled
  filter, at tt and at slow; not during the supply ramp, nor with a 50 ns step (4.1 and 5.8 minutes
  a run at slow). A dummy source's corners just before the edge let the slow corner's four points
  through, but at tt and at the fast corner the runs stopped on the same edge, and during the
  supply ramp at -40 C ('trouble with node "bias_ok"', at bias_ok's crossing of the bridge's
  threshold).
- KLU in place of Sparse: slower at tt (stopped after 6.5 minutes against 3.5).

So the benches hold no XSPICE device: range moves through the controller's buffer at the instant
avelo_ctrl moves it, and avelo.post replays avelo_ctrl in Icarus (benches/ready_replay.sv) on the
run's own reset, request and bias_ok, fails the run unless the pin moved within 10 ns of the
controller's range, and reads the output at the controller's ready rises. With a 500 ns largest
step, four of the first nine runs still stopped during the supply ramp at 7 to 15 us ('trouble
with node "xbuf.mid"' and "range_drive", the buffer's nodes as dvdd passes its devices'
threshold, as in range-pin-timestep.md), and with 100 ns one of the first seven, at tt, 125 C,
3.6 V, at 14.9 us as bias_ok rises ('trouble with node "range_drive"'). The benches take the
startup bench's 50 ns largest step.
