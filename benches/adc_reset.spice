* adc_reset: passband gain at f0/5 into an ADC whose 2 pF per side tracks half of each period
* through 200 ohm and is reset to 1.0 V while it holds, against the sample rate, both ranges.
* The ADC is the bench's model of the next stage: a clocked switch pair on each output.
.include ../spice/avelo_filter.spice

.param fast=1 fs=1e6 f0={fast*0.94e6 + (1-fast)*94e3} tstart={20u + (1-fast)*80u}
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vrange range_drive 0 pwl(0 0 20u {fast*dvdd})
rrange range_drive range 1k

* SOURCE: 0.2 V peak differential at f0/5, centred on vcm
vref ref 0 1.0
rvcm ref vcm 1k
vsp sp ref sin(0 0.1 {f0/5})
vsn sn ref sin(0 -0.1 {f0/5})
rinp sp inp 500
rinn sn inn 500
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

* ADC: track (clk high) through 200 ohm, hold with a reset to 1.0 V (clk low); 1 ns edges
vclk clk 0 pulse(0 1 0 1n 1n {0.5/fs - 1n} {1/fs})
vrst rst 0 pulse(1 0 0 1n 1n {0.5/fs - 1n} {1/fs})
.model track sw vt=0.5 vh=0 ron=200 roff=1e12
s1p outp csp clk 0 track
s1n outn csn clk 0 track
s2p csp ref rst 0 track
s2n csn ref rst 0 track
csp csp 0 2p
csn csn 0 2p

.save v(outp) v(outn) v(sp) v(sn)
.control
set num_threads=1
foreach level 0 1
  alterparam fast=$level
  foreach rate 250e3 1e6
    alterparam fs=$rate
    reset
    let ftone = ($level*0.94e6 + (1-$level)*94e3)/5
    let span = 2/ftone
    let tstop = 20e-6 + (1-$level)*80e-6 + span + 20e-6
    let tstep = 0.05/$rate
    tran $&tstep $&tstop 0 $&tstep
    let ftone = ($level*0.94e6 + (1-$level)*94e3)/5
    let span = 2/ftone
    let tstop = 20e-6 + (1-$level)*80e-6 + span + 20e-6
    let from = tstop - span
    let w = 2*pi*ftone
    let vout = v(outp) - v(outn)
    let vin = v(sp) - v(sn)
    let os = vout*sin(w*time)
    let oc = vout*cos(w*time)
    let is = vin*sin(w*time)
    let ic = vin*cos(w*time)
    meas tran a_os integ os from=$&from to=$&tstop
    meas tran a_oc integ oc from=$&from to=$&tstop
    meas tran a_is integ is from=$&from to=$&tstop
    meas tran a_ic integ ic from=$&from to=$&tstop
    let gain = 20*log10(sqrt(a_os^2 + a_oc^2)/sqrt(a_is^2 + a_ic^2))
    echo "range fast=$level fs=$rate"
    echo "gain_db = $&gain"
  end
end
.endc
.end
