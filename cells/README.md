# Leaf cells

The xschem schematics here are the sources of the leaf cells. Each device has its sizing reason
beside it as a text; `make netlists` writes their netlists into build/netlists. avelo_gm,
avelo_gm_slice, avelo_cmfb, avelo_cbias and avelo_ls are drawn with wires, supplies at top and
bottom and the differential halves mirrored. avelo_bias is still the grid of labelled devices of
the first cut and waits for its redraw.
