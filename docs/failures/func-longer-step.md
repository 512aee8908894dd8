# func with a longer step: 'timestep too small' at the range pin, and windows off

**Seen.** Trials to shorten func (docs/runs.md, "Cost of a sign-off run"), each a copy of the run
folder of `signoff sim signoff/avelo.toml func --corner tt` at commit a3099a3 run alone in ngspice
(extracted cell):

- `set xtrtol=7` (ngspice otherwise lowers trtol from 7 to 1 for a circuit with XSPICE devices),
  20 ns largest step, d_cosim's delay 30 ns: the run ends (15,686 time points against 18,868), the
  light-load windows are the same to the printed digit, but the fast window reads 0.5755% and
  -0.0062 dB against 0.5509% and +0.0192 dB.
- trtol 7, 50 ns largest step, delay 60 ns: 'Timestep too small; time = 0.000135185, timestep =
  6.25e-20: trouble with node "range"', at the output change of avelo_ctrl that d_cosim sends at
  135.185 us, through the two inverters of ctrl_buffer (0.1 ns edges) to the pin. The same at
  75.185 us with the change moved to 75 us, and not with trtol 1 (40 and 50 ns steps, delays 50,
  60 and 70 ns).
- trtol 1, 50 ns largest step, delay 60 ns: the run ends, but the light-load steps are set by the
  truncation error at about 25 ns, 5,025 steps are rejected (1,184 s against about 1,130 s), and
  the light-load windows read 0.5783% and +0.0298 dB against 0.5840% and +0.0422 dB.
- trtol 7 except from 134 to 152 us (`stop when`, `set xtrtol`, `resume`: the change of trtol
  takes at the resume, and d_osc's edges run on unchanged), 50 ns and delay 60 ns: the run ends
  in 12,162 points (861 s), the fast window reads 0.5534% and +0.0191 dB, but the light-load
  windows 0.5516% and +0.0303 dB.

**Cause.** The figures move with the light-load step: above the 20 ns cap the 1 MHz ripple tone
and the passband gain lose about 5% and 0.012 dB, so the windows need today's cap. The fast window
moves with trtol: its 10 MHz tone sets the steps there (2.4 ns on average with trtol 1, 4.4 ns
with 7). Why the longer step with trtol 7 cannot pass the range pin's edge was not shown.

**Fix.** func keeps trtol 1, the 20 ns cap and d_cosim's 30 ns delay; only the time after the
fast window and after the last window was cut (docs/runs.md).

**Also seen.** With the change to fast asked for at 122 us in place of 135 us (1 us after the
first window), the windows at tt moved by 0.0023% and 0.0015 dB, but at the slow corner, 2.7 V,
-40 C, the fast window read 0.8523% and -0.1196 dB against 0.8309% and -0.0648 dB: there the
fast window, 5 us after the change, still carries the change's transient, which depends on the
phase of the tones at the change. The change to fast stays at 135 us.
