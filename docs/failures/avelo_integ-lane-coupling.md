# avelo_integ: signal lanes coupled across the array

Symptom: the first drawn cell passed DRC and LVS, but its extraction gave 553 fF on zp and
369 fF on zn, 230 fF of it from zp to zn, and 214 fF from xp to yn (an input of integ M to its
output).

Cause: all 21 Metal4 lanes sat on a 0.5 um pitch, and each runs 1 mm (two rows of 516 um).
zp and zn were neighbours, and so were the A and B lanes of each gm input, which are x and y
nets of the integrator.

Fix: the six signal lanes keep 1.6 um from any other lane, the x lanes are grouped apart from
the y lanes with an avss shield lane between them, and zp and zn sit at the two ends of the tile.
zp 192 fF, zn 188 fF, zp to zn 1.7 fF, xp to yn 1.0 fF (`signoff run signoff/avelo_integ.toml
--only pex`, extracted). Still above the schematic's wire estimates; a shorter array (taller
tiles) would be the next step.
