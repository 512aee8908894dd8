# Mismatch samples stop on 'timestep too small' at the range pin during the supply ramp

**Symptom.** In CI's run of 4061705, offset_fast's sample 25 at tt stopped 2.69 us into the 5 us
supply ramp with 'Timestep too small ... trouble with node "range"', so the stretch row
offset_fast_sigma was not measured (the other 29 samples give 5.40 mV, read from their run logs).
In CI's run of 36c9b7a one of offset_slow's samples stopped the same way at 3.9 us. Every other
sample of these two benches in both runs reaches its measure, and so does every point of the
crossings run.

**What was read, not run.** At 2.69 us dvdd, and with it the range pin in offset_fast, is at about
0.65 V, near the HV NMOS threshold, where avelo_ls's input devices (MA, MB through MPI/MNI) hand the
latch over from one side to the other while avdd is still rising. The range pin is driven through
1 kohm in the benches, so the latch's fast edge reaches it through MA's gate-drain capacitance.
That the flip of the latch under one mismatch draw is what ngspice cannot step through is a
reading of the netlist and the log, not shown by a run.

**Status.** Not mended: no run has yet found the cause, and no option or step size of the bench
was changed. It touches only the stretch rows' samples (pending: offset_fast_sigma_stretch,
offset_slow_sigma_stretch). The next step is to rerun that sample alone with the latch's nodes
saved and compare a shorter maximum step.
