# Recorded runs

Runs made outside CI, each with the command that made it. All figures are from the schematic
(transistors with estimated wire loads), at the typical corner unless a line says otherwise.

## Power-up order

`signoff sim signoff/avelo.toml power_order --corner tt --samples 0` (3.3 V, 27 C). One supply
comes up at 0 to 20 us, the other only at 100 to 120 us; range is tied to dvdd (fast requested).
Values at 90 us (before the second supply) and at 175 us (after it):

| order | en before | bias_ok before | en after | bias_ok after | outp after |
|---|---|---|---|---|---|
| dvdd first, avdd late | 0.00 V | 0.00 V | 3.30 V | 1.20 V | 1.002 V |
| avdd first, dvdd at 0 | 0.00 V (light-load default) | 0.00 V | 3.30 V | 1.20 V | 1.002 V |

bias_ok stays low while avdd is absent, and the level shifter holds light-load while dvdd is
absent, as DR-7 of the plan's review requires of the analog side. The controller's part of DR-7
(ready waits for bias_ok) waits for avelo_ctrl.

## Light-load noise

`signoff sim signoff/avelo.toml noise_slow --corner tt --samples 0`: output noise from 1 kHz to
2 MHz in light-load range, 258.7 uV rms (the fast range gives 169 to 238 uV over the tt points).
The specification binds noise in fast range only; this run records light-load for DR-3 of the
plan's review. Light-load is a one-tenth copy, so its noise in volts is of the same order; the
band up to 2 MHz holds about 20 times its cutoff, and its 1/f share is larger.

## Output CM loop with the outputs unloaded

`signoff sim signoff/avelo.toml cmfb_noload --corner tt` (schematic integrator, estimated wire
loads) on the first cut: the O pair kept 19.2 deg at 8.08 MHz in fast range and 70.9 deg in
light-load; the M pair 74.7 and 89.1 deg. Probe runs at tt, 3.3 V, 27 C with the outputs
unloaded, each a change to avelo_cmfb alone (O pair, fast range):

| change | O pair PM | output CM error |
|---|---|---|
| none (first cut) | 19.2 deg | 2.0 mV |
| mirror MX, MY at l = 1 um | 23.1 deg | |
| input pairs at l = 1 um | 10.0 deg | |
| tails at l = 1 um | 3.8 deg | |
| output diode 12 units, its current unchanged | 52.3 deg | 163 mV |
| output diode 12 units with three 0.5 uA sources | 45.9 deg | 9.7 mV |
| output diode 18 units with six 2 um sources | 65.4 deg | 17.5 mV |
| output diode 18 units with six 2.1 um sources (kept) | 65.2 deg | 3.5 mV |

The kept change gave, at the three corners' own points, 64.9 to 65.2 deg on the O pair and
86.9 to 87.6 deg on the M pair unloaded in fast range, 85.8 deg or more in light-load, and
84 deg on the O pair with the 2 pF (cmfb_fast). The sign-off run holds it at every point with
the extracted cell (rows cmfb_noload_pm_*).

## ADC with a resetting sampling capacitor

`signoff sim signoff/avelo.toml adc_reset --corner tt` (3.3 V, 27 C; extracted integrator cell),
twice: a first run with the bias resistor at 122.5 um gave the fast range, a second with the
final 114.7 um gave light-load and fast range at 250 kS/s (-0.137 dB there). Each output drives an ADC model of the bench:
2 pF that tracks through 200 ohm for half of each sample period and is reset to 1.0 V while it
holds (ngspice switches with 1 ns edges). The figure is the filter output's gain at f0/5 (a
0.2 V peak differential tone) against the input, over two whole periods after settling.

| range | 250 kS/s | 1 MS/s | 4 MS/s |
|---|---|---|---|
| fast (f0/5 = 188 kHz) | -0.15 dB | -0.27 dB | not finished |
| light-load (f0/5 = 18.8 kHz) | -0.43 dB | -0.95 dB | not finished |

With the 2 pF fixed the gain is -0.007 dB. The error grows with fs C/gm and is about three
times larger in light-load, where gm is a tenth. The 4 MS/s runs did not finish within the
bench's time limit (5 ns steps over 180 us) and were not repeated. The README's pins state
what the filter needs of the ADC: a sampling capacitor that stays connected, or tracks without
a reset.

## Main function on the extracted cell

`signoff sim signoff/avelo.toml func --corner tt` on the final netlist (extracted integrator cell,
bias resistor at 114.7 um, repaired avelo_bias): ripple 0.25 to 0.68% over the three windows
(limit 3%), passband gain -0.015 to -0.004 dB. The same run of startup at tt, slow and fast met
the startup row (20.1 us at most) and every bias_ok row.

## func with avelo_ctrl in the run

`signoff sim signoff/avelo.toml func --corner tt --out build/mine/func_tt` and, at the same time
on a second core, `signoff sim signoff/avelo.toml func --corner slow --out build/mine/func_slow`
(extracted integrator cell, the other blocks on their schematics; ngspice 45, one thread each).
avelo_ctrl (rtl/avelo_ctrl.sv, counts 100 and 1000) runs in the deck by d_cosim from
build/cosim/avelo_ctrl_cosim.vvp, clocked at 20 MHz (a d_osc), reset released at 21 us. range_req
comes from the bench (fast at 135 us, light-load at 150 us); bias_ok comes from the filter; range
drives the filter's pin through two standard-cell-sized inverters on dvdd and 1 kohm (edges of
0.08 to 0.11 ns); avelo.post opens each window at ready's rise in each range segment.

| corner | window | opens at ready's rise | after the range pin's change | ripple | gain |
|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | light0 | 71.16 us | (count from reset's release) | 0.6051% | +0.0122 dB |
| tt | fast1 | 140.16 us | 5.00 us | 0.6200% | -0.0054 dB |
| tt | light2 | 200.16 us | 50.00 us | 0.6051% | +0.0122 dB |
| slow (ss, wcs, 2.7 V, -40 C) | light0 | 71.16 us | (count from reset's release) | 0.4403% | -0.0557 dB |
| slow | fast1 | 140.16 us | 5.00 us | 0.8371% | -0.0543 dB |
| slow | light2 | 200.16 us | 50.00 us | 0.4403% | -0.0557 dB |

Rows function_tt and function (at most 3%) and function_gain_tt and function_gain (0.5 dB) are
met at both corners. Each run took 20 minutes (1,195 s at tt, 1,186 s at slow, wall clock, two
runs at once with other work on the machine); the fast corner was not run, nor a whole
`signoff run`. bias_ok rose during the supply ramp at both corners, before reset's release, so the
first light-load count ran from the release. Two earlier runs at tt did not give figures: with an
analog clock the run passed signoff's 30-minute limit (docs/failures/func-clock-cost.md), and with
d_cosim's 1 ns output delay ngspice reported time reversal in Icarus and the run was void
(docs/failures/func-cosim-time-reversal.md).

## Crossings

`make crossings JOBS="-j 8"` (sweeps/crossings.toml) at commit 4061705, with the off slices'
common-source pull-up, on the extracted avelo_integ (C only) with the other blocks on their
schematics. Corners: MOS at one end with the passives at the other (ss with bcs at 2.7 V, -40 C;
ff with wcs at 2.7 V, 125 C) and typical MOS with each end of the passives (3.3 V, 27 C), no
mismatch (`--samples 0`). It replaces the run made before the pull-up (4 cores), whose figures
differed from these by at most 1.5 kHz in the light-load cutoff, 6.1 dB in the light-load stopband
(higher now with bcs passives, lower with wcs) and 0.2 dB in THD.

| Figure | ss_bcs | ff_wcs | tt_wcs | tt_bcs | Limit |
|---|---|---|---|---|---|
| f3db fast (MHz) | 1.159 | 0.764 | 0.790 | 1.142 | 0.65 to 1.35 |
| f3db light-load (kHz) | 113.1 | 75.0 | 77.5 | 111.4 | 65 to 135 |
| stopband fast, light-load (dB) | -39.7, -40.6 | -39.0, -47.8 | -39.1, -47.0 | -39.3, -40.9 | (R-6, no limit) |
| integ_gm (uS) | 22.60 | 17.81 | 18.39 | 22.28 | above 0 |
| CM loop, loaded, M and O (deg) | 88.2, 89.2 | 88.2, 88.9 | 88.3, 88.9 | 88.1, 88.9 | 50 |
| CM loop, unloaded fast, M and O (deg) | 88.2, 79.3 | 88.2, 79.5 | 88.3, 79.5 | 88.1, 79.7 | 45 |
| CM loop, unloaded light-load, M and O (deg) | 89.8, 89.1 | 89.9, 89.1 | 89.9, 89.0 | 89.8, 89.0 | 45 |
| THD, fast (dB) | -68.4 | -64.8 | -59.9 | -71.5 | -45 |
| start-up, worse start (us) | 20.04 | 15.61 | 20.51 | 16.00 | 50 |
| avdd at bias_ok's rise, 20 us and 1 ms ramps (V) | 2.700, 2.650 | 2.390, 2.330 | 2.461, 2.389 | 2.640, 2.561 | 2.25 to 2.7 |
| avdd at bias_ok's fall (V) | 2.557 | 2.255 | 2.293 | 2.485 | above 2.25 |
| bias_ok in the 1.5 V dropout (V) | 0.000 | 0.000 | 0.000 | 0.000 | at most 0.1 |

power_order at the four crossings, dvdd first and avdd first, each supply 80 us before the
other: before the second supply en and bias_ok stay within 23 uV of 0 V; after it en is at avdd,
bias_ok at dvdd and outp at 0.989 to 1.004 V.

Every figure meets its row; two only near their edge. At ss with bcs passives, -40 C, 2.7 V, the
supply-good detector's static threshold (the 1 ms ramp) is 2.650 V, 50 mV under the least supply,
and on the 20 us ramp bias_ok rises only after avdd has reached its full 2.7 V (the row's
greatest). A mismatch draw or a supply a little under 2.7 V there could leave bias_ok low. At ff
with wcs passives, 125 C, bias_ok falls at 2.255 V, 5 mV above the row's 2.25 V. The threshold's
spread over the crossings (2.33 to 2.65 V static) nearly fills the window from 2.25 V to 2.7 V;
over the whole cube it leaves the window (next section; pending: crossing_bias_ok_threshold).

The source's common mode 50 mV below and above vcm, at tt with five mismatch samples each
(`signoff sim sweeps/crossings.toml thd_fast offset_fast --corner tt --at src_cm=-0.05,0.05`):

| src_cm | THD, five samples (dB) | output offset, five samples (mV) | offset sigma (mV) |
|---|---|---|---|
| -50 mV | -68.2 to -64.6 | -10.5 to 4.3 | 6.33 |
| +50 mV | -66.1 to -63.0 | -11.7 to 4.2 | 6.45 |

THD meets its row with 18 dB to spare. The offset is the stretch row's figure (5 mV sigma), missed
here as at src_cm = 0; five samples give a rough sigma, and its spread barely moves with the
source's common mode. The whole crossings run took 2345 s on 8 cores, the machine otherwise idle.

## Supply-good thresholds over the whole cube

`make supply-good JOBS="-j 2"` (sweeps/supply_good.toml, benches/supply_good.spice) at commit
9276091: avelo_bias alone on its schematic, the blocks' bias diodes as loads, avdd swept from 1.6 to 3.0 V and back at 0.7 V/ms, dvdd up throughout, no mismatch. Static
rise and fall of bias_ok, and a lone MUV device (0.5/8) at a fixed 0.5 uA for reference:

| point | rise (V) | fall (V) | MUV at 0.5 uA (V) |
|---|---|---|---|
| ss bcs -40 C | 2.652 | 2.587 | 1.102 |
| ss bcs 125 C | **2.939** | 2.888 | 1.058 |
| ss wcs -40 C (the slow corner's MOS, passives, temperature) | 2.494 | 2.430 | 1.102 |
| ss wcs 125 C | 2.661 | 2.609 | 1.058 |
| ff bcs -40 C | 2.348 | 2.290 | 0.990 |
| ff bcs 125 C (the fast corner's) | 2.577 | 2.535 | 0.944 |
| ff wcs -40 C | **2.206** | **2.148** | 0.990 |
| ff wcs 125 C | 2.328 | 2.285 | 0.944 |
| tt -40 C | 2.420 | 2.358 | 1.047 |
| tt 27 C | 2.476 | 2.420 | 1.028 |
| tt 125 C | 2.614 | 2.567 | 1.002 |
| tt wcs 27 C | 2.391 | 2.335 | 1.028 |
| tt bcs 27 C | 2.579 | 2.523 | 1.028 |

Two points lie outside the bias_ok rows' window (2.25 to 2.7 V): at ss, bcs, 125 C the detector
rises above the least supply, and at ff, wcs, -40 C it rises and falls under 2.25 V. Neither is a
corner of signoff/avelo.toml nor one of the crossings above. Two trials with a wider MUV (1/8 and
1.5/8, the divider re-centred; netlists edited for the trial, not committed) narrowed the span of
the rise from 0.733 V to 0.567 and 0.552 V but moved the least rise to 2.121 V and the fast
corner's fall to 2.269 V. MUV's own gate voltage at a fixed current spreads 15% over process and
temperature, more than the window allows; docs/failures/avelo_bias-supply-good-spread.md gives
the trials and why the kept design stays (pending: crossing_bias_ok_threshold). The run took 34 s
on 2 cores while a CI run shared the machine.

## Slow corner on the extracted cell

`signoff sim signoff/avelo.toml thd_fast cmfb_fast cmfb_noload --corner slow` on the final netlist: THD -56.2 dB worst (-40 C, 2.7 V); CM loop margins 88.3 deg (M) and 88.9 deg (O) loaded, 78.7 deg or more unloaded, both ranges, at all four points.
The fast-range CM loop figures of this run are void: three of each run's four ac analyses used
an unpowered operating point (docs/failures/operating-point.md); they are taken again below.

## Operating points and run lengths on the extracted cell

Each figure below is from the extracted avelo_integ (C only) in both instances, ngspice 45 on
one thread, on this machine (8 cores) while other runs shared it; times are wall-clock.

- `signoff sim signoff/avelo.toml ac_fast --corner tt --samples 0` with the old operating point
  (`optran 1 1 1 20n 30u 20u`): 143 s, f3db 0.94446 MHz; Newton, gmin and source stepping failed
  before the transient operating point. The same run.sp with `optran 0 0 0 20n 10u 5u` (no
  stepping, a 10 us transient from a 5 us ramp): 0.94438 MHz. Trials of steps, lengths and
  tolerances are in docs/failures/operating-point.md.
- `signoff sim signoff/avelo.toml ac_fast ac_slow -j 7` with `optran 0 0 0 20n 10u 5u` in both:
  the 120 fast-range runs (three corners, four points, ten samples) all ended, f3db 0.728 to
  1.244 MHz, in 1342 s together with 25 light-load runs (stopped: see below).
- ac_slow at tt, 3.3 V, 27 C: 92.68 kHz and stopband -40.9 dB from gmin stepping
  (`optran 1 1 1 20n 30u 20u`, 43 s); 92.29, 93.30 and 93.29 kHz (stopband -45.2, -45.1,
  -45.0 dB) from transient operating points of 10, 30 and 60 us. Light-load keeps gmin stepping.
- `signoff sim signoff/avelo.toml cmfb_fast cmfb_noload --corner tt -j 8` with each ac on its own
  transient operating point: loaded 88.2 deg (M) and 88.8 to 89.1 deg (O); unloaded in fast
  88.2 deg (M) and 78.4 to 79.6 deg (O); unloaded in light-load 89.9 deg (M), at the four points.
- thd_fast at tt, -40 C, 2.7 V and 125 C, 3.6 V, the run.sp of `signoff sim` edited to a 5 us
  ramp and a 25 us run: THD -61.003 and -71.012 dB, the same to the printed digit as with the
  20 us ramp and 40 us run (-61.003 and -71.012 dB), in 150 s and 139 s against 232 s.
- func at tt (the old 360 us run, read again with avelo.spectrum): one period of f0/5 in each
  window gives ripple 0.2575, 0.6775 and 0.2585% and gain -0.0048, -0.0116 and -0.0042 dB at the
  windows' old openings (79.8, 190.0 and 255.0 us), against 0.2548, 0.6776, 0.2558% and -0.0048,
  -0.0150, -0.0044 dB with two periods. The run is now 255 us with one period a window.
- startup at tt with its two filter starts cut from 80 to 60 us (final values from 50 to 60 us):
  every figure the same as with 80 us (t_start 4.3787 and 20.119 us, bias_ok rows unchanged).

## Stack margins (R-7)

`make margins JOBS="-j 2"`, that is `signoff sim signoff/avelo.toml margin_fast --schematic
--corner tt,slow,fast --at vdd=2.7,3.6 --at temp=-40,125` (schematic: the device probes need it;
the bench's 5 us ramp and 25 us run). Least Vds - Vdsat over the last two periods of the 1.2 Vpp,
200 kHz drive, in volts, with the device that sets it:

| Corner | -40 C, 2.7 V | -40 C, 3.6 V | 125 C, 2.7 V | 125 C, 3.6 V |
|---|---|---|---|---|
| tt | 0.0635 o_psrc_zn | 0.0709 o_psrc_zn | 0.1060 m_nsink_zn | 0.1074 m_nsink_zn |
| slow | 0.0577 o_psrc_zn | 0.0649 o_psrc_zn | 0.0959 m_nsink_zn | 0.0973 m_nsink_zn |
| fast | 0.0709 o_psrc_zn | 0.0787 o_psrc_zn | 0.1174 m_nsink_zn | 0.1188 m_nsink_zn |

The 0.1 V aim holds at 125 C at tt and fast only; when cold, the output integrator's PMOS source
at zn (o_psrc_zn) is 0.058 to 0.079 V from saturation, at slow and -40 C, 2.7 V the least. The
note docs/failures/margins-r7.md says why it stands.

## CI's run of commit 36c9b7a on a clean clone

`.ci/run` on a clean clone with an empty HOME, this machine's 8 cores: `signoff run
signoff/avelo.toml` ended SIGNOFF FAIL after 93 minutes (spec 5336 s, faults 204 s); its table is
the README's. The one failure off the pending list: cmfb_slow gave no value at tt, -40 C, 3.6 V,
its later ac analyses about an unpowered operating point (docs/failures/operating-point.md). With
the bench reading the circuit afresh before each ac, `signoff sim signoff/avelo.toml cmfb_slow
--corner tt --at vdd=3.6 --at temp=-40,125 -j 2` gives 89.84 and 89.86 deg (M), 89.81 and 89.81 deg
(O), and cmfb_noload at tt, -40 C, 3.6 V gives 88.2, 78.4, 89.9 and 88.8 deg. `signoff run
signoff/avelo_integ.toml` on the same clone, run alone afterwards: SIGNOFF PASS (DRC, LVS, integ_gm,
the layout fault). ac_slow with source stepping left out (`optran 1 1 0`) at tt, 3.6 V: 95.37 kHz
at -40 C and 89.39 kHz at 125 C.
The final decks (reset before each later ac, `optran 1 1 0` in light-load) at slow, -40 C, 2.7 V,
`signoff sim signoff/avelo.toml cmfb_slow cmfb_noload --corner slow --at vdd=2.7 --at temp=-40`:
cmfb_slow 89.86 deg (M) and 89.95 deg (O); cmfb_noload 88.35 and 78.71 deg in fast, 89.87 and
88.93 deg in light-load.

## CI's run of commit 4061705 on a clean clone

`.ci/run` on a clean clone with an empty HOME, this machine's 8 cores and nothing else running:
6458 s in all. `signoff run signoff/avelo.toml` ended SIGNOFF OPEN (spec 5989 s, 24 of 30 items,
the six open being the model's and the range controller's rows, which have no bench yet; faults
402 s), and `signoff run signoff/avelo_integ.toml` ended SIGNOFF PASS (DRC, LVS, integ_gm, the
layout fault). Its table is the README's. Every binding row with a bench is met on the extracted
cell; the least margins are ac_fast's 745.7 kHz and ac_slow's 73.3 kHz (slow, 125 C, 2.7 V, one
mismatch sample each), noise_fast's 229.1 uV (fast, 125 C, 2.7 V) and THD -56.2 dB (slow, -40 C,
2.7 V).

Stretch rows: thd_fast_stretch met; offset_slow_sigma missed, 16.48 mV over 30 samples;
offset_fast_sigma not measured, since sample 25 at tt stopped on 'timestep too small' at the range
pin's node 2.69 us into the supply ramp. The other 29 samples' vos_mv, read from their run.log,
give a sigma of 5.40 mV (own arithmetic on signoff's run folders, not a signoff figure).

Time by bench, the sum over its runs of each run folder's time from deck to log (core-seconds):
ac_slow 11,213 (120 runs), cmfb_noload 8,015 (12), ac_fast 7,138 (120), cmfb_slow 5,237 (12),
func 3,484 (3, about 1,160 s each), cmfb_fast 2,708, thd_fast 2,131, offset_fast 2,097,
offset_slow 1,677, startup 949, noise_fast 679, integ_gm 371, idd_fast 71; about 45,800 in all,
so the spec check ran close to the 8 cores' bound (5,720 s). The light-load benches' 30 us
transient operating point (since 4611f0c) and the fault's rerun (402 s against 204 s) make it
longer than the run of 36c9b7a.

## CI's run of commit 50588b0 on a clean clone

`.ci/run` on a clean clone with an empty HOME, this machine's 8 cores and nothing else running:
4214 s in all. `signoff run signoff/avelo.toml` ended SIGNOFF PASS (spec 3737 s, 31 of 31 items;
faults 421 s, 3 of 3 caught: the start-up gate, the bias resistor through f3db_fast_tt, the
light-load count through ctrl_bench), and `signoff run signoff/avelo_integ.toml` ended SIGNOFF PASS
(DRC, LVS, extraction, integ_gm, the layout fault; about 45 s). Its table is the README's. Every
figure the two runs share equals that of the run of 4061705 to the table's digits: 0.746 to
1.220 MHz and 73.3 to 118.6 kHz with mismatch, THD -56.2 dB at worst, noise 229.1 uV at worst, the
CM loops' margins. New in this run: model_f3db 0.008 to 0.042% at its 12 points; avelo_ctrl's rows
(failures 0, unknown outputs 0, setup slack 39.21 ns, hold slack 0.118 ns, no routing violation);
func with avelo_ctrl by d_cosim at every corner, each window opened at ready's rise:

| corner | light0 ripple, gain | fast1 ripple, gain | light2 ripple, gain |
|---|---|---|---|
| tt | 0.6051%, +0.0122 dB | 0.6201%, -0.0053 dB | 0.6051%, +0.0122 dB |
| slow | 0.4403%, -0.0557 dB | 0.8370%, -0.0535 dB | 0.4403%, -0.0557 dB |
| fast | 0.8102%, +0.0441 dB | 0.4423%, +0.0261 dB | 0.8102%, +0.0442 dB |

Windows open at 71.16, 140.16 and 200.16 us at every corner, 5.00 us and 50.00 us after the range
pin's change (post.log of each func run).

Stretch rows: thd_fast_stretch met (-56.2 dB); offset_fast_sigma missed, 5.31 mV over 30 samples;
offset_slow_sigma not measured, since sample 15 at tt stopped on 'timestep too small' at the range
pin's node 3.9 us into the supply ramp. The other 29 samples' vos_mv, read from their run.log,
give a sigma of 16.6 mV (own arithmetic on signoff's run folders, not a signoff figure).

Time by bench, the sum over its runs of each run folder's time from deck to log (core-seconds):
ac_slow 5,570 (120 runs), ac_fast 4,987 (121, with f3db_fast_tt's), cmfb_noload 3,484 (12),
func 2,792 (3, about 900 to 990 s each with their post), offset_slow 2,400 (30), cmfb_slow 2,091, thd_fast 1,559,
cmfb_fast 1,498, model 1,191 (12), startup 1,155, offset_fast 1,139, noise_fast 550, integ_gm 229,
ctrl_flow 57, idd_fast 47; about 28,700 in all, against about 45,800 in the run of 4061705. The
cut comes from KLU (docs/failures/operating-point.md) and from the light-load operating points'
15 us transient in place of 30 us. An earlier CI run of ea146c2, the same but integ_gm on KLU,
gave the same figures for every other row; its integ_gm runs did not end and were stopped, and it
ended SIGNOFF FAIL on integ_gm_sign.

## The off slices' common-source pull-up (extracted cell)

With MCSU in every slice and every light-load bench on a 30 us transient operating point
(docs/failures/operating-point.md), at tt, each bench at the row's four points, extracted:

| bench | command | figures |
|---|---|---|
| ac_slow | `signoff sim signoff/avelo.toml ac_slow --corner tt --samples 0 [--at vdd=2.7,3.6 --at temp=-40,125] -j 4` | 92.27 kHz and -44.0 dB at 27 C, 3.3 V; 93.78 / 94.30 kHz at -40 C (2.7 / 3.6 V), 89.19 / 89.58 kHz at 125 C; stopband -43.6 to -44.7 dB; 73 to 83 s a run |
| ac_fast | `signoff sim signoff/avelo.toml ac_fast --corner tt --samples 0` | 0.9440 MHz, stopband -39.2 dB |
| cmfb_slow | `signoff sim signoff/avelo.toml cmfb_slow --corner tt -j 4` | M 89.85 to 89.86 deg, O 89.80 to 90.02 deg; 316 to 343 s a run |
| cmfb_noload | `signoff sim signoff/avelo.toml cmfb_noload --corner tt -j 3` | fast M 88.21 to 88.24, O 78.77 to 80.03 deg; light-load M 89.85 to 89.86, O 88.92 to 89.16 deg; 483 to 579 s a run |
| func | `signoff sim signoff/avelo.toml func --corner tt` | ripple 0.61 to 0.65%, gain -0.021 to +0.012 dB; 884 s |

ac_slow with its mismatch samples at tt (`signoff sim signoff/avelo.toml ac_slow --corner tt -j 4`,
40 runs, extracted): 87.5 to 98.2 kHz, every operating point reached.
cmfb_noload and cmfb_slow at slow and fast (`signoff sim signoff/avelo.toml cmfb_noload cmfb_slow
--corner slow,fast -j 5`, 16 runs, extracted): cmfb_slow M 89.83 to 89.88 deg, O 89.79 to
90.02 deg; cmfb_noload fast M 88.07 to 88.35, O 78.51 to 80.27 deg, light-load M 89.83 to 89.88,
O 88.91 to 89.18 deg.
ac_slow with its mismatch samples at slow and fast (`signoff sim signoff/avelo.toml ac_slow
--corner slow,fast -j 5`, 80 runs, extracted): 73.3 to 118.6 kHz, every operating point reached.

## Mismatch sweep of the cutoff at tt, extracted, with the model's

`make mismatch CORNERS=tt JOBS="-j 8" PYTHON=/work/venv/bin/python3` at commit 5a9f6f7, that is
`signoff sim signoff/avelo.toml -j 8 ac_fast ac_slow --corner tt --samples 200 --at vdd=3.3 --at
temp=27` (extracted avelo_integ in both instances, KLU) and `signoff sim signoff/avelo.toml -j 8
model_ac_fast model_ac_slow --corner tt --samples 100 --at vdd=3.3 --at temp=27` (the model's pair
runs on the same extracted netlist). Fixed seeds from signoff. The make target's summary, `python3
-m avelo.mismatch`, first stopped on the nominal run folder that the own row f3db_fast_tt adds to
the sweep ('is not a sample's run folder'); it now passes over a folder named for the point alone
(with a test), and was run again by hand on the same folders:

| bench | corner | samples | ran | failed | mean | sigma | sigma/mean | least | greatest |
|---|---|---|---|---|---|---|---|---|---|
| ac_fast | tt, 3.3 V, 27 C | 200 | 200 | none | 942.4 kHz | 21.52 kHz | 2.28% | 895.4 kHz | 1005 kHz |
| model_ac_fast | tt, 3.3 V, 27 C | 100 | 100 | none | 943.7 kHz | 22.71 kHz | 2.41% | 875.3 kHz | 1010 kHz |
| ac_slow | tt, 3.3 V, 27 C | 200 | 200 | none | 92.03 kHz | 2.172 kHz | 2.36% | 86.75 kHz | 98.36 kHz |
| model_ac_slow | tt, 3.3 V, 27 C | 100 | 100 | none | 92.28 kHz | 2.166 kHz | 2.35% | 84.73 kHz | 98.14 kHz |

- Extracted, the sigma in percent is close to the schematic's (2.36% and 2.41% below), as expected,
  and every sample stays inside the rows' limits with a wide margin (the least are 38% and 33%
  above the lower limits at this point).
- The model's pair runs predict the transistors' sigma within 6% of itself in fast range
  (2.41% against 2.28%) and to 0.4% in light-load (2.35% against 2.36%), with its mean within
  0.3% of theirs. Its gm spread (gm_M 0.487 uS, gm_O 0.491 uS sigma on 20 uS, from signoff's
  print) against Cm's (0.0006 pF on 4.38 pF) says the spread is the transconductors' and their
  references', not the capacitors'.
- The sigma is still above the 1% the cutoff budget assumes (docs/failures/cutoff-mismatch-spread.md).

Time: 31 minutes for the 400 transistor runs and 22 minutes for the 200 model runs, on 8 cores
with nothing else running. The histogram docs/avelo_mismatch.png is drawn from this run
(`PYTHONPATH=. python3 tools/plots.py mismatch build/mismatch docs/avelo_mismatch.png`).

Not run: the slow and fast corners (800 transistor and 400 model runs, about 1.8 hours of the
8 cores).

## Mismatch sweep of the cutoff at slow and fast, extracted, on the redrawn cell

At commit bdc2a81 (the redrawn integrator cell, extracted, C only, in both instances; each ac from
Newton's operating point on Sparse), in a worktree of its own while other runs shared the
machine:

    make mismatch CORNERS=slow,fast SAMPLES=200 MODEL_SAMPLES=100 JOBS="-j 3"

The slow corner ran whole (200 samples each of ac_fast and ac_slow at 2.7 V, -40 C, then 100 of
the model's pair runs, model_ac_fast and model_ac_slow). The fast corner's model part was
stopped before it began, for time, and the fast corner's transistor runs were made again alone
with `make mismatch CORNERS=fast SAMPLES=200 MODEL_SAMPLES=0 JOBS="-j 3"` (3.6 V, 125 C); the
slow corner's summary was then written by `python3 -m avelo.mismatch build/mismatch --samples 200
--model-samples 100 --corners slow`.

| bench | corner | samples | ran | failed | mean | sigma | sigma/mean | least | greatest |
|---|---|---|---|---|---|---|---|---|---|
| ac_fast | slow, 2.7 V, -40 C | 200 | 200 | none | 816.2 kHz | 24.01 kHz | 2.94% | 748.9 kHz | 883.0 kHz |
| model_ac_fast | slow, 2.7 V, -40 C | 100 | 100 | none | 816.6 kHz | 25.21 kHz | 3.09% | 747.3 kHz | 878.8 kHz |
| ac_slow | slow, 2.7 V, -40 C | 200 | 200 | none | 79.82 kHz | 2.443 kHz | 3.06% | 72.23 kHz | 86.97 kHz |
| model_ac_slow | slow, 2.7 V, -40 C | 100 | 100 | none | 80.04 kHz | 2.471 kHz | 3.09% | 73.95 kHz | 85.63 kHz |
| ac_fast | fast, 3.6 V, 125 C | 200 | 200 | none | 1121 kHz | 18.2 kHz | 1.62% | 1069 kHz | 1174 kHz |
| ac_slow | fast, 3.6 V, 125 C | 200 | 200 | none | 109.0 kHz | 1.807 kHz | 1.66% | 103.7 kHz | 114.7 kHz |

- Every sample of the 800 stays inside the rows' limits (650 to 1350 kHz, 65 to 135 kHz): the
  least at slow are 15% and 11% above the lower limits, the greatest at fast 13% and 15% under
  the upper.
- The spread is widest at the slow corner, cold (2.94% and 3.06%), and narrowest at the fast
  corner, hot (1.62% and 1.66%); at tt it was 2.28% and 2.36% (the cell before the redraw,
  above). The model's pair runs predict the slow corner's sigma within 5% of itself (3.09%
  against 2.94% fast, 3.09% against 3.06% light-load) and its mean within 0.3%.
- Not run: the model's pair runs at the fast corner, and the tt corner on the redrawn cell.

Time: at three runs at a time on a shared machine, about 40 minutes for each corner's 400
transistor runs and 65 minutes for the slow corner's 200 model runs.

## Mismatch sweep of the cutoff at tt, schematic

`make mismatch CORNERS=tt SAMPLES=200 NETLIST=schematic JOBS="-j 2"`, that is `signoff sim
signoff/avelo.toml -j 2 ac_fast ac_slow --corner tt --samples 200 --at vdd=3.3 --at temp=27
--schematic`, at commit 57ff93a (the netlists of 4611f0c). These figures are from the schematic:
avelo_integ ran from its schematic with estimated wire loads, not from its extracted layout, as did
the other blocks. Fixed seeds from signoff. The summary is `python3 -m avelo.mismatch` (sigma of a
sample, n - 1); signoff's own print of the same runs gives the same sigma to its three digits.

| bench | corner | samples | ran | failed | mean | sigma | sigma/mean | least | greatest | model sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| ac_fast | tt, 3.3 V, 27 C | 200 | 200 | none | 1004.7 kHz | 23.76 kHz | 2.36% | 928.1 kHz | 1064.7 kHz | |
| ac_slow | tt, 3.3 V, 27 C | 200 | 200 | none | 99.06 kHz | 2.388 kHz | 2.41% | 92.00 kHz | 105.98 kHz | |

The model column waits for the model of the filter's errors and noise. The stopband figure of the
same runs spans -37.9 to -37.2 dB in fast range and -43.2 to -40.4 dB in light-load.

- The least sample of both benches is sample 30, and the two ranges' cutoffs correlate sample by
  sample (coefficient 0.98 over the 200). The spread therefore comes from draws that both ranges
  share, not from the lone light-load slice: light-load's sigma is only 2% larger than fast's.
  Which devices carry it (the reference in avelo_bias, Cm, the always-on slice) is not shown by
  this run.
- The sigma is 2.4% of the cutoff. The budget of the cutoff's spread in the AVELO architecture
  (section Budgets) allows 3% for mismatch at 3 sigma, that is 1% sigma. The f3db rows, which take
  10 samples at every point, still meet their limits in CI's run of 4061705; the least of them is
  15% above the lower limit.
- The mean at tt is the schematic's (1.006 MHz without mismatch); the extracted cell runs 6%
  lower (0.944 MHz). The sigma in percent is expected to carry over, which an extracted sweep
  would show.

Time: 115.6 minutes on 2 cores with other work on the machine; 29.1 s per ac_fast run (23 to 43 s)
and 40.1 s per ac_slow run (31 to 58 s), 13,840 core-seconds in all.

Not run: the slow and fast corners (400 runs each), and the extracted cell, the target's default.
The whole target, `make mismatch JOBS="-j 2"`, is 1200 extracted runs at about 60 s (ac_fast) and
75 to 80 s (ac_slow) each: some 83,000 core-seconds, about 11.5 hours on 2 cores.

## Datasheet curves

`make plots JOBS="-j 2"` at commit 735624f, extracted avelo_integ (C only) in both instances, no
mismatch: ac_fast, ac_slow and noise_fast at tt (3.3 V, 27 C), and ac_fast and ac_slow at the
extremes of the cutoff, the slow corner at 125 C, 2.7 V and the fast corner at -40 C, 3.6 V.
4.3 minutes on 2 cores.

| point | f3db fast | f3db light-load | peaking fast, light-load | stopband fast, light-load | noise, fast |
|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | 944.0 kHz | 92.27 kHz | 0.022, 0.040 dB | -39.2, -44.0 dB | 190.2 uV |
| slow, 125 C, 2.7 V | 761.2 kHz | 74.78 kHz | 0.000, 0.001 dB | -39.6, -47.7 dB | not run |
| fast, -40 C, 3.6 V | 1.170 MHz | 113.9 kHz | 0.112, 0.140 dB | -38.9, -40.6 dB | not run |

The curves are docs/avelo_response.png and docs/avelo_noise.png; the histogram of the sweep above
is docs/avelo_mismatch.png.

## Light-load operating point from 15 us (extracted)

With the light-load benches on `optran 0 0 0 20n 15u 10u` (docs/failures/operating-point.md):

| command | figures |
|---|---|
| `signoff sim signoff/avelo.toml cmfb_slow --corner slow --samples 0 --at vdd=2.7 --at temp=-40` | M 89.87 deg at 26.1 kHz, O 90.12 deg at 51.8 kHz (89.86 and 89.95 deg with 30 us) |
| `signoff sim signoff/avelo.toml ac_slow --corner fast --samples 0 --at vdd=3.6 --at temp=125` | 108.16 kHz, stopband -41.6 dB |

## The bias-resistor fault in the model

On a copy with tests/faults/bias_resistor.patch applied (R1 to R4 of avelo_bias at half their
length), `signoff sim signoff/avelo.toml model --corner tt --at vdd=3.3 --at temp=27`, extracted:
the model's fast-range cutoff is 1.826 MHz (0.944 MHz without the patch) with gm 39.06 uS a gm
(20.5 uS without), and it still lies 0.037% from the transistors' ac on the same copy. The fault
moves the model's figure with the transistors, so f3db_fast catches it and model_f3db does not.

## Supply rejection, before the symmetric redraw

Bench psrr (benches/psrr.spice, rows psrr_diff_* and psrr_cm_* of `signoff/avelo.toml`) at commit
7f61782: the filter with its source and the ADC's 2 pF per side (rig.spice), inputs quiet at vcm,
1 V ac on avdd, fast then light-load range in one deck, each ac after its own transient operating
point (ac_fast's and ac_slow's lines). A figure is the least rejection (minus the greatest gain
from avdd, in dB) from 1 kHz to 3 MHz, to v(outp,outn) and to (v(outp)+v(outn))/2. No mismatch
unless a sample count is given; the integrator cell as the design review (Review of the drawn
filter, R-13) found it.

| command | netlist |
|---|---|
| `signoff sim signoff/avelo.toml psrr -j 2 --corner tt --samples 0` | extracted |
| `signoff sim signoff/avelo.toml psrr -j 2 --corner tt --samples 0 --schematic` | schematic |
| `signoff sim signoff/avelo.toml psrr -j 2 --corner slow,fast --samples 0` | extracted |
| `signoff sim signoff/avelo.toml psrr -j 2 --corner slow,fast --samples 0 --schematic` | schematic |
| `signoff sim signoff/avelo.toml psrr -j 2 --corner tt --samples 10 --at vdd=3.3 --at temp=27` | extracted |
| `signoff sim signoff/avelo.toml psrr -j 2 --corner tt --samples 10 --at vdd=3.3 --at temp=27 --schematic` | schematic |

Least rejection over each corner's four points (2.7 and 3.6 V, -40 and 125 C), in dB:

| corner | netlist | diff fast | CM fast | diff light-load | CM light-load |
|---|---|---|---|---|---|
| tt | extracted | 32.2 to 34.1 | 11.9 to 12.6 | 34.5 to 36.0 | 15.2 to 15.3 |
| slow | extracted | 32.3 to 33.9 | 12.0 to 12.6 | 33.2 to 36.0 | 15.2 to 15.4 |
| fast | extracted | 32.1 to 34.2 | 11.9 to 12.5 | 35.2 to 35.8 | 15.2 to 15.4 |
| tt | schematic | 200.0 to 215.3 | 17.6 to 18.1 | 175.5 to 203.0 | 21.7 to 21.9 |
| slow | schematic | 203.6 to 210.2 | 17.9 to 18.3 | 181.5 to 202.8 | 22.0 to 22.1 |
| fast | schematic | 201.8 to 207.6 | 17.4 to 17.8 | 176.7 to 203.9 | 21.5 to 21.6 |
| limit | | 50 | 20 (proposed) | 50 | 20 (proposed) |

- Extracted, the differential rows miss 50 dB by 14 to 18 dB at every point, as R-13 found
  (-33.8 dB at 1 MHz there). The least rejection sits at 1.1 to 1.6 MHz in fast range and at
  140 to 190 kHz in light-load: just above each cutoff. The outputs' unequal coupling to avdd
  (the y ports, docs/layout.md, Port capacitances by side) injects a current that rises 20 dB a
  decade into the loop's 1/gm below the cutoff (rejection 100 dB at 1 kHz in fast range, 77 dB
  in light-load) and divides against the outputs' capacitance above it.
- The schematic's differential figures (175 to 215 dB) are the residue of an exactly symmetric
  netlist, not a rejection of the circuit.
- The CM rows miss their proposed 20 dB at every point extracted (11.9 to 15.4 dB), and in fast
  range on the schematic too (17.4 to 18.3 dB). At tt the schematic's CM gain from avdd is
  -46 dB at 1 kHz and rises from about 10 kHz as the CM loop's gain falls, to -17.9 dB at 2.5 MHz
  in fast range (-21.8 dB at 0.5 MHz in light-load). The extracted cell adds about 6 dB (worst
  at 2.1 MHz in fast range; in light-load at 3 MHz, the band's end). A symmetric redraw alone
  does not bring psrr_cm_fast to 20 dB.
- Supply, temperature and corner move each least figure by 3 dB at most.

Mismatch, tt at 3.3 V and 27 C, 10 samples, extracted: diff fast 30.2 to 35.6 dB (sigma 1.67 dB;
33.1 dB without mismatch), diff light-load 34.0 to 38.3 dB (sigma 1.42 dB; 35.7 dB), CM fast 12.24
to 12.45 dB, CM light-load 15.22 to 15.32 dB. Mismatch adds to the drawn asymmetry or takes from
it by some 3 dB; the CM figures hardly move.

The same 10 samples on the schematic: diff fast 56.3 to 62.8 dB (sigma 2.52 dB), diff light-load
52.4 to 66.9 dB (sigma 4.54 dB), CM fast 17.88 to 17.99 dB, CM light-load 21.74 to 21.76 dB. This
is mismatch alone, with no drawn asymmetry: light-load's least sample keeps 2.4 dB
above the differential rows' 50 dB, in 10 samples only.

Time on 2 cores: tt's four points 3.1 minutes extracted (about 80 s a run) and 1.3 minutes on the
schematic; slow and fast, eight points, 6.3 and 2.5 minutes; the 10 samples and the nominal run
7.4 minutes extracted and 3.8 minutes on the schematic.

## Supply rejection after the symmetric redraw

The same bench on the redrawn integrator cell (layout of commit 79631fc, extracted, C only; Cm
53 um square), each ac after its transient operating point as before:
`signoff sim signoff/avelo.toml psrr --corner tt,slow,fast -j 3` (12 points), and
`signoff sim signoff/avelo.toml psrr --corner tt --at vdd=3.3 --at temp=27 --samples 10 -j 2`.

| corner | diff fast | CM fast | diff light-load | CM light-load |
|---|---|---|---|---|
| tt | 60.06 to 60.34 | 19.70 to 20.49 | 52.51 to 52.56 | 20.56 to 20.68 |
| slow | 60.09 to 60.38 | 19.72 to 20.53 | 52.85 to 52.89 | 20.64 to 20.75 |
| fast | 60.02 to 60.27 | 19.63 to 20.43 | 52.11 to 52.15 | 20.50 to 20.63 |
| limit | 50 | 20 | 50 | 20 |

- The differential rows are met at every point, with 10 dB (fast) and 2.1 dB (light-load) to
  spare. The least rejection sits near each cutoff (1.0 to 1.3 MHz fast, 113 to 134 kHz
  light-load).
- The fast-range CM row is missed at the six 125 C points (19.63 dB at worst, fast corner,
  2.7 V) and met cold; light-load CM is met everywhere.
- The path that was mended is the two gm's bias lanes, not the ports' coupling alone
  (docs/failures/avelo_integ-supply-ripple.md). Balancing the ports alone (commit dcede77) gave
  33.4 dB differential and 14.4 dB CM in fast range at tt; avss shields on the PMOS gate lanes
  gave 55.1 and 7.5 dB; avdd shields give the figures above.

Mismatch at tt, 3.3 V, 27 C, 10 samples (extracted): diff fast 52.9 to 60.9 dB, diff light-load
46.5 to 53.6 dB (three samples under 50 dB: 46.5, 48.8 and 49.8 dB), CM fast 19.47 to 20.19 dB,
CM light-load 20.60 to 20.66 dB. In light-load one slice carries each gm, so its mismatch is not
averaged over ten; on the schematic the same samples gave 52.4 to 66.9 dB (before the redraw,
above), so part of the loss is the drawn cell's residual asymmetry adding to the mismatch.

A trial on the deck of the tt point (run alone in ngspice, fast range, not kept): 1 pF from the
CM amplifiers' bias lines (ib_mc, ib_oc) to avdd raises the fast CM figure from 19.99 to
20.66 dB; 1 pF on the gm tails' bias lines or on vbpc moves it by less than 0.4 dB. The CM
ripple above 100 kHz is what the CM loop, with its unity gain near 1 MHz, leaves of the current
that the PMOS sources inject; more rejection there needs more CM loop gain, not layout.
## Supply rejection with the CM amplifiers' bias held to avdd

Commit bdc2a81: a 58 um square MIM (about 5 pF) from ib_mc and from ib_oc to avdd in avelo_core
(docs/failures/psrr-cm-bias.md), the integrator cell as drawn at 79631fc (extracted, C only),
each ac after Newton's operating point from the nodeset:
`signoff sim signoff/avelo.toml psrr --corner tt,slow,fast -j 4 --samples 0` (12 points).

| corner | diff fast | CM fast | diff light-load | CM light-load |
|---|---|---|---|---|
| tt | 60.56 to 60.84 | 21.68 to 22.61 | 52.52 to 52.55 | 20.52 to 20.64 |
| slow | 60.60 to 60.90 | 21.76 to 22.69 | 52.86 to 52.89 | 20.63 to 20.75 |
| fast | 60.49 to 60.75 | 21.56 to 22.49 | 52.11 to 52.15 | 20.42 to 20.55 |
| limit | 50 | 20 | 50 | 20 |

Every row is met at every point. The fast-range CM figure rose by about 2 dB (19.63 to 20.53 dB
before) and its least now sits at 0.34 to 0.47 MHz; light-load CM moved by -0.1 to 0 dB and its
least stays at 3 MHz, the band's end.

Mismatch at tt, 3.3 V, 27 C, 10 samples (`signoff sim signoff/avelo.toml psrr --corner tt --at
vdd=3.3 --at temp=27 --samples 10 -j 1`, extracted): diff fast 52.42 to 61.16 dB, diff light-load
47.02 to 53.49 dB (sigma 2.5 dB; samples under 50 dB as before this change, where 46.5 to 53.6 dB),
CM fast 21.68 to 22.29 dB, CM light-load 20.55 to 20.63 dB; without mismatch 60.65, 52.54, 22.14
and 20.58 dB. The rows themselves are judged without mismatch.

The same change, other rows at tt: `signoff sim signoff/avelo.toml startup model --corner tt -j 4
--samples 0` and `signoff sim signoff/avelo.toml startup --corner slow,fast -j 2 --samples 0`:
start-up 16.6 us at tt, 21.8 us at slow (19.9 us before, the capacitors charge with the CM
amplifiers' bias) and 13.0 us at fast, limit 50 us; model_f3db 0.006 to 0.013 % at tt's four
points (the model reads Cm beside the new capacitors).

## Solved operating points: the runs before a mend (R-11)

Every small-signal bench once at tt and once at the slow corner's cold low end, commit a90f182,
extracted avelo_integ (C only) in both instances, the other blocks from their schematics, no
mismatch, two runs at a time on an otherwise busy machine:

    signoff sim signoff/avelo.toml ac_fast ac_slow noise_fast noise_slow cmfb_fast cmfb_slow \
      cmfb_noload integ_gm idd_fast offset_fast offset_slow --corner tt --at vdd=3.3 --at temp=27 \
      --samples 0 -j 2 --out build/op/before_tt
    (the same with --corner slow --at vdd=2.7 --at temp=-40, --out build/op/before_slow)

Time is each run's wall time (its deck written to its log's last line). Every one of these runs
takes its operating point from a transient: `optran 0 0 0` in the ac, noise and CM-loop decks,
a supply-ramp `tran` in idd_fast and the offset decks.

| bench | time tt | figures tt, 27 C, 3.3 V | time slow | figures slow, -40 C, 2.7 V |
|---|---|---|---|---|
| ac_fast | 28 s | f3db 944.02 kHz, stop -39.187 dB, peak 0.0223 dB | 30 s | 800.74 kHz, -39.439 dB, 0.0000 dB |
| ac_slow | 42 s | 92.274 kHz, -44.031 dB, 0.0401 dB | 41 s | 78.616 kHz, -46.773 dB, 0.0038 dB |
| noise_fast | 53 s | 190.19 uV | 57 s | 161.63 uV |
| noise_slow | 64 s | 245.94 uV | 58 s | 205.23 uV |
| cmfb_fast | 135 s | pm M 88.211 deg, O 88.928 deg | 148 s | 88.342, 89.120 deg |
| cmfb_slow | 164 s | 89.857, 89.852 deg | 175 s | 89.870, 90.114 deg |
| cmfb_noload | 330 s | fast M 88.222, O 79.557; light-load M 89.857, O 89.003 deg | 311 s | 88.354, 79.141; 89.871, 89.336 deg |
| integ_gm | 23 s | 20.146 uS | 22 s | 18.640 uS |
| idd_fast | 52 s | 94.655 uA | 52 s | 64.017 uA |
| offset_fast | 38 s | 0.0000014 mV | 38 s | 0.0000028 mV |
| offset_slow | 92 s | -0.0788 mV | 50 s | -1.827 mV |

No "after" runs: no mend has landed (docs/failures/operating-point.md, "Why Newton fails").

## Newton trials on the extracted cell (R-11)

Hand decks, each the ac_fast circuit at tt, 27 C, 3.3 V on the cells.spice of the run
build/op/before_tt/spec/idd_fast (extracted avelo_integ of a90f182), the sign-off options
(`klu reltol=1e-4 method=gear rshunt=1e12`), up to three decks at a time, `op` with
`optran 1 0 0` (Newton alone, itl1 = 1000) and a nodeset taken from that deck's own transient
operating point (`optran 0 0 0 50n 10u 5u`). "fails" means that Newton ended without a point and
ngspice fell back to its transient.

| nodeset | iterations |
|---|---|
| none | fails: every node NaN after the first solve (KLU; "singular matrix" at an off switch's inner source) |
| every node of the transient point, full digits | 15 (whole run with the ac: 5.8 s, f3db 944.016 kHz, stop -39.187 dB) |
| the named nets only (157: ports, references, level shifter, gm references, slice 1, CM amplifiers) | fails |
| the same, Sparse in place of KLU | 562 (84 s) |
| the same, KLU with dynamic and true gmin stepping | both fail |
| named nets and the wells (cs) of slices 2 to 10 | 38 |
| named nets and gt, gs of slices 2 to 10 | 533 |
| named nets and sp, sn of slices 2 to 10 | 496 |
| named nets and fp, fn of slices 2 to 10 | fails |
| named nets and ap, an of slices 2 to 10 | fails |
| every node but the wells of slices 2 to 10 | 34 |
| every node but gt, gs / sp, sn / ap, an of slices 2 to 10 | 18 / 15 / 66 |
| every node but fp, fn of slices 2 to 10 | fails |

On the schematic (`make netlists` of a90f182, the same deck): no nodeset fails; every node at
full digits takes 241 iterations; every node to four decimals fails.

Newton on Sparse in place of KLU (the same decks, `sparse` in the options line):

| nodeset | tt, 27 C, 3.3 V | slow, -40 C, 2.7 V | fast, 125 C, 3.6 V |
|---|---|---|---|
| the named nets at the transient point, to 10 mV | 146 iterations; whole ac run 17.3 s, f3db 944.016 kHz, stop -39.187 dB | | |
| one set for all corners: each named net as a constant or as vdd minus a constant, fitted to the three corners' points (151 nets, up to 0.21 V off) | 42 iterations; 8.3 s, f3db 944.015 kHz, stop -39.187 dB | not ended in 70 s, stopped | fails |
| the same, only the 75 nets that it gives within 50 mV | fails | fails | fails |
| the named nets at that corner's own point, to 10 mV | | 40 iterations; 7.9 s, f3db 800.737 kHz, stop -39.438 dB | 137 iterations; 17.6 s, f3db 1110.39 kHz, stop -38.990 dB |

The bench's transient start gives 944.016 kHz, -39.187 dB at tt and 800.74 kHz, -39.439 dB at
the slow point (the runs before a mend, above): a solved point from a near nodeset gives the same
figures to 0.0001%.

A trial of a mend on a hand-edited copy of the extracted netlist (not a drawn cell): one PMOS
switch (1u/0.5u, gate en_b, gate avss in slice 1) from each slice's cs to one common-source net of
its gm, which the extraction would name. With the named nets and that net at their exact values
Newton converges in 68 iterations (6.6 s with the ac); rounded to 1 mV in 51; rounded to 10 mV
on the integrator's nets it fails; with only the four common-source nets, or those and the core's
signal and bias nets at round values, it fails. Its ac gives 944.209 kHz (+0.020%) and a stopband
of -39.811 dB against -39.187 dB: the switches' coupling moves the stopband by 0.6 dB.

## thd_fast on the schematic, KLU and Sparse

thd_fast at tt with the whole filter from its schematics (no extraction) stalled in ngspice's KLU
solver with the swapped connection; the bench now takes the Sparse solver
(docs/failures/thd-schematic-swapped.md). Wall-clock times, ngspice 45 on one thread, two runs at
a time on this machine (8 cores) while other runs shared it.

| netlist | point | KLU, commit 213acb3 | Sparse, commit 7265d62 | THD with Sparse |
|---|---|---|---|---|
| schematic | 2.7 V, -40 C | stopped at 20 min at 3 us of 25 us | 99 s | -64.026 dB |
| schematic | 3.6 V, -40 C | stopped at 20 min at 3 us of 25 us | 81 s | -64.306 dB |
| schematic | 2.7 V, 125 C | stopped at 20 min at 15 us of 25 us | 83 s | -76.912 dB |
| schematic | 3.6 V, 125 C | stopped at 20 min at 10 us of 25 us | 100 s | -75.381 dB |
| extracted | 2.7 V, -40 C | 160 s, -60.846 dB | 177 s | -60.846 dB |
| extracted | 3.6 V, -40 C | 139 s, -61.081 dB | 180 s | -61.081 dB |
| extracted | 2.7 V, 125 C | 138 s, -72.53 dB | 176 s | -72.53 dB |
| extracted | 3.6 V, 125 C | 161 s, -71.612 dB | 177 s | -71.612 dB |

Commands, one point each: `signoff sim signoff/avelo.toml thd_fast --corner tt --samples 0
[--schematic] --at vdd=V --at temp=T --out build/thd/NAME`. The KLU runs on the schematic are the
run.sp and cells.spice of that command at 213acb3, run alone in ngspice with the tran stopped
each microsecond to print its progress (the same 10 ns maximum step). At the 125 C points their
first 2 us took 3 Newton iterations an accepted time point; from the middle of the 5 us supply
ramp on, and after it, about 45 (100 to 190 s for each microsecond). The extracted cell's THD is
the same with either solver to the printed digit; Sparse costs it 10 to 30% more time. The
schematic's THD lies 3.2 to 4.4 dB below the extracted cell's, and its HD2 (-177 to -179 dB) is
the residue of an exactly symmetric netlist.

## Solved operating points: each bench before and after (R-11)

Before: commit 213acb3, where every small-signal bench took its operating point from a transient
(`optran`) and idd_fast and the offset benches measured the end of a supply-ramp transient. After:
the benches of commit 97d5ed3 with the nodeset of commit 0056830, each solving its operating
point by Newton on Sparse from spice/avelo_opstart.spice (docs/failures/operating-point.md, "The
mend"); the cell is the same extracted avelo_integ (C only) in both.

**Time.** One run of each bench at tt, 3.3 V, 27 C, no mismatch, both sets at the same time on
this 8-core machine, three runs of each set at a time and nothing else running: `signoff sim
signoff/avelo.toml -j 3 BENCHES --corner tt --at vdd=3.3 --at temp=27 --samples 0` in a checkout of
each commit. A run's time is from its deck's writing to its log's last write. "Transient starts"
counts ngspice's "Transient op started" in the log (each ac or noise analysis makes its own
operating point).

| bench | before | after | transient starts before / after |
|---|---|---|---|
| ac_fast | 46 s | 16 s | 1 / 0 |
| ac_slow | 83 s | 21 s | 1 / 0 |
| noise_fast | 66 s | 21 s | 1 / 0 |
| noise_slow | 78 s | 18 s | 1 / 0 |
| cmfb_fast | 163 s | 54 s | 4 / 0 |
| cmfb_slow | 297 s | 52 s | 4 / 0 |
| cmfb_noload | 381 s | 105 s | 8 / 0 |
| psrr | 116 s | 31 s | 2 / 0 |
| idd_fast | 55 s | 22 s | 0 / 0 (a 60 us transient before) |
| offset_fast | 45 s | 17 s | 0 / 0 (a 25 us transient before) |
| offset_slow | 150 s | 19 s | 0 / 0 (a 25 us transient before) |
| integ_gm | 28 s | 8 s | 1 / 0 |
| all twelve | 1508 s | 384 s | |

**Figures.** The same benches once at tt, 3.3 V, 27 C and once at slow, -40 C, 2.7 V (where
gmin stepping used to fail), no mismatch; these runs shared the machine with others, so their
times are not given. Each cell is before -> after.

| bench, figure | tt, 27 C, 3.3 V | slow, -40 C, 2.7 V |
|---|---|---|
| ac_fast f3db | 957.040 -> 957.039 kHz (-0.0001%) | 815.756 -> 815.776 kHz (+0.003%) |
| ac_fast stop_db | -39.973 -> -39.973 dB (0.000%) | -40.216 -> -40.215 dB (+0.002%) |
| ac_slow f3db | 93.450 -> 93.443 kHz (-0.008%) | 79.918 -> 79.960 kHz (+0.053%) |
| ac_slow stop_db | -44.311 -> -44.311 dB (-0.001%) | -47.050 -> -46.874 dB (0.37%, see below) |
| noise_fast | 189.818 -> 189.818 uV (0.000%) | 161.110 -> 161.112 uV (+0.001%) |
| noise_slow | 243.665 -> 243.957 uV (+0.12%) | 203.304 -> 203.811 uV (+0.25%) |
| cmfb_fast pm M, O | 91.839 -> 91.839, 91.715 -> 91.716 deg | 91.720 -> 91.719, 91.893 -> 91.893 deg |
| cmfb_slow pm M, O | 90.056 -> 90.059, 90.196 -> 90.179 deg | 90.078 -> 90.068, 90.500 -> 90.240 deg |
| cmfb_noload pm fast M, O | 91.844 -> 91.844, 66.650 -> 66.651 deg | 91.724 -> 91.724, 65.953 -> 65.953 deg |
| cmfb_noload pm light-load M, O | 90.056 -> 90.059, 90.470 -> 90.449 deg | 90.078 -> 90.068, 90.874 -> 90.611 deg |
| psrr diff fast, slow | 60.154 -> 60.155, 52.538 -> 52.539 dB | 60.329 -> 60.339, 52.847 -> 52.877 dB |
| psrr CM fast, slow | 19.992 -> 19.991, 20.626 -> 20.627 dB | 20.404 -> 20.402, 20.650 -> 20.657 dB |
| idd_fast | 94.6549 -> 94.6549 uA | 64.017 -> 64.017 uA |
| offset_fast | 6e-7 -> 2e-9 mV | 2e-6 -> 7e-9 mV |
| offset_slow | -0.0192 -> 8e-7 mV | -0.0011 -> 1e-7 mV |
| integ_gm | 20.1462 -> 20.1462 uS | 18.6395 -> 18.6396 uS |

Every figure lies within the aims (f3db and stop_db 0.1%, margins 0.5 deg, noise 1%) but the
light-load stopband at the slow point, 0.18 dB apart. There the transient start was the one off:
the same deck with a 150 us transient start in place of 15 us (`optran 0 0 0 20n 150u 10u`, the
run folder of the before run at slow, run alone in ngspice) gives 79.960 kHz and -46.874 dB,
Newton's figures to 0.001%, against 79.918 kHz and -47.050 dB after 15 us: with nine slices of
each gm off in light-load, their leakage-held nodes had not settled (as the note on the operating
point found at 60 us). The light-load noise and CM-loop margins moved for the same reason. The
offsets without mismatch, which must be zero for a symmetric netlist, fall from a transient's
residue to below 1e-6 mV.

**Every point and sample.** With the nodeset and no transient start: ac_fast and ac_slow at the
twelve points of tt, slow and fast (`signoff sim signoff/avelo.toml -j 8 ac_fast ac_slow
cmfb_noload --corner tt,slow,fast --at vdd=2.7,3.6 --at temp=-40,125 --samples 0`, nodeset of
commit f01996b), and 240 mismatch runs, ten samples each of ac_fast and ac_slow at every point of
their rows (`signoff sim signoff/avelo.toml -j 6 ac_fast ac_slow --corner tt,slow,fast --samples
10`, nodeset of 0056830): no log holds "Transient op started". `make opstart` (commit f01996b)
solved its 26 operating points by Newton from the nodeset in 108 s on 7 cores. With the opstart bench's own transient
fallback taken out (it now takes its operating point as the other benches do), `make opstart JOBS="-j 8"`
solved the same 26 points by Newton in 78 s and wrote the same coefficients.

## CI's run of commit c350da7 on a clean clone

`.ci/run` on a clean clone of commit c350da7 with an empty HOME, on this 8-core machine with
nothing else running: 2513 s in all. `signoff run signoff/avelo.toml` ended SIGNOFF OPEN (spec
2138 s; faults 311 s, 3 of 3 caught: the start-up gate, the bias resistor through
f3db_fast_tt, the light-load count through ctrl_bench), and `signoff run
signoff/avelo_integ.toml` ended SIGNOFF PASS (DRC, LVS, extraction, integ_gm, the layout fault). Its
table is the README's. Unmet and pending: psrr_cm_fast, 19.63 dB at fast, 125 C, 2.7 V (limit 20
dB). The only bench that signoff notes for a transient operating point is startup, whose rows are
about a transient.

Two CI runs before it did not end green, and are kept here as failures:

- Commit 66350b2, stopped at about 2,900 s: the nodeset stood in every deck that includes
  avelo_core, so the transients that start from zero supplies began with gmin stepping from it
  (docs/failures/operating-point.md, "Only where asked").
- Commit 7335d83, 3168 s, SIGNOFF FAIL: func at the slow corner had not finished after its 30
  minutes (func at tt took 1508 s and at fast 1016 s, against 900 to 990 s on the cell before the
  redraw). In a copy of that run's deck stopped at 30 us, Sparse took 115 s and KLU had not
  reached 30 us after 150 s; func now takes Sparse (commit c350da7). Every other row of that run
  gave the figures of the run of c350da7.

Time by bench, the sum over its runs of each run folder's time from deck to log (core-seconds):
func 3,397 (3), ac_slow 2,471 (120), ac_fast 2,072 (121), thd_fast 1,994 (12), model 1,054 (12), cmfb_noload 1,049 (12), startup 616 (3), offset_fast 600 (30), cmfb_slow 575 (12), offset_slow 504 (30), cmfb_fast 479 (12), psrr 374 (12), noise_fast 199 (12), ctrl_flow 72 (1), integ_gm 61 (12), idd_fast 14 (1), ctrl_bench 0 (1), ctrl_reset 0 (1) (runs in brackets); about 15,500 in all, against about 28,700 in the run of 50588b0.

## Cost of a sign-off run

CI's run of c350da7 spent about 15,500 core-seconds in the spec check's runs (above), where a
2-core machine must stay within CI's two hours: 12,000 at most. The benches below were changed to
cost less, each with the same points, corners and samples, and no row, limit or cell changed.
Every figure here is on the extracted avelo_integ (C only) in both instances, the other blocks on
their schematics, ngspice 45 on one thread; no figure is from the model but the model bench's
own. The runs shared this 8-core machine with other work, so times are compared only between
runs made at the same time (two before and two after at once); `signoff run` was not run for these trials.

**Where a run's time went** (commit a3099a3; hand copies of `signoff sim` run folders with
`rusage`, and `perf` on ngspice):

- A small-signal or DC run (ac_fast at tt, 27 C, 3.3 V: 15 s) read its deck twice, 3.9 s with
  ngspice's start and 3.2 s at the `reset` that brings in the nodeset at the run's temperature
  (ngspice's expressions do not know the temperature, so the first reading cannot), then solved its
  operating point in 6.2 s (38 Newton iterations: 4.5 s loading the matrix, most of it Sparse's
  search for the elements of the 187 nodeset rows, which ngspice clears at each iteration that
  holds the nodeset, 24% of the run's samples in `perf`; 1.4 s in two reorderings), and its 201 ac
  points took 1.6 s. Each ac analysis solves its own operating point, so the CM-loop benches pay it
  four times a range.
- func (tt: 18,868 time points, about 60 ms each) steps at its 20 ns cap in power-up and
  light-load (12,500 points), and at 2.4 ns on average from 135 to 150 us in fast range (6,300
  points), where its 10 MHz tone sets the step: ngspice lowers trtol from 7 to 1 in a circuit with
  XSPICE devices.
- thd_fast stepped at its 10 ns cap through all of its 25 us (2,600 points), the first 5 us a
  supply ramp.
- model (slow corner, 96 s): its block runs of avelo_integ 77 s (eleven operating points by gmin
  stepping on Sparse, about 4 s each), the ac_fast circuit 19 s.
- startup (tt, 153 s): starts 0 and 1 52 and 55 s, start 2 34 s (1.5 ms of the whole filter,
  unpowered, beside the reference it judges), each start's reading 3 s and the first reading,
  which runs nothing, 3.5 s.

**Kept on main** (merged at 6881a0f, and in CI's run of a2f2696 below):

| commit | benches | change |
|---|---|---|
| 926004c | ac_fast, ac_slow, noise_fast, cmfb_fast, cmfb_slow, cmfb_noload, psrr, offset_fast, offset_slow, idd_fast | the filter's instances inside `.if (opstart == 1)`: the first reading parses no transistor, and the run reads the filter once; `.save` only the vectors read; the CM-loop sweeps at 20 points a decade from over two decades under the loops' unity-gain frequencies to over one decade above (cmfb_noload swept 10 Hz to 1 GHz at 40 before) |
| 6f244a4 | thd_fast | from the operating point by Newton from the nodeset, 15 us, THD over 5 to 15 us; was a 5 us supply ramp and 25 us |
| d993e23 | func | the change back to light-load asked for at 146 us (was 150 us) and the run's end at 247 us (was 255 us); everything up to the fast window's end is the same run |

Each bench's time and figures before and after these commits were measured on a shared machine
but are not recorded here; later trims (thd_fast's step cap, startup reading only its own
circuit, integ_gm's single reading, the ac sweeps' lower start) were made after the merge, were
not run in CI, and are not on main. Tried and dropped: KLU for the operating points
(docs/failures/klu-op-singular-noise-node.md) and a longer step in func
(docs/failures/func-longer-step.md).

## CI's run of commit a2f2696 on a clean clone

`.ci/run` on a clean clone of commit a2f2696 with an empty HOME, on this 8-core machine while four
to five other ngspice runs shared it (the benches' cost trials and, early on, nothing else):
2771 s in all, user and system time 14,087 core-seconds (`time bash .ci/run`).
`signoff run signoff/avelo.toml` ended SIGNOFF PASS (spec 2408 s, 35 of 35 items; faults
caught), and `signoff run signoff/avelo_integ.toml` SIGNOFF PASS. Its table is the README's.
This run holds the 5 pF bias decoupling of the CM amplifiers (psrr_cm_fast 21.561 dB at worst,
psrr_cm_slow 20.416 dB) and the benches that read the filter once (one parse a run), the CM-loop
sweeps at 20 points a decade, thd_fast from Newton's operating point over 15 us, and func ending
at 247 us.

Time by bench, the sum over its runs of each run folder's time from deck to log (core-seconds of
wall time, inflated by the shared machine): ac_slow 4,277 (120), func 3,438 (3), ac_fast 2,675
(121), thd_fast 1,559 (12), model 1,433 (12), cmfb_noload 913 (12), offset_fast 827 (30), startup
683 (3), cmfb_fast 655 (12), cmfb_slow 604 (12), offset_slow 489 (30), psrr 304 (12), noise_fast
222 (12), ctrl_flow 131 (1), integ_gm 84 (12), idd_fast 15 (1); 18,309 in all. An ac_slow run took
35.6 s here against 20.6 s in the run of c350da7 on an idle machine, so these figures measure the
sharing more than the benches; the run on an idle machine was not repeated.

## CI's run of commit 69161cc on a clean clone

`.ci/run` on a clean clone of commit 69161cc with an empty HOME, on this 8-core machine with nothing
else running: 4219 s in all, user and system time 29,946 core-seconds (`time bash .ci/run`).
`signoff run signoff/avelo.toml` ended SIGNOFF PASS (spec 3689 s, 43 of 43 items; faults 448 s,
3 of 3 caught), and `signoff run signoff/avelo_integ.toml` SIGNOFF PASS. This run adds the
benches ready_light and ready_fast (rows ready_error_* and settle_*, the same figures as the
`signoff sim` run at the 12 points in docs/ctrl.md) and holds avelo_ctrl's 200-cycle wait after a
change to fast, with func's fast segment 5 us longer (run to 252 us). func's windows: ripple 0.553
to 0.584% and gain +0.018 to +0.042 dB at tt, 0.43 to 0.68% and -0.034 to -0.014 dB at slow,
0.38 to 0.78% and +0.042 to +0.066 dB at fast.

Time by bench, the sum over its runs of each run folder's time from deck to log (core-seconds of
wall time, eight runs at a time): func 5,378 (3), ac_slow 4,855 (120), ac_fast 3,311 (121),
ready_fast 3,132 (12), ready_light 2,245 (12), thd_fast 1,795 (12), cmfb_noload 1,633 (12), model
1,518 (12), cmfb_slow 1,034 (12), cmfb_fast 970 (12), startup 866 (3), offset_fast 706 (30),
offset_slow 643 (30), psrr 594 (12), fault_startup_gate 592 (3), noise_fast 319 (12), ctrl_flow 93
(1), integ_gm 82 (12), fault_bias_resistor 73 (1), idd_fast 25 (1); 29,865 in all. Against the run
of a2f2696 (shared with other runs) the benches common to both took 0.85 (offset_fast) to 1.95
(psrr) times as long. func alone on this machine, outside CI, took 1941 s at tt (`make run`); the
deck of the controller before, 5 us shorter in fast range, had not ended after 21 minutes alone
and was stopped, which points to the machine rather than the 5 us for most of func's rise from
about 1,150 s a run.

