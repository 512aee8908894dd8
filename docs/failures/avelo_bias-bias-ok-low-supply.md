# avelo_bias: bias_ok rose at avdd 0.6 to 0.8 V and never fell

**Symptom.** avelo_bias alone, dvdd up, avdd ramped over 1 ms: bias_ok rose at avdd 0.70 V with
the reference at 7% of its final value (tt), 0.81 V and 10% (ss, wcs, -40 C), 0.66 V and 13% (ff,
bcs, 125 C), 0.60 V and 4% (ss, wcs, 125 C). On the way down it fell only at 0.60 to 0.66 V.
The filter settles (supply current within 5% and output CM within 20 mV of their final values)
only above 2.04 to 2.24 V.

**Cause.** ok_a was NOR(su, d) on avdd. At low supply both inputs sit near 0 V, so the NOR's
pull-ups give ok_a a weak high of about avdd, and the 1.2 V inverter that shifts it into dvdd
reads 0.6 V as a 1. Nothing knew whether avdd was high enough for the filter.

**Fix.** An avdd-good detector and a third NOR input y:
- divider RSH + RSU over RSL (rppd 0.5 um wide, 200 + 2600 over 2000 um): x = 0.417 avdd rising;
- MUV (0.5/8) against MPY, a 0.5 I mirror of vbp: y falls when x passes Vth + Vov(0.5 I). Vth
  falls and Vov of a constant-gm current rises with temperature, so the trip stays within
  2.26 to 2.60 V over tt, ss and ff, -40 and 125 C, both passive corners;
- MPH shorts RSH while y is low: the fall is 50 to 70 mV below the rise;
- MPYS holds y at avdd while the core is off, and y at avdd drives MNN3 fully on, so ok_a is
  held low at any avdd below the trip, not left to a weak high.

Trip points, avelo_bias alone, 1 ms ramp up and down (probe runs; schematic):

| corner | rise (V) | fall (V) | filter settles above (V) |
|---|---|---|---|
| tt, 27 C | 2.42 | 2.36 | 2.09 |
| ss wcs -40 C | 2.45 | 2.38 | 2.14 |
| ss bcs -40 C | 2.60 | 2.53 | 2.24 |
| ss wcs 125 C | 2.58 | 2.53 | 2.16 |
| ff bcs 125 C | 2.49 | 2.45 | 2.13 |
| ff bcs -40 C | 2.30 | 2.24 | 2.04 |
| ff wcs 125 C | 2.26 | 2.21 | 2.04 |

The detector adds 1.9 uA at tt (divider 1.4 uA, MPY 0.4 uA): the filter draws 79.0 uA against
77.1 uA before. Width of a long MUV was the knob: at 1, 2 and 4 um the trip spreads to
1.88-2.31, 1.60-2.08 and 1.37-1.91 V (Vov too small to cancel the Vth drift); at l = 16 um it
overshoots hot and passes 2.7 V.

The startup bench now prints the reference's share and avdd at bias_ok's rise for each start,
and a dropout to 1.5 V and back (rows bias_ok_share, bias_ok_avdd, bias_ok_fall_avdd,
bias_ok_dropout, bias_ok_back).
