# avelo_gm: HD3 at 120 mV misses -50 dB at ss, -40 C, 2.7 V

Symptom: HD3 of I(zp) (quasi-static, from a DC sweep of p - n) for 120 mV peak: -51.4 dB
at tt, -59.2 dB at ff 125 C 3.6 V, but -44.9 dB at ss -40 C 2.7 V (I_REF 0.62 uA).
At 86 mV: -57.3 / -65.0 / -50.9 dB.

Cause: the pair's HD3 goes as (A/Veff)^2/32 with Veff = 2 Id/gm. At cold and low current
the fixed 1u/6u pair moves toward weak inversion (gm/Id above 5 instead of 4.5), so Veff
shrinks and HD3 grows by about 6 dB.

Fix (open, needs a team decision because the pair unit is fixed): a lower-W/L pair
(e.g. 1u/10u) or source degeneration would keep Veff up at cold. The gm would then be
reset through the tail ratio. The swapped-input biquad keeps each gm's differential swing
small, so check the real swing at ss before changing the unit.
