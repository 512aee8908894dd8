# avelo_gm: bench CM loop ran away (vcm_ctl = 4.9 kV)

Symptom: the first gm bench (zp, zn held at 1.0 V; ideal CM loop
vcm_ctl = v(UN diode) + R (I(zp) + I(zn))) converged to vcm_ctl = 4856 V with the
controlled sinks carrying 5 nA. That was a false operating point, and the AC results on it were meaningless.

Cause: the behavioural source had no limit. During gmin and source stepping it went far past
the supply, where the MOS model no longer follows the real device and the solver found
another solution.

Fix: clamp the source to 0..avdd (max/min in the B source) and use a loop gain of 1e8 V/A.
The loop now settles at vcm_ctl = 0.7211 V with I(zp) = 24 pA.
