# Margins at the worst points (noise, stack headroom)

Symptom: the plan's second review asks for 10% inside the noise limit (225 uV) at every point
and 0.1 V on every stack at the swing's peaks. With the extracted integrator cell and the trimmed
bias resistor, `signoff sim signoff/avelo.toml noise_fast --corner tt` gave 229.5 uV at 125 C,
2.7 V before the trim (162.5 to 229.5 uV over the tt points); the first sign-off run gave 235 uV
there, and a least stack margin of 0.054 V on the output stack's PMOS source (slow, -40 C, 2.7 V).

Cause: the noise is set by the slices' input pairs and fold devices at their present sizes and
currents, and the PMOS source's margin by its 16 um long device at the low-supply cold point.
Both are fixed in the drawn slice tile, so a change means a new tile, a new array and a new
extraction.

Measured since: `make margins` (schematic, device probes, docs/runs.md) gives a least margin of
0.058 V on the output integrator's PMOS source at zn (slow, -40 C, 2.7 V); cold, every corner is
under 0.1 V (0.058 to 0.079 V), and at 125 C the fold sinks of the first integrator set it (0.096
to 0.119 V). No stack leaves saturation at any point.

Status: not mended. The PMOS source's Vdsat is set by its 1 um / 16 um size and its share of the
slice current; a wider device at the same current lowers Vdsat but adds its drain capacitance to
zn and its 1/f noise to the output, which is the row (noise_fast) already nearest its limit.
Raising the input pair's and sources' area (lower 1/f and thermal noise) together with a wider,
shorter PMOS source is the next step, and it means a new slice tile, array and extraction. The
binding rows (noise_fast at most 250 uV, thd_fast at most -45 dB) stay met.
