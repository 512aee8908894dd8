# Newton's operating point on KLU: 'singular matrix' at a PSP noise node

**Seen.** Trying to cut the operating point's cost (docs/runs.md, "Cost of a sign-off run"), the
small-signal and DC benches were run with the header's KLU in place of `option sparse` after their
reset, the nodeset unchanged. At tt, 27 C, 3.3 V an ac_fast run took 7 s against 12 s, with the
same 38 Newton iterations and f3db within 0.0001%. But in 12 of 35 runs (at tt's four supply
and temperature ends and at the slow corner, 2.7 V, -40 C; cmfb_fast, cmfb_slow, psrr, ac_fast,
idd_fast, offset_fast) ngspice printed 'singular matrix: check node
n.xdut.xint_m.x901.nsg13_hv_nmos#NOI' (or x722's #BI) at each operating point and fell back to
gmin stepping: 34 to 161 s a run, up to 3.5 times the run with Sparse. The figures stayed
within 0.002 deg and 0.001 dB, since gmin stepping reached the same point.

**Cause.** The first factorisation, in ngspice's junction-initialising iteration, meets a zero
pivot in the column of an internal node of a PSP device (its noise node NOI or bulk node BI),
which KLU, pivoting only inside the blocks of its fixed ordering, cannot step round; Sparse 1.3,
which reorders freely, solves the same matrix. Neither `option gshunt` (1e-12 and 1e-9) nor
`option klu_btf=off` nor a larger rshunt changed it; Sparse without rshunt solves it in 43
iterations. Which device's column goes to zero, and why only at some points, was not shown.

**In the model's block runs** (gmin stepping from the start, `option noopiter`), KLU halved the
fast-range block's time, but in light-load at -40 C each operating point took about 250 s (1,050
to 1,080 s a model run against 100 s), and the light-load output conductance moved by 5%.

**Fix.** None needed: the benches and the model keep Sparse for every operating point, as before.
KLU stays in the header for the transients that do not set Sparse. What was kept to cut the
operating points' cost is in docs/runs.md.
