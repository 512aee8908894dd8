* portcap known answer: xp 10 fF to avdd, xn 4 fF; sides differ by known amounts
.subckt other avdd xp
C0 xp avdd 100f
.ends other
.subckt avelo_integ avdd avss xp xn yp yn zp zn en
X0 zp xp avss avss sg13_hv_nmos w=1u l=1u
C0 xp avdd 10f
C1 avdd xn 4f
C2 xp avss 3f
C3 xn avss 7f
C4 xp xn 2f
C5 xp en 1f
C6 yp avdd 17f
C7 yn avdd 52f
C8 yp avss 37f
C9 yn avss 6f
C10 zp avdd 26f
C11 zn avdd 17f
C12 zp zn 1.5f
.ends avelo_integ
C99 xp avdd 1p
