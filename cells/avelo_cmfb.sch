v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=avdd}
C {iopin.sym} 0 640 0 1 {name=p2 lab=avss}
C {ipin.sym} 0 260 0 0 {name=p3 lab=zp}
C {ipin.sym} 1380 260 0 1 {name=p4 lab=zn}
C {ipin.sym} 860 200 1 0 {name=p5 lab=vcm}
C {iopin.sym} 0 40 0 1 {name=p6 lab=ibias}
C {opin.sym} 3340 440 0 0 {name=p7 lab=vcm_ctl}
T {avelo_cmfb: differential-difference CM amplifier; zp and zn each against vcm, summed into vcm_ctl} 0 -250 0 0 0.5 0.5 {}
N 0 0 2680 0 {}
N 0 40 2640 40 {}
N 0 640 3280 640 {}
T {REFERENCE
2 units at 0.5 uA: I_REF 1 uA;
Vsg 0.9 V, Vdsat 0.2 V:
tail headroom at 2.7 V} 40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MR1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 70 120 0 {}
N 120 100 120 70 {}
N 80 100 80 40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=MR2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 70 220 0 {}
N 220 100 220 70 {}
N 180 100 180 40 {}
N 80 100 80 150 {}
N 80 150 220 150 {}
N 120 130 120 150 {}
N 220 130 220 150 {}
T {TAIL A
5 units: 2.5 uA,
1.25 uA a side} 320 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 100 0 0 {name=MTA1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 360 70 360 0 {}
N 360 100 360 70 {}
N 320 100 320 40 {}
N 360 130 360 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 0 {name=MTA2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 70 460 0 {}
N 460 100 460 70 {}
N 420 100 420 40 {}
N 460 130 460 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 100 0 0 {name=MTA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 70 560 0 {}
N 560 100 560 70 {}
N 520 100 520 40 {}
N 560 130 560 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 100 0 0 {name=MTA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 70 660 0 {}
N 660 100 660 70 {}
N 620 100 620 40 {}
N 660 130 660 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 100 0 0 {name=MTA5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 70 760 0 {}
N 760 100 760 70 {}
N 720 100 720 40 {}
N 760 130 760 160 {}
N 360 160 760 160 {}
N 560 160 560 230 {}
C {lab_wire.sym} 560 200 0 0 {name=l1 lab=ta}
T {TAIL B
5 units: 2.5 uA; both tails
and I_REF: the 6 uA budget} 920 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MTB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 70 960 0 {}
N 960 100 960 70 {}
N 920 100 920 40 {}
N 960 130 960 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 100 0 0 {name=MTB2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 70 1060 0 {}
N 1060 100 1060 70 {}
N 1020 100 1020 40 {}
N 1060 130 1060 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 100 0 0 {name=MTB3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 70 1160 0 {}
N 1160 100 1160 70 {}
N 1120 100 1120 40 {}
N 1160 130 1160 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 100 0 0 {name=MTB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1260 70 1260 0 {}
N 1260 100 1260 70 {}
N 1220 100 1220 40 {}
N 1260 130 1260 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 100 0 0 {name=MTB5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 70 1360 0 {}
N 1360 100 1360 70 {}
N 1320 100 1320 40 {}
N 1360 130 1360 160 {}
N 960 160 1360 160 {}
N 1160 160 1160 230 {}
C {lab_wire.sym} 1160 200 0 0 {name=l2 lab=tb}
T {PAIRS A and B
zp and zn each against vcm;
w=3u l=4u at 1.2 uA, Vov 0.3 V at tt:
steered fully at +-0.42 V; gm 6.8 uS
sets the CM loop's unity gain;
bulk on the tail: no body effect} 20 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 260 0 0 {name=MA1 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 260 0 1 {name=MA2 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 230 560 230 {}
N 560 230 660 230 {}
N 460 260 460 230 {}
N 660 260 660 230 {}
N 0 260 420 260 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=MB2 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 260 0 1 {name=MB1 l=4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1060 230 1160 230 {}
N 1160 230 1260 230 {}
N 1060 260 1060 230 {}
N 1260 260 1260 230 {}
N 1300 260 1380 260 {}
N 700 260 860 260 {}
N 860 260 1020 260 {}
N 860 200 860 260 {}
N 660 290 660 340 {}
N 1060 290 1060 340 {}
N 660 340 860 340 {}
N 860 340 1060 340 {}
N 860 340 860 440 {}
N 460 290 460 400 {}
N 1260 290 1260 400 {}
N 460 400 1260 400 {}
N 460 400 460 480 {}
C {lab_wire.sym} 720 400 0 0 {name=l3 lab=nx}
T {SIGNAL DIODE
8 units at 0.31 uA:
the 2.5 uA of the
zp and zn drains} 380 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=MX1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 380 560 380 480 {}
N 420 530 420 480 {}
N 420 560 420 590 {}
N 420 590 420 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=MX2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 480 560 480 480 {}
N 520 530 520 480 {}
N 520 560 520 590 {}
N 520 590 520 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 560 0 0 {name=MX3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 560 580 480 {}
N 620 530 620 480 {}
N 620 560 620 590 {}
N 620 590 620 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 560 0 0 {name=MX4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 560 680 480 {}
N 720 530 720 480 {}
N 720 560 720 590 {}
N 720 590 720 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=MX5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 560 780 480 {}
N 820 530 820 480 {}
N 820 560 820 590 {}
N 820 590 820 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 560 0 0 {name=MX6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 560 880 480 {}
N 920 530 920 480 {}
N 920 560 920 590 {}
N 920 590 920 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 560 0 0 {name=MX7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 560 980 480 {}
N 1020 530 1020 480 {}
N 1020 560 1020 590 {}
N 1020 590 1020 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 560 0 0 {name=MX8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 560 1080 480 {}
N 1120 530 1120 480 {}
N 1120 560 1120 590 {}
N 1120 590 1120 640 {}
N 380 480 1380 480 {}
T {MIRROR
3 units, k = 3/8: 0.94 uA
out of vcm_ctl; 3/8, not 4/10,
puts the output diode 4% above
0.25 uA a unit: cancels the Vds
offset of the gm's CM devices
(about 6 mV)} 1160 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=MY1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 560 1180 480 {}
N 1220 530 1220 440 {}
N 1220 560 1220 590 {}
N 1220 590 1220 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 560 0 0 {name=MY2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 560 1280 480 {}
N 1320 530 1320 440 {}
N 1320 560 1320 590 {}
N 1320 590 1320 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=MY3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 560 1380 480 {}
N 1420 530 1420 440 {}
N 1420 560 1420 590 {}
N 1420 590 1420 640 {}
N 860 440 3340 440 {}
T {OUTPUT DIODE
18 units at 0.26 uA (1.56 + 3.15 uA); vcm_ctl sits at the gate of a unit at 0.25 uA.
vcm_ctl impedance a third, so the loop gain is a third and its pole three times higher} 1540 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1540 560 1540 440 {}
N 1580 530 1580 440 {}
N 1580 560 1580 590 {}
N 1580 590 1580 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 560 0 0 {name=MD2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1640 560 1640 440 {}
N 1680 530 1680 440 {}
N 1680 560 1680 590 {}
N 1680 590 1680 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 560 0 0 {name=MD3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1740 560 1740 440 {}
N 1780 530 1780 440 {}
N 1780 560 1780 590 {}
N 1780 590 1780 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 560 0 0 {name=MD4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 560 1840 440 {}
N 1880 530 1880 440 {}
N 1880 560 1880 590 {}
N 1880 590 1880 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 560 0 0 {name=MD5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1940 560 1940 440 {}
N 1980 530 1980 440 {}
N 1980 560 1980 590 {}
N 1980 590 1980 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 560 0 0 {name=MD6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2040 560 2040 440 {}
N 2080 530 2080 440 {}
N 2080 560 2080 590 {}
N 2080 590 2080 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 560 0 0 {name=MD7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2140 560 2140 440 {}
N 2180 530 2180 440 {}
N 2180 560 2180 590 {}
N 2180 590 2180 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 560 0 0 {name=MD8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 560 2240 440 {}
N 2280 530 2280 440 {}
N 2280 560 2280 590 {}
N 2280 590 2280 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 560 0 0 {name=MD9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2340 560 2340 440 {}
N 2380 530 2380 440 {}
N 2380 560 2380 590 {}
N 2380 590 2380 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 560 0 0 {name=MD10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2440 560 2440 440 {}
N 2480 530 2480 440 {}
N 2480 560 2480 590 {}
N 2480 590 2480 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 560 0 0 {name=MD11 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2540 560 2540 440 {}
N 2580 530 2580 440 {}
N 2580 560 2580 590 {}
N 2580 590 2580 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 560 0 0 {name=MD12 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2640 560 2640 440 {}
N 2680 530 2680 440 {}
N 2680 560 2680 590 {}
N 2680 590 2680 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 560 0 0 {name=MD13 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2740 560 2740 440 {}
N 2780 530 2780 440 {}
N 2780 560 2780 590 {}
N 2780 590 2780 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 560 0 0 {name=MD14 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2840 560 2840 440 {}
N 2880 530 2880 440 {}
N 2880 560 2880 590 {}
N 2880 590 2880 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 560 0 0 {name=MD15 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2940 560 2940 440 {}
N 2980 530 2980 440 {}
N 2980 560 2980 590 {}
N 2980 590 2980 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 560 0 0 {name=MD16 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3040 560 3040 440 {}
N 3080 530 3080 440 {}
N 3080 560 3080 590 {}
N 3080 590 3080 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 560 0 0 {name=MD17 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3140 560 3140 440 {}
N 3180 530 3180 440 {}
N 3180 560 3180 590 {}
N 3180 590 3180 640 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 560 0 0 {name=MD18 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3240 560 3240 440 {}
N 3280 530 3280 440 {}
N 3280 560 3280 590 {}
N 3280 590 3280 640 {}
T {CM SOURCES
6 units: 3.15 uA into the output diode, so each unit
keeps the 0.26 uA of the gm's CM devices;
w=2.1u trims the static CM error to 3.5 mV at tt} 2120 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 100 0 0 {name=MS1 l=4u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2180 70 2180 0 {}
N 2180 100 2180 70 {}
N 2140 100 2140 40 {}
N 2180 130 2180 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 100 0 0 {name=MS2 l=4u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2280 70 2280 0 {}
N 2280 100 2280 70 {}
N 2240 100 2240 40 {}
N 2280 130 2280 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 100 0 0 {name=MS3 l=4u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2380 70 2380 0 {}
N 2380 100 2380 70 {}
N 2340 100 2340 40 {}
N 2380 130 2380 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 100 0 0 {name=MS4 l=4u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 70 2480 0 {}
N 2480 100 2480 70 {}
N 2440 100 2440 40 {}
N 2480 130 2480 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 100 0 0 {name=MS5 l=4u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2580 70 2580 0 {}
N 2580 100 2580 70 {}
N 2540 100 2540 40 {}
N 2580 130 2580 160 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 100 0 0 {name=MS6 l=4u w=2.1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2680 70 2680 0 {}
N 2680 100 2680 70 {}
N 2640 100 2640 40 {}
N 2680 130 2680 160 {}
N 2180 160 2680 160 {}
N 2380 160 2380 440 {}
