* The circuit and run of the ready benches (ready_light, ready_fast), included by each after its .param line:
* the whole filter from a power-up with a held input, and range moved where avelo_ctrl moves it.
* up_fast is the range asked for from the start, t_change the time the other range is asked for,
* t_stop the run's end.
* avelo.post replays avelo_ctrl (benches/ready_replay.sv, clk 20 MHz) on this run's rst_n, range_req
* and bias_ok, checks that range moved here when the controller moves it, and reads the output at
* the controller's ready rises (docs/ctrl.md).
.include ../spice/avelo_filter.spice
.include rig.spice
.include ctrl_buffer.spice

* SUPPLIES: both on a 20 us ramp and reset released at 21 us, as in func: avelo_ctrl then sees
* bias_ok's rise and, in a power-up in fast, the change to fast at the same clock edge
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})
vrst rst_n 0 pwl(0 0 21u 0 {21u+2n} {dvdd})
vreq range_req 0 pwl(0 {up_fast*dvdd} {t_change} {up_fast*dvdd} {t_change+10n} {(1-up_fast)*dvdd})

* RANGE: avelo_ctrl moves range at the third rising clk edge after a request crosses dvdd/2 (two
* synchroniser stages and the output register; edges at 25 ns + k 50 ns, the request crossing
* 1 to 5 ns after a whole 50 ns): 125 ns after reset's release (fast asked for) and after t_change.
* Through the controller's own buffer (two inv_1) and 1 kohm to the pin, as in func.
.param t_fast={up_fast ? 21u+125n : t_change+125n}
* (in ready_light range never falls: t_light at 1 s, past the run)
.param t_light={up_fast ? t_change+125n : 1}
vrange_l range_l 0 pwl(0 0 {t_fast} 0 {t_fast+1n} {dvdd} {t_light} {dvdd} {t_light+1n} 0)
xbuf range_l range_drive dvdd ctrl_buffer
rrange range_drive range 1k

* INPUT: 0.3 V differential held, half the THD row's peak full scale; the 1 kohm source and the
* ADC's 2 pF of benches/rig.spice
vref ref 0 1.0
vsp sp ref 0.15
vsn sn ref -0.15
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

.save v(dvdd) v(rst_n) v(range_req) v(range) v(bias_ok) v(outp) v(outn) v(vcm)

.csparam t_stop={t_stop}

.control
set num_threads=1
* Sparse, as in func: the whole filter's transients stall on KLU. 50 ns at most a step, as in
* startup: with 100 ns and more the supply ramp stopped on 'timestep too small' at some points
* (docs/failures/ready-before-settled.md)
option sparse
tran 10n $&t_stop 0 50n
let dvdd = v(dvdd)
let range = v(range)
let rst_n = v(rst_n)
let range_req = v(range_req)
let bias_ok = v(bias_ok)
let vout = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata ready.dat dvdd rst_n range_req range bias_ok vout vcmo
.endc
