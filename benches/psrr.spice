* psrr: avdd ripple to the differential and to the common-mode output, fast then light-load range,
* inputs quiet at vcm, the real source and the ADC's load (rig.spice)
.include ../spice/avelo_filter.spice
.include rig.spice

.param fast=1
* RIPPLE ON AVDD
vavdd avdd 0 dc {vdd} ac 1
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {fast*dvdd}
rrange range_drive range 1k

* QUIET SOURCE AT VCM
vref ref 0 1.0
vsp sp ref dc 0
vsn sn ref dc 0
* the filter is read only once the control section asks for Newton's start (opstart = 1), so the
* deck's first reading, which only gives the control section $temp, parses no transistor
.if (opstart == 1)
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter
.endif

* only what the rejections read
.save v(outp) v(outn) v(avdd)
.control
set num_threads=1
* operating point: Newton on Sparse from the nodeset of avelo_core at this supply, temperature
* and range (spice/avelo_opstart.spice, docs/failures/operating-point.md)
foreach level 1 0
  alterparam fast=$level
  alterparam opstart_fast=$level
  alterparam opstart=1
  alterparam opstart_temp=$temp
  reset
  option sparse
  if $level eq 1
    set rng = fast
  else
    set rng = slow
  end
  ac dec 40 1k 3Meg
  * gain from avdd, dB; rejection is its negative
  let diff_db = db(v(outp,outn)/v(avdd))
  let cm_db = db((v(outp)+v(outn))/2/v(avdd))
  set wr_singlescale
  wrdata psrr_{$rng}.dat diff_db cm_db
  * least rejection from 1 kHz to 3 MHz
  meas ac diff_max_db max diff_db from=1e3 to=3e6
  meas ac cm_max_db max cm_db from=1e3 to=3e6
  meas ac diff_max_hz max_at diff_db from=1e3 to=3e6
  meas ac cm_max_hz max_at cm_db from=1e3 to=3e6
  let psrr_diff = -diff_max_db
  let psrr_cm = -cm_max_db
  echo "psrr_diff_{$rng}_db = $&psrr_diff"
  echo "psrr_cm_{$rng}_db = $&psrr_cm"
  echo "psrr_diff_{$rng}_at_hz = $&diff_max_hz"
  echo "psrr_cm_{$rng}_at_hz = $&cm_max_hz"
end
.endc
.end
