# avelo_gm: output CM dip when the nine switched slices are enabled

Symptom: first cut (tail fingers 4u/4u, vps diode one 1u/16u unit at 0.3 uA), outputs
on 4.7 pF with an ideal CM loop: when en goes high, zp and zn dipped together to 0.70 V
and took 6.5 us to settle within 10 mV (tt).

Cause: an off slice holds its tail and source gates at avdd. On enable, the pass switches
dump that gate charge onto the shared lines. ibias (1 uA diode) rose to 3.2 V for under
1 us. vps stayed near avdd for about 5 us, because only the 0.3 uA diode current
pulled it back down, so the sources were starved and the CM fell.

Fix: tail fingers 2u/2u, which keep W/L and Vdsat with 4x less gate charge. The vps
diode is now four 1u/16u units at 1.2 uA (MN3 4 x 0.3 uA), so it recovers 4x faster
(+0.9 uA of reference current). The dip is now to 0.85 V with 2.6 us settling at tt (3.5 us
at ss -40 C 2.7 V, 2.1 us at ff 125 C 3.6 V). Disable: 0.97 V, 2.7 us. Not removed: the
break-before-make of pull-up and pass switch is not ensured by en/en_b timing.
