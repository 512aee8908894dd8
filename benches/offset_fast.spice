* offset_fast: output offset with the inputs at vcm, fast range
.include ../spice/avelo_filter.spice
.include rig.spice

* source common mode against vcm (the crossings move it by 50 mV)
.param src_cm=0

vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})
vrange range_drive 0 pwl(0 0 5u {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref {src_cm}
vsn sn ref {src_cm}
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
