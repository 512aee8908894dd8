* noise_fast: output noise from 1 kHz to 2 MHz, fast range
.include ../spice/avelo_filter.spice
.include rig.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {dvdd}
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref dc 0 ac 0.5
vsn sn ref dc 0 ac 0.5 180
* the filter is read only once the control section asks for Newton's start (opstart = 1), so the
* deck's first reading, which only gives the control section $temp, parses no transistor
.if (opstart == 1)
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter
.endif

.control
set num_threads=1
* operating point: Newton on Sparse from the nodeset of avelo_core at this supply, temperature
* and range (spice/avelo_opstart.spice, docs/failures/operating-point.md)
alterparam opstart=1
alterparam opstart_temp=$temp
reset
* (after reset, which brings back the header's KLU; noise does not run with KLU)
option sparse
noise v(outp,outn) vsp dec 20 1k 2Meg 1
* density for the datasheet's plot
setplot noise1
set wr_singlescale
wrdata density.dat onoise_spectrum
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
.endc
.end
