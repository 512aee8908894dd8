# Supply ripple into the differential output of the drawn cell

**Seen.** With the extracted avelo_integ, avdd ripple reached the differential output at -34 dB
near 1 to 3 MHz in fast range at tt (psrr, docs/runs.md), where the schematic gives none. The
cell's port capacitances differed by side by up to 35 fF (yn to avdd, xn to avss).

**First fix, not enough.** The x, y and z pairs were put side by side between avss shield lanes
in a band above the input pairs, each side with the same neighbours, and the CM amplifier's zp
and zn on mirrored short tracks. The ports then matched by side within 2 fF, but the rejection
was still 33.4 dB in fast range at tt (`signoff sim` of psrr on the layout of commit dcede77).

**Cause.** Capacitor groups were taken out of that extracted netlist one at a time, with the
psrr deck run alone in ngspice at tt, fast range:

| capacitors taken out | rejection |
|---|---|
| none | 33.4 dB |
| every capacitor of the cell | 184 dB |
| every capacitor to avdd | 33.6 dB |
| those on any port (x, y, z) | 32.5 dB |
| those on en, en_b | 33.1 dB |
| those on vbpc, vbnc | 33.3 dB |
| those on ibias_a, ibias_b | 61.7 dB |
| those on vps of gm_a and gm_b | 34.1 dB |
| those on vgn of gm_a and gm_b | 33.3 dB |

The tails' gate lines were the path. ibias_a's lane lay beside slice 1's avss2 lane and
ibias_b's beside vps of gm_a, 214 to 219 fF each, so gm_a's tails saw a different share of avdd
ripple than gm_b's. In the swapped connection both gates of gm_a are on the + side (xp, yp) and
both of gm_b on the - side (yn, xn): unequal tail ripple in the two gm comes out as a differential
signal, through each pair's gate capacitance and its fold.

**Fix.** The two gm's bias lanes were ordered so that each has the same neighbours as its
counterpart (vgn A, vcm_ctl, vgn B; avdd, vps A, vpt A, avdd, vpt B, vps B, avdd), with avdd
shields around the PMOS gate lines so that they follow avdd. Rejection at tt, no mismatch,
extracted: 60.2 dB fast and 52.5 dB light-load; the output common mode 20.0 and 20.6 dB, where
the avss-shielded version gave 7.5 and 16.7 dB (commit 79631fc, docs/runs.md).
