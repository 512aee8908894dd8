# avelo_bias: start-up pull-up too strong when cold

**Symptom.** At -40 C (tt, ss and ff), I_REF depended on the supply: 0.75 uA at 2.7 V but
0.94 uA at 3.3 V and 1.13 uA at 3.6 V (tt). The start-up node su sat at 0.7 V, not near 0 V.

**Cause.** MPU, the always-on pull-up of su (sg13_hv_pmos w=0.3u l=40u, gate at avss), carries
about 1.2 uA at ff, -40 C, 3.6 V. The single-unit sense device MSENSE (1 x I_REF, only 0.66 uA
at ss cold) could not hold su low. Mstart stayed half on and pushed extra current into the core.

**Fix.** MPU l=100u (0.3 uA at tt) and MSENSE three units (it can sink 3 x I_REF). Now su is at most
21 mV at every corner, I_REF moves by less than 0.3 % from 2.7 V to 3.6 V, and Mstart carries
at most 5 pA at 125 C.
