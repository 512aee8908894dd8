* opstart: the filter's operating point in both ranges at one point, every net written out for
* tools/opstart.py, which fits the nodeset of spice/avelo_opstart.spice to these runs; no row reads
* it. Inputs quiet at vcm, the real source and the ADC's load (rig.spice).
.include ../spice/avelo_filter.spice
.include rig.spice

.param fast=1
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {fast*dvdd}
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref dc 0
vsn sn ref dc 0
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level 1 0
  alterparam fast=$level
  alterparam opstart_fast=$level
  alterparam opstart=1
  alterparam opstart_temp=$temp
  reset
  option sparse
  * operating point: Newton on Sparse from the nodeset of avelo_core, as the other benches
  op
  wrdata nets_{$level}.dat all
  let out_cm = (v(outp) + v(outn)) / 2
  echo "out_cm_$level = $&out_cm"
end
.endc
.end
