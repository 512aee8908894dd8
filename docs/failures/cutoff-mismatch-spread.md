# Cutoff spread from mismatch above its budget

The cutoff budget in the AVELO architecture (section Budgets) allows 3% of the cutoff for mismatch at 3 sigma, that is 1% sigma. The 200-sample sweep at tt on the schematic (`make mismatch CORNERS=tt SAMPLES=200 NETLIST=schematic JOBS="-j 2"`, docs/runs.md) gives 2.36% sigma in fast range and 2.41% in light-load.

- The fast-range and light-load cutoffs of each sample correlate at 0.98, and sample 30 is the least in both. So the spread comes from draws that both ranges share, not from the light-load range's single slice. The candidates are the reference in avelo_bias, Cm and the always-on slice 1. The sweep does not tell them apart.
- The rows still hold. In CI's run of 4061705 (extracted, 10 samples at each of the 12 points) the fast-range cutoff spans 0.746 to 1.220 MHz and the light-load one 73.3 to 118.6 kHz. That is 15% and 13% above the lower limits, and 10% and 12% below the upper ones.

Cause: not yet shown. Fix: none yet. A sweep with the mismatch of one block at a time (avelo_bias alone, then the slices) is the next run. The slow and fast corners and the extracted cell are not yet swept.
