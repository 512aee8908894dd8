# avelo_cmfb: output CM loop rings with the outputs unloaded

Symptom: `signoff sim signoff/avelo.toml cmfb_noload --corner tt` on the first cut gave the O pair
19.2 deg at 8.08 MHz in fast range with the ADC's 2 pF absent (62 deg with it). The M pair,
loaded by Cm, kept 74.7 deg.

Cause: the O pair's CM node is an integrator on the output capacitance, which falls from about
2.45 pF to 0.45 pF without the ADC, so the loop's unity gain moves up fivefold. At 8 MHz the
amplifier's output node (the diode at vcm_ctl, loaded by the CM devices of all twenty slices)
and a feed-forward through the pair tails add about 60 deg of lag. Shorter mirror devices and
shorter input pairs changed nothing or made it worse (probe runs at tt, 3.3 V, 27 C).

Fix: the output diode goes from 6 to 18 units and six PMOS sources (w = 2.1 um, from ibias) make
up its current, so each unit, and each slice's CM device, keeps its 0.26 uA. The node's
impedance is a third: the loop gain is a third and the pole three times higher. Unloaded, the
O pair keeps 64.9 deg or more and the M pair 86.9 deg in fast range at the three corners' own
points (tt, slow, fast); loaded, 84 deg. A 0.5 um wide sixth-and-a-quarter source unit was
tried first for exact current; at ss, -40 C in light-load it left the M loop with a gain of 6
and was dropped for equal 2.1 um units.

Cost: 3.15 uA more per amplifier (idd_fast 77.1 to 82.5 uA at tt), a static CM error of
3.5 mV at tt and up to 8 mV at the corners (was 2 mV), and a slower CM loop: the M pair's unity
gain is 0.32 MHz in fast range and 32 kHz in light-load, against the plan's 1 MHz and 150 kHz
targets. The locked phase-margin rows gain margin; the targets are design aims and stay unmet.
