# The operating point on the extracted cell

**Seen.** With the extracted avelo_integ in both instances, the whole CI run did not end within its
two hours. Each small-signal run at the fast range spent about 140 s on its operating point:
Newton, dynamic and true gmin stepping and source stepping all failed (about 70 s), and a 30 us
transient operating point from a 20 us supply ramp then took about 60 s. 240 mismatch ac runs,
the noise, CM-loop and integ_gm runs each paid it.

Reading the runs (ngspice 45, one thread, the ac_fast deck at tt unless named):

- In fast, plain Newton does not converge even with 1000 iterations. It does, in 12 to 36
  iterations, from a nodeset of the named nets together with the unnamed common-source (well)
  nets of slices 2 to 10; the named nets alone are not enough. A nodeset of extracted net names
  that follow the drawing's coordinates, with values for every corner, is no bench one can keep.
- A transient operating point of 10 us from a 5 us ramp gives the same f3db as 30 us from 20 us
  (0.9443785 against 0.9443784 MHz) in about a third of the time.
- At SPICE's default reltol (1e-3) for the operating point it is faster again, but two mismatch
  samples at -40 C did not end in 15 minutes; at reltol 1e-4 the same samples end in about
  50 s. A 200 ns step with reltol 1e-3 ran 36,000 iterations and failed. Kept: 20 ns steps at
  the project's reltol 1e-4, and 120 of 120 fast-range mismatch ac runs ended (0.728 to
  1.244 MHz).
- A transient operating point is the transient's last state, not a solved DC point. In
  light-load, where nine slices of each gm are off, their nodes had not settled after 60 us:
  ac_slow at tt gave 93.29 kHz and a stopband of -45.0 dB, against 92.68 kHz and -40.9 dB from
  the operating point that dynamic gmin stepping reaches there in 25 s.
- After a transient operating point, ngspice solves any later operating point of the same run
  with its sources still at the ramp's start: the second `op` printed avdd = 0 V (1.8 V after a
  20 us ramp stopped at 30 us). The CM-loop benches make one operating point for each of their
  four ac runs, so in fast their later three ran about a wrong, unpowered point. Every cmfb_fast
  and cmfb_noload fast-range figure taken on the extracted cell before this note is void;
  light-load ones, whose operating points came from gmin stepping, are not affected (a second
  op there repeats the first to every digit).

**Fix.** Fast-range benches (ac_fast, noise_fast, cmfb_fast, integ_gm and cmfb_noload's fast
half) use `optran 0 0 0 20n 10u 5u`: no Newton or stepping, so every ac makes its own operating
point from a fresh 10 us transient, never a Newton solve after one. Light-load benches (ac_slow,
noise_slow, cmfb_slow and cmfb_noload's light-load half, after its `reset`) keep
`optran 1 1 1 20n 30u 20u`, where gmin stepping reaches the point. The CM-loop figures are taken
again with the new decks (docs/runs.md).

**Met again in CI's run of that fix.** At -40 C in light-load, gmin stepping fails too, so
cmfb_slow's first operating point came from a transient and its later three from gmin stepping
about the unpowered state: at tt, -40 C, 3.6 V the O pair's loop gain came out of the wrong sign
(pm_o_deg = -180, a failed row). cmfb_slow and cmfb_noload now `reset` the circuit before each of
their later ac analyses and set their operating-point method again, so every ac starts from a
freshly read circuit, whichever way its operating point is reached.

**Met again in CI's run of that fix, at -40 C.** In light-load gmin stepping failed at -40 C for most
mismatch samples (at tt 7 of 10 at 2.7 V and at 3.6 V; at slow and fast 5 to 8 of 10), and those
ac_slow runs took the transient operating point instead, about 200 s each. The two kinds of
operating point did not agree: at tt, 27 C, 92.68 kHz and -40.9 dB (gmin stepping) against
93.29 kHz and -45.0 dB (transient).

**Cause.** With en low, each off slice's sink switches MWP and MWN are open and its tail is off, so
nothing but leakage held the input pair's common source cs, and through the pair fp and fn. Probe
runs on the schematic at tt, -40 C, 2.7 V (the ac_slow deck with its nine off slices taken out of
avelo_gm) showed it: without them gmin stepping reaches the operating point in 4 s. With them, a
60 us transient left cs at 1.22 V, fp at 0.46 V and sp at 0.32 V, set by subthreshold currents.
The same deck's transient operating point gave 101.7 kHz; pull-ups added by hand to the off
slices gave 100.85 kHz. That figure was the same to 0.01% whichever nodes were pulled, as long
as cs was one of them:
- cs alone;
- cs and ap, an;
- cs, sp, sn, ap and an;
- fp, fn, sp, sn, ap and an.

**Fix.** One PMOS switch in each slice, MCSU (1u/0.5u, gate en), pulls cs to avdd while the slice
is off. The input pair then holds fp and fn at avdd too, with no current anywhere: the tail is
off, and the fold cascodes MCP and MCN are cut off, with their gate vbnc below zn (0.95 V against 1.01 V at tt, -40 C, 2.7 V). An off slice now
sits at one defined point.

Gmin stepping still fails in light-load, now at every temperature, so every light-load bench
takes its operating point from a 30 us transient on a 20 us supply ramp (`optran 0 0 0 20n 30u
20u`), as fast range does from 10 us, and every ac makes its own. A 60 us transient from a 40 us
ramp gives the same f3db to 0.001% (schematic, tt, 27 C: 99.244 against 99.243 kHz). 15 us gives
0.02% more, and 10 us 0.04% less. The cell was redrawn with the switch in the slice tile, beside
MGS (DRC clean; LVS match, 513 devices).

Extracted, `signoff sim signoff/avelo.toml ac_slow --corner tt --samples 0`: 92.27 kHz and
-44.0 dB at 27 C, 3.3 V. With `--at vdd=2.7,3.6 --at temp=-40,125`: 93.78 and 94.30 kHz cold
(2.7 and 3.6 V), 89.19 and 89.58 kHz hot. Stopband -43.6 to -44.7 dB. Each run took 73 to 83 s,
cold or hot; a cold run used to take about 200 s.

**Stepping that never helps.** In that run, source stepping failed all 42 times it was tried and
true gmin stepping never ended an operating point (dynamic gmin stepping ended 158). The
light-load benches then left source stepping out (`optran 1 1 0 20n 30u 20u`); since the fix
above they use no stepping at all.

**CI over its two hours.** With the planted bias-resistor fault, whose faults check reruns ac_fast
at all 12 points and 10 samples, the whole CI run of 5c5c220 did not end within 7200 s: the spec
check alone took 5362 s, and the faults check had not ended after a further 23 minutes. Every
light-load operating point cost about 80 s of transient (216 of them in a CI run).

Trials on the deck of `signoff sim signoff/avelo.toml ac_slow --corner slow --at vdd=2.7 --at
temp=-40 --samples 0` (extracted, the coldest and slowest point), its optran line edited and run
alone in ngspice:

| optran | f3db | stopband | time |
|---|---|---|---|
| 30 us from a 20 us ramp (kept until now) | 78.602 kHz | -46.62 dB | 93 s |
| 15 us from a 10 us ramp | 78.616 kHz | -46.77 dB | 59 s |
| 10 us from a 5 us ramp | 78.186 kHz | -47.25 dB | 47 s |

**Fix.** Every light-load bench now takes 15 us from a 10 us ramp: 0.02% from the long transient
at the slowest point, as at tt on the schematic before, for 37% less time.

The fast-range transient was tried again the same way at tt (ac_fast, extracted, 52 s with 20 ns
steps): 50 and 100 ns steps give 45 and 42 s with f3db equal to 0.00002%, a 2 us or 1 us ramp
gives no gain (59 and 52 s), since the run's Newton iterations are spread over about 670 accepted
steps of 15 ns on average. ac_fast, whose 120 mismatch runs a CI run makes twice (the row and the
bias-resistor fault), now takes steps of up to 50 ns: `signoff sim signoff/avelo.toml ac_fast --corner
slow --at vdd=2.7 --at temp=-40 -j 2` ended 10 of 10 samples (773.6 to 838.2 kHz, 53 to 63 s a
run). The other fast-range benches keep 20 ns, with which 120 of 120 mismatch runs ended before.
A Newton solve from a nodeset of the whole transient point converges in 15 iterations (11.6 s for
the whole run instead of 52 s), and one from the wells of the input pairs with the named nets of
slice 1, the CM amplifiers, the fold nodes and the outputs in 36; the wells with only one or
two of those groups (five subsets tried) fail again. The wells of slices 2 to 10 carry names made from their coordinates, so such a
nodeset is not kept in a bench.

**CI over its two hours again.** The CI run of the commit before the model's bench was stopped at
7200 s in its faults check, after the whole spec check. Each transient operating point on the
extracted cell was solved with ngspice's default Sparse 1.3 solver, which the runs' statistics
showed spending about 30% of the analysis in matrix reorder, factor and solve (cmfb_fast at tt,
125 C, 3.6 V: 160 s, of which factor 38 s and solve 9 s, for 9696 Newton iterations on 14,377
equations).

Trials, each deck from `signoff sim` at tt and run alone in ngspice (extracted), six at a time
on the 8 cores:

| change | ac_fast, 27 C, 3.3 V | ac_slow, 27 C, 3.3 V, sample 1 | cmfb_fast, 125 C, 3.6 V |
|---|---|---|---|
| none (Sparse 1.3) | 45 s (earlier trial above) | | 163 s, pm 88.1948 / 88.921 deg |
| KLU | 30 s, 944.0162 kHz | 41 s, 92.2479 kHz | 125 s, pm 88.1947 / 88.9207 deg |
| KLU, trtol 50 in the transient op | 20 s, 944.0161 kHz | 35 s, 92.2476 kHz | |
| KLU, trtol 200 | 17 s, 944.0161 kHz | 33 s, 92.2472 kHz | 91 s, same pm |
| KLU, trtol 200, 200 ns (fast) or 100 ns (light-load) steps | over 150 s, stopped | 26 s, 92.2470 kHz | over 150 s with 100 ns, stopped |
| KLU, trtol 1000 | over 150 s, stopped | over 150 s with 100 ns steps, stopped | |

Trtol 200 then failed where it counts: `signoff sim signoff/avelo.toml ac_fast ac_slow --corner
slow,fast --samples 2 -j 6` left five of the first sixteen ac_fast runs still in their transient
after 170 to 320 s (runs of 31 to 46 s with KLU alone), and was stopped. A loose step control
is not kept. Steps of up to 50 ns in light-load, with KLU, gave the same figures as 20 ns to
0.0001% and no gain (41 to 71 s a run against 38 to 50 s), and are not kept either.

KLU alone, the same command (32 runs, extracted): every run ended; ac_fast 31 to 46 s and
ac_slow 38 to 50 s a run, with six runs at a time; the cutoffs equal those of the Sparse solver
at slow, -40 C, 2.7 V (same command on the commit before, samples 1 and 2: 793.929 / 823.494 kHz
fast and 78.4762 / 81.0650 kHz light-load, against 793.930 / 823.494 and 78.4769 / 81.0661 kHz),
where the Sparse runs took 40 to 43 s and 59 to 60 s with two at a time. thd_fast at tt, -40 C,
2.7 V gives -60.937 dB with either solver (151 s Sparse, 134 s KLU).

**Fix.** Every bench of the two CI configurations takes KLU (`klu` in signoff/avelo.toml's and
signoff/avelo_integ.toml's spice options). The sweeps outside CI (sweeps/crossings.toml,
sweeps/supply_good.toml) keep Sparse, on which their recorded runs were made; the recorded
benches of signoff/avelo.toml that no row uses (margin_fast, power_order, adc_reset) have not
been run with KLU. ngspice's noise
analysis does not run with KLU ('Noise simulation is not (yet) supported'), so noise_fast,
noise_slow and the model's block decks set `option sparse` before their first analysis; with it
noise_fast gives 190.19 uV at tt, 27 C, 3.3 V as before.

**Met again in CI's run of that fix.** integ_gm (avelo_integ alone on its references, 14 of its
runs) did not end with KLU: at tt, -40 C, 3.6 V its transient operating point ended after 180 s
in NaN at every node ('Timestep too small; frequency = 0', node xbias.su), and its other runs were
still in their transient after 100 to 215 s, where a run with Sparse takes about 30 s; those runs
were stopped. Every other row of that run was met with the same figures as before KLU; of the
stretch rows' runs, offset_slow's sample 15 at tt stopped on 'timestep too small' at the range
pin's node during the supply ramp, as offset_fast's sample 25 had with Sparse in the run of 4061705.

**Fix.** integ_gm sets `option sparse` too. `signoff sim signoff/avelo.toml integ_gm --corner
tt,slow,fast -j 4`: 12 of 12 runs ended in 27 to 36 s, gm 17.73 to 22.83 uS.

CI's run of 50588b0, with integ_gm on Sparse: SIGNOFF PASS for both configurations in 4214 s;
the spec check's runs add up to about 28,700 core-seconds against about 45,800 in the run of
4061705 (docs/runs.md).

## Why Newton fails (R-11)

Trials on the extracted ac_fast circuit at tt, 27 C, 3.3 V (docs/runs.md, "Newton trials on the
extracted cell"):

- **Fast range.** From SPICE's zero start, Newton never reaches the point, on the extracted cell
  or the schematic. With KLU the first solve is singular (an off switch's inner source node) and
  every node goes NaN; Sparse goes on but does not converge. The named nets alone (ports,
  references, level shifter, the gm references, slice 1, the CM amplifiers) are not enough; what
  decides it is the input pair of each of the 36 slices 2 to 10: with their wells (cs) at their
  values Newton converges in 38 iterations; with their fold nodes alone it does not. At zero each
  such pair is cut off, its tail is a current source into a node that only the pair's junctions
  and gmin load, and its fold node sits at 0 V, where the cascode MCP or MCN (gate vbnc, 0.97 V)
  draws tens of uA from the integrator's outputs: the first step throws the outputs and the
  wells by volts, and the kit's PSP model (OSDI) limits no step.
- **The basin is narrow.** Even with the wells reached through one named net (a trial switch from
  each cs to a common net of its gm, on a hand-edited netlist), Newton on KLU needs the integrator's
  nets within about 1 mV: rounded to 1 mV it converges in 51 iterations, to 10 mV it fails. The
  references' nets may be 10 mV off. Between the corners those nets move by hundreds of mV, so no
  one nodeset of round values serves every corner.
- **Names.** The extraction keeps a slice's net by name only where netgen matches it without a
  symmetry: slice 1, whose en is tied to avdd. Slices 2 to 10 of a gm are interchangeable, so
  their nets are named by coordinates. A `label(...)` inside slice_tile does not help: signoff
  flattens the layout "without the net labels of the cells below it" (its own words), so such a
  label reaches no netlist (tried: a cs label in the tile, `signoff extract`, same names).
- **Light-load.** The off slices' sp, sn, ap and an are held by leakage alone (above), and gmin
  stepping fails there.

- **KLU.** On the same decks with Sparse in place of KLU, Newton converges from the named nets
  alone, rounded to 10 mV, in 146 iterations (17.3 s for the whole ac_fast run against 28 s with
  its transient start, figures equal to 0.0001%). With KLU the same start fails (after a first solve that
  KLU reports singular), so the solver decides it as much as the start.
- **One nodeset for every corner.** The named nets move by up to 0.7 V between the corners (the
  PMOS references follow avdd, the NMOS ones the temperature and process). A set fitted to the
  three corners (each net a constant or avdd minus a constant, up to 0.21 V off) converges at tt
  in 42 iterations (8.3 s a run) but not at the slow or fast corner; a set taken at a corner's own
  point converges there (40 iterations at slow, -40 C, 2.7 V; 137 at fast, 125 C, 3.6 V). A deck
  has vdd and dvdd as parameters but not the process or the temperature, so the rig cannot pick
  the set by corner.

Up to here no mend had landed; the trials below and the mend follow.

## The mend: named wells and a nodeset that follows supply and temperature (R-11)

Trials on hand decks, each the ac_fast circuit of `signoff sim signoff/avelo.toml ac_fast --corner
tt --samples 0 --at vdd=3.3 --at temp=27` at commit 213acb3 (extracted avelo_integ, its wells
still named by coordinates), `op` with Newton alone (`optran 1 0 0`), Sparse unless named, the
nodeset taken from the same deck's transient point, rounded as named:

| start | iterations |
|---|---|
| every net, full digits | 15 |
| the named nets and the wells of slices 2 to 10, to 0.1 V | 37 (KLU: 37) |
| the same, to 10 mV | 62 |
| the signal nets at 1.0 V, en, en_b and bias_ok at their rails, and the wells to 0.1 V | fails |
| tt's set to 0.1 V at slow and fast, 125 C, 3.6 V | 39 and 41 |
| tt's set to 0.1 V at slow and fast, -40 C, 2.7 V | fails |
| each net a + b vdd, fitted to five points (tt and the four extremes) | 8 of 11 points; fails at slow -40 C (2.7 and 3.6 V) and tt -40 C 2.7 V, where it misses by up to 0.19 V; with every net that it misses by more than 50 mV set exact, 41 |
| each net a + b vdd + c (T - 27)/100, fitted to the eleven points | every point of the eleven, 32 to 46 iterations, largest miss 47 mV; KLU also every point, but 1357 and 4243 iterations at two |

So Newton needs the wells of slices 2 to 10 and every named net within some tens of mV, and
those nets follow the supply and the temperature far more than the process. Two more trials:
a DC sweep of avdd from 0 V with every source scaled to it (Sparse, 50 mV steps) fell back to
ngspice's transient at a point of the sweep, and was not pursued; and the transient start is not
a settled point: at slow, -40 C, 2.7 V it put outp 0.16 mV from Newton's point (1.007436 against
1.007277 V), and two transient starts at tt gave cutoffs 0.009% apart.

**The mend.**
- *Names.* layout/avelo_integ.py writes the well net of slices 2 to 10 of each gm in the top cell
  as text (Metal3 text, not a pin), xgm_a_xs2_cs to xgm_b_xs10_cs, as the schematic's slice 1 is
  named; the extraction keeps them, LVS matches uniquely, and the cutoff and stopband at tt are
  unchanged to the printed digit (957.0397 kHz, -39.973 dB).
- *The nodeset.* spice/avelo_opstart.spice, included inside avelo_core, gives every named net of
  the core as a + b vdd + c (T - 27)/100 (+ d dvdd for bias_ok and the level shifter's node,
  which follow the logic supply), one set for each range. tools/opstart.py fits it (`make
  opstart`) to the opstart bench's solved points at the cube's supply and temperature ends of each
  corner and at tt; it stops on a fit that misses a run by more than 60 mV.
- *The benches.* Each small-signal and DC bench sets `opstart` to 1, `opstart_temp` from ngspice's
  `$temp` (and `opstart_fast` for light-load) with alterparam, resets, takes Sparse (reset brings back the
  header's KLU), and solves its operating point by Newton: ac_fast, ac_slow, noise_fast,
  noise_slow, cmfb_fast, cmfb_slow, cmfb_noload, psrr, integ_gm (its rig named as integrator M,
  with spice/avelo_opstart_m.spice), and idd_fast, offset_fast and offset_slow, which were
  transients from a supply ramp and are now DC. func, thd_fast, startup, power_order,
  supply_good, adc_reset and margin_fast stay transients: their rows are about a transient.
- *A DC path.* None added: in fast every node has one, and in light-load the off slices' nodes
  are held by leakage, which Newton solved at every point from the nodeset.
- *Only where asked.* A first CI run of the mend (commit 66350b2, stopped at 2,900 s) showed the
  nodeset in every deck that includes avelo_core: the transients that start from zero supplies
  (thd_fast, func, startup) began with gmin stepping from the nodeset's powered voltages instead
  of the zero solution, and their runs took longer (thd_fast 211 s a run against about 150 s).
  The include now stands inside `.if (opstart == 1)` in avelo_core, and only the benches that
  solve an operating point set opstart = 1 before their reset (commit 7335d83); thd_fast at tt,
  -40 C, 2.7 V then starts without gmin stepping and gives -60.846 dB as before, and startup at tt
  steps gmin at its held-supply start exactly as at commit 213acb3.

