# avelo_bias: the supply-good threshold spreads wider than its window

**Symptom.** The crossings (`make crossings`) met every bias_ok row, one at its edge: at ss with
bcs passives, -40 C, 2.7 V the static rise is 2.654 V (2.650 V in the run with the off slices' pull-up) and on the 20 us ramp bias_ok rises only
once avdd has reached its full 2.7 V. The whole cube of the specification's ranges
(`make supply-good`: MOS ss and ff, passives bcs and wcs, -40 and 125 C, avelo_bias alone on its
schematic, avdd swept up and down at 0.7 V/ms) shows two points outside the rows' window of
2.25 to 2.7 V:

- ss, bcs, 125 C: bias_ok rises at 2.939 V. With a supply from 2.7 to 2.94 V there it never
  rises, and the filter never shows ready;
- ff, wcs, -40 C: it rises at 2.206 V and falls at 2.148 V, under 2.25 V.

The rows hold at the three corners of signoff/avelo.toml without mismatch and at the four
crossings run. With mismatch, parts at the slow corner, 125 C, can rise above 2.7 V; on a 2.7 V
supply their bias_ok and ready never rise.

**Cause.** The trip is x = k avdd = Vgs(MUV) at MPY's current, a mirror of half the constant-gm
reference, so the threshold's relative spread is that of MUV's gate voltage, plus that of the
current through MUV. The current of a constant-gm bias goes as 1/(K' R^2): it rises with
temperature (K' falls), with fast passives (R low) and with slow MOS. Vov therefore adds to a
high Vth at ss and to a low one at ff, and rises by about 2.2 times from -40 to 125 C against a
Vth that falls. Even at a fixed current MUV's device alone spreads too far: a diode-connected
0.5/8 HV NMOS fed by 0.5 uA reads 0.944 V (ff, 125 C) to 1.102 V (ss, -40 C) against 1.028 V at
tt, 15% of its value (the bench's muv_fixed_vgs_v). On a 2.47 V threshold that is 0.38 V of span
before the reference current, the resistor corner, the hysteresis (40 to 70 mV) and the 20 us
ramp's lag (about 50 mV) are added; the window from 2.25 to 2.7 V leaves about 0.35 V for the
static rise.

**Trials.** Each with `signoff sim sweeps/supply_good.toml supply_good --samples 0` over the
thirteen points, the netlist edited by hand for the trial (not committed); static rise, V:

| trial | MUV | RSU, RSL (um) | tt | least (point) | greatest (point) | span |
|---|---|---|---|---|---|---|
| 1, kept | 0.5/8 | 2600, 2000 | 2.476 | 2.206 (ff wcs -40 C) | 2.939 (ss bcs 125 C) | 0.733 |
| 2 | 1/8 | 2820, 1780 | 2.413 | 2.179 (ff wcs 125 C) | 2.746 (ss bcs 125 C) | 0.567 |
| 3 | 1.5/8 | 2950, 1650 | 2.410 | 2.121 (ff wcs 125 C) | 2.674 (ss bcs 125 C) | 0.552 |

A wider MUV runs nearer weak inversion: the temperature drift nearly cancels at 1/8 (2.409,
2.413 and 2.449 V at -40, 27 and 125 C, typical MOS and passives) but Vth's process spread is left, and the span does not
fall below 0.55 V. Trial 3 keeps the greatest rise under 2.7 V at every point but falls at
2.080 V at ff, wcs, 125 C, and at ff, bcs, 125 C (the fast corner of signoff/avelo.toml) at
2.269 V, 19 mV over the fall row's limit before the dropout's own lag. An AND or OR of two such
detectors takes the greatest or least of their thresholds, and both have their extremes at the
same points.

**Outcome.** Trial 1 stays: it meets every row at the three corners without mismatch and at the crossings run. A
threshold inside 2.25 to 2.7 V over the whole cube needs a reference that spreads a few percent,
a bandgap on a bipolar device, which is outside the IP's device set (sg13_hv MOS, rppd,
cap_cmim). The case stays in signoff/pending as crossing_bias_ok_threshold, with these figures.
