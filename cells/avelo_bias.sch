v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_bias: constant-gm PMOS beta multiplier on rppd (K = 4, gm(MP1) = 1/R), start-up, seven cascoded 1 uA sinks, bias_ok = running AND reference above half AND avdd good} 0 -1200 0 0 0.5 0.5 {}
T {CASCODE BIAS} 160 -1080 0 0 0.4 0.4 {}
T {BETA MULTIPLIER} 600 -1080 0 0 0.4 0.4 {}
T {START-UP} 1180 -1080 0 0 0.4 0.4 {}
T {HALF-REFERENCE DETECTOR} 1740 -1080 0 0 0.4 0.4 {}
T {AVDD GOOD} 2200 -1080 0 0 0.4 0.4 {}
T {NOR: ok_a} 2500 -1080 0 0 0.4 0.4 {}
T {LEVEL SHIFT TO DVDD} 2960 -300 0 0 0.4 0.4 {}
T {OUTPUTS: one cascoded unit sink per block} 560 460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1000 0 1 {name=p1 lab=avdd}
C {iopin.sym} 0 400 0 1 {name=p2 lab=avss}
C {iopin.sym} 3300 -200 0 0 {name=p3 lab=dvdd}
C {opin.sym} 3280 60 0 0 {name=p4 lab=bias_ok}
N 0 -1000 2640 -1000 {}
N 0 400 3200 400 {}
N 3060 -200 3300 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP4 l=3.6u w=0.667u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -330 420 -1000 {}
N 420 -300 420 -330 {}
N 380 -300 360 -300 {}
N 360 -300 360 -180 {}
N 420 -270 420 160 {}
N 420 160 420 190 {}
T {MP4 0.667/3.6: half of MP1,
0.5 I for the cascode gate} 140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 220 0 0 {name=MNB l=14u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 250 420 400 {}
N 420 220 420 250 {}
N 380 220 360 220 {}
N 360 220 360 160 {}
N 360 160 420 160 {}
T {MNB 0.5/14: weak diode,
vcn = Vgs(cascode) + 0.4 V:
units at Vdsat + 0.15 V} 140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -180 0 0 {name=l1 lab=vbp}
N 360 -180 1240 -180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP1 l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -330 620 -1000 {}
N 620 -300 620 -330 {}
N 580 -300 560 -300 {}
N 560 -300 560 -180 {}
N 620 -270 620 -180 {}
N 620 -180 620 70 {}
T {MP1 1.333/3.6: gm device, the slices' type, L
and density (0.45 uA on 0.6u); R sets its gm} 640 -480 0 0 0.2 0.2 {}
T {MP2a-d 4 x 1.333/3.6: K = 4 units, each its own
draw; gm(MP1) = 2/R (1 - 1/sqrt K) = 1/R} 640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MP2a l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP2b l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP2c l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MP2d l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -330 820 -360 {}
N 920 -330 920 -360 {}
N 1020 -330 1020 -360 {}
N 1120 -330 1120 -360 {}
N 820 -300 820 -330 {}
N 920 -300 920 -330 {}
N 1020 -300 1020 -330 {}
N 1120 -300 1120 -330 {}
N 820 -360 1120 -360 {}
C {lab_pin.sym} 820 -360 0 0 {name=l2 lab=rs}
N 820 -270 820 -140 {}
N 920 -270 920 -140 {}
N 1020 -270 1020 -140 {}
N 1120 -270 1120 -140 {}
N 820 -140 1120 -140 {}
N 780 -300 760 -300 {}
N 760 -300 760 -180 {}
N 880 -300 860 -300 {}
N 860 -300 860 -180 {}
N 980 -300 960 -300 {}
N 960 -300 960 -180 {}
N 1080 -300 1060 -300 {}
N 1060 -300 1060 -180 {}
C {sg13g2_pr/rppd.sym} 970 -630 0 0 {name=R1 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 -560 0 0 {name=R2 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 -490 0 0 {name=R3 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 -420 0 0 {name=R4 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
N 970 -660 970 -1000 {}
N 970 -600 970 -590 {}
N 970 -530 970 -520 {}
N 970 -460 970 -450 {}
N 970 -390 970 -360 {}
T {R1-R4: 4 x rppd 0.5/114.7, trimmed on the extracted integrator cell (57 kohm
each): l is the cutoff trim, gm ~ 1/R} 990 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 100 640 100 {}
N 640 100 640 400 {}
N 580 100 560 100 {}
N 560 100 560 160 {}
N 620 130 620 190 {}
T {MNC1 2/1: cascode, rejects
the MP1 diode's Vds} 660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 220 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 250 620 400 {}
N 620 220 620 250 {}
N 580 220 560 220 {}
N 560 220 560 320 {}
T {MN1 2/8: unit, forces
I(MP1) = I(MP2)} 660 240 0 0 0.2 0.2 {}
N 420 160 960 160 {}
C {lab_pin.sym} 420 160 0 0 {name=l3 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNC2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 100 1040 100 {}
N 1040 100 1040 400 {}
N 980 100 960 100 {}
N 960 100 960 160 {}
N 1020 130 1020 190 {}
N 1020 -140 1020 -60 {}
N 1020 -60 1020 70 {}
N 1020 -60 1080 -60 {}
N 1080 -60 1080 320 {}
T {MNC2 2/1: low-voltage
cascode diode} 860 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 250 1020 400 {}
N 1020 220 1020 250 {}
N 980 220 960 220 {}
N 960 220 960 320 {}
T {MN2 2/8: unit mirror,
Vov 0.3 V at 1 uA} 860 260 0 0 0.2 0.2 {}
N 560 320 1600 320 {}
C {lab_pin.sym} 560 320 0 0 {name=l4 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 100 0 0 {name=Mstart l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 70 1240 -180 {}
N 1240 130 1240 400 {}
N 1240 100 1240 130 {}
N 1200 100 1180 100 {}
N 1180 100 1180 0 {}
N 1180 0 1360 0 {}
T {Mstart 0.3/2: pulls vbp
down while su is high;
Vgs ~ 0 once running} 1100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 0 {name=MPU l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 -330 1360 -1000 {}
N 1360 -300 1360 -330 {}
N 1320 -300 1300 -300 {}
N 1300 -300 1300 400 {}
N 1360 -270 1360 150 {}
C {lab_pin.sym} 1360 -60 0 1 {name=l5 lab=su}
T {MPU 0.3/100: weak always-on
pull-up of su, 0.3 uA at tt} 1380 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=MSENSEa l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 220 0 0 {name=MSENSEb l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 220 0 0 {name=MSENSEc l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 250 1460 400 {}
N 1560 250 1560 400 {}
N 1660 250 1660 400 {}
N 1460 220 1460 250 {}
N 1560 220 1560 250 {}
N 1660 220 1660 250 {}
N 1460 190 1460 150 {}
N 1560 190 1560 150 {}
N 1660 190 1660 150 {}
N 1360 150 1760 150 {}
N 1420 220 1400 220 {}
N 1400 220 1400 320 {}
N 1520 220 1500 220 {}
N 1500 220 1500 320 {}
N 1620 220 1600 220 {}
N 1600 220 1600 320 {}
T {MSENSEa-c 3 x 2/8: sink
3 I from vbn, beat MPU
at every corner} 1440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MPS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=MNS l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1820 -330 1820 -1000 {}
N 1820 -300 1820 -330 {}
N 1820 250 1820 400 {}
N 1820 220 1820 250 {}
N 1780 -300 1760 -300 {}
N 1760 -300 1760 220 {}
N 1760 220 1780 220 {}
N 1820 -270 1820 190 {}
C {lab_pin.sym} 1820 -160 0 1 {name=l6 lab=sub}
T {MPS 0.5/1, MNS 0.3/1:
inverter, sub low while
the core is off} 1580 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -300 0 0 {name=MP3a l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -300 0 0 {name=MP3b l=3.6u w=1.333u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1960 -330 1960 -360 {}
N 2060 -330 2060 -360 {}
N 1960 -300 1960 -330 {}
N 2060 -300 2060 -330 {}
N 1960 -360 2060 -360 {}
N 1920 -300 1900 -300 {}
C {lab_pin.sym} 1900 -300 0 0 {name=l7 lab=vbp}
N 2020 -300 2000 -300 {}
C {lab_pin.sym} 2000 -300 0 0 {name=l8 lab=vbp}
N 1960 -270 1960 -200 {}
N 2060 -270 2060 -200 {}
N 1960 -200 2160 -200 {}
N 2060 -200 2060 190 {}
C {lab_pin.sym} 2060 -120 0 1 {name=l9 lab=d}
T {MP3a-b 2 x 1.333/3.6 on 2R:
half-scale replica of MP2,
I/2 at the final point} 1840 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2010 -910 0 0 {name=RD1 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -840 0 0 {name=RD2 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -770 0 0 {name=RD3 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -700 0 0 {name=RD4 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -630 0 0 {name=RD5 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -560 0 0 {name=RD6 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -490 0 0 {name=RD7 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2010 -420 0 0 {name=RD8 w=0.5u l=114.7u model=rppd body=avss spiceprefix=X b=0 m=1}
N 2010 -940 2010 -1000 {}
N 2010 -880 2010 -870 {}
N 2010 -810 2010 -800 {}
N 2010 -740 2010 -730 {}
N 2010 -670 2010 -660 {}
N 2010 -600 2010 -590 {}
N 2010 -530 2010 -520 {}
N 2010 -460 2010 -450 {}
N 2010 -390 2010 -360 {}
T {RD1-RD8: 2R, the
core's rppd unit;
trim l with R1-R4} 1860 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 220 0 0 {name=MND l=8u w=1.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2060 250 2060 400 {}
N 2060 220 2060 250 {}
N 2020 220 2000 220 {}
N 2000 220 2000 320 {}
C {lab_pin.sym} 2000 320 0 0 {name=l10 lab=vbn}
T {MND 1.3/8: 0.65 unit,
beats MP3 above
I_final / 2} 2080 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -300 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2160 -330 2160 -1000 {}
N 2160 -300 2160 -330 {}
N 2160 -270 2160 -200 {}
N 2120 -300 2100 -300 {}
N 2100 -300 2100 -100 {}
N 1820 -100 2440 -100 {}
T {MPD 0.3/1: presets d high
(not ok) while the core
is off} 2100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2260 -910 0 0 {name=RSH w=0.5u l=200u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2260 -800 0 0 {name=RSU w=0.5u l=2600u model=rppd body=avss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2260 300 0 0 {name=RSL w=0.5u l=2000u model=rppd body=avss spiceprefix=X b=0 m=1}
N 2260 -940 2260 -1000 {}
N 2260 -880 2260 -830 {}
N 2260 -770 2260 220 {}
N 2260 220 2260 270 {}
N 2260 330 2260 400 {}
T {RSH, RSU, RSL 0.5/200, 2600, 2000:
x = 0.417 avdd rising, 0.435 falling;
2.4 Mohm, 1.4 uA at 3.3 V} 2280 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -880 0 1 {name=MPH l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2300 -910 2300 -1000 {}
N 2300 -880 2300 -910 {}
N 2300 -850 2300 -840 {}
N 2300 -840 2260 -840 {}
N 2340 -880 2400 -880 {}
N 2400 -880 2400 -200 {}
T {MPH 0.3/1: shorts RSH
when good, 60 mV
hysteresis} 2420 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -300 0 0 {name=MPY l=3.6u w=0.667u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2360 -330 2360 -1000 {}
N 2360 -300 2360 -330 {}
N 2320 -300 2300 -300 {}
C {lab_pin.sym} 2300 -300 0 0 {name=l11 lab=vbp}
N 2360 -270 2360 190 {}
C {lab_pin.sym} 2360 60 0 1 {name=l12 lab=y}
T {MPY 0.667/3.6: 0.5 I load,
so the trip Vth + Vov(0.5 I)
holds over temperature} 2380 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 220 0 0 {name=MUV l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 220 2320 220 {}
N 2360 250 2360 400 {}
N 2360 220 2360 250 {}
C {lab_pin.sym} 2260 120 0 0 {name=l13 lab=x}
T {MUV 0.5/8: long, Vov 0.3 V
at 0.5 I: trips at avdd
2.26 to 2.60 V} 2380 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -300 0 0 {name=MPYS l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 -330 2480 -1000 {}
N 2480 -300 2480 -330 {}
N 2480 -270 2480 -200 {}
N 2440 -300 2440 -100 {}
N 2360 -200 2860 -200 {}
T {MPYS 0.3/1: y high
(not good) while the
core is off} 2500 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MPN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -480 0 0 {name=MPN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -360 0 0 {name=MPN3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2620 -630 2620 -1000 {}
N 2620 -600 2620 -630 {}
N 2620 -570 2620 -510 {}
N 2620 -450 2620 -390 {}
N 2620 -480 2640 -480 {}
N 2640 -480 2640 -1000 {}
N 2620 -360 2640 -360 {}
N 2640 -360 2640 -480 {}
N 2620 -330 2620 150 {}
N 2580 -600 2520 -600 {}
N 2520 -600 2520 -60 {}
N 2580 -480 2540 -480 {}
N 2540 -480 2540 -20 {}
N 2580 -360 2560 -360 {}
N 2560 -360 2560 -200 {}
T {MPN1-3 0.5/1: series pull-up,
load is two small gates} 2660 -640 0 0 0.2 0.2 {}
N 1760 -60 2760 -60 {}
N 2060 -20 2660 -20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 220 0 0 {name=MNN1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 220 0 0 {name=MNN2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 220 0 0 {name=MNN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2720 250 2720 400 {}
N 2820 250 2820 400 {}
N 2920 250 2920 400 {}
N 2720 220 2720 250 {}
N 2820 220 2820 250 {}
N 2920 220 2920 250 {}
N 2720 190 2720 150 {}
N 2820 190 2820 150 {}
N 2920 190 2920 150 {}
N 2620 150 3000 150 {}
N 2680 220 2660 220 {}
N 2660 220 2660 -20 {}
N 2780 220 2760 220 {}
N 2760 220 2760 -60 {}
N 2880 220 2860 220 {}
N 2860 220 2860 -200 {}
C {lab_pin.sym} 2960 150 0 1 {name=l14 lab=ok_a}
T {MNN1-3 0.3/1: ok_a low if
d, su or y is high; y = avdd
holds it low at any avdd} 2700 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -100 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 220 0 0 {name=MNI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3060 -130 3060 -200 {}
N 3060 -100 3060 -130 {}
N 3060 250 3060 400 {}
N 3060 220 3060 250 {}
N 3020 -100 3000 -100 {}
N 3000 -100 3000 220 {}
N 3000 220 3020 220 {}
N 3060 -70 3060 190 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 -100 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 220 0 0 {name=MNI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3200 -130 3200 -200 {}
N 3200 -100 3200 -130 {}
N 3200 250 3200 400 {}
N 3200 220 3200 250 {}
N 3160 -100 3140 -100 {}
N 3140 -100 3140 220 {}
N 3140 220 3160 220 {}
N 3060 60 3140 60 {}
N 3200 -70 3200 190 {}
N 3200 60 3280 60 {}
T {MPI1, MNI1 1/0.5, 0.5/0.5: hv gates
take ok_a at avdd; on dvdd} 2960 -20 0 0 0.2 0.2 {}
T {MPI2, MNI2: output, drives
20 fF of logic} 3140 280 0 0 0.2 0.2 {}
N 300 400 300 860 {}
N 300 860 1600 860 {}
N 520 680 1520 680 {}
C {lab_pin.sym} 520 680 0 0 {name=l15 lab=vcn}
N 520 800 1520 800 {}
C {lab_pin.sym} 520 800 0 0 {name=l16 lab=vbn}
T {MNO1-7 2/8: unit sink, 1:1 with MN2,
I_REF = 0.97 uA at tt} 1640 720 0 0 0.2 0.2 {}
T {MNCO1-7 2/1: cascode, output flat within
2% for iout 1.2 V .. avdd - 0.9 V} 1640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 620 0 0 {name=MNCO1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 740 0 0 {name=MNO1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 590 620 540 {}
C {opin.sym} 620 540 3 0 {name=p5 lab=iout1}
N 620 650 620 710 {}
N 620 770 620 860 {}
N 620 740 620 770 {}
N 620 620 640 620 {}
N 640 620 640 860 {}
N 580 620 560 620 {}
N 560 620 560 680 {}
N 580 740 560 740 {}
N 560 740 560 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 620 0 0 {name=MNCO2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 740 0 0 {name=MNO2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 780 590 780 540 {}
C {opin.sym} 780 540 3 0 {name=p6 lab=iout2}
N 780 650 780 710 {}
N 780 770 780 860 {}
N 780 740 780 770 {}
N 780 620 800 620 {}
N 800 620 800 860 {}
N 740 620 720 620 {}
N 720 620 720 680 {}
N 740 740 720 740 {}
N 720 740 720 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 620 0 0 {name=MNCO3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 740 0 0 {name=MNO3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 940 590 940 540 {}
C {opin.sym} 940 540 3 0 {name=p7 lab=iout3}
N 940 650 940 710 {}
N 940 770 940 860 {}
N 940 740 940 770 {}
N 940 620 960 620 {}
N 960 620 960 860 {}
N 900 620 880 620 {}
N 880 620 880 680 {}
N 900 740 880 740 {}
N 880 740 880 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 620 0 0 {name=MNCO4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 740 0 0 {name=MNO4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 590 1100 540 {}
C {opin.sym} 1100 540 3 0 {name=p8 lab=iout4}
N 1100 650 1100 710 {}
N 1100 770 1100 860 {}
N 1100 740 1100 770 {}
N 1100 620 1120 620 {}
N 1120 620 1120 860 {}
N 1060 620 1040 620 {}
N 1040 620 1040 680 {}
N 1060 740 1040 740 {}
N 1040 740 1040 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 620 0 0 {name=MNCO5 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 740 0 0 {name=MNO5 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1260 590 1260 540 {}
C {opin.sym} 1260 540 3 0 {name=p9 lab=iout5}
N 1260 650 1260 710 {}
N 1260 770 1260 860 {}
N 1260 740 1260 770 {}
N 1260 620 1280 620 {}
N 1280 620 1280 860 {}
N 1220 620 1200 620 {}
N 1200 620 1200 680 {}
N 1220 740 1200 740 {}
N 1200 740 1200 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 620 0 0 {name=MNCO6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 740 0 0 {name=MNO6 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 590 1420 540 {}
C {opin.sym} 1420 540 3 0 {name=p10 lab=iout6}
N 1420 650 1420 710 {}
N 1420 770 1420 860 {}
N 1420 740 1420 770 {}
N 1420 620 1440 620 {}
N 1440 620 1440 860 {}
N 1380 620 1360 620 {}
N 1360 620 1360 680 {}
N 1380 740 1360 740 {}
N 1360 740 1360 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 620 0 0 {name=MNCO7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 740 0 0 {name=MNO7 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 590 1580 540 {}
C {opin.sym} 1580 540 3 0 {name=p11 lab=iout7}
N 1580 650 1580 710 {}
N 1580 770 1580 860 {}
N 1580 740 1580 770 {}
N 1580 620 1600 620 {}
N 1600 620 1600 860 {}
N 1540 620 1520 620 {}
N 1520 620 1520 680 {}
N 1540 740 1520 740 {}
N 1520 740 1520 800 {}
