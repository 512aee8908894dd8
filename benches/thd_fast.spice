* thd_fast: distortion at 1.2 Vpp differential, 200 kHz, fast range
* The run starts from the filter's operating point at its supplies, solved by Newton from the
* nodeset as the small-signal benches do, and avelo.post takes THD over its last two periods (5 to
* 15 us): from there 15 us give the figures of the 25 us run from a 5 us supply ramp that this
* bench made before (docs/runs.md, "Cost of a sign-off run").
.include ../spice/avelo_filter.spice
.include rig.spice

* source common mode against vcm (the crossings move it by 50 mV)
.param src_cm=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {dvdd}
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref sin({src_cm} 0.3 200k)
vsn sn ref sin({src_cm} -0.3 200k)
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
reset
* the Sparse solver: with KLU the schematic's swapped integrators took some 40 Newton iterations
* a time point and ran past 30 minutes (docs/failures/thd-schematic-swapped.md)
option sparse
tran 10n 15u 0 10n
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.dat vout
.endc
.end
