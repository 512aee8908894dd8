* supply_good: the avdd supply-good detector's static thresholds, avelo_bias alone
* avdd rises slowly from 1.6 V to 3.0 V and falls back (0.7 V/ms, slow against the detector's
* own response), dvdd up throughout; the blocks' bias diodes load the seven sinks as in startup.
* Prints avdd at bias_ok's last rise before the peak and at its first fall after it, and, as a
* reference for the spread, the gate voltage of a lone diode-connected MUV (0.5/8) fed by a fixed
* 0.5 uA, the current MPY gives it at tt.
* avelo_bias comes from the configuration's library, through signoff's header

vavdd avdd 0 pwl(0 1.6 2m 3.0 4m 1.6)
vdvdd dvdd 0 {dvdd}
xbias avdd 0 dvdd bias_ok l1 l2 l3 l4 l5 l6 l7 avelo_bias
xld1 l1 l1 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld2 l2 l2 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld3 l3 l3 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld4 l4 l4 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld5 l5 l5 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld6 l6 l6 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1
xld7 l7 l7 avdd avdd sg13_hv_pmos w=10u l=2u ng=1 m=1

* PROBE: MUV's device alone at a fixed current, outside the IP
iprobe 0 dprobe 0.5u
xprobe dprobe dprobe 0 0 sg13_hv_nmos w=0.5u l=8u ng=1 m=1

.save v(avdd) v(dvdd) v(bias_ok) v(dprobe)
.control
set num_threads=1
tran 0.5u 4m 0 1u
meas tran dvdd_v max v(dvdd)
meas tran muv_fixed_vgs_v avg v(dprobe)
let okhi = v(bias_ok) gt (0.5*dvdd_v)
let up = time lt 2m
* rising: the last time bias_ok is low on the way up; falling: the first time it is low on the way
* down; a detector that never switches, or is high from the sweep's start, ends ngspice with exit
* code 1, which fails the run
let t_up = vecmax(time * (1 - okhi) * up)
let t_dn = vecmin(time + okhi + up)
if t_up ge 1.999m
  echo "bias_ok never rose on the way up"
  quit 1
end
if t_up le 0
  echo "bias_ok high from the sweep's start at 1.6 V"
  quit 1
end
meas tran rise_avdd_v find v(avdd) at=$&t_up
echo "rise_avdd_v = $&rise_avdd_v"
if t_dn ge 1
  echo "bias_ok never fell on the way down"
  quit 1
end
meas tran fall_avdd_v find v(avdd) at=$&t_dn
let hysteresis_mv = 1000*(rise_avdd_v - fall_avdd_v)
echo "fall_avdd_v = $&fall_avdd_v"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
