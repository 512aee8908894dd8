v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_bias: constant-gm PMOS beta multiplier (K=4, gm(MP1)=1/R), 7 cascoded 1 uA sinks, start-up Mstart, bias_ok} -600 -300 0 0 0.4 0.4 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -500 20 0 0 {name=p2 lab=avss}
C {iopin.sym} -500 40 0 0 {name=p3 lab=dvdd}
C {opin.sym} -500 60 0 0 {name=p4 lab=bias_ok}
C {opin.sym} -500 80 0 0 {name=p5 lab=iout1}
C {opin.sym} -500 100 0 0 {name=p6 lab=iout2}
C {opin.sym} -500 120 0 0 {name=p7 lab=iout3}
C {opin.sym} -500 140 0 0 {name=p8 lab=iout4}
C {opin.sym} -500 160 0 0 {name=p9 lab=iout5}
C {opin.sym} -500 180 0 0 {name=p10 lab=iout6}
C {opin.sym} -500 200 0 0 {name=p11 lab=iout7}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {gm device: slice input type and l, bulk=source; I_REF on w=1.333u = the slice density of 0.45 uA on 0.6u (R sets the slice gm)} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=3.6u w=1.333u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=rs}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=rs}
T {K=4 copy of MP1 on R: gm(MP1) = 2/R (1-1/sqrt K) = 1/R; bulk=source} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=r1}
T {core R = 4 x identical rppd w=0.5u (about 57 kohm each at l = 114.7u, trimmed on the extracted integrator cell): l is the cutoff trim knob, gm ~ 1/R} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 lab=r1}
C {lab_pin.sym} 1200 30 0 1 {name=l12 lab=r2}
T {core R = 4 x identical rppd w=0.5u (about 57 kohm each at l = 114.7u, trimmed on the extracted integrator cell): l is the cutoff trim knob, gm ~ 1/R} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 lab=r2}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=r3}
T {core R = 4 x identical rppd w=0.5u (about 57 kohm each at l = 114.7u, trimmed on the extracted integrator cell): l is the cutoff trim knob, gm ~ 1/R} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R4 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l15 lab=r3}
C {lab_pin.sym} 2000 30 0 1 {name=l16 lab=rs}
T {core R = 4 x identical rppd w=0.5u (about 57 kohm each at l = 114.7u, trimmed on the extracted integrator cell): l is the cutoff trim knob, gm ~ 1/R} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=n2}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=avss}
T {unit NMOS mirror, w/l=2u/8u: Vov ~0.3 V at 1 uA, long for matching} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MNC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=vcn}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=n2}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=avss}
T {cascode (low-voltage cascode diode): MN2 sees the same Vds as MN1 and the outputs} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=avss}
T {unit NMOS: forces I(MP1) = I(MP2)} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MNC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=avss}
T {cascode: rejects the Vds of the MP1 diode} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 260 0 0 {name=MP4 l=3.6u w=0.667u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 1580 260 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1620 290 0 1 {name=l35 lab=vcn}
C {lab_pin.sym} 1620 260 0 1 {name=l36 lab=avdd}
T {half of MP1: 0.5 uA for the cascode bias} 1660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 260 0 0 {name=MNB l=14u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 1980 260 0 0 {name=l38 lab=vcn}
C {lab_pin.sym} 2020 290 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 2020 260 0 1 {name=l40 lab=avss}
T {weak diode: vcn = Vgs(cascode) + ~0.4 V, so the units sit at Vdsat + 0.15 V} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MNO1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=no1}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MNCO1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l45 lab=iout1}
C {lab_pin.sym} 380 520 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 420 550 0 1 {name=l47 lab=no1}
C {lab_pin.sym} 420 520 0 1 {name=l48 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MNO2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l49 lab=no2}
C {lab_pin.sym} 780 520 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 820 550 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 820 520 0 1 {name=l52 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MNCO2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l53 lab=iout2}
C {lab_pin.sym} 1180 520 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1220 550 0 1 {name=l55 lab=no2}
C {lab_pin.sym} 1220 520 0 1 {name=l56 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 520 0 0 {name=MNO3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l57 lab=no3}
C {lab_pin.sym} 1580 520 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 1620 550 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 1620 520 0 1 {name=l60 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 1660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 520 0 0 {name=MNCO3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 1 {name=l61 lab=iout3}
C {lab_pin.sym} 1980 520 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 2020 550 0 1 {name=l63 lab=no3}
C {lab_pin.sym} 2020 520 0 1 {name=l64 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 2060 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNO4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l65 lab=no4}
C {lab_pin.sym} -20 780 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 810 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 20 780 0 1 {name=l68 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MNCO4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l69 lab=iout4}
C {lab_pin.sym} 380 780 0 0 {name=l70 lab=vcn}
C {lab_pin.sym} 420 810 0 1 {name=l71 lab=no4}
C {lab_pin.sym} 420 780 0 1 {name=l72 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 460 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 780 0 0 {name=MNO5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l73 lab=no5}
C {lab_pin.sym} 780 780 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 820 810 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 820 780 0 1 {name=l76 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 860 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MNCO5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l77 lab=iout5}
C {lab_pin.sym} 1180 780 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 1220 810 0 1 {name=l79 lab=no5}
C {lab_pin.sym} 1220 780 0 1 {name=l80 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 1260 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 780 0 0 {name=MNO6 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l81 lab=no6}
C {lab_pin.sym} 1580 780 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1620 810 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 1620 780 0 1 {name=l84 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 1660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 780 0 0 {name=MNCO6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l85 lab=iout6}
C {lab_pin.sym} 1980 780 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 2020 810 0 1 {name=l87 lab=no6}
C {lab_pin.sym} 2020 780 0 1 {name=l88 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 2060 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MNO7 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l89 lab=no7}
C {lab_pin.sym} -20 1040 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 20 1070 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 20 1040 0 1 {name=l92 lab=avss}
T {unit sink 1:1 with MN2: I_REF = 0.97 uA at tt} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1040 0 0 {name=MNCO7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l93 lab=iout7}
C {lab_pin.sym} 380 1040 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 420 1070 0 1 {name=l95 lab=no7}
C {lab_pin.sym} 420 1040 0 1 {name=l96 lab=avss}
T {cascode: output flat within 2% for iout 1.2 V .. avdd-0.9 V} 460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=MPU l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l97 lab=avdd}
C {lab_pin.sym} 780 1040 0 0 {name=l98 lab=avss}
C {lab_pin.sym} 820 1070 0 1 {name=l99 lab=su}
C {lab_pin.sym} 820 1040 0 1 {name=l100 lab=avdd}
T {weak always-on pull-up of su (0.3 uA at tt): says core off by default; l=40u was too strong cold} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MSENSE l=8u w=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l101 lab=su}
C {lab_pin.sym} 1180 1040 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1220 1070 0 1 {name=l103 lab=avss}
C {lab_pin.sym} 1220 1040 0 1 {name=l104 lab=avss}
T {3 units from vbn: can sink 3 I_REF, beats MPU (<0.5 uA) at every corner} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1040 0 0 {name=Mstart l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l105 lab=vbp}
C {lab_pin.sym} 1580 1040 0 0 {name=l106 lab=su}
C {lab_pin.sym} 1620 1070 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 1620 1040 0 1 {name=l108 lab=avss}
T {THE start-up device: pulls vbp down while su is high; off (Vgs~0) once running} 1660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1040 0 0 {name=MP3 l=3.6u w=1.333u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 1 {name=l109 lab=rd}
C {lab_pin.sym} 1980 1040 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 2020 1070 0 1 {name=l111 lab=d}
C {lab_pin.sym} 2020 1040 0 1 {name=l112 lab=rd}
T {replica of MP2 at half scale (2 x MP1 on 2R): gives I/2 at the final point} 2060 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RD1 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l113 lab=avdd}
C {lab_pin.sym} 0 1330 0 1 {name=l114 lab=rd1}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RD2 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 1 {name=l115 lab=rd1}
C {lab_pin.sym} 400 1330 0 1 {name=l116 lab=rd2}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1300 0 0 {name=RD3 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1270 0 1 {name=l117 lab=rd2}
C {lab_pin.sym} 800 1330 0 1 {name=l118 lab=rd3}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 860 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RD4 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l119 lab=rd3}
C {lab_pin.sym} 1200 1330 0 1 {name=l120 lab=rd4}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 1260 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RD5 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 1 {name=l121 lab=rd4}
C {lab_pin.sym} 1600 1330 0 1 {name=l122 lab=rd5}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 1660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=RD6 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1270 0 1 {name=l123 lab=rd5}
C {lab_pin.sym} 2000 1330 0 1 {name=l124 lab=rd6}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 2060 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RD7 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l125 lab=rd6}
C {lab_pin.sym} 0 1590 0 1 {name=l126 lab=rd7}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1560 0 0 {name=RD8 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1530 0 1 {name=l127 lab=rd7}
C {lab_pin.sym} 400 1590 0 1 {name=l128 lab=rd}
T {detector R = 2R: same rppd unit as the core; trim its l with the core} 460 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1560 0 0 {name=MND l=8u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l129 lab=d}
C {lab_pin.sym} 780 1560 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 820 1590 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 820 1560 0 1 {name=l132 lab=avss}
T {0.65 unit: sinks 0.65 I; beats MP3 above ~I_final/2 (tuned in sim)} 860 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MPS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l133 lab=avdd}
C {lab_pin.sym} 1180 1560 0 0 {name=l134 lab=su}
C {lab_pin.sym} 1220 1590 0 1 {name=l135 lab=sub}
C {lab_pin.sym} 1220 1560 0 1 {name=l136 lab=avdd}
T {inverter on su: sub = low while the core is off} 1260 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1560 0 0 {name=MNS l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l137 lab=sub}
C {lab_pin.sym} 1580 1560 0 0 {name=l138 lab=su}
C {lab_pin.sym} 1620 1590 0 1 {name=l139 lab=avss}
C {lab_pin.sym} 1620 1560 0 1 {name=l140 lab=avss}
T {inverter on su} 1660 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1560 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l141 lab=avdd}
C {lab_pin.sym} 1980 1560 0 0 {name=l142 lab=sub}
C {lab_pin.sym} 2020 1590 0 1 {name=l143 lab=d}
C {lab_pin.sym} 2020 1560 0 1 {name=l144 lab=avdd}
T {presets d high (not ok) while the core is off; off (Vgs=0) once running} 2060 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MPN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l145 lab=avdd}
C {lab_pin.sym} -20 1820 0 0 {name=l146 lab=su}
C {lab_pin.sym} 20 1850 0 1 {name=l147 lab=x1}
C {lab_pin.sym} 20 1820 0 1 {name=l148 lab=avdd}
T {NOR pull-up, small: load is two small gates} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1820 0 0 {name=MPN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l149 lab=x1}
C {lab_pin.sym} 380 1820 0 0 {name=l150 lab=d}
C {lab_pin.sym} 420 1850 0 1 {name=l151 lab=ok_a}
C {lab_pin.sym} 420 1820 0 1 {name=l152 lab=avdd}
T {NOR pull-up in series} 460 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1820 0 0 {name=MNN1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l153 lab=ok_a}
C {lab_pin.sym} 780 1820 0 0 {name=l154 lab=d}
C {lab_pin.sym} 820 1850 0 1 {name=l155 lab=avss}
C {lab_pin.sym} 820 1820 0 1 {name=l156 lab=avss}
T {NOR pull-down} 860 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1820 0 0 {name=MNN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l157 lab=ok_a}
C {lab_pin.sym} 1180 1820 0 0 {name=l158 lab=su}
C {lab_pin.sym} 1220 1850 0 1 {name=l159 lab=avss}
C {lab_pin.sym} 1220 1820 0 1 {name=l160 lab=avss}
T {NOR pull-down: ok_a low while the core is off} 1260 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1820 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 1 {name=l161 lab=dvdd}
C {lab_pin.sym} 1580 1820 0 0 {name=l162 lab=ok_a}
C {lab_pin.sym} 1620 1850 0 1 {name=l163 lab=nb}
C {lab_pin.sym} 1620 1820 0 1 {name=l164 lab=dvdd}
T {hv inverter on dvdd; gate may sit at avdd (hv oxide)} 1660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1820 0 0 {name=MNI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 1 {name=l165 lab=nb}
C {lab_pin.sym} 1980 1820 0 0 {name=l166 lab=ok_a}
C {lab_pin.sym} 2020 1850 0 1 {name=l167 lab=avss}
C {lab_pin.sym} 2020 1820 0 1 {name=l168 lab=avss}
T {hv inverter on dvdd} 2060 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l169 lab=dvdd}
C {lab_pin.sym} -20 2080 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 20 2110 0 1 {name=l171 lab=bias_ok}
C {lab_pin.sym} 20 2080 0 1 {name=l172 lab=dvdd}
T {output inverter: drives ~20 fF logic input} 60 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2080 0 0 {name=MNI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l173 lab=bias_ok}
C {lab_pin.sym} 380 2080 0 0 {name=l174 lab=nb}
C {lab_pin.sym} 420 2110 0 1 {name=l175 lab=avss}
C {lab_pin.sym} 420 2080 0 1 {name=l176 lab=avss}
T {output inverter} 460 2120 0 0 0.2 0.2 {}
