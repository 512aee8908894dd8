# Operating point of the whole filter did not converge at -40 C

Symptom: cmfb_fast at tt, 3.6 V, -40 C spent more than 15 minutes in the operating point; dynamic
and true gmin stepping and source stepping all failed before ngspice fell back to a transient
operating point, and even `optran` with a 30 us supply ramp took over 5 minutes. integ_gm at
2.7 V, -40 C fell back the same way.

Cause: the switched-off gate lines and the stacked cascodes of the slices leave nodes that are
held only by sub-pA leakage in the cold corner, so the Jacobian is nearly singular and gmin
stepping creeps. A transient from a supply ramp (with uic) reached the same state in 21 s.

Fix: the simulation option rshunt=1e12 (1 pS from every node to ground) in the sign-off
configuration. The operating point then converges by dynamic gmin stepping in 15 s, to the state
the transient reached (cmo_m 0.7453 V against 0.7453 V, outp 1.0040 V against 1.0040 V). 1 pS
draws at most 3.6 pA, four orders below the smallest branch current (0.25 uA).

Second symptom: in the first whole sign-off run, one of 120 ac_slow runs (fast corner, 2.7 V,
-40 C, mismatch sample 6) stopped with 'Transient op failed, timestep too small' while the decks
went straight to a ramped transient operating point (`optran 0 0 0 50n 30u 20u`). The same run
passed with 20 ns or 100 ns steps, so the step was hitting a numerical event during the ramp.

Second fix: the decks now try gmin and source stepping first and keep the ramped transient as the
fallback, with 20 ns steps (`optran 1 1 1 20n 30u 20u`); that run then converged by gmin
stepping in 23 s and gave f3db 113.8 kHz.
