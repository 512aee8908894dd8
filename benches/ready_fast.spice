* ready_fast: power-up in fast, then a change to light-load at t_change; avelo.post replays avelo_ctrl
* on the run and reads the output's error at each of ready's rises and its settling time
.param up_fast=1 t_change=78u t_stop=134u
.include ready_run.spice
.end
