* offset_slow: output offset with the inputs at vcm, light-load range
.include ../spice/avelo_filter.spice
.include rig.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 0
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
* the filter is read only once the control section asks for Newton's start (opstart = 1), so the
* deck's first reading, which only gives the control section $temp, parses no transistor
.if (opstart == 1)
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter
.endif

.save v(outp) v(outn)
.control
set num_threads=1
* operating point: Newton on Sparse from the nodeset of avelo_core at this supply, temperature
* and range (spice/avelo_opstart.spice, docs/failures/operating-point.md)
alterparam opstart=1
alterparam opstart_temp=$temp
alterparam opstart_fast=0
reset
option sparse
op
let vos_mv = (v(outp) - v(outn)) * 1e3
echo "vos_mv = $&vos_mv"
.endc
.end
