* cmfb_fast: loop gain of both CM loops, fast range, each broken at its cmo-cmi joint
* Middlebrook's double injection: a voltage run and a current run at each joint, the other loop closed.
.include ../spice/avelo_core.spice
.include rig.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrange range_drive 0 {dvdd}
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
* the filter is read only once the control section asks for Newton's start (opstart = 1), so the
* deck's first reading, which only gives the control section $temp, parses no transistor
.if (opstart == 1)
xports ref sp sn inp inn vcm outp outn avelo_ports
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
* and range (spice/avelo_opstart.spice, docs/failures/operating-point.md)
* (each ac below solves its own)
* each sweep: 20 points a decade, from over two decades under the loops' unity-gain frequencies
* to over one decade above them; the margins are read at the first crossing of unity
alterparam opstart=1
alterparam opstart_temp=$temp
reset
option sparse

* M PAIR
alter @vinj_m[acmag] = 1
ac dec 20 1k 100Meg
let tv = -v(cmo_m)/v(cmi_m)
alter @vinj_m[acmag] = 0
alter @iinj_m[acmag] = 1
ac dec 20 1k 100Meg
let ti = i(vinj_m)/(1 - i(vinj_m))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf_m_hz when loop_mag=1 fall=1
meas ac phase_m find loop_deg at=ugf_m_hz
let pm_m = 180 + phase_m
if real(loop[0]) le 0
  echo "M pair: low-frequency loop gain is not negative feedback"
  let pm_m = -180
end
echo "pm_m_deg = $&pm_m"
alter @iinj_m[acmag] = 0

* O PAIR
alter @vinj_o[acmag] = 1
ac dec 20 1k 100Meg
let tv = -v(cmo_o)/v(cmi_o)
alter @vinj_o[acmag] = 0
alter @iinj_o[acmag] = 1
ac dec 20 1k 100Meg
let ti = i(vinj_o)/(1 - i(vinj_o))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
meas ac ugf_o_hz when loop_mag=1 fall=1
meas ac phase_o find loop_deg at=ugf_o_hz
let pm_o = 180 + phase_o
if real(loop[0]) le 0
  echo "O pair: low-frequency loop gain is not negative feedback"
  let pm_o = -180
end
echo "pm_o_deg = $&pm_o"
.endc
.end
