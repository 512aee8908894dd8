* ready_light: power-up in light-load, then a change to fast at t_change; avelo.post replays avelo_ctrl
* on the run and reads the output's error at each of ready's rises and its settling time
.param up_fast=0 t_change=78u t_stop=96u
.include ready_run.spice
.end
