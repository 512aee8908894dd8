* idd_fast: settled supply current from avdd, fast range, inputs at vcm
.include ../spice/avelo_filter.spice
.include rig.spice

vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vrange range_drive 0 pwl(0 0 20u {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save i(vavdd)
.control
set num_threads=1
tran 50n 60u 0 100n
meas tran iavdd avg i(vavdd) from=45u to=60u
let idd = -iavdd * 1e6
echo "idd_ua = $&idd"
.endc
.end
