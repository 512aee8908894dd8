# avdd ripple to the output common mode, fast range, missed at 125 C

**Seen.** After the symmetric redraw, psrr_cm_fast gave 19.63 dB at ff, 125 C, 2.7 V (limit
20 dB) and 19.70 to 19.72 dB at the other 125 C points; the cold points met it (docs/runs.md,
"Supply rejection after the symmetric redraw"). The least rejection sat at 0.4 to 0.6 MHz, below
the CM loop's unity gain, where the loop still has some gain.

**Cause.** Hand decks made from the psrr run at ff, 125 C, 2.7 V (`signoff sim signoff/avelo.toml
psrr --corner fast --at vdd=2.7 --at temp=125 --samples 0`, extracted, fast range only, run alone
in ngspice from the run folder's run.sp and cells.spice), commit a3099a3:

| change in the deck | psrr_cm_fast | at |
|---|---|---|
| none | 19.63 dB | 565 kHz |
| ripple on avelo_bias, avelo_cbias and avelo_ls only (the integrators on a quiet avdd) | 33.50 dB | 225 kHz |
| 100 pF from ib_mc and ib_oc to avdd (the CM amplifiers' bias held to avdd) | 21.79 dB | 400 kHz |
| 100 pF from vbnc to avss | 18.91 dB | 2.25 MHz |
| 100 pF from each gm's vgn to avss | 14.29 dB | 1.19 MHz |
| 100 pF from vbpc to avdd | 19.27 dB | 598 kHz |
| 100 pF from each gm's vps to avdd | 16.08 dB | 845 kHz |
| 100 pF from ib_ma, ib_mb, ib_oa, ib_ob (the tails' gates) to avdd | 14.20 dB | 1.34 MHz |
| all of the six above at once | 23.97 dB | 3 MHz |

The ripple enters inside the integrator cell, not through the reference blocks. Within each gm
the PMOS sources, the tails and the NMOS sinks' bias vgn are fed from the same avdd through
mirrors, so their ripple currents largely cancel at the fold: holding any one of vgn, vps or the
tails' gates ideal alone breaks that cancellation and makes the figure worse. The CM amplifier is
different. Its PMOS tails and output sources (gate ibias_c) lag avdd by about 1% at 0.5 MHz (ib_mc
1.004 at -0.6 deg against avdd), and an error there is an error at the loop's own input: the loop
does not reduce it, and it adds about -37 dB to an output CM of about -22 dB in phase.

**Fix.** A MIM capacitor from each CM amplifier's bias line to avdd, in avelo_core: 58 um square
(about 5 pF) on ib_mc and on ib_oc, avdd on the bottom plate. Trials at the same point: 1 pF gave
20.25 dB, 3 pF 21.24 dB, 5 pF 21.62 dB, 100 pF 21.79 dB; light-load moved from 20.63 to 20.55 dB.
At the twelve points of tt, slow and fast (`signoff sim signoff/avelo.toml psrr --corner
tt,slow,fast -j 4 --samples 0`, extracted): psrr_cm_fast 21.56 to 22.69 dB (19.63 to 20.53
before), psrr_cm_slow 20.42 to 20.75 dB (20.50 to 20.75), differential 60.49 to 60.90 dB fast and
52.11 to 52.89 dB light-load.

Earlier tries (docs/runs.md): the symmetric redraw's avdd shields on the gm's PMOS gate lanes
(19.63 to 20.53 dB; 7.5 dB with avss shields), and 1 pF on ib_mc and ib_oc at tt (+0.7 dB).
