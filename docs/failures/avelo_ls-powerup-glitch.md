# avelo_ls: en glitched to ~1 V during the avdd ramp with dvdd = 0

**Symptom.** During the avdd power-up (0 to 3.3 V in 20 us, dvdd = 0, range = 0), en rose to 0.9 to 1.2 V
(tt, ss -40 C) at avdd of about 1.3 V. The latch then flipped to the default (en = 0). Making PA
three times wider than PB made it no better.

**Cause.** Below threshold, the latch nodes follow avdd through capacitance. The gate of each
cross-coupled PMOS couples the opposite node to its n-well (avdd), so b rose above a. The latch
started in the wrong state. The keeper MK (gate a) acts only once a exceeds Vtn, at avdd of about
1.3 V. A wider PA coupled b even more strongly.

**Fix.** Added two MIM capacitors of 20 fF: CA from a to avdd and CB from b to avss. Then a follows avdd and b
stays at avss from the start. en now stays below 1.2 mV through the ramp at tt, ss -40 C and ff 125 C, at
2.7 V and 3.6 V. Also added MW, a weak static pull-up on a (gate at dvdd, 0.25 uA at tt when range = 1).
It returns en to 0 within 0.1 us if dvdd collapses while avdd stays up.
