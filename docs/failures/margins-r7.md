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

Status: not mended. Raising the input pair's and sources' area (lower 1/f and thermal noise)
and shortening the PMOS source at the same current are the next steps; the stack margins at every
point come from `make margins` (schematic, device probes) and are recorded in docs/runs.md when
run. The binding rows (noise_fast at most 250 uV) stay met.
