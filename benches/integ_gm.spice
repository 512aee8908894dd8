* integ_gm: one integrator's transconductance with its sign, fast range
* x is driven differentially about vcm, y sits at vcm, and z is held at vcm by sources that read
* its current: gm = 2 I(zp)/xd at 1 kHz, which must be positive for the biquad to work.
.include ../spice/avelo_integ.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {dvdd}
rrange range_drive range 1k
vcm vcm 0 1.0
vxd xd 0 dc 0 ac 1
exp xp vcm xd 0 0.5
exn xn vcm xd 0 -0.5
vzp zp_hold vcm 0
vzn zn_hold vcm 0
rzp zp_hold zp 1
rzn zn_hold zn 1
* THE INTEGRATOR WITH ITS REFERENCES, named as integrator M in avelo_core (x = inp, inn; y = outp,
* outn; z = mp, mn; its bias lines ib_ma, ib_mb, ib_mc), so that avelo_core's nodeset
* (its lines for integrator M and the references, spice/avelo_opstart_m.spice) starts Newton
* here too
.param opstart_fast=1 opstart_temp=27
.subckt integ_rig avdd avss dvdd range inp inn outp outn mp mn vcm
xbias avdd avss dvdd bias_ok ib_ma ib_mb ib_mc ib_unused1 ib_unused2 ib_unused3 ib_cb avelo_bias
xcbias avdd avss ib_cb vbpc vbnc avelo_cbias
xls avdd avss dvdd range en en_b avelo_ls
rpull1 avdd ib_unused1 100k
rpull2 avdd ib_unused2 100k
rpull3 avdd ib_unused3 100k
xint_m avdd avss inp inn outp outn mp mn en en_b ib_ma ib_mb ib_mc vcm vbpc vbnc cmo_m cmo_m avelo_integ
.include ../spice/avelo_opstart_m.spice
.ends integ_rig
xdut avdd 0 dvdd range xp xn vcm vcm zp zn vcm integ_rig

.control
set num_threads=1
* operating point: Newton on Sparse from the nodeset (spice/avelo_opstart_m.spice,
* docs/failures/operating-point.md); reset brings back the header's KLU, so Sparse after it
alterparam opstart_temp=$temp
reset
option sparse
ac lin 1 1k 1k
* current pushed into zp by the integrator flows out through vzp's + terminal
let gm = 2 * real(i(vzp))
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
.endc
.end
