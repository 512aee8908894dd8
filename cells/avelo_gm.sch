v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=p}
C {ipin.sym} -400 60 0 0 {name=p4 lab=n}
C {iopin.sym} -400 80 0 0 {name=p5 lab=zp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=zn}
C {ipin.sym} -400 120 0 0 {name=p7 lab=en}
C {ipin.sym} -400 140 0 0 {name=p8 lab=en_b}
C {iopin.sym} -400 160 0 0 {name=p9 lab=ibias}
C {ipin.sym} -400 180 0 0 {name=p10 lab=vcm_ctl}
C {ipin.sym} -400 200 0 0 {name=p11 lab=vbpc}
C {ipin.sym} -400 220 0 0 {name=p12 lab=vbnc}
T {avelo_gm: 10 slices (slice 1 always on, 2..10 on en) + shared reference branches. I(zp) = -I(zn) = gm/2 (p - n), gm = 19.6uS fast, 1.96uS light-load.} -400 -200 0 0 0.3 0.3 {}
T {Reference: ibias 1uA into MPD (10 units 2u/2u) = vpt; MPB 0.5uA -> cascoded UN diode (2 UN) = vgn; MN3 1.2uA -> MPSD (4 x 1u/16u diode) = vps.} -400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {ibias diode 1uA: 10 fingers 2u/2u at 0.1uA = tail unit (ratio 9/10 by fingers)} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPB l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=xb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
T {5 fingers of the tail unit: 0.5uA to the UN diode} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPBK l=2u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=vgn}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=vbpc}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=xb}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=avdd}
T {cascode: keeps MPB Vsd near the diode Vsd (mirror accuracy)} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNDK l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vgn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vbnc}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=xd}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=avss}
T {cascode of the UN diode, gate vbnc: UN at the same Vds as the sinks} 990 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l17 lab=xd}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=vgn}
C {lab_pin.sym} 920 230 0 1 {name=l19 lab=sd}
C {lab_pin.sym} 920 200 0 1 {name=l20 lab=avss}
T {UN diode unit 0.25uA: sets vgn for the fixed sinks (and the vcm_ctl reference level)} 990 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MND2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l21 lab=xd}
C {lab_pin.sym} 880 400 0 0 {name=l22 lab=vgn}
C {lab_pin.sym} 920 430 0 1 {name=l23 lab=sd}
C {lab_pin.sym} 920 400 0 1 {name=l24 lab=avss}
T {UN diode unit 0.25uA} 990 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MWD l=0.5u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l25 lab=sd}
C {lab_pin.sym} 880 600 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 920 630 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 920 600 0 1 {name=l28 lab=avss}
T {always-on copy of the slice switch, same current per finger: cancels its drop} 990 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPSD l=16u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l29 lab=vps}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=vps}
C {lab_pin.sym} 1820 -30 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 1820 0 0 1 {name=l32 lab=avdd}
T {diode: 4 fingers of the 1u/16u source unit at 0.3uA each (1.2uA): vps recovers in about 1us from the gate charge of 9 slices at enable} 1890 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN3K l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l33 lab=vps}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 1820 230 0 1 {name=l35 lab=x3}
C {lab_pin.sym} 1820 200 0 1 {name=l36 lab=avss}
T {cascode 4 x 0.3uA, gate vbnc: MN3 at sink Vds} 1890 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MN3 l=4u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l37 lab=x3}
C {lab_pin.sym} 1780 400 0 0 {name=l38 lab=vgn}
C {lab_pin.sym} 1820 430 0 1 {name=l39 lab=s3}
C {lab_pin.sym} 1820 400 0 1 {name=l40 lab=avss}
T {4 fingers of UN scaled to 1.2u: 4 x 0.3uA from vgn} 1890 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MW3 l=0.5u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l41 lab=s3}
C {lab_pin.sym} 1780 600 0 0 {name=l42 lab=avdd}
C {lab_pin.sym} 1820 630 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1820 600 0 1 {name=l44 lab=avss}
T {always-on switch copy, same current per um as the slice switch} 1890 570 0 0 0.2 0.2 {}
C {avelo_gm_slice.sym} 3000 0 0 0 {name=xs1}
T {slice 1: always on (en=avdd, en_b=avss)} 2900 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -150 0 0 {name=l45 lab=avdd}
C {lab_pin.sym} 2880 -130 0 0 {name=l46 lab=avss}
C {lab_pin.sym} 2880 -110 0 0 {name=l47 lab=p}
C {lab_pin.sym} 2880 -90 0 0 {name=l48 lab=n}
C {lab_pin.sym} 2880 -70 0 0 {name=l49 lab=zp}
C {lab_pin.sym} 2880 -50 0 0 {name=l50 lab=zn}
C {lab_pin.sym} 2880 -30 0 0 {name=l51 lab=avdd}
C {lab_pin.sym} 2880 -10 0 0 {name=l52 lab=avss}
C {lab_pin.sym} 2880 10 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 2880 30 0 0 {name=l54 lab=vps}
C {lab_pin.sym} 2880 50 0 0 {name=l55 lab=vgn}
C {lab_pin.sym} 2880 70 0 0 {name=l56 lab=vcm_ctl}
C {lab_pin.sym} 2880 90 0 0 {name=l57 lab=vbpc}
C {lab_pin.sym} 2880 110 0 0 {name=l58 lab=vbnc}
C {avelo_gm_slice.sym} 3700 0 0 0 {name=xs2}
T {slice 2: on with en} 3600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 -150 0 0 {name=l59 lab=avdd}
C {lab_pin.sym} 3580 -130 0 0 {name=l60 lab=avss}
C {lab_pin.sym} 3580 -110 0 0 {name=l61 lab=p}
C {lab_pin.sym} 3580 -90 0 0 {name=l62 lab=n}
C {lab_pin.sym} 3580 -70 0 0 {name=l63 lab=zp}
C {lab_pin.sym} 3580 -50 0 0 {name=l64 lab=zn}
C {lab_pin.sym} 3580 -30 0 0 {name=l65 lab=en}
C {lab_pin.sym} 3580 -10 0 0 {name=l66 lab=en_b}
C {lab_pin.sym} 3580 10 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 3580 30 0 0 {name=l68 lab=vps}
C {lab_pin.sym} 3580 50 0 0 {name=l69 lab=vgn}
C {lab_pin.sym} 3580 70 0 0 {name=l70 lab=vcm_ctl}
C {lab_pin.sym} 3580 90 0 0 {name=l71 lab=vbpc}
C {lab_pin.sym} 3580 110 0 0 {name=l72 lab=vbnc}
C {avelo_gm_slice.sym} 4400 0 0 0 {name=xs3}
T {slice 3: on with en} 4300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4280 -150 0 0 {name=l73 lab=avdd}
C {lab_pin.sym} 4280 -130 0 0 {name=l74 lab=avss}
C {lab_pin.sym} 4280 -110 0 0 {name=l75 lab=p}
C {lab_pin.sym} 4280 -90 0 0 {name=l76 lab=n}
C {lab_pin.sym} 4280 -70 0 0 {name=l77 lab=zp}
C {lab_pin.sym} 4280 -50 0 0 {name=l78 lab=zn}
C {lab_pin.sym} 4280 -30 0 0 {name=l79 lab=en}
C {lab_pin.sym} 4280 -10 0 0 {name=l80 lab=en_b}
C {lab_pin.sym} 4280 10 0 0 {name=l81 lab=ibias}
C {lab_pin.sym} 4280 30 0 0 {name=l82 lab=vps}
C {lab_pin.sym} 4280 50 0 0 {name=l83 lab=vgn}
C {lab_pin.sym} 4280 70 0 0 {name=l84 lab=vcm_ctl}
C {lab_pin.sym} 4280 90 0 0 {name=l85 lab=vbpc}
C {lab_pin.sym} 4280 110 0 0 {name=l86 lab=vbnc}
C {avelo_gm_slice.sym} 5100 0 0 0 {name=xs4}
T {slice 4: on with en} 5000 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 4980 -150 0 0 {name=l87 lab=avdd}
C {lab_pin.sym} 4980 -130 0 0 {name=l88 lab=avss}
C {lab_pin.sym} 4980 -110 0 0 {name=l89 lab=p}
C {lab_pin.sym} 4980 -90 0 0 {name=l90 lab=n}
C {lab_pin.sym} 4980 -70 0 0 {name=l91 lab=zp}
C {lab_pin.sym} 4980 -50 0 0 {name=l92 lab=zn}
C {lab_pin.sym} 4980 -30 0 0 {name=l93 lab=en}
C {lab_pin.sym} 4980 -10 0 0 {name=l94 lab=en_b}
C {lab_pin.sym} 4980 10 0 0 {name=l95 lab=ibias}
C {lab_pin.sym} 4980 30 0 0 {name=l96 lab=vps}
C {lab_pin.sym} 4980 50 0 0 {name=l97 lab=vgn}
C {lab_pin.sym} 4980 70 0 0 {name=l98 lab=vcm_ctl}
C {lab_pin.sym} 4980 90 0 0 {name=l99 lab=vbpc}
C {lab_pin.sym} 4980 110 0 0 {name=l100 lab=vbnc}
C {avelo_gm_slice.sym} 5800 0 0 0 {name=xs5}
T {slice 5: on with en} 5700 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 5680 -150 0 0 {name=l101 lab=avdd}
C {lab_pin.sym} 5680 -130 0 0 {name=l102 lab=avss}
C {lab_pin.sym} 5680 -110 0 0 {name=l103 lab=p}
C {lab_pin.sym} 5680 -90 0 0 {name=l104 lab=n}
C {lab_pin.sym} 5680 -70 0 0 {name=l105 lab=zp}
C {lab_pin.sym} 5680 -50 0 0 {name=l106 lab=zn}
C {lab_pin.sym} 5680 -30 0 0 {name=l107 lab=en}
C {lab_pin.sym} 5680 -10 0 0 {name=l108 lab=en_b}
C {lab_pin.sym} 5680 10 0 0 {name=l109 lab=ibias}
C {lab_pin.sym} 5680 30 0 0 {name=l110 lab=vps}
C {lab_pin.sym} 5680 50 0 0 {name=l111 lab=vgn}
C {lab_pin.sym} 5680 70 0 0 {name=l112 lab=vcm_ctl}
C {lab_pin.sym} 5680 90 0 0 {name=l113 lab=vbpc}
C {lab_pin.sym} 5680 110 0 0 {name=l114 lab=vbnc}
C {avelo_gm_slice.sym} 3000 500 0 0 {name=xs6}
T {slice 6: on with en} 2900 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 350 0 0 {name=l115 lab=avdd}
C {lab_pin.sym} 2880 370 0 0 {name=l116 lab=avss}
C {lab_pin.sym} 2880 390 0 0 {name=l117 lab=p}
C {lab_pin.sym} 2880 410 0 0 {name=l118 lab=n}
C {lab_pin.sym} 2880 430 0 0 {name=l119 lab=zp}
C {lab_pin.sym} 2880 450 0 0 {name=l120 lab=zn}
C {lab_pin.sym} 2880 470 0 0 {name=l121 lab=en}
C {lab_pin.sym} 2880 490 0 0 {name=l122 lab=en_b}
C {lab_pin.sym} 2880 510 0 0 {name=l123 lab=ibias}
C {lab_pin.sym} 2880 530 0 0 {name=l124 lab=vps}
C {lab_pin.sym} 2880 550 0 0 {name=l125 lab=vgn}
C {lab_pin.sym} 2880 570 0 0 {name=l126 lab=vcm_ctl}
C {lab_pin.sym} 2880 590 0 0 {name=l127 lab=vbpc}
C {lab_pin.sym} 2880 610 0 0 {name=l128 lab=vbnc}
C {avelo_gm_slice.sym} 3700 500 0 0 {name=xs7}
T {slice 7: on with en} 3600 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 350 0 0 {name=l129 lab=avdd}
C {lab_pin.sym} 3580 370 0 0 {name=l130 lab=avss}
C {lab_pin.sym} 3580 390 0 0 {name=l131 lab=p}
C {lab_pin.sym} 3580 410 0 0 {name=l132 lab=n}
C {lab_pin.sym} 3580 430 0 0 {name=l133 lab=zp}
C {lab_pin.sym} 3580 450 0 0 {name=l134 lab=zn}
C {lab_pin.sym} 3580 470 0 0 {name=l135 lab=en}
C {lab_pin.sym} 3580 490 0 0 {name=l136 lab=en_b}
C {lab_pin.sym} 3580 510 0 0 {name=l137 lab=ibias}
C {lab_pin.sym} 3580 530 0 0 {name=l138 lab=vps}
C {lab_pin.sym} 3580 550 0 0 {name=l139 lab=vgn}
C {lab_pin.sym} 3580 570 0 0 {name=l140 lab=vcm_ctl}
C {lab_pin.sym} 3580 590 0 0 {name=l141 lab=vbpc}
C {lab_pin.sym} 3580 610 0 0 {name=l142 lab=vbnc}
C {avelo_gm_slice.sym} 4400 500 0 0 {name=xs8}
T {slice 8: on with en} 4300 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 4280 350 0 0 {name=l143 lab=avdd}
C {lab_pin.sym} 4280 370 0 0 {name=l144 lab=avss}
C {lab_pin.sym} 4280 390 0 0 {name=l145 lab=p}
C {lab_pin.sym} 4280 410 0 0 {name=l146 lab=n}
C {lab_pin.sym} 4280 430 0 0 {name=l147 lab=zp}
C {lab_pin.sym} 4280 450 0 0 {name=l148 lab=zn}
C {lab_pin.sym} 4280 470 0 0 {name=l149 lab=en}
C {lab_pin.sym} 4280 490 0 0 {name=l150 lab=en_b}
C {lab_pin.sym} 4280 510 0 0 {name=l151 lab=ibias}
C {lab_pin.sym} 4280 530 0 0 {name=l152 lab=vps}
C {lab_pin.sym} 4280 550 0 0 {name=l153 lab=vgn}
C {lab_pin.sym} 4280 570 0 0 {name=l154 lab=vcm_ctl}
C {lab_pin.sym} 4280 590 0 0 {name=l155 lab=vbpc}
C {lab_pin.sym} 4280 610 0 0 {name=l156 lab=vbnc}
C {avelo_gm_slice.sym} 5100 500 0 0 {name=xs9}
T {slice 9: on with en} 5000 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 4980 350 0 0 {name=l157 lab=avdd}
C {lab_pin.sym} 4980 370 0 0 {name=l158 lab=avss}
C {lab_pin.sym} 4980 390 0 0 {name=l159 lab=p}
C {lab_pin.sym} 4980 410 0 0 {name=l160 lab=n}
C {lab_pin.sym} 4980 430 0 0 {name=l161 lab=zp}
C {lab_pin.sym} 4980 450 0 0 {name=l162 lab=zn}
C {lab_pin.sym} 4980 470 0 0 {name=l163 lab=en}
C {lab_pin.sym} 4980 490 0 0 {name=l164 lab=en_b}
C {lab_pin.sym} 4980 510 0 0 {name=l165 lab=ibias}
C {lab_pin.sym} 4980 530 0 0 {name=l166 lab=vps}
C {lab_pin.sym} 4980 550 0 0 {name=l167 lab=vgn}
C {lab_pin.sym} 4980 570 0 0 {name=l168 lab=vcm_ctl}
C {lab_pin.sym} 4980 590 0 0 {name=l169 lab=vbpc}
C {lab_pin.sym} 4980 610 0 0 {name=l170 lab=vbnc}
C {avelo_gm_slice.sym} 5800 500 0 0 {name=xs10}
T {slice 10: on with en} 5700 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 5680 350 0 0 {name=l171 lab=avdd}
C {lab_pin.sym} 5680 370 0 0 {name=l172 lab=avss}
C {lab_pin.sym} 5680 390 0 0 {name=l173 lab=p}
C {lab_pin.sym} 5680 410 0 0 {name=l174 lab=n}
C {lab_pin.sym} 5680 430 0 0 {name=l175 lab=zp}
C {lab_pin.sym} 5680 450 0 0 {name=l176 lab=zn}
C {lab_pin.sym} 5680 470 0 0 {name=l177 lab=en}
C {lab_pin.sym} 5680 490 0 0 {name=l178 lab=en_b}
C {lab_pin.sym} 5680 510 0 0 {name=l179 lab=ibias}
C {lab_pin.sym} 5680 530 0 0 {name=l180 lab=vps}
C {lab_pin.sym} 5680 550 0 0 {name=l181 lab=vgn}
C {lab_pin.sym} 5680 570 0 0 {name=l182 lab=vcm_ctl}
C {lab_pin.sym} 5680 590 0 0 {name=l183 lab=vbpc}
C {lab_pin.sym} 5680 610 0 0 {name=l184 lab=vbnc}
