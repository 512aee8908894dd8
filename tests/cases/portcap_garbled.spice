* portcap garbled: a capacitor with no value
.subckt avelo_integ avdd avss xp xn yp yn zp zn
C0 xp avdd 10f
C1 xn avdd
.ends avelo_integ
