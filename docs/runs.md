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

## Crossings

`make crossings` was started on the final netlist and had not finished when this work stopped,
so no crossing result is recorded yet.

## Slow corner on the extracted cell

`signoff sim signoff/avelo.toml thd_fast cmfb_fast cmfb_noload --corner slow` on the final netlist: THD -56.2 dB worst (-40 C, 2.7 V); CM loop margins 88.3 deg (M) and 88.9 deg (O) loaded, 78.7 deg or more unloaded, both ranges, at all four points.
