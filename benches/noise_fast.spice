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
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.control
set num_threads=1
* ngspice's noise analysis does not run with KLU, the solver every other bench takes
option sparse
* operating point: Newton, gmin and source stepping fail on the extracted cell in fast, so a 10 us
* transient from a 5 us supply ramp (docs/failures/operating-point.md)
optran 0 0 0 20n 10u 5u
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
