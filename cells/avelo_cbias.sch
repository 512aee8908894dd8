v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_cbias: wide-swing cascode bias. ibias (1uA) sets the units; vbnc and vbpc are the gates of the gm's NMOS and PMOS cascodes.} -2100 -1000 0 0 0.35 0.35 {}
T {REFERENCE DIODE} -2040 -900 0 0 0.3 0.3 {}
T {VBNC} -940 -900 0 0 0.3 0.3 {}
T {VBPC} 0 -900 0 0 0.3 0.3 {}

C {iopin.sym} -2100 -800 0 1 {name=p1 lab=avdd}
C {iopin.sym} -2100 0 0 1 {name=p2 lab=avss}
C {iopin.sym} -2100 -650 0 1 {name=p3 lab=ibias}
C {opin.sym} 1000 -530 0 0 {name=p4 lab=vbpc}
C {opin.sym} -400 -470 0 0 {name=p5 lab=vbnc}

N -2100 -800 800 -800 {lab=avdd}
N -2100 0 1000 0 {lab=avss}

C {sg13g2_pr/sg13_hv_pmos.sym} -2020 -700 0 0 {name=MPR1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2000 -800 -2000 -730 {lab=avdd}
N -2000 -730 -2000 -700 {lab=avdd}
N -2040 -700 -2040 -650 {lab=ibias}
N -2000 -670 -2000 -650 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} -1820 -700 0 0 {name=MPR2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1800 -800 -1800 -730 {lab=avdd}
N -1800 -730 -1800 -700 {lab=avdd}
N -1840 -700 -1840 -650 {lab=ibias}
N -1800 -670 -1800 -650 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} -1620 -700 0 0 {name=MPR3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1600 -800 -1600 -730 {lab=avdd}
N -1600 -730 -1600 -700 {lab=avdd}
N -1640 -700 -1640 -650 {lab=ibias}
N -1600 -670 -1600 -650 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 -700 0 0 {name=MPR4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1400 -800 -1400 -730 {lab=avdd}
N -1400 -730 -1400 -700 {lab=avdd}
N -1440 -700 -1440 -650 {lab=ibias}
N -1400 -670 -1400 -650 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} -1220 -700 0 0 {name=MPR5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1200 -800 -1200 -730 {lab=avdd}
N -1200 -730 -1200 -700 {lab=avdd}
N -1240 -700 -1240 -650 {lab=ibias}
N -1200 -670 -1200 -650 {lab=ibias}
N -2100 -650 -1200 -650 {lab=ibias}
T {reference diode at ibias: 5 PMOS units
w=2u l=4u at 0.2uA each (I_REF = 1uA)} -2040 -630 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -920 -700 0 0 {name=MP1_1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -900 -800 -900 -730 {lab=avdd}
N -900 -730 -900 -700 {lab=avdd}
C {lab_pin.sym} -940 -700 0 0 {name=l1 lab=ibias}
N -900 -670 -900 -470 {lab=vbnc}
C {sg13g2_pr/sg13_hv_pmos.sym} -720 -700 0 0 {name=MP1_2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -700 -800 -700 -730 {lab=avdd}
N -700 -730 -700 -700 {lab=avdd}
C {lab_pin.sym} -740 -700 0 0 {name=l2 lab=ibias}
N -700 -670 -700 -470 {lab=vbnc}
C {sg13g2_pr/sg13_hv_pmos.sym} -520 -700 0 0 {name=MP1_3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -500 -800 -500 -730 {lab=avdd}
N -500 -730 -500 -700 {lab=avdd}
C {lab_pin.sym} -540 -700 0 0 {name=l3 lab=ibias}
N -500 -670 -500 -470 {lab=vbnc}
T {0.6uA (3 units) into the NMOS
stack that makes vbnc} -940 -860 0 0 0.2 0.2 {}

N -960 -470 -400 -470 {lab=vbnc}

C {sg13g2_pr/sg13_hv_nmos.sym} -920 -420 0 0 {name=MNC1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -940 -420 -940 -470 {lab=vbnc}
N -900 -450 -900 -470 {lab=vbnc}
N -900 -420 -830 -420 {lab=avss}
C {lab_pin.sym} -830 -420 0 1 {name=l4 lab=avss}
N -900 -390 -900 -290 {lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 -420 0 0 {name=MNC2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -740 -420 -740 -470 {lab=vbnc}
N -700 -450 -700 -470 {lab=vbnc}
N -700 -420 -630 -420 {lab=avss}
C {lab_pin.sym} -630 -420 0 1 {name=l5 lab=avss}
N -700 -390 -700 -340 {lab=sn}
N -900 -340 -700 -340 {lab=sn}
C {lab_wire.sym} -780 -340 0 0 {name=l6 lab=sn}
T {vbnc stack, top: replica of the gm NMOS
cascode, 2 x w=1u l=1u at 0.3uA each
(same density), diode-connected, so
vbnc - V(sn) is the cascode Vgs with
the same body effect} -990 -455 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -920 -260 0 0 {name=MNT l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -960 -470 -960 -260 {lab=vbnc}
N -960 -260 -940 -260 {lab=vbnc}
N -900 -230 -900 0 {lab=avss}
N -900 -260 -900 -230 {lab=avss}
T {vbnc stack, bottom: w=1u l=10u in triode
(gate vbnc) drops V(sn) = 0.27V =
Vdsat(UN at 0.25uA) + 0.1V; the drop
scales as I/(mu Cox) like Vdsat, so the
margin tracks (0.09 to 0.15V over corners)} -990 -290 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -220 -700 0 0 {name=MP2_1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -800 -200 -730 {lab=avdd}
N -200 -730 -200 -700 {lab=avdd}
C {lab_pin.sym} -240 -700 0 0 {name=l7 lab=ibias}
N -200 -670 -200 -470 {lab=nd}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -700 0 0 {name=MP2_2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -800 0 -730 {lab=avdd}
N 0 -730 0 -700 {lab=avdd}
C {lab_pin.sym} -40 -700 0 0 {name=l8 lab=ibias}
N 0 -670 0 -470 {lab=nd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -700 0 0 {name=MP2_3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -800 200 -730 {lab=avdd}
N 200 -730 200 -700 {lab=avdd}
C {lab_pin.sym} 160 -700 0 0 {name=l9 lab=ibias}
N 200 -670 200 -470 {lab=nd}
T {0.6uA (3 units) into the NMOS
diode that feeds the PMOS stack} -240 -860 0 0 0.2 0.2 {}

N -240 -470 200 -470 {lab=nd}
C {lab_wire.sym} 120 -470 0 0 {name=l10 lab=nd}

C {sg13g2_pr/sg13_hv_nmos.sym} -220 -420 0 0 {name=MND1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -240 -420 -240 -470 {lab=nd}
N -200 -450 -200 -470 {lab=nd}
N -200 -390 -200 0 {lab=avss}
N -200 -420 -200 -390 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -420 0 0 {name=MND2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -40 -420 -40 -470 {lab=nd}
N 0 -450 0 -470 {lab=nd}
N 0 -390 0 0 {lab=avss}
N 0 -420 0 -390 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -420 0 0 {name=MND3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 -420 160 -470 {lab=nd}
N 200 -450 200 -470 {lab=nd}
N 200 -390 200 0 {lab=avss}
N 200 -420 200 -390 {lab=avss}
T {NMOS diode (3 UN units at 0.2uA)
and mirror (3 units) sinking 0.6uA
from the vbpc stack} -260 -180 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 480 -260 0 0 {name=MNM1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -260 0 0 {name=l11 lab=nd}
N 500 -290 500 -530 {lab=vbpc}
N 500 -230 500 0 {lab=avss}
N 500 -260 500 -230 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -260 0 0 {name=MNM2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -260 0 0 {name=l12 lab=nd}
N 700 -290 700 -530 {lab=vbpc}
N 700 -230 700 0 {lab=avss}
N 700 -260 700 -230 {lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -260 0 0 {name=MNM3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -260 0 0 {name=l13 lab=nd}
N 900 -290 900 -530 {lab=vbpc}
N 900 -230 900 0 {lab=avss}
N 900 -260 900 -230 {lab=avss}

C {sg13g2_pr/sg13_hv_pmos.sym} 580 -700 0 0 {name=MPT l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 -800 600 -730 {lab=avdd}
N 600 -730 600 -700 {lab=avdd}
N 600 -670 600 -640 {lab=sp}
N 440 -530 440 -700 {lab=vbpc}
N 440 -700 560 -700 {lab=vbpc}
T {vbpc stack, top: w=1u l=16u PMOS in triode
(gate vbpc) from avdd drops 0.48V =
Vsd,sat(w=1u l=16u at 0.3uA) + 0.1V} 720 -780 0 0 0.2 0.2 {}

N 500 -640 700 -640 {lab=sp}
C {lab_wire.sym} 560 -640 0 0 {name=l14 lab=sp}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -580 0 0 {name=MPC1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -640 500 -610 {lab=sp}
N 460 -580 460 -530 {lab=vbpc}
N 500 -550 500 -530 {lab=vbpc}
N 500 -580 570 -580 {lab=avdd}
C {lab_pin.sym} 570 -580 0 1 {name=l15 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -580 0 0 {name=MPC2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 -640 700 -610 {lab=sp}
N 660 -580 660 -530 {lab=vbpc}
N 700 -550 700 -530 {lab=vbpc}
N 700 -580 770 -580 {lab=avdd}
C {lab_pin.sym} 770 -580 0 1 {name=l16 lab=avdd}
T {vbpc stack, bottom: replica of the gm
PMOS cascode, 2 x w=1u l=2u at 0.3uA
each, diode-connected, bulk avdd
(as assumed for the gm cascode)} 830 -660 0 0 0.2 0.2 {}

N 440 -530 1000 -530 {lab=vbpc}
