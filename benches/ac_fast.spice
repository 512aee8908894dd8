* ac_fast: small-signal response, fast range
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

* only what the response reads
.save v(outp) v(outn) v(sp) v(sn)
.control
set num_threads=1
* operating point: Newton on Sparse from the nodeset of avelo_core at this supply, temperature
* and range (spice/avelo_opstart.spice, docs/failures/operating-point.md)
alterparam opstart=1
alterparam opstart_temp=$temp
reset
option sparse
ac dec 40 1k 100Meg
let hdb = db(v(outp,outn)/v(sp,sn))
meas ac gain_db find hdb at=1e3
let hrel = hdb - gain_db
* response for the datasheet's plot
set wr_singlescale
wrdata response.dat hrel
meas ac peak_db max hrel
meas ac f3db_hz when hrel=-3 fall=1
* stopband: the highest response from 10 f0 to 100 f0
meas ac stop_db max hrel from=10e6 to=100e6
.endc
.end
