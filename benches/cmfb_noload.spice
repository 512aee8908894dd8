* cmfb_noload: loop gain of both CM loops with the outputs unloaded (the ADC's 2 pF absent),
* fast then light-load range, each loop broken at its cmo-cmi joint by double injection
.include ../spice/avelo_core.spice

.param fast=1
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {fast*dvdd}
rrange range_drive range 1k

* SOURCE, NO LOAD
vref ref 0 1.0
rvcm ref vcm 1k
rinp ref inp 500
rinn ref inn 500
* the filter is read only once the control section asks for Newton's start (opstart = 1), so the
* deck's first reading, which only gives the control section $temp, parses no transistor
.if (opstart == 1)
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok cmo_m cmi_m cmo_o cmi_o avelo_core
.endif

* INJECTION
vinj_m cmi_m cmo_m dc 0 ac 0
iinj_m 0 cmi_m dc 0 ac 0
vinj_o cmi_o cmo_o dc 0 ac 0
iinj_o 0 cmi_o dc 0 ac 0

* only what the loop gains read
.save v(cmo_m) v(cmi_m) i(vinj_m) v(cmo_o) v(cmi_o) i(vinj_o)
.control
set num_threads=1
* operating point: Newton on Sparse from the nodeset of avelo_core at this supply, temperature
* and range (spice/avelo_opstart.spice, docs/failures/operating-point.md); each ac solves its own
* each sweep, as in cmfb_fast and cmfb_slow: 20 points a decade, from over two decades under the
* loops' unity-gain frequencies to over one decade above them; the margins are read at the first
* crossing of unity
foreach level 1 0
  alterparam fast=$level
  alterparam opstart_fast=$level
  alterparam opstart=1
  alterparam opstart_temp=$temp
  reset
  option sparse
  if $level eq 1
    set rng = fast
    set fstart = 1k
    set fstop = 100Meg
  else
    set rng = slow
    set fstart = 100
    set fstop = 10Meg
  end
  * M PAIR
  alter @vinj_m[acmag] = 1
  ac dec 20 $fstart $fstop
  let tv = -v(cmo_m)/v(cmi_m)
  set tvplot = $curplot
  alter @vinj_m[acmag] = 0
  alter @iinj_m[acmag] = 1
  ac dec 20 $fstart $fstop
  let ti = i(vinj_m)/(1 - i(vinj_m))
  let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac ugf_m when loop_mag=1 fall=1
  meas ac phase_m find loop_deg at=ugf_m
  let pm_m = 180 + phase_m
  if real(loop[0]) le 0
    echo "M pair, $rng range: low-frequency loop gain is not negative feedback"
    let pm_m = -180
  end
  echo "pm_m_{$rng}_deg = $&pm_m"
  echo "ugf_m_{$rng}_hz = $&ugf_m"
  alter @iinj_m[acmag] = 0
  * O PAIR
  alter @vinj_o[acmag] = 1
  ac dec 20 $fstart $fstop
  let tv = -v(cmo_o)/v(cmi_o)
  set tvplot = $curplot
  alter @vinj_o[acmag] = 0
  alter @iinj_o[acmag] = 1
  ac dec 20 $fstart $fstop
  let ti = i(vinj_o)/(1 - i(vinj_o))
  let loop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac ugf_o when loop_mag=1 fall=1
  meas ac phase_o find loop_deg at=ugf_o
  let pm_o = 180 + phase_o
  if real(loop[0]) le 0
    echo "O pair, $rng range: low-frequency loop gain is not negative feedback"
    let pm_o = -180
  end
  echo "pm_o_{$rng}_deg = $&pm_o"
  echo "ugf_o_{$rng}_hz = $&ugf_o"
  alter @iinj_o[acmag] = 0
end
.endc
.end
