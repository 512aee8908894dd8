# avelo_integ layout

The integrator cell, two avelo_gm and their avelo_cmfb, drawn by one KLayout script with IHP's
PCells (`layout/avelo_integ.py`; `make layout` writes build/layout/avelo_integ.gds).

![avelo_integ layout](avelo_integ_layout.png)

Drawn layout of avelo_integ (wells, diffusion, poly, Metal1 to Metal5), from
`make docs/avelo_integ_layout.png`.

## Floorplan

| part | where | what |
|---|---|---|
| slice tile avelo_gm_slice | 43.0 x 31.6 um, one cell placed 20 times | NMOS sinks and switches at the bottom, the input pair in its own well on cs, tail and switches, PMOS sources and cascodes at the top; P half left, N half right, mirrored |
| array | two rows of twelve tiles | A and B slices in a checkerboard, every other tile mirrored; slice 1 of gm_a and of gm_b side by side at the centre of row 1; a dummy tile (every device shorted to its supply) at each end of each row |
| lanes | Metal4, across each row | one lane for each tile port (A and B lanes for p, n, vpt, vps, vgn; a second lane for en and en_b that slice 1 takes instead, at avdd and avss); each tile drops a via3 on its own |
| gm bias | 68 x 20.5 um, below each end of the array (gm_b's mirrored) | the 11 shared devices of one avelo_gm in three rows |
| CMFB | 176 x 21.3 um, below the centre | 51 devices; loads X D Y D X mirrored about the centre, the 18 output-diode units beside the mirror; input pairs A B B A in wells on their tails; tails A and B interleaved around the reference, three CM sources at each end |
| risers | Metal5, up over the array | every net between the blocks and the lanes; the ports are labelled at their top ends |

Inside the tile and the blocks: Metal1 source/drain strips and gate lines, Metal2 bars over the
fingers and tracks in the channel above each row, Metal3 stubs and columns between them.

## Signal lanes

A lane runs 1 mm (two rows of 516 um), so the lanes of the signal nets keep 1.6 um at least from
any other lane: the x inputs (p of gm_a, n of gm_b) together, the y inputs apart from them
across an avss shield lane, zp and zn at the two ends of the tile. The first cut had every lane on
a 0.5 um pitch; see the failure note avelo_integ lane coupling.

## Results

`signoff run signoff/avelo_integ.toml --only drc,lvs -j 2`, then `--only pex`; extracted, C only.

| figure | value |
|---|---|
| DRC (kit's KLayout deck) | 0 violations |
| LVS (Magic, netgen) | match: 513 devices, 18 ports; the 88 dummy devices dropped as shorted |
| size | 516.3 x 86.7 um, 44,760 um2 |
| wiring capacitance, all nets (avelo_integ.wiring_fF) | 5562 fF |

Wiring capacitance of the signal nets, summed from the capacitors of the extracted netlist
(to ground and to other nets):

| net | total fF | largest part |
|---|---|---|
| zp | 203 | avss 57, vbpc 33 |
| zn | 195 | avss 75, cmi 25 |
| xp | 117 | vbnc 35, xn 32 |
| xn | 108 | avss 46, xp 32 |
| yp | 117 | avss 38, en_b 32 |
| yn | 127 | avdd 52, vps of gm_b 37 |

Between signal nets: xp to xn 32 fF; every other pair (zp-zn, x to y, x or y to z) 2 fF or less.
The schematic's wire estimates in avelo_core (60 to 80 fF on the integrator nodes) are below
these figures.
