# func did not end in 30 minutes with an analog clock for avelo_ctrl

**Seen.** With avelo_ctrl in the func deck (d_cosim, Icarus) clocked at 20 MHz by a pulse source
on dvdd level (2 ns edges) through an adc_bridge, `signoff sim signoff/avelo.toml func --corner tt`
stopped at signoff's 30-minute limit; without the controller the same run took 884 s.

**Cause.** The first 4 us of the deck at tt, run by hand from that run's run.sp (ngspice 45, one
thread, `rusage all`):

| clk | accepted points | Newton iterations | time |
|---|---|---|---|
| held at 0 (no clock edge) | 212 | 630 | 17 s |
| pulse, 2 ns edges, through adc_bridge | 1,830 | 5,522 | 116 s |
| sine of the same frequency through adc_bridge | 212 | 1,385 | 33 s |
| the same sine, the bridge's output feeding nothing | 212 | 1,385 | 30 s |
| XSPICE digital oscillator d_osc straight into d_cosim | 212 | 630 | 14 s |

A pulse puts four breakpoints in each 50 ns period, and ngspice restarts its step small after each
one. With no breakpoint (the sine), every change of the adc_bridge's output still costs Newton
iterations at that time point, and at 20 MHz that is nearly every point. Icarus adds nothing
measurable: the bridge alone costs the same. Over 40 us the sine took 297 s against 161 s
without a clock; at that ratio the whole run would take about 30 minutes (an estimate, not run).

**Fix.** clk is a d_osc at 20 MHz, straight into d_cosim: events with no analog node, at the
same cost as no clock. The clock reaches no node of the filter, so its edges bear on no figure;
rst_n, range_req and bias_ok still cross one adc_bridge threshold at half of dvdd, and range
goes back through a dac_bridge and two standard-cell-sized inverters on dvdd to the pin. In a
hand deck with no filter, d_osc's 1000 rising edges span 50.000 us, and ready rose 5.000 us after
range rose and 50.000 us after it fell.
