* func: the main function from power-up in light-load, to fast, and back
* Equal tones at f0/5 and 10 f0 of the range in force, 0.6 Vpp differential each; the figures come
* from avelo.post, which opens one window a range segment after its settling time.
.include ../spice/avelo_filter.spice
.include rig.spice

* avelo.post opens one window in each range segment, after that range's settling time, one period
* of its f0/5 long; each segment is long enough for its window, and the run ends 5 us after the last
.param t_fast=135u t_light=150u

* SUPPLIES AND RANGE
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vrange range_drive 0 pwl(0 0 {t_fast} 0 {t_fast+10n} {dvdd} {t_light} {dvdd} {t_light+10n} 0)
rrange range_drive range 1k

* TONES
bsig sig 0 v = (time >= t_fast && time < t_light) ?
+ 0.3*(sin(2*pi*200e3*time) + sin(2*pi*10e6*time)) :
+ 0.3*(sin(2*pi*20e3*time) + sin(2*pi*1e6*time))
vref ref 0 1.0
esp sp ref sig 0 0.5
esn sn ref sig 0 -0.5
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save v(avdd) v(dvdd) v(range) v(sig) v(outp) v(outn)
.control
set num_threads=1
tran 10n 255u 0 20n
let avdd = v(avdd)
let dvdd = v(dvdd)
let range = v(range)
let vin = v(sig)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata func.dat avdd dvdd range vin vout
.endc
.end
