v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_gm: 10 slices (slice 1 always on, 2..10 on en) + shared reference branches.
I(zp) = -I(zn) = gm/2 (p - n), gm = 19.6uS fast, 1.96uS light-load.} -1500 -1080 0 0 0.4 0.4 {}
T {Reference: ibias 1uA into MPD (10 units 2u/2u) = vpt; MPB 0.5uA -> cascoded UN diode (2 UN) = vgn;
MN3 1.2uA -> MPSD (4 x 1u/16u diode) = vps.} -1500 -980 0 0 0.25 0.25 {}
T {REFERENCE BRANCHES} -1400 -880 0 0 0.3 0.3 {}
T {TEN SLICES: shared lines by label; ports wired to slice 1} 120 -880 0 0 0.3 0.3 {}

C {iopin.sym} -1400 -800 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1400 0 0 1 {name=p2 lab=avss}
C {ipin.sym} 120 -510 0 0 {name=p3 lab=p}
C {ipin.sym} 120 -490 0 0 {name=p4 lab=n}
C {iopin.sym} 120 -470 0 1 {name=p5 lab=zp}
C {iopin.sym} 120 -450 0 1 {name=p6 lab=zn}
C {ipin.sym} 120 -680 0 0 {name=p7 lab=en}
C {ipin.sym} 120 -650 0 0 {name=p8 lab=en_b}
C {iopin.sym} -1300 -620 0 1 {name=p9 lab=ibias}
C {ipin.sym} 120 -330 0 0 {name=p10 lab=vcm_ctl}
C {ipin.sym} 120 -310 0 0 {name=p11 lab=vbpc}
C {ipin.sym} 120 -290 0 0 {name=p12 lab=vbnc}
T {en, en_b: slices 2..10} 140 -690 0 0 0.2 0.2 {}

N -1400 -800 -400 -800 {lab=avdd}
N -1400 0 -400 0 {lab=avss}

C {sg13g2_pr/sg13_hv_pmos.sym} -1180 -700 0 1 {name=MPD l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1200 -800 -1200 -730 {lab=avdd}
N -1200 -730 -1200 -700 {lab=avdd}
N -1200 -670 -1200 -620 {lab=ibias}
N -1300 -620 -1200 -620 {lab=ibias}
N -1200 -620 -1090 -620 {lab=ibias}
N -1090 -620 -1090 -700 {lab=ibias}
N -1160 -700 -1090 -700 {lab=ibias}
N -1090 -700 -1000 -700 {lab=ibias}
T {ibias diode 1uA: 10 fingers
2u/2u at 0.1uA = tail unit
(ratio 9/10 by fingers)} -1320 -765 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -980 -700 0 0 {name=MPB l=2u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N -960 -800 -960 -730 {lab=avdd}
N -960 -730 -960 -700 {lab=avdd}
N -960 -670 -960 -610 {lab=xb}
C {lab_wire.sym} -960 -640 0 0 {name=l1 lab=xb}
T {5 fingers of the tail unit:
0.5uA to the UN diode} -860 -765 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -980 -580 0 0 {name=MPBK l=2u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -580 0 0 {name=l2 lab=vbpc}
N -960 -580 -890 -580 {lab=avdd}
C {lab_pin.sym} -890 -580 0 1 {name=l3 lab=avdd}
T {cascode: keeps MPB Vsd near
the diode Vsd (mirror accuracy)} -835 -605 0 0 0.2 0.2 {}

N -960 -550 -960 -500 {lab=vgn}
N -960 -500 -960 -450 {lab=vgn}
N -1320 -500 -960 -500 {lab=vgn}
N -960 -500 -700 -500 {lab=vgn}
C {lab_wire.sym} -760 -500 0 0 {name=l4 lab=vgn}

C {sg13g2_pr/sg13_hv_nmos.sym} -980 -420 0 0 {name=MNDK l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1000 -420 0 0 {name=l5 lab=vbnc}
N -960 -420 -890 -420 {lab=avss}
C {lab_pin.sym} -890 -420 0 1 {name=l6 lab=avss}
N -960 -390 -960 -340 {lab=xd}
T {cascode of the UN diode, gate vbnc:
UN at the same Vds as the sinks} -1060 -445 0 1 0.2 0.2 {}

N -1240 -340 -960 -340 {lab=xd}
C {lab_wire.sym} -1100 -340 0 0 {name=l7 lab=xd}

C {sg13g2_pr/sg13_hv_nmos.sym} -940 -260 0 1 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -960 -340 -960 -290 {lab=xd}
N -960 -230 -960 -180 {lab=sd}
N -920 -260 -700 -260 {lab=vgn}
N -700 -500 -700 -260 {lab=vgn}
N -960 -260 -1030 -260 {lab=avss}
C {lab_pin.sym} -1030 -260 0 0 {name=l8 lab=avss}
T {UN diode unit 0.25uA:
sets vgn for the fixed sinks
(and the vcm_ctl reference level)} -910 -245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -1260 -260 0 0 {name=MND2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1240 -340 -1240 -290 {lab=xd}
N -1240 -230 -1240 -180 {lab=sd}
N -1320 -500 -1320 -260 {lab=vgn}
N -1320 -260 -1280 -260 {lab=vgn}
N -1240 -260 -1170 -260 {lab=avss}
C {lab_pin.sym} -1170 -260 0 1 {name=l9 lab=avss}
T {UN diode unit 0.25uA} -1236 -215 0 0 0.2 0.2 {}

N -1240 -180 -1100 -180 {lab=sd}
N -1100 -180 -960 -180 {lab=sd}
C {lab_wire.sym} -1160 -180 0 0 {name=l10 lab=sd}

C {sg13g2_pr/sg13_hv_nmos.sym} -1120 -100 0 0 {name=MWD l=0.5u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1100 -180 -1100 -130 {lab=sd}
N -1100 -70 -1100 0 {lab=avss}
N -1100 -100 -1100 -70 {lab=avss}
C {lab_pin.sym} -1140 -100 0 0 {name=l11 lab=avdd}
T {always-on copy of the slice switch,
same current per finger: cancels its drop} -1000 -125 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -520 -700 0 0 {name=MPSD l=16u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N -500 -800 -500 -730 {lab=avdd}
N -500 -730 -500 -700 {lab=avdd}
N -500 -670 -500 -560 {lab=vps}
N -500 -560 -500 -450 {lab=vps}
N -540 -700 -580 -700 {lab=vps}
N -580 -700 -580 -560 {lab=vps}
N -580 -560 -500 -560 {lab=vps}
N -500 -560 -420 -560 {lab=vps}
C {lab_pin.sym} -420 -560 0 1 {name=l12 lab=vps}
T {diode: 4 fingers of the 1u/16u source unit
at 0.3uA each (1.2uA): vps recovers in
about 1us from the gate charge of 9 slices
at enable} -400 -765 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -520 -420 0 0 {name=MN3K l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -420 0 0 {name=l13 lab=vbnc}
N -500 -420 -430 -420 {lab=avss}
C {lab_pin.sym} -430 -420 0 1 {name=l14 lab=avss}
N -500 -390 -500 -290 {lab=x3}
C {lab_wire.sym} -500 -340 0 0 {name=l15 lab=x3}
T {cascode 4 x 0.3uA, gate vbnc:
MN3 at sink Vds} -370 -445 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -520 -260 0 0 {name=MN3 l=4u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -700 -260 -540 -260 {lab=vgn}
N -500 -260 -430 -260 {lab=avss}
C {lab_pin.sym} -430 -260 0 1 {name=l16 lab=avss}
N -500 -230 -500 -130 {lab=s3}
C {lab_wire.sym} -500 -180 0 0 {name=l17 lab=s3}
T {4 fingers of UN scaled to 1.2u:
4 x 0.3uA from vgn} -370 -285 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -520 -100 0 0 {name=MW3 l=0.5u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N -500 -70 -500 0 {lab=avss}
N -500 -100 -500 -70 {lab=avss}
C {lab_pin.sym} -540 -100 0 0 {name=l18 lab=avdd}
T {always-on switch copy, same
current per um as the slice switch} -400 -125 0 0 0.2 0.2 {}

C {avelo_gm_slice.sym} 400 -400 0 0 {name=xs1}
T {slice 1: always on
(en = avdd, en_b = avss)} 300 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -550 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 280 -530 0 0 {name=l20 lab=avss}
N 120 -510 280 -510 {lab=p}
N 120 -490 280 -490 {lab=n}
N 120 -470 280 -470 {lab=zp}
N 120 -450 280 -450 {lab=zn}
C {lab_pin.sym} 280 -430 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 280 -410 0 0 {name=l22 lab=avss}
C {lab_pin.sym} 280 -390 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 280 -370 0 0 {name=l24 lab=vps}
C {lab_pin.sym} 280 -350 0 0 {name=l25 lab=vgn}
N 120 -330 280 -330 {lab=vcm_ctl}
N 120 -310 280 -310 {lab=vbpc}
N 120 -290 280 -290 {lab=vbnc}

C {avelo_gm_slice.sym} 800 -400 0 0 {name=xs2}
C {lab_pin.sym} 680 -550 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 680 -530 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 680 -510 0 0 {name=l28 lab=p}
C {lab_pin.sym} 680 -490 0 0 {name=l29 lab=n}
C {lab_pin.sym} 680 -470 0 0 {name=l30 lab=zp}
C {lab_pin.sym} 680 -450 0 0 {name=l31 lab=zn}
C {lab_pin.sym} 680 -430 0 0 {name=l32 lab=en}
C {lab_pin.sym} 680 -410 0 0 {name=l33 lab=en_b}
C {lab_pin.sym} 680 -390 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 680 -370 0 0 {name=l35 lab=vps}
C {lab_pin.sym} 680 -350 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} 680 -330 0 0 {name=l37 lab=vcm_ctl}
C {lab_pin.sym} 680 -310 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 680 -290 0 0 {name=l39 lab=vbnc}

C {avelo_gm_slice.sym} 1200 -400 0 0 {name=xs3}
C {lab_pin.sym} 1080 -550 0 0 {name=l40 lab=avdd}
C {lab_pin.sym} 1080 -530 0 0 {name=l41 lab=avss}
C {lab_pin.sym} 1080 -510 0 0 {name=l42 lab=p}
C {lab_pin.sym} 1080 -490 0 0 {name=l43 lab=n}
C {lab_pin.sym} 1080 -470 0 0 {name=l44 lab=zp}
C {lab_pin.sym} 1080 -450 0 0 {name=l45 lab=zn}
C {lab_pin.sym} 1080 -430 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1080 -410 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 1080 -390 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 1080 -370 0 0 {name=l49 lab=vps}
C {lab_pin.sym} 1080 -350 0 0 {name=l50 lab=vgn}
C {lab_pin.sym} 1080 -330 0 0 {name=l51 lab=vcm_ctl}
C {lab_pin.sym} 1080 -310 0 0 {name=l52 lab=vbpc}
C {lab_pin.sym} 1080 -290 0 0 {name=l53 lab=vbnc}

C {avelo_gm_slice.sym} 1600 -400 0 0 {name=xs4}
C {lab_pin.sym} 1480 -550 0 0 {name=l54 lab=avdd}
C {lab_pin.sym} 1480 -530 0 0 {name=l55 lab=avss}
C {lab_pin.sym} 1480 -510 0 0 {name=l56 lab=p}
C {lab_pin.sym} 1480 -490 0 0 {name=l57 lab=n}
C {lab_pin.sym} 1480 -470 0 0 {name=l58 lab=zp}
C {lab_pin.sym} 1480 -450 0 0 {name=l59 lab=zn}
C {lab_pin.sym} 1480 -430 0 0 {name=l60 lab=en}
C {lab_pin.sym} 1480 -410 0 0 {name=l61 lab=en_b}
C {lab_pin.sym} 1480 -390 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1480 -370 0 0 {name=l63 lab=vps}
C {lab_pin.sym} 1480 -350 0 0 {name=l64 lab=vgn}
C {lab_pin.sym} 1480 -330 0 0 {name=l65 lab=vcm_ctl}
C {lab_pin.sym} 1480 -310 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1480 -290 0 0 {name=l67 lab=vbnc}

C {avelo_gm_slice.sym} 2000 -400 0 0 {name=xs5}
C {lab_pin.sym} 1880 -550 0 0 {name=l68 lab=avdd}
C {lab_pin.sym} 1880 -530 0 0 {name=l69 lab=avss}
C {lab_pin.sym} 1880 -510 0 0 {name=l70 lab=p}
C {lab_pin.sym} 1880 -490 0 0 {name=l71 lab=n}
C {lab_pin.sym} 1880 -470 0 0 {name=l72 lab=zp}
C {lab_pin.sym} 1880 -450 0 0 {name=l73 lab=zn}
C {lab_pin.sym} 1880 -430 0 0 {name=l74 lab=en}
C {lab_pin.sym} 1880 -410 0 0 {name=l75 lab=en_b}
C {lab_pin.sym} 1880 -390 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 1880 -370 0 0 {name=l77 lab=vps}
C {lab_pin.sym} 1880 -350 0 0 {name=l78 lab=vgn}
C {lab_pin.sym} 1880 -330 0 0 {name=l79 lab=vcm_ctl}
C {lab_pin.sym} 1880 -310 0 0 {name=l80 lab=vbpc}
C {lab_pin.sym} 1880 -290 0 0 {name=l81 lab=vbnc}

C {avelo_gm_slice.sym} 2400 -400 0 0 {name=xs6}
C {lab_pin.sym} 2280 -550 0 0 {name=l82 lab=avdd}
C {lab_pin.sym} 2280 -530 0 0 {name=l83 lab=avss}
C {lab_pin.sym} 2280 -510 0 0 {name=l84 lab=p}
C {lab_pin.sym} 2280 -490 0 0 {name=l85 lab=n}
C {lab_pin.sym} 2280 -470 0 0 {name=l86 lab=zp}
C {lab_pin.sym} 2280 -450 0 0 {name=l87 lab=zn}
C {lab_pin.sym} 2280 -430 0 0 {name=l88 lab=en}
C {lab_pin.sym} 2280 -410 0 0 {name=l89 lab=en_b}
C {lab_pin.sym} 2280 -390 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 2280 -370 0 0 {name=l91 lab=vps}
C {lab_pin.sym} 2280 -350 0 0 {name=l92 lab=vgn}
C {lab_pin.sym} 2280 -330 0 0 {name=l93 lab=vcm_ctl}
C {lab_pin.sym} 2280 -310 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 2280 -290 0 0 {name=l95 lab=vbnc}

C {avelo_gm_slice.sym} 2800 -400 0 0 {name=xs7}
C {lab_pin.sym} 2680 -550 0 0 {name=l96 lab=avdd}
C {lab_pin.sym} 2680 -530 0 0 {name=l97 lab=avss}
C {lab_pin.sym} 2680 -510 0 0 {name=l98 lab=p}
C {lab_pin.sym} 2680 -490 0 0 {name=l99 lab=n}
C {lab_pin.sym} 2680 -470 0 0 {name=l100 lab=zp}
C {lab_pin.sym} 2680 -450 0 0 {name=l101 lab=zn}
C {lab_pin.sym} 2680 -430 0 0 {name=l102 lab=en}
C {lab_pin.sym} 2680 -410 0 0 {name=l103 lab=en_b}
C {lab_pin.sym} 2680 -390 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 2680 -370 0 0 {name=l105 lab=vps}
C {lab_pin.sym} 2680 -350 0 0 {name=l106 lab=vgn}
C {lab_pin.sym} 2680 -330 0 0 {name=l107 lab=vcm_ctl}
C {lab_pin.sym} 2680 -310 0 0 {name=l108 lab=vbpc}
C {lab_pin.sym} 2680 -290 0 0 {name=l109 lab=vbnc}

C {avelo_gm_slice.sym} 3200 -400 0 0 {name=xs8}
C {lab_pin.sym} 3080 -550 0 0 {name=l110 lab=avdd}
C {lab_pin.sym} 3080 -530 0 0 {name=l111 lab=avss}
C {lab_pin.sym} 3080 -510 0 0 {name=l112 lab=p}
C {lab_pin.sym} 3080 -490 0 0 {name=l113 lab=n}
C {lab_pin.sym} 3080 -470 0 0 {name=l114 lab=zp}
C {lab_pin.sym} 3080 -450 0 0 {name=l115 lab=zn}
C {lab_pin.sym} 3080 -430 0 0 {name=l116 lab=en}
C {lab_pin.sym} 3080 -410 0 0 {name=l117 lab=en_b}
C {lab_pin.sym} 3080 -390 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 3080 -370 0 0 {name=l119 lab=vps}
C {lab_pin.sym} 3080 -350 0 0 {name=l120 lab=vgn}
C {lab_pin.sym} 3080 -330 0 0 {name=l121 lab=vcm_ctl}
C {lab_pin.sym} 3080 -310 0 0 {name=l122 lab=vbpc}
C {lab_pin.sym} 3080 -290 0 0 {name=l123 lab=vbnc}

C {avelo_gm_slice.sym} 3600 -400 0 0 {name=xs9}
C {lab_pin.sym} 3480 -550 0 0 {name=l124 lab=avdd}
C {lab_pin.sym} 3480 -530 0 0 {name=l125 lab=avss}
C {lab_pin.sym} 3480 -510 0 0 {name=l126 lab=p}
C {lab_pin.sym} 3480 -490 0 0 {name=l127 lab=n}
C {lab_pin.sym} 3480 -470 0 0 {name=l128 lab=zp}
C {lab_pin.sym} 3480 -450 0 0 {name=l129 lab=zn}
C {lab_pin.sym} 3480 -430 0 0 {name=l130 lab=en}
C {lab_pin.sym} 3480 -410 0 0 {name=l131 lab=en_b}
C {lab_pin.sym} 3480 -390 0 0 {name=l132 lab=ibias}
C {lab_pin.sym} 3480 -370 0 0 {name=l133 lab=vps}
C {lab_pin.sym} 3480 -350 0 0 {name=l134 lab=vgn}
C {lab_pin.sym} 3480 -330 0 0 {name=l135 lab=vcm_ctl}
C {lab_pin.sym} 3480 -310 0 0 {name=l136 lab=vbpc}
C {lab_pin.sym} 3480 -290 0 0 {name=l137 lab=vbnc}

C {avelo_gm_slice.sym} 4000 -400 0 0 {name=xs10}
C {lab_pin.sym} 3880 -550 0 0 {name=l138 lab=avdd}
C {lab_pin.sym} 3880 -530 0 0 {name=l139 lab=avss}
C {lab_pin.sym} 3880 -510 0 0 {name=l140 lab=p}
C {lab_pin.sym} 3880 -490 0 0 {name=l141 lab=n}
C {lab_pin.sym} 3880 -470 0 0 {name=l142 lab=zp}
C {lab_pin.sym} 3880 -450 0 0 {name=l143 lab=zn}
C {lab_pin.sym} 3880 -430 0 0 {name=l144 lab=en}
C {lab_pin.sym} 3880 -410 0 0 {name=l145 lab=en_b}
C {lab_pin.sym} 3880 -390 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 3880 -370 0 0 {name=l147 lab=vps}
C {lab_pin.sym} 3880 -350 0 0 {name=l148 lab=vgn}
C {lab_pin.sym} 3880 -330 0 0 {name=l149 lab=vcm_ctl}
C {lab_pin.sym} 3880 -310 0 0 {name=l150 lab=vbpc}
C {lab_pin.sym} 3880 -290 0 0 {name=l151 lab=vbnc}
T {slices 2..10: on with en} 700 -240 0 0 0.2 0.2 {}
