* portcap: the subcircuit never ends (a truncated file)
.subckt avelo_integ avdd avss xp xn yp yn zp zn
C0 xp avdd 10f
