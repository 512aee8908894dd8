# Model of the filter's errors and noise

The model in `model/` predicts the filter's cutoff in both ranges, its THD at 1.2 Vpp differential
and 200 kHz in both ranges and in both the swapped and the conventional connection, and its output
noise from 1 kHz to 2 MHz. It takes every parameter of the integrator from block runs of
avelo_integ made at the same point, and it is held to the transistors on one figure: the
fast-range cutoff, within 4% (the specification's model row, model_f3db). One command bench,
`model` in `signoff/avelo.toml` (`python3 -m model.bench`), makes the block runs, computes the
model, runs the transistors' fast-range ac on the same netlist and prints `f3db_err_pct` with
every predicted figure.

## Equations

We work on the half circuit: each node pair carries +v on its p side and -v on its n side, and a
current is the p side's. One avelo_gm gives I(zp) = -I(zn) = (gm/2)(p - n), so an integrator cell
gives gm (x - y) to z per side. The cell is a three-port over (x, y, z), with the currents into
its ports

| row | x | y | z |
|---|---|---|---|
| x | gx + s (Cgx + Cb + Cxz) | -s Cb | -s Cxz |
| y | -s Cb | gy + s (Cgy + Cb + Cyz) | -s Cyz |
| z | -gm(s) - s Cxz | gm(s) - s Cyz | go + s (Cz + Cxz + Cyz) |

with gm(s) = gm exp(-s tau) and tau = phi / w, phi being gm's excess phase lag at the frequency
the parameters are taken at. Cb is the input pairs' Cgs/2 that bridges p to n (in to out in
integrator M, M to out in integrator O), Cgx and Cgy the grounded input capacitances, Cz the
output's own capacitance (fold drains, the CM amplifier's gates, the cell's wiring) and go its
output conductance.

Integrator M has x = in, y = out, z = M; integrator O has x = M and y = z = out. Node in is fed
from the source through Rs (500 ohm per side) and carries the wire load Cw_in; node M carries Cm,
Cw_M and both cells' ports; node out carries the ADC's 2 pF and Cw_out. The nodal matrix over
(in, M, out) is solved at each frequency. Without parasitics it reduces to the plan's

    Vout/Vin = 1 / (1 + s Cm/gm + s^2 Cm Co/gm^2),   w0 = gm / sqrt(Cm Co),   Q = sqrt(Co/Cm)

and the tests hold it to that: Cm = 2 Co gives Q = 1/sqrt(2) and a half-power frequency of exactly
w0/(2 pi). The cutoff is taken as ac_fast takes it, where the response falls 3 dB below its value
at 1 kHz. Each cell's parameters are taken at the predicted cutoff itself, by iteration from 1 MHz
(fast) or 100 kHz (light-load).

**Distortion.** One gm's DC output is (I(zp) - I(zn))/2 = F(vd) (1 + k1 vc + k2 vc^2), with
vd = p - n and vc its input common mode about vcm. F is kept odd, as the matched pair makes it,
and is held at its end value beyond the sweep (the pair is fully steered there). The third-order
coefficient a3 is the fit F = (gm/2)(vd + a2 vd^2 + a3 vd^3) over |vd| <= 0.15 V, so one gm at
amplitude A has HD3 = (a3 A^2/4) / (1 + 3 a3 A^2/4). In the swapped connection gm_a sees
(p, n) = (x, y) and gm_b sees (-y, -x): both get vd = x - y, with common modes of opposite sign,
so k1 cancels and k2 stays. In the conventional connection gm_a sees (x, -x) and gm_b (-y, y):
vd = 2x and -2y with no common mode. The nonlinear part of each cell's current is injected at its
z node and the node equations are solved by harmonic balance (15 harmonics, 128 samples a period)
for a source of 0.3 V per side. The tests check it against first-order injection of a known a3
and a known k2.

**Noise.** The noise run gives z's short-circuit current i(zp) - i(zn) of one cell. Driven into
the half circuit as half of it per side, it reaches the output as vout = Z i, with Z the
transimpedance from the node to out, so

    S(vout) = |Z_M|^2 S_M + |Z_out|^2 S_O + |H|^2 2 (4 k T Rs)

and one gm's input-referred density is e_n^2 = S(i(zp) - i(zn)) / (2 gm^2). vn is the root of its
integral from 1 kHz to 2 MHz.

## Where each parameter comes from

Each range has one block run (`model/blocks.py`, deck and tables in the point's run folder under
`block_fast/` and `block_slow/`). It holds one avelo_integ from `$SIGNOFF_NETLIST` (extracted, C
only, where drawn) with its own avelo_bias, avelo_cbias and avelo_ls, under `$SIGNOFF_HEADER`;
every port pair sits at vcm = 1.0 V on a source that reads its current, and the CM loop is closed.

| parameter | block run |
|---|---|
| gm, phi | ac, x driven and y driven differentially: -Y_zx and Y_zy, less the capacitive feed-through, averaged (they differ by 0.002%) |
| go, Cz | ac, z driven: Y_zz |
| Cgx, Cgy, Cb, Cxz, Cyz | the three ac runs' rows: Cb from Y_xy and Y_yx, the grounded parts from each row's sum |
| Cm | the filter's own cap_cmim instance (54 x 54 um), read from avelo_core and simulated alone in the same run, so at the point's MIM corner |
| Cw_in, Cw_M, Cw_out, Rs, the ADC's 2 pF | read from the subcircuits that benches/ac_fast.spice includes (avelo_core's estimated wire loads, the rig's avelo_ports) |
| F(vd), a3 | DC sweep of gm_a alone (p = xp, n = yp, gm_b's inputs at vcm), vd from -0.8 to 0.8 V in 50 mV steps |
| k1, k2 | DC sweep of the common mode from -0.35 to 0.35 V with vd at +-20 mV |
| noise | noise run, 500 Hz to 4 MHz, z's current through noiseless current-controlled sources |

Cm and the wire loads between the cells are not in `$SIGNOFF_NETLIST`, which holds only the
listed cells; they live in `spice/avelo_core.spice`. The extracted cell's own wiring is already in
the block runs' admittance. The bench also reads it from `$SIGNOFF_NETLIST` and prints it
(cw_x_ff, cw_y_ff, cw_z_ff: 112, 123 and 201 fF per side).

The bench then runs benches/ac_fast.spice itself, with its includes inlined except the file that
defines the listed cells, on the same header and netlist: the same circuit, operating-point method
(the deck's own optran line) and measures. The results below were run while that line took steps of
up to 20 ns; it now takes up to 50 ns, which moves f3db by 0.00002% at tt. The block runs take their operating points by plain
dynamic gmin stepping, which converges on the held cell at every point; a transient operating
point there would leave the later analyses of the run at the ramp's start
(`docs/failures/operating-point.md`). Each point took 100 to 165 s on one core in the run below (two points at a time): 35 to 80 s
for each range's block run and about 65 s for the ac.

## Results

`signoff sim signoff/avelo.toml model --corner tt,slow,fast --at vdd=2.7,3.6 --at temp=-40,125 -j 2`,
extracted avelo_integ (C only) in both instances and in the block runs, the other blocks on their
schematics, no mismatch. model_f3db is met at all 12 points, the worst being 0.042% at tt, 125 C,
2.7 V.

| point | model f3db fast (kHz) | transistors (kHz) | error (%) | model f3db light-load (kHz) | model vn (uV) |
|---|---|---|---|---|---|
| tt, -40 C, 2.7 V | 958.76 | 958.68 | 0.008 | 93.81 | 161.6 |
| tt, -40 C, 3.6 V | 964.49 | 964.15 | 0.035 | 94.34 | 161.3 |
| tt, 125 C, 2.7 V | 911.47 | 911.09 | 0.042 | 89.19 | 229.5 |
| tt, 125 C, 3.6 V | 915.87 | 915.59 | 0.030 | 89.59 | 229.2 |
| slow, -40 C, 2.7 V | 800.81 | 800.74 | 0.008 | 78.65 | 161.6 |
| slow, -40 C, 3.6 V | 805.61 | 805.28 | 0.041 | 79.10 | 161.3 |
| slow, 125 C, 2.7 V | 761.48 | 761.20 | 0.036 | 74.77 | 228.8 |
| slow, 125 C, 3.6 V | 765.24 | 765.02 | 0.028 | 75.12 | 228.6 |
| fast, -40 C, 2.7 V | 1163.14 | 1163.04 | 0.008 | 113.37 | 161.6 |
| fast, -40 C, 3.6 V | 1169.99 | 1169.79 | 0.017 | 114.00 | 161.3 |
| fast, 125 C, 2.7 V | 1105.28 | 1104.93 | 0.031 | 107.71 | 230.1 |
| fast, 125 C, 3.6 V | 1110.54 | 1110.39 | 0.014 | 108.18 | 229.9 |

The figures that the row does not judge were checked once against the transistors at tt, on the
same commit, extracted, no mismatch: `signoff sim signoff/avelo.toml ac_slow --corner tt --samples 0
--at vdd=2.7,3.6 --at temp=-40,125`, `signoff sim signoff/avelo.toml noise_fast --corner tt`,
`signoff sim signoff/avelo.toml thd_fast --corner tt`, and at 27 C, 3.3 V the model bench itself
(`signoff sim signoff/avelo.toml model --corner tt --at vdd=3.3 --at temp=27`) beside ac_slow
there.

| point | f3db light-load, model / ac_slow (kHz) | vn, model / noise_fast (uV) | THD, model / thd_fast (dB) | HD3, model / thd_fast (dB) |
|---|---|---|---|---|
| tt, -40 C, 2.7 V | 93.81 / 93.78 | 161.6 / 161.6 | -61.3 / -60.9 | -61.3 / -61.0 |
| tt, -40 C, 3.6 V | 94.34 / 94.30 | 161.3 / 161.5 | -61.5 / -61.2 | -61.5 / -61.3 |
| tt, 125 C, 2.7 V | 89.19 / 89.19 | 229.5 / 228.6 | -73.0 / -71.5 | -73.0 / -73.1 |
| tt, 125 C, 3.6 V | 89.59 / 89.58 | 229.2 / 228.5 | -71.7 / -70.8 | -71.7 / -72.1 |
| tt, 27 C, 3.3 V | 92.30 / 92.27 | 190.5 / not run | -65.9 / not run | -65.9 / not run |

At 27 C, 3.3 V the fast-range cutoff is 943.73 kHz from the model against 944.02 kHz from the
transistors (0.030%). The model's HD3 is within 0.4 dB of the transistors'; their THD is higher
when hot because they also make HD2 (-76.6 to -80.0 dB), which the model does not.

The model's parameters at tt, -40 C, 2.7 V (fast range): gm 20.47 uS with 0.88 deg of excess
phase at the cutoff, go 11.3 nS, Cz 230 fF, Cgx 138 fF, Cgy 119 fF, Cb 39 fF, Cm 4.38 pF;
a3 = -1.46 /V^2 (HD3 of one gm at 120 mV: -45.5 dB), k1 = -0.004 /V, k2 = -0.003 /V^2, and an
input noise of 74 nV/rtHz per gm at the cutoff.

What each parasitic is worth, from the same block runs at three points (the cutoff's change when
it alone is left out of the model):

| left out | tt, -40 C, 2.7 V | slow, 125 C, 2.7 V | fast, -40 C, 3.6 V |
|---|---|---|---|
| gm's excess phase | -2.04% | -2.01% | -2.14% |
| the bridging Cb | +2.49% | +2.26% | +2.75% |
| all the cell's capacitance | +11.3% | +9.5% | +13.2% |
| the wire loads between cells | +0.86% | +0.76% | +0.97% |
| go | +0.03% | +0.04% | +0.02% |

The excess phase and the bridge pull in opposite directions by about the same amount, so a model
that carries one without the other is 2 to 3% off, and the plain equation with Cm and the ADC's
2 pF alone (f0_naive) is 10.5% (fast corner) to 19.4% (slow corner) above the transistors.

## Topology comparison

Model THD at 1.2 Vpp differential and 200 kHz, on the same block runs, with each gm's transfer
placed in the swapped connection (the design) and in the conventional one (each gm takes its own
node pair, x+ against x-):

| point | fast, swapped (dB) | fast, conventional (dB) | light-load, swapped (dB) | light-load, conventional (dB) |
|---|---|---|---|---|
| tt, -40 C, 2.7 V | -61.3 | -12.1 | -37.2 | -31.8 |
| tt, -40 C, 3.6 V | -61.5 | -12.1 | -37.0 | -31.7 |
| tt, 125 C, 2.7 V | -73.0 | -19.1 | -55.9 | -40.3 |
| tt, 125 C, 3.6 V | -71.7 | -19.0 | -56.0 | -40.0 |
| slow, -40 C, 2.7 V | -56.1 | -12.6 | -37.3 | -31.2 |
| slow, -40 C, 3.6 V | -56.2 | -12.5 | -37.1 | -31.2 |
| slow, 125 C, 2.7 V | -68.0 | -18.7 | -56.0 | -38.6 |
| slow, 125 C, 3.6 V | -66.9 | -18.5 | -56.0 | -38.4 |
| fast, -40 C, 2.7 V | -66.6 | -11.7 | -37.1 | -32.7 |
| fast, -40 C, 3.6 V | -66.7 | -11.7 | -36.8 | -32.6 |
| fast, 125 C, 2.7 V | -79.8 | -20.3 | -55.7 | -43.3 |
| fast, 125 C, 3.6 V | -77.5 | -20.1 | -55.7 | -43.0 |

In the fast range the swapped connection is 44 to 60 dB better. Each gm of integrator M sees
x - y: 89 mV peak at 200 kHz at tt, -40 C, 2.7 V, and 77 to 113 mV over the four points we
checked (integrator O's about half), where the
conventional gm of integrator M sees its whole node pair, 0.6 V peak, beyond the 0.50 to 0.55 V at
which the pair is 99% steered. The common mode
that the swapped gm carries instead costs little here, because the measured CM sensitivity is
below 0.01 /V^2. In light-load, 200 kHz is twice the cutoff, the output lags and shrinks, and
x - y approaches the input itself, so the advantage falls to 4 to 18 dB.

## What the model leaves out

- Mismatch in the bench above: its block runs carry none. The model's own spread of the cutoff is a
  separate run, below.
- Even harmonics: the half circuit and the odd F give none; the transistors' THD run shows HD2 of
  -76.6 to -80.0 dB at tt.
- Distortion from anything but the gm's DC transfer: the output conductance's dependence on the
  z swing, nonlinear capacitance and the CM loop.
- The light-load cutoff, the THD and the noise are printed but not compared with the transistors
  in CI; the runs above compare them once, at tt.

## The model's cutoff under mismatch

`python3 -m model.spread fast|slow`, the command benches model_ac_fast and model_ac_slow in
`signoff/avelo.toml`, which no row uses; `make mismatch` runs them over MODEL_SAMPLES mismatch
samples beside the transistors' 200-sample sweep of ac_fast and ac_slow. Each sample is one pair
run (`blocks.pair_deck`): integrators M and O on one avelo_bias, avelo_cbias and avelo_ls, wired to
the references as in avelo_core, each cell its own mismatch draw, and Cm's two capacitors, each its
own draw too; ac only. Both cells' same port pair is driven at once; with no mismatch the
differential drive leaves the shared nodes still, and each cell reads as the single block run
gives it. The biquad then takes M's and O's parameters apart, and Cm as the mean of its two
capacitors, so that to first order

    w0 = sqrt(gm_M gm_O / (C_M C_out)),   sigma(f3db)/f3db = (1/2) sigma(ln gm_M + ln gm_O - ln C_M - ln C_out)

with the draw of the shared references moving gm_M and gm_O together, and the cells' own draws
apart. Each run prints f3db_hz, gm_m_us, gm_o_us and cm_pf.

What the pair run leaves out, and what a gap between its sigma and the transistors' therefore
points at: the ports sit at vcm, so an input offset that moves the filter's nodes off vcm, and the
CM loop's own draw, do not reach the cells' operating point here; the sides' mismatch of Cm and of
each gm enters only through their mean.

One run at tt, 3.3 V, 27 C, on the schematic, no mismatch (`signoff sim signoff/avelo.toml
model_ac_fast --corner tt --samples 0 --schematic`): 1.0059 MHz, gm_M = gm_O = 20.14 uS, Cm
4.383 pF, beside the transistors' 1.006 MHz there. About 30 s a sample on one core.
