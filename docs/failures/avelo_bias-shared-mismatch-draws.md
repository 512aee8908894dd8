# avelo_bias: m= on kit devices gave one mismatch draw for several units

**Symptom.** The core device MP2 (m=4), the start-up sense device MSENSE (m=3) and the detector
replica MP3 (m=2) each took one mismatch draw for all their units, so the f3db rows' samples
did not show the reference's true spread.

**Cause.** The kit's MOS scale m= multiplies one instance; its mismatch parameters are drawn once.

**Fix.** Repeated instances: MP2a-d, MSENSEa-c, MP3a-b, each its own draw.

`signoff sim signoff/avelo.toml ac_fast --corner tt -j 2` and the same for ac_slow (10 mismatch
samples at each point; schematic):

| point | fast range before (kHz) | after (kHz) | light-load before (kHz) | after (kHz) |
|---|---|---|---|---|
| -40 C, 2.7 V | 910.6-1026.0, sigma 34.1 | 892.8-995.7, sigma 28.9 | 89.42-100.36, sigma 3.23 | 88.26-98.10, sigma 2.88 |
| -40 C, 3.6 V | 916.2-1031.8, sigma 34.2 | 898.4-1001.5, sigma 29.0 | 90.10-101.04, sigma 3.23 | 88.96-98.79, sigma 2.88 |
| 125 C, 2.7 V | 883.5-945.9, sigma 18.3 | 873.5-935.9, sigma 16.6 | 86.33-92.26, sigma 1.75 | 85.69-91.70, sigma 1.67 |
| 125 C, 3.6 V | 887.9-950.3, sigma 18.3 | 877.9-940.4, sigma 16.6 | 86.71-92.65, sigma 1.75 | 86.07-92.08, sigma 1.66 |

Four independent units average their errors, so the spread narrows by about 10 to 15%; with
10 samples a sigma is known to about 25%, so this says only that the shared draw did not hide
a wider spread.
