# thd_fast on the schematic stalls in ngspice's KLU solver with the swapped connection

**Symptom.** `signoff sim signoff/avelo.toml thd_fast --corner tt --samples 0 --schematic` (the
whole filter from its schematics, no extraction) did not end within 30 minutes at three of its
four points, where the run with the extracted integrator cell takes about 3 minutes. The same
schematic with the conventional connection (gm_a on x+ against x-, gm_b on y- against y+) ended
all four points in about 4 minutes.

**Runs.** Commit 213acb3, ngspice 45, one thread. Each deck is the run.sp and cells.spice of
`signoff sim signoff/avelo.toml thd_fast --corner tt --samples 0 --schematic --at vdd=2.7 --at
temp=-40` (or the same without `--schematic`), run alone in ngspice with a shorter stop time and
`rusage` after it; the tran keeps the bench's 10 ns maximum step. Counts are ngspice's own:

| deck (tt, 2.7 V, -40 C) | solver | span | accepted | rejected | Newton iterations | analysis |
|---|---|---|---|---|---|---|
| schematic, swapped (the bench) | KLU | 0 to 0.5 us | 345 | 110 | 18,240 | 139 s |
| schematic, conventional connection in both integrators | KLU | 0 to 5 us | 614 | 88 | 2,605 | 19.5 s |
| schematic, swapped | Sparse 1.3 | 0 to 1 us | 135 | 0 | 393 | 3.1 s |
| schematic, swapped | Sparse 1.3 | 0 to 25 us | 2,615 | 84 | 8,655 | 86 s |
| extracted cell, swapped | KLU | 0 to 1 us | 135 | 0 | 396 | 5.7 s |
| extracted cell without any of its 2,637 capacitors | KLU | 0 to 1 us | 135 | 0 | 394 | 7.0 s |
| schematic, swapped in integrator M only (O conventional) | KLU | 0 to 0.3 us | 148 | 42 | 7,514 | 54 s |
| schematic, swapped in integrator O only (M conventional) | KLU | 0 to 1 us | 135 | 0 | 396 | 4.3 s |
| schematic, swapped, every net of the cell given the extracted cell's wire capacitance to avss | KLU | 0 to 0.1 us | 76 | 22 | 3,750 | 30 s |
| schematic, swapped, each multi-finger device drawn as single-finger devices, as the layout has them | KLU | 0 to 1 us | 135 | 0 | 395 | 7.0 s |
| the same, split in avelo_gm only / in avelo_gm_slice only | KLU | 0 to 0.1 us | 40 / 56 | 9 / 15 | 1,588 / 2,716 | 17 / 38 s |
| schematic, swapped, supplies at their value from t = 0 (no ramp) | KLU | 1.5 to 2 us | 91 | 18 | 2,616 | 30 s |

The wire capacitances added in that trial were those of the extracted cell's named nets (cmi and
cmo 670 fF at the CM node, vps 510 fF, ibias 497 fF, vgn 420 fF, the ports 120 to 220 fF, the CM
amplifier's nodes 63 to 100 fF, each slice's nets 0.4 to 21 fF). Tried one group at a time with
integrator M swapped (the CM node alone, the CM node with the ports, the avelo_gm nets, the slice
nets, the CM amplifier's nets), each left the run as slow: 1,045 to 3,823 Newton iterations in its
first 0.1 us, against 1,230 without them.

**Cause.** The linear solver, not the circuit:

- With KLU the swapped schematic takes about 40 Newton iterations a time point, and its least
  steps are 156 and 312 ps exactly: the 10 ns step cut by eight twice after failed Newton solves
  and doubled again, not steps set by truncation error. With Sparse 1.3 the same deck takes 3 Newton iterations a point, rejects none
  in the first microsecond and holds the 10 ns maximum step, as the extracted cell does with KLU.
- No node rings. Every saved node over the first 0.5 us (the outputs, M, both CM nodes, the
  nets of the first slices of both integrators, the CM amplifiers' nets, the bias lines) rises smoothly with
  the supply, with no alternation from step to step.
- It is not the missing wire load. The schematic with the extracted cell's wire capacitance on
  every named net stays as slow, and the extracted cell with all its capacitors removed runs as
  fast as with them.
- What changes it is the structure of the matrix. Drawing the schematic's multi-finger devices
  as single-finger devices, as the layout does, changes no device and no node voltage, yet with KLU
  it runs like the extracted cell. Splitting only one level does not. ngspice refactors the KLU
  matrix at each Newton iteration with the pivot order of its last full factorisation and, unlike
  Sparse 1.3, does not check the pivots' size. An order that no longer suits the matrix then
  gives inaccurate Newton steps. This mechanism is a reading consistent with the runs; which
  pivot goes small was not shown.
- With the supplies at their value from t = 0, KLU's operating point printed 'singular matrix:
  check node xdut.xcore.xint_o.xgm_a.vgn' (the fold sinks' gate, a cascoded diode node) before
  dynamic gmin stepping reached it. The tran then ran at 11 iterations a point from 1 to 1.5 us
  and at 24 from 1.5 to 2 us, so the trouble is not confined to the supply ramp.
- The swapped connection of integrator M alone brings it on; that of O alone does not.

The whole 25 us deck with KLU, stopped at 20 minutes, had reached 3 us at both -40 C points, and
15 us (2.7 V) and 10 us (3.6 V) at 125 C. At 125 C its first 2 us ran at 3 iterations a point; it
slowed from the middle of the supply ramp on, to about 45 iterations a point after it
(docs/runs.md).

**Fix.** thd_fast takes the Sparse solver (`option sparse` before its tran), as integ_gm and the
noise benches already do; no device, size or wire load changed. `signoff sim signoff/avelo.toml
thd_fast --corner tt --samples 0 --schematic --at vdd=V --at temp=T` at commit 7265d62 ends every
point in 81 to 100 s: THD -64.03 dB (2.7 V, -40 C), -64.31 dB (3.6 V, -40 C), -76.91 dB (2.7 V,
125 C) and -75.38 dB (3.6 V, 125 C), with HD2 at -177 to -179 dB, the exactly symmetric
schematic's residue. On the extracted cell the figures equal KLU's to the printed digit (-60.846,
-61.081, -72.53 and -71.612 dB) in 176 to 180 s against 138 to 161 s with KLU.

**What remains.** margin_fast (`make margins`, on the schematic) runs the same transient with
KLU and was not run here; it may stall the same way. The other transient benches (func, startup,
offset_fast, offset_slow, idd_fast) run on the extracted cell in CI and were not tried on the
schematic.

## The same stall in func on the redrawn cell

**Seen.** CI's run of commit 7335d83: func at the slow corner had not finished after its 30
minutes, and func at tt took 1508 s against 900 to 990 s on the cell before the redraw; the
extracted netlist of the redrawn cell, on KLU, ran into the same slow Newton as the swapped
schematic above. **Cause.** KLU on this matrix, as above; not shown to which pivot. **Evidence.**
The run's own deck at slow, stopped at 30 us and run alone: Sparse ended in 115 s, KLU had not
reached 30 us after 150 s. **Fix.** func takes Sparse (commit c350da7); in CI's run of c350da7 its
three runs took about 19 minutes each and met every row (docs/runs.md).
