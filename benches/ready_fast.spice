* ready_fast: power-up in fast, then a change to light-load at t_change; avelo.post replays avelo_ctrl
* on the run and reads the output's error at each of ready's rises and its settling time
.param up_fast=1 t_change=78u
.include ready_run.spice

.control
set num_threads=1
* Sparse, as in func: the whole filter's transients stall on KLU. 50 ns at most a step, as in
* startup: with 100 ns and more the supply ramp stopped on 'timestep too small' at some points
* (docs/failures/ready-before-settled.md)
option sparse
tran 10n 134u 0 50n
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
.end
