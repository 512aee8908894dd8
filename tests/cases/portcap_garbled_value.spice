* portcap garbled: a capacitor whose value is not a number
.subckt avelo_integ avdd avss xp xn yp yn zp zn
C0 xp avdd 10f
C1 xn avdd 1.5x
.ends avelo_integ
