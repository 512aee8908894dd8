* avelo_filter: the IP, with each CM loop closed
.include avelo_core.spice

.subckt avelo_filter avdd avss dvdd inp inn outp outn vcm range bias_ok
xcore avdd avss dvdd inp inn outp outn vcm range bias_ok cm_m cm_m cm_o cm_o avelo_core
.ends avelo_filter
