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
xbias avdd 0 dvdd bias_ok ib_a ib_b ib_c ib_unused1 ib_unused2 ib_unused3 ib_cb avelo_bias
xcbias avdd 0 ib_cb vbpc vbnc avelo_cbias
xls avdd 0 dvdd range en en_b avelo_ls
rpull1 avdd ib_unused1 100k
rpull2 avdd ib_unused2 100k
rpull3 avdd ib_unused3 100k
xint avdd 0 xp xn vcm vcm zp zn en en_b ib_a ib_b ib_c vcm vbpc vbnc cm cm avelo_integ

.control
set num_threads=1
* the Sparse solver: with KLU this deck's transient operating point ended in NaN or ran on
* past 200 s on most points (docs/failures/operating-point.md)
option sparse
* operating point: Newton, gmin and source stepping fail on the extracted cell in fast, so a 10 us
* transient from a 5 us supply ramp (docs/failures/operating-point.md)
optran 0 0 0 20n 10u 5u
ac lin 1 1k 1k
* current pushed into zp by the integrator flows out through vzp's + terminal
let gm = 2 * real(i(vzp))
let gm_us = gm * 1e6
echo "gm_us = $&gm_us"
.endc
.end
