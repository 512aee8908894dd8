* portcap: zn is not a port (an internal net of that name does not count)
.subckt avelo_integ avdd avss xp xn yp yn zp
C0 xp avdd 10f
C1 zn avdd 4f
.ends avelo_integ
