* avelo_integ: two swapped transconductors on one node pair, with their CM amplifier
* gm_a takes x+ against y+ and gm_b takes y- against x-, so each sees the small difference of its
* own side: I(zp) = -I(zn) = (gm/2)((xp - xn) - (yp - yn)).
* cmo (amplifier output) and cmi (the gm's CM control) are joined one level up.
.subckt avelo_integ avdd avss xp xn yp yn zp zn en en_b ibias_a ibias_b ibias_c vcm vbpc vbnc cmo cmi
xgm_a avdd avss xp yp zp zn en en_b ibias_a cmi vbpc vbnc avelo_gm
xgm_b avdd avss yn xn zp zn en en_b ibias_b cmi vbpc vbnc avelo_gm
xcmfb avdd avss zp zn vcm ibias_c cmo avelo_cmfb
.ends avelo_integ
