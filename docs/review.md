# Review table

Each finding of the plan's design review (AVELO design review of the plan, DR-1 to DR-11) and of the
second review (S-1 to S-3, kept with the first in docs/design_review.rst), with the bench, run or
test that holds it and its status now. Figures are from the schematic unless a line names the extracted cell; "tt run" means
`signoff sim signoff/avelo.toml BENCH --corner tt`, "corner runs" the same at slow and fast.

| id | held by | status |
|---|---|---|
| DR-1 | integ_gm bench, own row integ_gm_sign; ac_fast gain_db | met: gm +19.1 to +20.3 uS over the tt points, +16.6 uS or more at slow; ac_fast gain -0.007 dB |
| DR-2 | f3db_fast, f3db_slow, 10 samples at every point | met on the redrawn extracted cell in CI's run of c350da7: 0.757 to 1.227 MHz and 74.0 to 119.6 kHz with mismatch over every point (0.746 to 1.220 MHz and 73.3 to 118.6 kHz in the run of 50588b0, before the redraw); centred at tt at 0.957 MHz and 93.4 kHz (`signoff sim signoff/avelo.toml ac_fast ac_slow --corner tt --samples 0`, extracted) |
| DR-3 | offset_fast_sigma, offset_slow_sigma (stretch); cmfb_slow; noise_slow run | built (slices switch tail, sinks and sources); in CI's run of c350da7 (extracted, each sample from a solved operating point) the offset sigma at tt over 30 samples is 5.71 mV in fast range and 16.81 mV in light-load, both above the 5 mV stretch limit; cmfb_slow met; light-load noise 259 uV recorded in docs/runs.md |
| DR-4 | thd_fast at every point; idd_fast | met on the redrawn extracted cell in CI's run of c350da7: THD -56.1 dB at worst (slow, -40 C, 2.7 V), -78.8 dB at best; idd 94.7 uA at tt |
| DR-5 | margin_fast (least Vds - Vdsat of the output stacks and tails, slice 1, under the THD drive), `make margins` on the schematic at every point | recorded in docs/runs.md: 0.058 V least, on the output integrator's PMOS source (slow, -40 C, 2.7 V); every stack stays in saturation |
| DR-6 | startup's zero-current start; the two circuit faults | the zero-current start is judged in startup (met); both circuit faults are [[fault]] entries: the start-up gate and the bias resistor at half its length (both caught in CI's runs of 50588b0 and c350da7), the latter aimed at the own row f3db_fast_tt (f3db_fast's window at tt, no mismatch: one run, where f3db_fast's 120 runs took 13 minutes of a CI run, against DR-11's short rows); on a patched copy at tt ac_fast gives 1.83 MHz and the model's cutoff 1.826 MHz, 0.037% from the transistors (docs/runs.md) |
| DR-7 | power_order run; ctrl_bench | analog side met (docs/runs.md): bias_ok low without avdd, light-load held without dvdd; ready waits for bias_ok in ctrl_bench (bias_ok late after dvdd and clk, and dropping out, failures = 0, Icarus); avelo_ctrl drives range in the func run by d_cosim at every corner (CI's run of 50588b0) |
| DR-8 | func (light-load, fast, light-load; every window judged), avelo_ctrl in the run by d_cosim | avelo_ctrl drives range and each window opens at ready's rise, which avelo.post also fails when earlier than 99% of the settling time: ripple 0.61 and 0.62 % at tt, 0.44 and 0.84 % at slow, 0.81 and 0.44 % at fast, gain within 0.06 dB (CI's run of 50588b0, extracted; docs/runs.md) |
| DR-9 | model_f3db at all 12 points | met: the model takes gm with its phase, go, Cz and the grounded and bridging input capacitances from block runs of the extracted cell at each point, 0.008 to 0.042% from the transistors (docs/model.md) |
| DR-10 | cmfb_fast, cmfb_slow at every point | met on the redrawn extracted cell in CI's run of c350da7: fast range 91.5 deg or more on M and 91.2 or more on O; light-load 90.05 deg or more on M and 90.1 or more on O (88.1, 88.7 and 89.8 deg before the redraw, in the run of 50588b0, whose CM-loop operating points came from a transient) |
| DR-11 | CI time | recorded in the README: 2513 s for CI's run of c350da7 (4214 s for 50588b0), above the 30-minute aim (pending ci_time) |
| S-1 | own rows function_gain_tt and function_gain; avelo.post fails the run outside +-0.5 dB; tests | met on the redrawn extracted cell in CI's run of c350da7: gain +0.019 to +0.042 dB at tt, -0.065 to +0.066 dB over the corners |
| S-2 | ctrl_bench with dvdd-first and avdd-dropout sequences | met in Icarus: bias_ok late after dvdd and clk, and bias_ok dropping out and returning in both ranges, at 1 MHz and 20 MHz, failures = 0 (`signoff sim signoff/avelo.toml ctrl_bench`); in the func run avelo_ctrl acts by d_cosim and each window opens at ready's rise at every corner (CI's run of 50588b0) |
| S-3 | clk frequency range stated, ctrl_bench at both ends, ctrl_flow at the greatest | met: clk 1 to 20 MHz in the README's pins; counts sized for 20 MHz, ctrl_bench at 1 and 20 MHz (failures = 0); the stock OpenROAD flow constrained to 20 MHz with a 5% derate gives 39.21 ns setup and 0.118 ns hold slack and no routing violation (`signoff sim signoff/avelo.toml ctrl_flow`) |

Findings of the review of the first circuit (AVELO design review of the plan, section "Review of
the first circuit"):

| id | held by | status |
|---|---|---|
| R-1 | the netlists written from the redrawn schematics, compared with the old ones after sorting | avelo_gm, avelo_gm_slice, avelo_cbias and avelo_ls redrawn with wires, netlists equal line for line; avelo_cmfb redrawn with its new devices (the old 33 devices unchanged); avelo_bias redrawn with its repairs (R-2, R-3), its unchanged part equal device for device; the generators and their test removed |
| R-2 | f3db_fast, f3db_slow with their samples | built: repeated instances; at tt with 10 samples (schematic integrator, before the trim) the fast-range sigma went from 34.1 to 28.9 kHz at -40 C, 2.7 V, a weak sign with 10 samples |
| R-3 | own rows bias_ok_share, bias_ok_avdd, bias_ok_fall_avdd, bias_ok_dropout, bias_ok_back (startup bench: 20 us ramp, zero-current release, 1 ms ramp and dropout of the reference alone) | built: an avdd supply-good detector (rppd divider against a long NMOS loaded by half the reference) is a third NOR input; bias_ok rises at avdd 2.42 to 2.56 V and falls at 2.30 to 2.41 V at the three corners' own points (probe runs before the trim); the 1 ms ramp runs avelo_bias alone (docs/failures/startup-slow-ramp-timestep.md); over the whole cube of process, passives and temperature (`make supply-good`) the static rise spans 2.21 to 2.94 V, outside the rows' window at two points that are neither corners nor crossings run; open (pending crossing_bias_ok_threshold, docs/failures/avelo_bias-supply-good-spread.md) |
| R-4 | own rows cmfb_noload_pm_* (both pairs, both ranges, every point); cmfb_pm_* | met on the redrawn extracted cell in CI's run of c350da7: unloaded, fast range 91.5 deg or more on M and 65.4 or more on O, light-load 90.05 and 90.4 or more; loaded as DR-10 (78.5 deg or more on O unloaded before the redraw; at the crossings 79.3 deg or more on that cell, docs/runs.md) |
| R-5 | adc_reset run (docs/runs.md); the ADC interface in the README's pins | interface stated; the run recorded in docs/runs.md for both ranges at 250 kS/s and 1 MS/s (-0.15 and -0.27 dB fast, -0.43 and -0.95 dB light-load); the 4 MS/s runs did not finish within the bench's time limit and were not repeated |
| R-6 | stop_db printed by ac_fast and ac_slow at every point | built; -39.2 dB fast and -44.0 dB light-load at tt, 3.3 V, 27 C with the extracted cell and the off slices' pull-up, -39.0 to -39.7 dB and -40.6 to -47.8 dB at the crossings (docs/runs.md); neutralisation of the bridge is later work |
| R-7 | noise_fast at every point; margin_fast run (make margins, schematic) | not met everywhere: stack margins 0.058 to 0.119 V, under 0.1 V at every cold point (docs/runs.md); docs/failures/margins-r7.md says why (pending) |
| R-9 | rows ready_error_*, settle_* (ready_light, ready_fast, 12 points); ctrl_bench's power-up in fast | met: ready waits 200 cycles after a change to fast, 1000 after each bias_ok rise; error at ready 0.0019 mV at most (docs/ctrl.md) |

Findings of the review of the drawn filter (AVELO design review of the plan, section "Review of
the drawn filter"):

| id | held by | status |
|---|---|---|
| R-11 | the benches of signoff/avelo.toml, each but func, thd_fast, startup, power_order, adc_reset and supply_good solving its operating point by Newton (docs/failures/operating-point.md, "The mend"); `make opstart` | built: Newton failed from SPICE's zero start because the wells of slices 2 to 10 and the named nets need a start within some tens of mV; the wells are now named in the drawn cell, and one nodeset (spice/avelo_opstart.spice) gives each named net as a function of avdd and temperature in both ranges; Newton converges at every point and sample run so far with no transient (docs/runs.md, "Solved operating points"); against the transient start at tt and at slow, -40 C, 2.7 V the cutoffs move by 0.053% at most, the CM-loop margins by 0.26 deg, the noise by 0.25%, and the light-load stopband at the slow point by 0.18 dB, where the transient start had not settled (a 150 us one agrees with Newton's to 0.001%); each bench's run is 2 to 8 times shorter at tt; CI's time in the README |
| R-12 | DRC and LVS of avelo_integ (`signoff run signoff/avelo_integ.toml`); the rows of signoff/avelo.toml | built: the CM amplifier's pairs drawn MA1 MA2 MB2 MB1, the sense devices at the ends and the reference devices in the middle on one centroid, each pair in a well on its tail, zp and zn on short tracks rising mirrored about the pairs' centre (docs/layout.md); DRC 0 and LVS match at commit 79631fc |
| R-13 | the port capacitances by side (`make portcap`, docs/layout.md); own rows psrr_diff_fast, psrr_diff_slow, psrr_cm_fast, psrr_cm_slow at every point (bench psrr) | ports matched by side within 2.1 fF to each supply (35 fF apart before); avdd to the differential output 60.0 dB or more in fast range and 52.1 dB or more in light-load at every point, no mismatch (33 dB before); 46.5 to 60.9 dB with 10 samples at tt (docs/runs.md); the path mended was the two gm's bias lanes (docs/failures/avelo_integ-supply-ripple.md); the CM rows are met at every point since each CM amplifier's bias line is held to avdd by 5 pF (commit bdc2a81; fast 21.56 dB or more, 19.63 dB before; light-load 20.42 dB or more; docs/failures/psrr-cm-bias.md) |
