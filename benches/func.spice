* func: the main function from power-up in light-load, to fast, and back, with avelo_ctrl driving range
* Equal tones at f0/5 and 10 f0 of the range in force, 0.6 Vpp differential each; the figures come
* from avelo.post, which opens one window a range segment at ready's rise.
.include ../spice/avelo_filter.spice
.include rig.spice
.include ctrl_buffer.spice

* avelo_ctrl raises ready 50 us after reset's release at 21 us (bias_ok rises on the supply ramp)
* and after the change to light-load at t_light, 10 us after the change to fast at t_fast; avelo.post's
* window is one period of the range's f0/5 from there. The change back to light-load is asked for
* about 1 us after the fast window ends, and the run ends about 1 us after the last window: nothing
* after a window is read (docs/runs.md, "Cost of a sign-off run"). Without the vvp (make netlists)
* ngspice only warns, ready stays low, and avelo.post fails the run.
.param t_fast=135u t_light=151u

* SUPPLIES
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})

* RANGE CONTROLLER avelo_ctrl (Icarus, in d_cosim), its inputs and outputs on dvdd level
* clk, 20 MHz, is a digital oscillator: an analog clock's edges reach no node of the filter, and
* cost a pulse's breakpoints or, through a bridge, twice the Newton iterations (docs/failures)
vcntl cntl 0 0.5
aclk cntl clk_d clk_osc
.model clk_osc d_osc cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
vrst rst_n 0 pwl(0 0 21u 0 {21u+2n} {dvdd})
vreq range_req 0 pwl(0 0 {t_fast} 0 {t_fast+10n} {dvdd} {t_light} {dvdd} {t_light+10n} 0)
abridge_in [rst_n range_req bias_ok] [rst_d req_d ok_d] to_logic
* one threshold: a band between in_low and in_high doubles a slow edge
.model to_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2}
actrl [clk_d rst_d req_d ok_d] [range_d ready_d] ctrl
* outputs 30 ns after their clock edge, more than the run's 20 ns step: d_cosim then sends each
* change without cutting back an analog step that Icarus has already passed (docs/failures)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/avelo_ctrl_cosim.vvp"] delay=30n
abridge_out [range_d ready_d] [range_l ready] to_volts
.model to_volts dac_bridge out_low=0 out_high={dvdd}
xbuf range_l range_drive dvdd ctrl_buffer
rrange range_drive range 1k

* TONES
bsig sig 0 v = (time >= t_fast && time < t_light) ?
+ 0.3*(sin(2*pi*200e3*time) + sin(2*pi*10e6*time)) :
+ 0.3*(sin(2*pi*20e3*time) + sin(2*pi*1e6*time))
vref ref 0 1.0
esp sp ref sig 0 0.5
esn sn ref sig 0 -0.5
xports ref sp sn inp inn vcm outp outn avelo_ports
xdut avdd 0 dvdd inp inn outp outn vcm range bias_ok avelo_filter

* bias_ok for make run's phases (avelo.post func --phases), read by no figure
.save v(avdd) v(dvdd) v(range) v(ready) v(sig) v(outp) v(outn) v(bias_ok)
.control
set num_threads=1
* the Sparse solver: with KLU this run on the redrawn cell stalled at the slow corner (past 30
* minutes in CI; 30 us took 115 s with Sparse against more than 150 s unfinished with KLU), as
* thd_fast did on the schematic (docs/failures/thd-schematic-swapped.md)
option sparse
tran 10n 252u 0 20n
let avdd = v(avdd)
let dvdd = v(dvdd)
let range = v(range)
let ready = v(ready)
let vin = v(sig)
let vout = v(outp) - v(outn)
let bias_ok = v(bias_ok)
set wr_singlescale
set wr_vecnames
wrdata func.dat avdd dvdd range ready vin vout bias_ok
.endc
.end
