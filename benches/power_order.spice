* power_order: either supply first; en and bias_ok before and after the second supply arrives
* order = 0: dvdd (and range = 1) up at 0 to 20 us, avdd only at 100 to 120 us.
* order = 1: avdd up at 0 to 20 us with dvdd at 0, dvdd (and range = 1) only at 100 to 120 us.
.include ../spice/avelo_filter.spice
.include rig.spice

.param order=0 t_late=100u
vavdd avdd 0 pwl(0 0 {(1-order)*t_late + 1n} 0 {(1-order)*t_late + 20u} {vdd})
vdvdd dvdd 0 pwl(0 0 {order*t_late + 1n} 0 {order*t_late + 20u} {dvdd})
vrange range_drive 0 pwl(0 0 {order*t_late + 1n} 0 {order*t_late + 20u} {dvdd})
rrange range_drive range 1k
vref ref 0 1.0
vsp sp ref 0
vsn sn ref 0
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save v(avdd) v(dvdd) v(bias_ok) v(xdut.xcore.en) v(outp) v(outn)
.control
set num_threads=1
foreach first 0 1
  alterparam order=$first
  reset
  tran 20n 180u 0 20n
  echo "order=$first (0: dvdd first, 1: avdd first)"
  meas tran en_before_v find v(xdut.xcore.en) at=90u
  meas tran bias_ok_before_v find v(bias_ok) at=90u
  meas tran en_after_v find v(xdut.xcore.en) at=175u
  meas tran bias_ok_after_v find v(bias_ok) at=175u
  meas tran outp_after_v find v(outp) at=175u
end
.endc
.end
