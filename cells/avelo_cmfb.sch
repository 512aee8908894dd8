v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} 0 20 0 0 {name=p2 lab=avss}
C {ipin.sym} 0 40 0 0 {name=p3 lab=zp}
C {ipin.sym} 0 60 0 0 {name=p4 lab=zn}
C {ipin.sym} 0 80 0 0 {name=p5 lab=vcm}
C {iopin.sym} 0 100 0 0 {name=p6 lab=ibias}
C {opin.sym} 0 120 0 0 {name=p7 lab=vcm_ctl}
T {Reference diode at ibias: 2 PMOS units w=2u l=4u at 0.5 uA each (I_REF = 1 uA); Vsg about 0.9 V, Vdsat about 0.2 V so the tails keep headroom at 2.7 V} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MR1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MR2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 340 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 380 170 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 380 200 0 1 {name=l8 lab=avdd}
T {Tail of pair A: 5 units = 2.5 uA (1.25 uA per side); the sum of both tails plus I_REF is the 6 uA budget} 100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 420 0 0 {name=MTA1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l9 lab=ta}
C {lab_pin.sym} 180 420 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 220 390 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 220 420 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 420 0 0 {name=MTA2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l13 lab=ta}
C {lab_pin.sym} 340 420 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 380 390 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 380 420 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MTA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 500 420 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 540 390 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 540 420 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 420 0 0 {name=MTA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 450 0 1 {name=l21 lab=ta}
C {lab_pin.sym} 660 420 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 700 390 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 700 420 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 420 0 0 {name=MTA5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l25 lab=ta}
C {lab_pin.sym} 820 420 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 860 390 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 860 420 0 1 {name=l28 lab=avdd}
T {Tail of pair B: 5 units = 2.5 uA} 100 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=MTB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l29 lab=tb}
C {lab_pin.sym} 180 640 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 220 610 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 220 640 0 1 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 640 0 0 {name=MTB2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l33 lab=tb}
C {lab_pin.sym} 340 640 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 380 610 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 380 640 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MTB3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 500 640 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 540 610 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 540 640 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 640 0 0 {name=MTB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l41 lab=tb}
C {lab_pin.sym} 660 640 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 700 610 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 700 640 0 1 {name=l44 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MTB5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l45 lab=tb}
C {lab_pin.sym} 820 640 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 860 610 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 860 640 0 1 {name=l48 lab=avdd}
T {Pair A (zp vs vcm) and pair B (zn vs vcm): w=3u l=4u at 1.25 uA, strong inversion (Vov about 0.4 V) so each pair stays linear over +-0.35 V (CM gain at 0.3 V differential is 0.8 of its small-signal value); gm 4.4 uS sets the CM loop unity gain (1 MHz on the 4.7 pF pair); bulk on the common source (no body effect, no CM dependence)} 100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 860 0 0 {name=MA1 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 1 {name=l49 lab=nx}
C {lab_pin.sym} 180 860 0 0 {name=l50 lab=zp}
C {lab_pin.sym} 220 830 0 1 {name=l51 lab=ta}
C {lab_pin.sym} 220 860 0 1 {name=l52 lab=ta}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 860 0 0 {name=MA2 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 890 0 1 {name=l53 lab=vcm_ctl}
C {lab_pin.sym} 340 860 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 380 830 0 1 {name=l55 lab=ta}
C {lab_pin.sym} 380 860 0 1 {name=l56 lab=ta}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 860 0 0 {name=MB1 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 1 {name=l57 lab=nx}
C {lab_pin.sym} 500 860 0 0 {name=l58 lab=zn}
C {lab_pin.sym} 540 830 0 1 {name=l59 lab=tb}
C {lab_pin.sym} 540 860 0 1 {name=l60 lab=tb}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 860 0 0 {name=MB2 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 890 0 1 {name=l61 lab=vcm_ctl}
C {lab_pin.sym} 660 860 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 700 830 0 1 {name=l63 lab=tb}
C {lab_pin.sym} 700 860 0 1 {name=l64 lab=tb}
T {Diode for the signal-side drains (2.5 uA): 8 UN units at 0.31 uA; its mirror below subtracts 3/8 of that current from vcm_ctl, so the output diode sees 1.375x the DDA CM signal with only 1.56 uA of bias} 100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=MX1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l65 lab=nx}
C {lab_pin.sym} 180 1080 0 0 {name=l66 lab=nx}
C {lab_pin.sym} 220 1110 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 220 1080 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1080 0 0 {name=MX2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1050 0 1 {name=l69 lab=nx}
C {lab_pin.sym} 340 1080 0 0 {name=l70 lab=nx}
C {lab_pin.sym} 380 1110 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 380 1080 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1080 0 0 {name=MX3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1050 0 1 {name=l73 lab=nx}
C {lab_pin.sym} 500 1080 0 0 {name=l74 lab=nx}
C {lab_pin.sym} 540 1110 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 540 1080 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1080 0 0 {name=MX4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1050 0 1 {name=l77 lab=nx}
C {lab_pin.sym} 660 1080 0 0 {name=l78 lab=nx}
C {lab_pin.sym} 700 1110 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 700 1080 0 1 {name=l80 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1080 0 0 {name=MX5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 1 {name=l81 lab=nx}
C {lab_pin.sym} 820 1080 0 0 {name=l82 lab=nx}
C {lab_pin.sym} 860 1110 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 860 1080 0 1 {name=l84 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1080 0 0 {name=MX6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 1 {name=l85 lab=nx}
C {lab_pin.sym} 980 1080 0 0 {name=l86 lab=nx}
C {lab_pin.sym} 1020 1110 0 1 {name=l87 lab=avss}
C {lab_pin.sym} 1020 1080 0 1 {name=l88 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1080 0 0 {name=MX7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1050 0 1 {name=l89 lab=nx}
C {lab_pin.sym} 1140 1080 0 0 {name=l90 lab=nx}
C {lab_pin.sym} 1180 1110 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 1180 1080 0 1 {name=l92 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 1080 0 0 {name=MX8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1050 0 1 {name=l93 lab=nx}
C {lab_pin.sym} 1300 1080 0 0 {name=l94 lab=nx}
C {lab_pin.sym} 1340 1110 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 1340 1080 0 1 {name=l96 lab=avss}
T {Mirror out: 3 UN units (k = 3/8) sinking 0.94 uA from vcm_ctl; 3/8 rather than 4/10 leaves the output diode 1.56 uA, 4 % above 6 x 0.25 uA, which cancels the offset from the controlled units sitting at Vds about 0.27 V (vbnc) while the diode sits at Vds = Vgs (about 6 mV of output CM)} 100 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1300 0 0 {name=MY1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l97 lab=vcm_ctl}
C {lab_pin.sym} 180 1300 0 0 {name=l98 lab=nx}
C {lab_pin.sym} 220 1330 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 220 1300 0 1 {name=l100 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1300 0 0 {name=MY2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l101 lab=vcm_ctl}
C {lab_pin.sym} 340 1300 0 0 {name=l102 lab=nx}
C {lab_pin.sym} 380 1330 0 1 {name=l103 lab=avss}
C {lab_pin.sym} 380 1300 0 1 {name=l104 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1300 0 0 {name=MY3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l105 lab=vcm_ctl}
C {lab_pin.sym} 500 1300 0 0 {name=l106 lab=nx}
C {lab_pin.sym} 540 1330 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 540 1300 0 1 {name=l108 lab=avss}
T {Output diode: 6 UN units at 0.26 uA (1.56 uA = 2.5 - 0.94): vcm_ctl equals the gate of a UN at 0.25 uA at balance; 6 units put the vcm_ctl pole (about 16 uS over 0.5 pF) above 4 MHz} 100 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1520 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 1 {name=l109 lab=vcm_ctl}
C {lab_pin.sym} 180 1520 0 0 {name=l110 lab=vcm_ctl}
C {lab_pin.sym} 220 1550 0 1 {name=l111 lab=avss}
C {lab_pin.sym} 220 1520 0 1 {name=l112 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1520 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1490 0 1 {name=l113 lab=vcm_ctl}
C {lab_pin.sym} 340 1520 0 0 {name=l114 lab=vcm_ctl}
C {lab_pin.sym} 380 1550 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 380 1520 0 1 {name=l116 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1520 0 0 {name=MD3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1490 0 1 {name=l117 lab=vcm_ctl}
C {lab_pin.sym} 500 1520 0 0 {name=l118 lab=vcm_ctl}
C {lab_pin.sym} 540 1550 0 1 {name=l119 lab=avss}
C {lab_pin.sym} 540 1520 0 1 {name=l120 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1520 0 0 {name=MD4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1490 0 1 {name=l121 lab=vcm_ctl}
C {lab_pin.sym} 660 1520 0 0 {name=l122 lab=vcm_ctl}
C {lab_pin.sym} 700 1550 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 700 1520 0 1 {name=l124 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1520 0 0 {name=MD5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1490 0 1 {name=l125 lab=vcm_ctl}
C {lab_pin.sym} 820 1520 0 0 {name=l126 lab=vcm_ctl}
C {lab_pin.sym} 860 1550 0 1 {name=l127 lab=avss}
C {lab_pin.sym} 860 1520 0 1 {name=l128 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1520 0 0 {name=MD6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1490 0 1 {name=l129 lab=vcm_ctl}
C {lab_pin.sym} 980 1520 0 0 {name=l130 lab=vcm_ctl}
C {lab_pin.sym} 1020 1550 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 1020 1520 0 1 {name=l132 lab=avss}
