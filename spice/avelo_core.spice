* avelo_core: the biquad with its capacitors, references and range shifter
* Integrator M: x = in, y = out, z = M. Integrator O: x = M, y = z = out.
* Vout/Vin = 1 / (1 + s Cm/gm + s^2 Cm Co/gm^2), so Butterworth needs Cm = 2 Co per side.
.include avelo_integ.spice
* Newton's start (avelo_opstart.spice): off unless a bench asks for it with opstart = 1, since a
* transient from zero supplies starts from zero; the range and temperature it is for
.param opstart=0 opstart_fast=1 opstart_temp=27

.subckt avelo_core avdd avss dvdd inp inn outp outn vcm range bias_ok cmo_m cmi_m cmo_o cmi_o

* BIQUAD
xint_m avdd avss inp inn outp outn mp mn en en_b ib_ma ib_mb ib_mc vcm vbpc vbnc cmo_m cmi_m avelo_integ
xint_o avdd avss mp mn outp outn outp outn en en_b ib_oa ib_ob ib_oc vcm vbpc vbnc cmo_o cmi_o avelo_integ

* CM PER SIDE
* 53 um square of MIM gives 4.23 pF; with M's own gate, drain and wire load it makes 2 Co
* (Co = 2 pF ADC sampling capacitor + 0.35 pF on the output pair).
xcm_p mp avss cap_cmim w=53u l=53u m=1
xcm_n mn avss cap_cmim w=53u l=53u m=1

* CM AMPLIFIERS' BIAS HELD TO AVDD
* An error in the CM amplifier's PMOS sources meets the loop at its input, so the loop does not
* reduce it: a 1% lag of ib_mc behind avdd ripple at 0.5 MHz moves the output CM by about -37 dB.
* 58 um square of MIM (about 5 pF) on each line holds its gates to avdd: psrr_cm_fast 19.6 to
* 21.6 dB at ff, 125 C, 2.7 V (1 pF gave 20.3 dB, 3 pF 21.2 dB; docs/failures/psrr-cm-bias.md).
* avdd on the bottom plate, whose own capacitance to the substrate then sits on the supply.
xcd_mc ib_mc avdd cap_cmim w=58u l=58u m=1
xcd_oc ib_oc avdd cap_cmim w=58u l=58u m=1

* REFERENCES
xbias avdd avss dvdd bias_ok ib_ma ib_mb ib_mc ib_oa ib_ob ib_oc ib_cb avelo_bias
xcbias avdd avss ib_cb vbpc vbnc avelo_cbias
xls avdd avss dvdd range en en_b avelo_ls

* ESTIMATED WIRE LOADS BETWEEN THE CELLS
* The integrator cell is extracted with its own wiring; these are the runs between the blocks.
cw_inp inp avss 20f
cw_inn inn avss 20f
cw_mp mp avss 40f
cw_mn mn avss 40f
cw_outp outp avss 40f
cw_outn outn avss 40f
cw_vcm vcm avss 30f
cw_vbpc vbpc avss 30f
cw_vbnc vbnc avss 30f
cw_en en avss 40f
cw_en_b en_b avss 40f
cw_cmi_m cmi_m avss 10f
cw_cmi_o cmi_o avss 10f
* NEWTON'S START: the nets' intended voltages at this supply, temperature and range
.if (opstart == 1)
.include avelo_opstart.spice
.endif
.ends avelo_core
