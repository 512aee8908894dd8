* thd_fast: distortion at 1.2 Vpp differential, 200 kHz, fast range
* avelo.post takes THD over the last two periods (15 to 25 us). A 5 us supply ramp and a 25 us run
* give the same figures as a 20 us ramp and 40 us (docs/runs.md).
.include ../spice/avelo_filter.spice
.include rig.spice

* source common mode against vcm (the crossings move it by 50 mV)
.param src_cm=0

vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})
vrange range_drive 0 pwl(0 0 5u {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref sin({src_cm} 0.3 200k)
vsn sn ref sin({src_cm} -0.3 200k)
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save v(outp) v(outn)

.control
set num_threads=1
* the Sparse solver: with KLU the schematic's swapped integrators took some 40 Newton iterations
* a time point and ran past 30 minutes (docs/failures/thd-schematic-swapped.md)
option sparse
tran 10n 25u 0 10n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vout
.endc
.end
