# AVELO datasheet

AVELO is a second-order Butterworth gm-C lowpass filter for IHP SG13G2 (sg13_hv MOS, rppd,
cap_cmim). It is meant for the current-sense telemetry path of a buck PMIC, where it removes the
switching ripple from the sensed inductor current ahead of the telemetry ADC. The `range` pin
selects a 1 MHz cutoff (fast) or a 100 kHz cutoff (light-load). In light-load each transconductor
runs one of its ten slices, so that range is an exact one-tenth copy of the fast filter: gm, current,
offset and noise voltage scale together.

The filter is the swapped-input biquad (Linearity improvement in biquadratic transconductor-C
filters, Tajalli and Leblebici, section "Proposed topology"). Each transconductor takes one input
and one output from the same side of the balanced circuit, so in the passband it sees only a small
differential swing, and the DC gain is 1 whatever the mismatch between the transconductors. The
outputs are the integrator nodes and drive the ADC's sampling capacitor directly.

## Sources of the figures

Every figure below is marked by where it comes from:

- extracted: the integrator cell avelo_integ extracted from its layout (C only) in both
  instances; the blocks not drawn (avelo_bias, avelo_cbias, avelo_ls) and the wires between the
  cells from their schematics with estimated loads;
- schematic: every block from its schematic with estimated wire loads;
- model: from the model of the filter's errors and noise (docs/model.md), whose parameters come
  from block runs of the extracted integrator cell at the same point.

| run | command | netlist |
|---|---|---|
| CI | `.ci/run` on a clean clone of commit c350da7, that is `signoff run signoff/avelo.toml`: corners tt, slow and fast, each at 2.7 and 3.6 V and at -40 and 125 C where a row asks; the redrawn cell, every small-signal and DC bench from Newton's operating point | extracted |
| plots | `make plots JOBS="-j 2"` at commit 735624f: ac_fast, ac_slow and noise_fast at tt (3.3 V, 27 C); ac_fast and ac_slow at the slow corner, 125 C, 2.7 V and at the fast corner, -40 C, 3.6 V; no mismatch | extracted |
| mismatch | `make mismatch CORNERS=tt JOBS="-j 8"` at commit 5a9f6f7: 200 samples of ac_fast and ac_slow at tt, 3.3 V, 27 C, and 100 of the model's pair runs (model_ac_fast, model_ac_slow) | extracted; model |
| mismatch, slow and fast | `make mismatch CORNERS=slow,fast SAMPLES=200 MODEL_SAMPLES=100 JOBS="-j 3"` at commit bdc2a81 (the fast corner's model part not run): 200 samples of ac_fast and ac_slow at slow, 2.7 V, -40 C and at fast, 3.6 V, 125 C; 100 of the model's pair runs at slow | extracted; model |
| mismatch, schematic | `make mismatch CORNERS=tt SAMPLES=200 NETLIST=schematic JOBS="-j 2"` at commit 57ff93a: the same 200 samples on the schematic | schematic |
| crossings | `make crossings` at commit 4061705: ss with bcs passives, ff with wcs, tt with each | extracted |
| adc_reset | `signoff sim signoff/avelo.toml adc_reset --corner tt` | extracted |
| noise_slow | `signoff sim signoff/avelo.toml noise_slow --corner tt --samples 0` | schematic |
| supply-good | `make supply-good` at commit 9276091: avelo_bias alone, the whole cube of process, passives and temperature | schematic |
| model | `signoff sim signoff/avelo.toml model --corner tt,slow,fast --at vdd=2.7,3.6 --at temp=-40,125 -j 2` at commit c99d01e (the model bench, 12 points, no mismatch) | model, beside the extracted transistors |
| psrr | `signoff sim signoff/avelo.toml psrr --corner tt,slow,fast -j 4 --samples 0` (12 points, no mismatch) and `signoff sim signoff/avelo.toml psrr --corner tt --at vdd=3.3 --at temp=27 --samples 10 -j 1`, at commit bdc2a81 (the CM amplifiers' bias held to avdd by 5 pF) | extracted |

The integrator cell was redrawn symmetric by side at commit dcede77 (docs/layout.md), with Cm cut
from 54 to 53 um square to keep the cutoff centred. The runs plots, mismatch, crossings, adc_reset
and model above were made on the cell before that redraw, and their figures are that cell's; CI's
and psrr's figures are the redrawn cell's.

The records of these runs are in Recorded runs (sections Mismatch sweep of the cutoff at tt,
schematic; Datasheet curves; Crossings; ADC with a resetting sampling capacitor; Light-load noise;
Supply-good thresholds over the whole cube; CI's run of commit c350da7 on a clean clone; Solved operating points).

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| avdd, avss | supply | 2.7 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply of `range` and `bias_ok` |
| inp, inn | in | avdd | differential input, centred on vcm (within 50 mV), from a 1 kohm source |
| outp, outn | out | avdd | differential output into the ADC's 2 pF per side; the outputs are the integrator nodes (about 1/gm: 51 kohm fast, 510 kohm light-load), so the ADC's sampling capacitor must stay connected or track without being reset between samples (see ADC interface below) |
| vcm | in | avdd | the ADC's common-mode reference, 1.0 V; sets the output common mode; gates only |
| range | in | dvdd | 1 = fast (1 MHz), 0 = light-load (100 kHz); light-load while dvdd is absent |
| bias_ok | out | dvdd | high once avdd is above the supply-good threshold and the reference current is above half its final value; the threshold is 2.48 V rising and 2.42 V falling at tt, and its static rise spans 2.21 to 2.94 V over process, passives and temperature (supply-good, schematic) |
| clk, ready | in, out | dvdd | the range controller's clock and its settled flag; avelo_ctrl (rtl/avelo_ctrl.sv) counts 200 cycles after a change to fast and 1000 after a change to light-load and after each rise of bias_ok in either range, sized for clk at 20 MHz; clk runs from 1 to 20 MHz (ctrl_bench, failures = 0, at both ends; the waits are 20 times longer at 1 MHz). Through the kit's stock OpenROAD flow at 20 MHz with a 5% derate: setup slack 39.19 ns, hold slack 0.118 ns, no routing violation (`signoff sim signoff/avelo.toml ctrl_flow`). In the func run it drives `range` by d_cosim, and ready rises 10.00 us after the change to fast and 50.00 us after the change to light-load (`make run` at tt, extracted) |

## Operating conditions

| condition | value |
|---|---|
| avdd | 2.7 to 3.6 V |
| dvdd | 1.08 to 1.32 V, either supply first |
| temperature | -40 to 125 C |
| source | 1 kohm differential (500 ohm a side), centred on vcm within 50 mV |
| load | 2 pF from each output to avss |
| input swing | 1.2 Vpp differential (the THD condition) |

## Performance

Limits are the specification's. Ranges run over the corners and points that the run lists.

| figure | fast range | light-load range | limit | run | source |
|---|---|---|---|---|---|
| -3 dB frequency at tt, no mismatch | 0.944 MHz | 92.3 kHz | | plots | extracted |
| -3 dB frequency, slow corner, 125 C, 2.7 V, no mismatch | 761 kHz | 74.8 kHz | | plots | extracted |
| -3 dB frequency, fast corner, -40 C, 3.6 V, no mismatch | 1.170 MHz | 113.9 kHz | | plots | extracted |
| -3 dB frequency with mismatch, 12 points, 10 samples each | 0.757 to 1.227 MHz | 74.0 to 119.6 kHz | 0.65 to 1.35 MHz; 65 to 135 kHz | CI | extracted |
| -3 dB frequency, model against transistors, 12 points | 0.008 to 0.042% apart (761.5 kHz to 1.170 MHz) | 74.8 to 114.0 kHz (model) | 4% (fast range) | model | model |
| -3 dB frequency sigma from mismatch, tt | 21.5 kHz (2.28%) | 2.17 kHz (2.36%) | | mismatch | extracted |
| the same, predicted by the model's pair runs | 22.7 kHz (2.41%) | 2.17 kHz (2.35%) | | mismatch | model |
| -3 dB frequency sigma from mismatch, slow corner, 2.7 V, -40 C (redrawn cell) | 24.0 kHz (2.94%) | 2.44 kHz (3.06%) | | mismatch, slow and fast | extracted |
| the same, predicted by the model's pair runs | 25.2 kHz (3.09%) | 2.47 kHz (3.09%) | | mismatch, slow and fast | model |
| -3 dB frequency sigma from mismatch, fast corner, 3.6 V, 125 C (redrawn cell) | 18.2 kHz (1.62%) | 1.81 kHz (1.66%) | | mismatch, slow and fast | extracted |
| passband peaking | 0.000 to 0.112 dB | 0.001 to 0.140 dB | | plots | extracted |
| gain at 1 kHz (fast) and 100 Hz (light-load) | -0.006 to -0.008 dB | -0.006 to -0.008 dB | | plots | extracted |
| THD, 1.2 Vpp at 200 kHz | -78.8 to -56.1 dB (worst slow, -40 C, 2.7 V) | not measured | -45 dB (stretch -55 dB) | CI | extracted |
| output noise, 1 kHz to 2 MHz | 161 to 229 uV rms (worst fast, 125 C, 2.7 V); 190 uV at tt | 259 uV rms at tt | 250 uV, fast range | CI, plots; noise_slow | extracted; schematic |
| supply current from avdd, 3.3 V, 27 C | 94.7 uA | not measured | 110 uA, fast range | CI | extracted |
| output offset sigma, untrimmed, tt | 5.71 mV (30 samples) | 16.81 mV (30 samples) | 5 mV (stretch) | CI | extracted |
| CM-loop phase margin, node pair M, 2 pF load | 91.5 to 92.2 deg | 90.05 to 90.07 deg | 50 deg | CI | extracted |
| CM-loop phase margin, node pair O, 2 pF load | 91.2 to 92.2 deg | 90.1 to 90.4 deg | 50 deg | CI | extracted |
| CM-loop phase margin, outputs unloaded, M and O | 91.5 to 92.2, 65.4 to 67.4 deg | 90.05 to 90.07, 90.4 to 90.7 deg | 45 deg (own rows) | CI | extracted |
| start-up, worse of a 20 us ramp and a release from zero current, with `range` held fast | 21.843 us at most (slow corner) | settles later (the output common mode); not measured | 50 us | CI | extracted |
| avdd at bias_ok's rise (20 us and 1 ms ramps), at its fall | 2.46 to 2.65 V; 2.38 to 2.49 V | | 2.25 to 2.7 V; above 2.25 V | CI | extracted |
| output's error at ready's rise, 12 points: after a change into the range; after a power-up in it | 0.0005 mV or less; 0 mV | 0.0001 mV or less; 0.0019 mV or less | 6 mV (own rows) | ready | extracted |
| settling to 6 mV, 12 points: after a change into the range (from the range pin's move); after a power-up in it (from bias_ok's rise) | 3.31 to 6.23 us; 4.94 to 13.15 us | 1.16 to 1.64 us; 6.08 to 16.91 us | ready's wait: 10 us; 50 us (own rows) | ready | extracted |
| supply rejection, avdd to the differential output, least from 1 kHz to 3 MHz, 12 points, no mismatch | 60.5 to 60.9 dB | 52.1 to 52.9 dB | 50 dB (own rows) | psrr | extracted |
| the same with 10 mismatch samples, tt | 52.4 to 61.2 dB | 47.0 to 53.5 dB | | psrr | extracted |
| supply rejection, avdd to the output common mode, 12 points | 21.6 to 22.7 dB | 20.4 to 20.8 dB | 20 dB (own rows) | psrr | extracted |

The offsets come from a solved operating point in each sample, so all 30 samples of both ranges
ran. The light-load offset misses the 5 mV stretch aim because one slice carries that range alone.
The outputs' CM-loop margin unloaded in fast range fell from 78.5 to 80.3 deg on the cell before
the redraw to 65.4 to 67.4 deg on the redrawn one (45 deg asked). THD and supply current have no light-load bench.

## Response, noise and mismatch

![Magnitude response of both ranges](avelo_response.png)

Magnitude response relative to DC, fast range (left) and light-load (right), at tt and at the two
extremes of the cutoff, extracted, no mismatch. Generated by `make plots` (tools/plots.py response)
from the response that ac_fast and ac_slow wrote in the plots run.

![Output noise density, fast range](avelo_noise.png)

Differential output noise density of the fast range at tt, 3.3 V, 27 C, extracted. Generated by
`make plots` (tools/plots.py noise) from noise_fast's density in the plots run.

![Cutoff with mismatch](avelo_mismatch.png)

-3 dB frequency over 200 mismatch samples at tt, 3.3 V, 27 C, extracted, with the specification's
limits. Drawn by tools/plots.py mismatch from the mismatch run. In the schematic run the two
ranges' samples correlate closely (0.98), so the spread comes from draws that both ranges share.

## Stopband

The highest response from 10 f0 to 100 f0 sits near -39 dB in fast range and -41 to -48 dB in
light-load, not the -40 and -60 dB of an ideal second-order lowpass. Each input pair's Cgs/2
bridges its gates, and in the swapped connection one gate of integrator M's pairs is the output,
so the input reaches the output through about 30 fF. The curves above show the transmission zero
this makes, at 6.7 to 8.9 MHz in fast range and 2.0 to 2.7 MHz in light-load (plots, extracted).

| point | fast range | light-load range | run | source |
|---|---|---|---|---|
| tt, 27 C, 3.3 V | -39.2 dB | -44.0 dB | plots | extracted |
| slow, 125 C, 2.7 V | -39.6 dB | -47.7 dB | plots | extracted |
| fast, -40 C, 3.6 V | -38.9 dB | -40.6 dB | plots | extracted |
| the four crossings | -39.0 to -39.7 dB | -40.6 to -47.8 dB | crossings | extracted |
| tt, 200 mismatch samples | -37.9 to -37.2 dB | -43.2 to -40.4 dB | mismatch, schematic | schematic |

## ADC interface

The outputs have the integrators' impedance (about 51 kohm in fast range and 510 kohm in
light-load), so the ADC must keep its 2 pF connected, or track without resetting it between
samples. With the 2 pF fixed the gain at f0/5 is -0.007 dB. An ADC that tracks through 200 ohm
for half of each period and resets its capacitor to 1.0 V while it holds costs gain in proportion
to fs C/gm (adc_reset run, tt, extracted):

| range | 250 kS/s | 1 MS/s | 4 MS/s |
|---|---|---|---|
| fast (f0/5 = 188 kHz) | -0.15 dB | -0.27 dB | not finished |
| light-load (f0/5 = 18.8 kHz) | -0.43 dB | -0.95 dB | not finished |

## Start-up and range change

bias_ok rises once avdd is above the supply-good threshold and the reference current is above
half its final value. With `range` held fast, the filter is settled (bias current within 5% of its
final value and output common mode within 20 mV of vcm) 21.843 us at most, at the slow corner,
after the start of a 20 us supply ramp or a release from zero current (CI's run of a2f2696 in the
README, extracted); in light-load, the range that avelo_ctrl holds through reset, the output
common mode settles later. Over the whole cube of process, passives and temperature the
threshold's static rise spans 2.21 to 2.94 V (supply-good, schematic), wider than the window from
2.25 V to the least supply; at the three corners without mismatch and at the four crossings it
stays inside it. With mismatch, parts at the slow corner, 125 C, can rise above 2.7 V; on a 2.7 V
supply their bias_ok and ready never rise.

The benches ready_light and ready_fast power the whole filter up on a 20 us ramp of both supplies
(reset released at 21 us), with 0.3 V differential held at the input, in light-load and with fast
asked for, and change range at 78 us; avelo_ctrl at a 20 MHz clk, the shortest waits, says when
ready rises. At ready's rise the differential output is within 0.0019 mV of its settled value at
every one of the 12 points (limit 6 mV, 1% of the 0.6 V peak full scale). The filter settles to
6 mV in 3.31 to 6.23 us (worst slow, -40 C, 2.7 V) after a change to fast (ready waits 10 us) and 1.16 to 1.64 us after a change to
light-load, and in 6.08 to 16.91 us after bias_ok's rise in a power-up in light-load and 4.94 to 13.15 us in
a power-up with fast asked for (ready waits 50 us in each; `signoff sim signoff/avelo.toml ready_light ready_fast` at the 12 points, extracted). The budget of
5 us to fast (AVELO architecture, Budgets) is missed at -40 C at tt and at the slow corner; ready's wait covers it.
The func bench requests light-load, fast and light-load again; avelo_ctrl, in the run by d_cosim,
drives `range` and each window opens at ready's rise. In those windows the passband gain at f0/5
is +0.018 to +0.042 dB at tt, -0.034 to -0.014 dB at slow and +0.042 to +0.066 dB at fast, and the
ripple at 10 f0 over the signal is 0.55 to 0.58% at tt, 0.43 to 0.68% at slow and 0.38 to 0.78% at
fast (limit 3%; CI's run of 69161cc, extracted; docs/runs.md).
At a slower clk each wait is longer in proportion.

## Area

The drawn integrator cell avelo_integ measures 516.26 x 109.70 um (56,634 um2, signoff's
avelo_integ.area_um2 for the layout of commit 79631fc), the bounding box of
build/layout/avelo_integ.gds from `make layout`. It grew from 44,760 um2 when its lanes were
redrawn symmetric by side (docs/layout.md). The IP places it twice. The rest is not drawn, so the
IP's area is an estimate:

| part | basis | area |
|---|---|---|
| two avelo_integ | drawn, 2 x 56,634 um2 | 113,270 um2 |
| Cm, two cap_cmim of 53 x 53 um | each plate with a 2 um margin, 57 x 57 um | 6,500 um2 |
| MOS of avelo_bias, avelo_cbias, avelo_ls | 472 um2 of gate area (W x L from the netlists) times 16.0, the first drawn cell's ratio of its box to its own gate area (44,760 / 2,796 um2) | 7,550 um2 |
| rppd of avelo_bias | 6,176 um of 0.5 um wide resistor laid in strips at an assumed 1.5 um pitch | 9,260 um2 |
| wiring between the blocks | 10% of the above | 13,660 um2 |
| IP, estimated | | about 150,000 um2 (0.150 mm2) |

Most of the area is the two integrator cells, whose box is about 20 times their devices'
gate area. The AVELO architecture (section Budgets) aimed at 0.05 mm2 for the core, most of it
Cm; the drawn cell alone is more than that.

## Topology comparison

THD at 1.2 Vpp differential and 200 kHz from the model, with each gm's transfer placed in the
swapped connection (the design) and in the conventional one (model run, 12 points):

| range | swapped | conventional |
|---|---|---|
| fast | -56.1 to -79.8 dB | -11.7 to -20.3 dB |
| light-load (200 kHz is twice its cutoff) | -36.8 to -56.0 dB | -31.2 to -43.3 dB |

In the fast range each gm of the swapped biquad sees only the small difference of its input and
the output (77 to 113 mV peak in integrator M), where a conventional gm sees its whole 0.6 V peak
node pair, beyond the pair's linear range. Against the transistors at tt the model's THD is within
1.5 dB (their HD2, which the model does not carry, makes the difference when hot); docs/model.md
has the table by point.

## Not yet measured

- Light-load THD and supply current.
- The mismatch sweep at the slow and fast corners (run at tt only, extracted and on the schematic).
- Offset sigma of the light-load range as a signoff figure, over all 30 samples.
