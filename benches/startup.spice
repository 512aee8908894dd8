* startup: three starts, each judged
* start 0: the filter on a 20 us ramp of both supplies
* start 1: the filter with both supplies up, the reference held at zero current by .ic and released
* start 2: avelo_bias alone, dvdd up, avdd on a 1 ms ramp, then a dropout to vlow and back
* Each start prints the reference's share of its final value at bias_ok's rise and avdd there.
.include ../spice/avelo_filter.spice
.include rig.spice

.param start=0
.param held={start == 1 ? 1 : 0}
.param fon={start < 2 ? 1 : 0}
.param ron={start == 2 ? 1 : 0}
.param dv0={start > 0 ? 1 : 0}
.param vlow=1.5

* FILTER, STARTS 0 AND 1
vavdd avdd 0 pwl(0 {held*vdd} 20u {fon*vdd})
vdvdd dvdd 0 pwl(0 {dv0*dvdd} 20u {dvdd})
vrange range_drive 0 pwl(0 {dv0*dvdd} 20u {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

* REFERENCE ALONE, START 2
* The full filter stops on 'timestep too small' at the coarse steps of a 1 ms ramp as its CM
* loops catch near 2 V; bias_ok is the reference's own output, so this start runs it alone with
* the blocks' bias diodes as loads.
vavdd_r avdd_r 0 pwl(0 0 1m {ron*vdd} 1.2m {ron*vdd} 1.22m {ron*vlow} 1.32m {ron*vlow} 1.34m {ron*vdd})
xrep avdd_r 0 dvdd bias_ok_r l1 l2 l3 l4 l5 l6 l7 avelo_bias
xld1 l1 l1 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1
xld2 l2 l2 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1
xld3 l3 l3 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1
xld4 l4 l4 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1
xld5 l5 l5 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1
xld6 l6 l6 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1
xld7 l7 l7 avdd_r avdd_r sg13_hv_pmos w=10u l=2u ng=1 m=1

* ZERO-CURRENT STATE
* The NMOS core gate held at avss leaves no current in either mirror; during a ramp every node
* starts at 0 anyway, so the same hold serves every start.
.ic v(xdut.xcore.xbias.vbn)=0

.save i(vavdd) v(outp) v(outn) v(vcm) v(avdd) v(dvdd) v(bias_ok) v(xdut.xcore.xbias.rs)
.save v(avdd_r) v(bias_ok_r) v(xrep.rs)
.control
set num_threads=1

foreach s 0 1 2
  alterparam start=$s
  reset
  if $s lt 2
    * 60 us: the final values from 50 to 60 us, after the 50 us limit, so a late start still shows
    tran 20n 60u 0 50n
    let iavdd = -i(vavdd)
    meas tran ifinal avg iavdd from=50u to=60u
    let cm_error = (v(outp) + v(outn))/2 - v(vcm)
    let unsettled = ((abs(iavdd/ifinal - 1) gt 0.05) + (abs(cm_error) gt 0.02)) gt 0
    let t_start = vecmax(time * unsettled) * 1e6
    if ifinal lt 10e-6
      echo "start $s: the filter draws no current at the end; it did not start"
      let t_start = 1000
    end
    echo "start $s"
    echo "t_start_us = $&t_start"
    let ok = v(bias_ok)
    let sup = v(avdd)
    let iref = v(avdd) - v(xdut.xcore.xbias.rs)
    meas tran iref_final avg iref from=50u to=60u
  else
    tran 1u 1.5m 0 10u
    echo "start $s"
    let ok = v(bias_ok_r)
    let sup = v(avdd_r)
    let iref = v(avdd_r) - v(xrep.rs)
    meas tran iref_final avg iref from=1.1m to=1.2m
  end

  * BIAS_OK'S FIRST RISE: share of the reference there, and avdd there
  meas tran dvdd_end max v(dvdd)
  let okhi = ok gt (0.5*dvdd_end)
  let t_ok = vecmin(time + (1 - okhi))
  if t_ok lt 0.1
    meas tran iref_ok find iref at=$&t_ok
    meas tran sup_ok find sup at=$&t_ok
    let ok_ref_pct = 100*iref_ok/iref_final
    let ok_avdd_v = sup_ok
  else
    echo "start $s: bias_ok never rose"
    let ok_ref_pct = 0
    let ok_avdd_v = 0
  end
  echo "ok_ref_pct = $&ok_ref_pct"
  if $s ne 1
    echo "ok_avdd_v = $&ok_avdd_v"
  end

  * DROPOUT: low on the floor, avdd where it fell, high again at the end
  if $s eq 2
    meas tran drop_ok_v max v(bias_ok_r) from=1.22m to=1.32m
    let t_off = vecmin(time + okhi + (time lt 1.2m))
    if t_off lt 0.1
      meas tran sup_off find sup at=$&t_off
      let off_avdd_v = sup_off
    else
      let off_avdd_v = 0
    end
    echo "off_avdd_v = $&off_avdd_v"
    meas tran back_ok_v find v(bias_ok_r) at=1.5m
  end
end
.endc
.end
