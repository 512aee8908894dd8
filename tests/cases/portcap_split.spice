* portcap split: yn to avdd in five pieces, 54 fF, in several units and over a continuation line
.subckt avelo_integ avdd avss xp xn yp yn zp zn
C0 yn avdd 50f
C1 avdd yn 1.5f
C2 yn avdd 2e-15
C3 yn
+ avdd 0.5fF $ continued
C4 yn avdd 0.0000000000000000F
C5 yp avdd 0.001p
C6 yp avdd 1E-15
* a comment line C7 yp avdd 1p
.ends avelo_integ
