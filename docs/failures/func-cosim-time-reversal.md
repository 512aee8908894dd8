# func voided by 'time reversal in Icarus Shim VPI'

**Seen.** The first whole func run at tt with avelo_ctrl in d_cosim (clk from d_osc, d_cosim's
default output delay of 1 ns) reached 255 us and wrote its waveform, but ngspice printed ten
errors 'time reversal (0.000135124999->0.0001351240557) in Icarus Shim VPI!', with 'XSPICE time
is behind vtime', at three of the controller's four output changes (range at 135.125 us, ready
at 140.125 and 200.125 us), so signoff voided the run. The waveform read by hand gave windows
at 71.13, 140.13 and 200.13 us, ripple 0.6051, 0.6200 and 0.6051% and gain +0.0122, -0.0071 and
+0.0122 dB: not figures, since the run was void.

**Cause** (read from d_cosim's source in ngspice and the log, not shown by a probe). When Icarus changes an output at a clock edge that lies more than d_cosim's delay
before the analog time point being taken, d_cosim cuts that step back to just after the edge;
when ngspice then takes a shorter step still (here on the range driver's edge), it asks Icarus
for a time it has already passed, which Icarus cannot undo.

**Fix.** d_cosim's delay is 30 ns, more than the run's 20 ns largest step: every output change is
then at most one step behind, goes out with the rest of the delay, and no step is cut back. range
and ready change 30 ns after their clock edge, before the next one (50 ns).
