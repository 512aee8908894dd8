* The range controller's output buffer on dvdd: two inverters with the devices of the kit's
* smallest standard-cell inverter (sg13g2_inv_1), from d_cosim's bridge to the filter's range pin.
.subckt ctrl_buffer in out dvdd
xn1 mid in 0 0 sg13_lv_nmos w=0.74u l=0.13u        $ inv_1's n device
xp1 mid in dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u  $ inv_1's p device
xn2 out mid 0 0 sg13_lv_nmos w=0.74u l=0.13u       $ the same: a logic output's own edges
xp2 out mid dvdd dvdd sg13_lv_pmos w=1.12u l=0.13u $ the same
.ends ctrl_buffer
