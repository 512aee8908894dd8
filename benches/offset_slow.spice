* offset_slow: output offset with the inputs at vcm, light-load range
.include ../spice/avelo_filter.spice
.include rig.spice

vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})
vrange range_drive 0 0
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save v(outp) v(outn)
.control
set num_threads=1
tran 50n 25u 0 100n
let vout = v(outp) - v(outn)
meas tran vos avg vout from=20u to=25u
let vos_mv = vos * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
