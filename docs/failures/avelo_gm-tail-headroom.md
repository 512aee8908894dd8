# avelo_gm: tail headroom at ss, -40 C, 2.7 V is 0.19 V, not 0.3 V

Symptom: the headroom budget (DR-5) gives the tail 0.3 V at ss -40 C 2.7 V with the
input at 1.35 V. The fixed input unit (pmos 1u/6u, 0.45 uA, bulk at source) needs
Vsg = 1.16 V there, which leaves only 0.19 V (at I_REF = 1 uA).

Cause: the fixed pair unit runs at high Vsg (gm/Id about 4.5), so a source-follower
input at 1.35 V eats the supply.

Fix: the tail and the ibias diode are made of W/L = 1 fingers (2u/2u, 0.1 uA each,
tail 9 fingers), so Vdsat is 0.10 V at ss cold and 0.12 V at tt. With I_REF = 0.62 uA at ss cold,
every stack device keeps at least 0.095 V above Vdsat. The worst case is ff 125 C 2.7 V
(I_REF 1.7 uA), where the tail has 0.04 V left at vin = 1.35 V. The budget in DR-5 should
be updated (0.2 V, not 0.3 V).
