# Ripple in the fast window above the function limit

Symptom: the first full func run at tt gave ripple_pct 3.07 % in the fast window (limit 3 %),
1.3 % in the light-load windows, with the passband gain right (-0.004 dB).

Cause: each input pair's common source follows the mean of its gates, so Cgs/2 of every input
device bridges p to n. In integrator M that is the input to the output (gm_a: p = in+, n = out+),
about 0.1 pF per gm in fast range against about 2.4 pF on each output node. At 10 MHz this
feedthrough (about +4 %) outweighs the filter's own attenuation (about -0.9 %, opposite sign).

Fix: the input devices keep W/L = 1/6 (same overdrive, same linearity) at 0.36 of the area,
w = 0.6 um and l = 3.6 um instead of 1 um and 6 um; the bias's gm device follows the new l and
density, and the bias resistor was lengthened from 116.5 um to 122.5 um a segment to re-centre the
cutoff at 0.94 MHz (ac_fast at tt: 0.941 MHz). func at tt then gave 0.74 % in the fast window and
0.27 % in the light-load windows. The cost is input-pair mismatch about 1.7 times larger, which
the offset rows (stretch) will show.
