# avelo_integ layout

The integrator cell, two avelo_gm and their avelo_cmfb, drawn by one KLayout script with IHP's
PCells (`layout/avelo_integ.py`; `make layout` writes build/layout/avelo_integ.gds).

![avelo_integ layout](avelo_integ_layout.png)

Drawn layout of avelo_integ (wells, diffusion, poly, Metal1 to Metal5), from
`make docs/avelo_integ_layout.png`.

## Floorplan

| part | where | what |
|---|---|---|
| slice tiles avelo_gm_slice_a, avelo_gm_slice_b | 43.0 x 43.1 um, each placed 10 times | NMOS sinks and switches at the bottom, the input pair in its own well on cs, the band of signal lanes above it, tail and switches, PMOS sources and cascodes at the top; P half left, N half right, mirrored; the two tiles differ only in which lane each input gate's column reaches |
| array | two rows of twelve tiles | A and B slices in a checkerboard, every other tile mirrored; slice 1 of gm_a and of gm_b side by side at the centre of row 1; a dummy tile (every device shorted to its supply) at each end of each row |
| lanes | Metal4, across each row | one lane for each tile port (A and B lanes for p, n, vpt, vps, vgn; a second lane for en and en_b that slice 1 takes instead, at avdd and avss), and shield lanes fed from the risers; each tile drops a via3 on its own |
| gm bias | 68 x 20.5 um, below each end of the array (gm_b's mirrored) | the 11 shared devices of one avelo_gm in three rows |
| CMFB | 176 x 21.3 um, below the centre | 51 devices; loads X D Y D X mirrored about the centre, the 18 output-diode units beside the mirror; input pairs MA1 MA2 MB2 MB1 (sense devices at the ends, reference devices in the middle, one centroid) in two wells on their tails; zp and zn on short tracks to risers mirrored about the pairs' centre; tails A and B interleaved around the reference, three CM sources at each end |
| risers | Metal5, up over the array | every net between the blocks and the lanes; the ports are labelled at their top ends |

Inside the tile and the blocks: Metal1 source/drain strips and gate lines, Metal2 bars over the
fingers and tracks in the channel above each row, Metal3 stubs and columns between them.

## Lanes

Every differential pair of nets is drawn so that its two sides have the same neighbours, and so
the same capacitance to each supply and to each bias line. A lane runs 1 mm (two rows of 516 um).

| lanes, bottom to top | where in the tile | why |
|---|---|---|
| vgn A, vcm_ctl, vgn B | the sinks' channel | each gm's sink bias between the shared CM control |
| avss, xp, xn, avss, yp, yn, avss, zn, zp, avss, on a 1.5 um pitch | a band just above the input pair, below the tail row | each pair side by side between two avss shields; the tile has only mirrored metal under the band, and the zn and zp columns cross all of it |
| avdd, vps A, vpt A, avdd, vpt B, vps B, avdd, then en_b and slice 1's avss2 | the tail row's channel | each gm's PMOS gate lines with the same neighbours, shielded by avdd so that they follow it |

The input gate columns run up from the pair to their own lane only: in an A tile xp's is the
shortest and yp's crosses the x lanes; in a B tile xn's crosses xp's lane and yn's crosses the x
lanes and yp's. Each x or y net so crosses the same shields and the other pair's two sides alike.

The first redraw balanced the signal lanes alone and still gave 33 dB of supply rejection: the
tails' gate lines of gm_a and gm_b had different neighbours (ibias_a 219 fF to avss, ibias_b the
same to vps of gm_a). In the swapped connection gm_a's gates are all on the + side and gm_b's on
the - side, so unequal ripple on the two gm's tails reaches the output as a differential signal
(docs/failures/avelo_integ-supply-ripple.md).

**Names for Newton's start.** The well net of slices 2 to 10 of each gm (the input pair's common
source, its well and the tail's drain) is written in the top cell as Metal3 text, not a pin,
xgm_a_xs2_cs to xgm_b_xs10_cs in the order the tiles are placed, as the schematic names slice
1's. The extraction keeps these names, so the filter's nodeset (spice/avelo_opstart.spice) reaches
them; slices 2 to 10 are otherwise interchangeable to LVS and their nets are named by coordinates
(docs/failures/operating-point.md). With them LVS still matches uniquely, and ac_fast at tt gives
957.0397 kHz and -39.973 dB as before (`signoff sim signoff/avelo.toml ac_fast --corner tt
--samples 0 --at vdd=3.3 --at temp=27`, extracted).

## Results

`signoff run signoff/avelo_integ.toml --only drc,lvs,pex -j 2` on the layout of commit 79631fc;
extracted, C only.

| figure | value |
|---|---|
| DRC (kit's KLayout deck) | 0 violations |
| LVS (Magic, netgen) | match: 513 devices, 18 ports; the 88 dummy devices dropped as shorted |
| size | 516.3 x 109.7 um, 56,634 um2 (44,760 um2 before the redraw) |
| wiring capacitance, all nets (avelo_integ.wiring_fF) | 6397 fF (5562 fF before) |

## Port capacitances by side

After the redraw, `make portcap` on the layout of commit 79631fc (extracted, C only):

| pair | side | to avdd fF | to avss fF | to the other side fF | total fF |
|---|---|---|---|---|---|
| x | xp | 2.0 | 57.0 | 44.2 | 122.8 |
| x | xn | 1.3 | 58.5 | 44.2 | 122.7 |
| x | xp - xn | 0.7 | -1.4 |  | 0.1 |
| y | yp | 1.2 | 60.2 | 43.9 | 124.1 |
| y | yn | 1.6 | 62.0 | 43.9 | 124.6 |
| y | yp - yn | -0.4 | -1.7 |  | -0.5 |
| z | zp | 15.1 | 102.4 | 42.9 | 219.8 |
| z | zn | 16.1 | 104.6 | 42.9 | 213.8 |
| z | zp - zn | -1.0 | -2.1 |  | 6.0 |

Every side is within 2.1 fF of the other to each supply. Each pair now has about 44 fF between its
sides, where the old lanes had 32 fF (x) and 2 fF (y, z).

Before the redraw, `make portcap` at commit 8e02788: `signoff extract signoff/avelo.toml avelo_integ` (C only), then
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
  in both instances (supply rejection 33.1 dB in fast range at tt, extracted; docs/runs.md,
  Supply rejection). Balancing these alone left 33 dB; the larger path was the two gm's bias
  lanes (Lanes, above).
- x: equal to avdd; xn has 29 fF more to avss.
- z: zp 9 fF more to avdd, zn 20 fF more to avss.
- z is also the CM amplifier's input pair (the gates of MA1 and MB1). Its other nets (the tails
  ta and tb, the mirror nx, the output cmo) are not a pair of ports, so the CM amplifier shows
  here only as z.
- A total counts every capacitor on the net, the other side's included.
