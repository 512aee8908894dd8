# Leaf cells

The xschem schematics here are generated: `make schematics` writes them from the device lists in
`tools/schematics/` (gm.py for avelo_gm and its slice, cmfb.py and cbias.py, bias.py and ls.py).
Every device pin sits on a net label, so the schematics have no wires. Each device has its sizing
reason beside it as a text. Change a cell in its generator, then run `make schematics`; a test
fails when a committed schematic differs from what its generator writes.
