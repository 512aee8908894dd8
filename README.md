# AVELO

AVELO is a second-order Butterworth gm-C lowpass filter IP on IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim). It sits in the current-sense telemetry path of a buck PMIC and strips the switching ripple from the sensed inductor current before the telemetry ADC. The range pin selects a 1 MHz cutoff (fast, `range` = 1) or a 100 kHz cutoff (light-load, `range` = 0) by enabling ten input slices or one in each transconductor, so light-load is an exact one-tenth copy of the fast filter.

The filter is the swapped-input biquad (Linearity improvement in biquadratic transconductor-C filters, Tajalli and Leblebici, section "Proposed topology"). Each transconductor takes one input and one output of the same side of the balanced circuit, so in the passband it sees only a small differential swing, and the DC gain is exactly 1 whatever the two transconductors' mismatch.

## Block diagram

```
                 +------------- integrator M -------------+      +------------- integrator O -------------+
 inp --500R----->| gm_a: p = in+   n = out+               | M+   | gm_a: p = M+    n = out+               |--+--> outp (ADC 2 pF)
 inn --500R----->| gm_b: p = out-  n = in-   (swapped)    |=====>| gm_b: p = out-  n = M-    (swapped)    |--|--> outn (ADC 2 pF)
                 | cmfb: DDA, M+ and M- against vcm       | M-   | cmfb: DDA, out+ and out- against vcm   |  |
                 +----------------------------------------+      +----------------------------------------+  |
                   Cm per side (cap_cmim)      ^  y inputs of both integrators are the outputs <-------------+
 range (dvdd) -> avelo_ls -> en, en_b (avdd): slices 2..10 of all four gm
 avelo_bias: constant-gm beta multiplier on rppd -> one reference current per block, bias_ok (dvdd)
 avelo_cbias: wide-swing cascode bias -> vbpc, vbnc        vcm (ADC reference) -> both cmfb
```

Vout/Vin = 1 / (1 + s Cm/gm + s² Cm Co/gm²), so w0 = gm/sqrt(Cm Co) and Q = sqrt(Co/Cm). Butterworth needs Cm = 2 Co per side, where Co is the ADC's 2 pF plus the output pair's own parasitics.

## Results

<!-- results:begin -->
No sign-off run has been recorded yet.
<!-- results:end -->

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| avdd, avss | supply | 2.7 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply of `range` and `bias_ok` |
| inp, inn | in | avdd | differential input, centred on vcm (within 50 mV), from a 1 kohm source |
| outp, outn | out | avdd | differential output into the ADC's 2 pF per side |
| vcm | in | avdd | the ADC's common-mode reference, 1.0 V; sets the output common mode; gates only |
| range | in | dvdd | 1 = fast (1 MHz), 0 = light-load (100 kHz); light-load while dvdd is absent |
| bias_ok | out | dvdd | high once the reference current is above half its final value |

## Use

Tools the project needs: ngspice (45), xschem, Python 3 with numpy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make run` | builds the netlists and runs the main job: the func bench at tt (power-up in light-load, to fast and back), printing ripple_pct and gain_db for each window |
| `make check` | the test command: builds the netlists from the xschem sources, runs the tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make table` | copies the last sign-off run's table into the Results section above |

`.ci/run` installs what it uses (apt and pip packages) and calls `make check`. CI's measured time is given with the results above.

## Sources

| folder | contents |
|---|---|
| `cells/` | the leaf cells as xschem schematics: avelo_gm (with avelo_gm_slice), avelo_cmfb, avelo_bias, avelo_cbias, avelo_ls |
| `spice/` | the levels above them: avelo_integ, avelo_core (capacitors, references, wire loads), avelo_filter |
| `benches/` | one ngspice deck for each bench that the specification's rows name |
| `avelo/` | the spectrum measurement (THD, ripple, gain) that the transient benches' post step runs |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/`, `docs/` | the design review, the review table, design failures |
