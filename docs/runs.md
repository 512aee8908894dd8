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
