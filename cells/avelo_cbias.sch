v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} 0 20 0 0 {name=p2 lab=avss}
C {iopin.sym} 0 40 0 0 {name=p3 lab=ibias}
C {opin.sym} 0 60 0 0 {name=p4 lab=vbpc}
C {opin.sym} 0 80 0 0 {name=p5 lab=vbnc}
T {Reference diode at ibias: 5 PMOS units w=2u l=4u at 0.2 uA each (I_REF = 1 uA)} 100 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPR1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 170 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 200 0 0 {name=MPR2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 340 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 380 170 0 1 {name=l7 lab=avdd}
C {lab_pin.sym} 380 200 0 1 {name=l8 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 200 0 0 {name=MPR3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 500 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 170 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 540 200 0 1 {name=l12 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 200 0 0 {name=MPR4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 660 200 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 700 170 0 1 {name=l15 lab=avdd}
C {lab_pin.sym} 700 200 0 1 {name=l16 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 200 0 0 {name=MPR5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 820 200 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 860 170 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 860 200 0 1 {name=l20 lab=avdd}
T {0.6 uA (3 units) into the NMOS stack that makes vbnc} 100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 420 0 0 {name=MP1_1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 180 420 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 220 390 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 220 420 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 420 0 0 {name=MP1_2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l25 lab=vbnc}
C {lab_pin.sym} 340 420 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 380 390 0 1 {name=l27 lab=avdd}
C {lab_pin.sym} 380 420 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MP1_3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l29 lab=vbnc}
C {lab_pin.sym} 500 420 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 540 390 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 540 420 0 1 {name=l32 lab=avdd}
T {0.6 uA (3 units) into the NMOS diode that feeds the PMOS stack} 100 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 640 0 0 {name=MP2_1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l33 lab=nd}
C {lab_pin.sym} 180 640 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 220 610 0 1 {name=l35 lab=avdd}
C {lab_pin.sym} 220 640 0 1 {name=l36 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 640 0 0 {name=MP2_2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l37 lab=nd}
C {lab_pin.sym} 340 640 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 380 610 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 380 640 0 1 {name=l40 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=MP2_3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l41 lab=nd}
C {lab_pin.sym} 500 640 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 540 610 0 1 {name=l43 lab=avdd}
C {lab_pin.sym} 540 640 0 1 {name=l44 lab=avdd}
T {vbnc stack, top: replica of the gm NMOS cascode, 2 x w=1u l=1u at 0.3 uA each (same density), diode-connected, so vbnc - V(sn) is the cascode Vgs with the same body effect} 100 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 860 0 0 {name=MNC1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l45 lab=vbnc}
C {lab_pin.sym} 180 860 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 220 890 0 1 {name=l47 lab=sn}
C {lab_pin.sym} 220 860 0 1 {name=l48 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 860 0 0 {name=MNC2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 830 0 1 {name=l49 lab=vbnc}
C {lab_pin.sym} 340 860 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 380 890 0 1 {name=l51 lab=sn}
C {lab_pin.sym} 380 860 0 1 {name=l52 lab=avss}
T {vbnc stack, bottom: w=1u l=10u in triode (gate vbnc) drops V(sn) = 0.27 V = Vdsat(UN at 0.25 uA) + 0.1 V; the drop scales as I/(mu Cox) like Vdsat, so the margin tracks (0.09 to 0.15 V over corners)} 100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1080 0 0 {name=MNT l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=l53 lab=sn}
C {lab_pin.sym} 180 1080 0 0 {name=l54 lab=vbnc}
C {lab_pin.sym} 220 1110 0 1 {name=l55 lab=avss}
C {lab_pin.sym} 220 1080 0 1 {name=l56 lab=avss}
T {NMOS diode (3 UN units at 0.2 uA) and mirror (3 units) sinking 0.6 uA from the vbpc stack} 100 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1300 0 0 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l57 lab=nd}
C {lab_pin.sym} 180 1300 0 0 {name=l58 lab=nd}
C {lab_pin.sym} 220 1330 0 1 {name=l59 lab=avss}
C {lab_pin.sym} 220 1300 0 1 {name=l60 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1300 0 0 {name=MND2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l61 lab=nd}
C {lab_pin.sym} 340 1300 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 380 1330 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 380 1300 0 1 {name=l64 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1300 0 0 {name=MND3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l65 lab=nd}
C {lab_pin.sym} 500 1300 0 0 {name=l66 lab=nd}
C {lab_pin.sym} 540 1330 0 1 {name=l67 lab=avss}
C {lab_pin.sym} 540 1300 0 1 {name=l68 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1300 0 0 {name=MNM1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l69 lab=vbpc}
C {lab_pin.sym} 660 1300 0 0 {name=l70 lab=nd}
C {lab_pin.sym} 700 1330 0 1 {name=l71 lab=avss}
C {lab_pin.sym} 700 1300 0 1 {name=l72 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MNM2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l73 lab=vbpc}
C {lab_pin.sym} 820 1300 0 0 {name=l74 lab=nd}
C {lab_pin.sym} 860 1330 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 860 1300 0 1 {name=l76 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MNM3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l77 lab=vbpc}
C {lab_pin.sym} 980 1300 0 0 {name=l78 lab=nd}
C {lab_pin.sym} 1020 1330 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 1020 1300 0 1 {name=l80 lab=avss}
T {vbpc stack, top: w=1u l=16u PMOS in triode (gate vbpc) from avdd drops 0.48 V = Vsd,sat(w=1u l=16u at 0.3 uA) + 0.1 V} 100 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1520 0 0 {name=MPT l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1550 0 1 {name=l81 lab=sp}
C {lab_pin.sym} 180 1520 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 220 1490 0 1 {name=l83 lab=avdd}
C {lab_pin.sym} 220 1520 0 1 {name=l84 lab=avdd}
T {vbpc stack, bottom: replica of the gm PMOS cascode, 2 x w=1u l=2u at 0.3 uA each, diode-connected, bulk avdd (as assumed for the gm cascode)} 100 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1740 0 0 {name=MPC1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l85 lab=vbpc}
C {lab_pin.sym} 180 1740 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 220 1710 0 1 {name=l87 lab=sp}
C {lab_pin.sym} 220 1740 0 1 {name=l88 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1740 0 0 {name=MPC2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1770 0 1 {name=l89 lab=vbpc}
C {lab_pin.sym} 340 1740 0 0 {name=l90 lab=vbpc}
C {lab_pin.sym} 380 1710 0 1 {name=l91 lab=sp}
C {lab_pin.sym} 380 1740 0 1 {name=l92 lab=avdd}
