# startup: the whole filter on a 1 ms ramp stops on 'timestep too small'

**Symptom.** The filter, dvdd up, avdd ramped from 0 to its value in 1 ms: at 2 us and 1 us
maximum steps ngspice stopped with 'Timestep too small ... trouble with node "vcm"' (or "range")
at avdd 1.9 to 2.05 V, at tt, ss and ff. 0.5 us passed at tt and failed at ss, -40 C; even
0.25 us failed at ff, bcs, -40 C (0.1 us passed, 3 minutes for one run).

**Cause.** Near 2 V the M-node CM loop catches: cmo_m goes from 0 to 0.7 V and the M nodes from
0.1 to 0.9 V in about 2 us, and every slice's fold node moves 0.4 V in 0.2 us. Coming into that
event from coarse steps, Newton fails at every smaller step. The 20 us ramp at 50 ns steps does
not meet it.

**Fix.** The 1 ms start runs avelo_bias alone (dvdd up, the seven outputs into hv PMOS diodes
like the blocks' bias inputs, 10 us maximum step), in the same deck as the filter's two starts;
bias_ok is the reference's own output. It costs about 40 s a corner because the idle filter is
still in the matrix.
