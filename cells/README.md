# Leaf cells

avelo_cmfb is drawn in xschem: supplies at top and bottom, signal left to right, the two input
pairs mirrored, wires for local connections and labels only for ports and the internal nets'
names; the sizing reason of each group of devices sits beside it as a text. Its picture,
`docs/avelo_cmfb.png`, is the schematic as xschem prints it (`make docs/avelo_cmfb.png`).

The other xschem schematics here are generated: `make schematics` writes them from the device
lists in `tools/schematics/` (gm.py for avelo_gm and its slice, cbias.py, bias.py and ls.py).
Every device pin sits on a net label, so those schematics have no wires. Each device has its
sizing reason beside it as a text. Change such a cell in its generator, then run
`make schematics`; a test fails when a committed schematic differs from what its generator
writes.
