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

## Port capacitances by side

`make portcap` at commit 8e02788: `signoff extract signoff/avelo.toml avelo_integ` (C only), then
`python3 -m avelo.portcap build/portcap/avelo_integ.spice`. This is the netlist that every bench of
`signoff/avelo.toml` simulates: byte for byte the avelo_integ.spice that a psrr run extracts and
simulates. Extracted; the layout of `layout/avelo_integ.py` as last changed in commit 4611f0c,
before the symmetric redraw.

| pair | side | to avdd fF | to avss fF | to the other side fF | total fF |
|---|---|---|---|---|---|
| x | xp | 7.0 | 16.4 | 32.2 | 116.8 |
| x | xn | 7.3 | 45.6 | 32.2 | 108.2 |
| x | xp - xn | -0.3 | -29.2 |  | 8.6 |
| y | yp | 17.2 | 37.4 | 1.8 | 119.1 |
| y | yn | 51.9 | 5.8 | 1.8 | 127.2 |
| y | yp - yn | -34.8 | 31.7 |  | -8.2 |
| z | zp | 25.9 | 55.3 | 1.7 | 207.7 |
| z | zn | 17.1 | 75.4 | 1.7 | 194.7 |
| z | zp - zn | 8.7 | -20.1 |  | 13.0 |

- y: yn has 35 fF more to avdd than yp, and yp 32 fF more to avss. The y ports are the outputs
  in both instances, so this is the largest path from avdd ripple to the differential output
  (supply rejection 33.1 dB in fast range at tt, extracted; docs/runs.md, Supply rejection).
- x: equal to avdd; xn has 29 fF more to avss.
- z: zp 9 fF more to avdd, zn 20 fF more to avss.
- z is also the CM amplifier's input pair (the gates of MA1 and MB1). Its other nets (the tails
  ta and tb, the mirror nx, the output cmo) are not a pair of ports, so the CM amplifier shows
  here only as z.
- A total counts every capacitor on the net, the other side's included. yp and zp come out 2 and
  5 fF above the wiring table in Results (117 and 203 fF).
