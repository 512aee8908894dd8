# avelo_bias: bias_ok detector node floats at zero current; the .ic start-up check was invalid

**Symptom.** The start-up bench holds vbp = avdd, vbn = vcn = 0 with `.ic` and then releases them.
Its operating point failed (gmin and source stepping) and fell back silently to a "transient op".
That op ignored the .ic and found the running state, so the start-up test passed without testing
anything.

**Cause.** In the zero-current state, both devices on the detector node d (MP3 and MND) are off.
Node d had no DC path, and the Newton solve could not converge.

**Fix.** Added a small inverter on su (MPS/MNS) driving MPD, which presets d high ("not ok") while the
core is off. Once the core runs, MPD is off (Vgs = 0). The .ic operating point now converges on the
zero state. Start-up from it takes 1.5 to 1.8 us at every corner. With Mstart's gate tied to its
source, the core stays at zero current. Lesson: check that the .ic op really converged (grep the log
for "Transient op") before trusting a start-up result.
