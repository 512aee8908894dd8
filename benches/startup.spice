* startup: two starts, judged each; a 20 us supply ramp, then the supply already up with the
* reference's gates held at the zero-current state by .ic and released at t = 0
.include ../spice/avelo_filter.spice
.include rig.spice

.param held=0

* SUPPLIES
vavdd avdd 0 pwl(0 {held*vdd} 20u {vdd})
vdvdd dvdd 0 pwl(0 {held*dvdd} 20u {dvdd})
vrange range_drive 0 pwl(0 {held*dvdd} 20u {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

* ZERO-CURRENT STATE
* The NMOS core gate held at avss leaves no current in either mirror; during the ramp every node
* starts at 0 anyway, so the same hold serves both starts.
.ic v(xdut.xcore.xbias.vbn)=0

.save i(vavdd) v(outp) v(outn) v(vcm) v(bias_ok)
.control
set num_threads=1

* RAMP (held = 0), THEN ZERO-CURRENT START (held = 1)
foreach hold 0 1
  alterparam held=$hold
  reset
  tran 20n 80u 0 50n
  let iavdd = -i(vavdd)
  meas tran ifinal avg iavdd from=70u to=80u
  let cm_error = (v(outp) + v(outn))/2 - v(vcm)
  let unsettled = ((abs(iavdd/ifinal - 1) gt 0.05) + (abs(cm_error) gt 0.02)) gt 0
  let t_start = vecmax(time * unsettled) * 1e6
  if ifinal lt 10e-6
    echo "start with held=$hold: the filter draws no current at the end; it did not start"
    let t_start = 1000
  end
  meas tran t_bias_ok when v(bias_ok)=0.5 rise=1
  echo "start with held=$hold"
  echo "t_start_us = $&t_start"
end
.endc
.end
