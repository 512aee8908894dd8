# Leaf cells

The xschem schematics here are the sources of the leaf cells, each drawn with wires, supplies at
top and bottom and the differential halves mirrored. Each device has its sizing reason beside it
as a text; `make netlists` writes their netlists into build/netlists.
