# avelo_cmfb: output CM ripple at 2f from a static CM offset

Symptom: in the first cut (mirror k = 4/10, output diode 6 UN at 1.5 uA), a 0.3 V peak
differential signal at 200 kHz gave 2.9 mV p-p CM ripple at 400 kHz (tt, fast, M pair),
10 mV p-p with a +10 % load-current error, 10 mV p-p at ss -40 C 2.7 V.

Cause: the DDA output is flat for a pure differential input (vcm_ctl moves 0.06 mV for
0.3 V differential), but each PMOS pair's CM gain drops to about 0.8 at 0.3 V differential.
When the loop holds a static CM offset d, the sensed CM d*G(v) must stay constant, so the
output CM moves as d/G(v) at 2f. The nominal offset (+6.5 mV) came from the controlled
units sitting at Vds about 0.27 V (vbnc) while the output diode sits at Vds = Vgs.

Fix: mirror k = 3/8 (MX 8 units, MY 3 units) leaves the output diode 1.56 uA instead of
1.5 uA, which cancels that Vds offset: nominal offset -0.1 mV, ripple 0.58 mV p-p at tt,
4.3 mV p-p at ss -40 C 2.7 V. Still open: with a +-10 % load error the offset is
+-17 mV and the ripple grows to about 10 mV p-p; a more linear sensing pair
(e.g. Krummenacher-style triode degeneration) would be the next step.
