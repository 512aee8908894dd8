v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_ls: dvdd -> avdd level shifter (hv MOS), en = avdd when range = 1, default en = 0 while dvdd = 0} -1800 -1080 0 0 0.4 0.4 {}
T {EN_B DRIVER} -1740 -880 0 0 0.3 0.3 {}
T {DVDD INVERTER} -1200 -880 0 0 0.3 0.3 {}
T {LATCH: b side | a side} -700 -1000 0 0 0.3 0.3 {}
T {EN DRIVER} 700 -1000 0 0 0.3 0.3 {}

C {iopin.sym} -1800 -800 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1800 0 0 1 {name=p2 lab=avss}
C {iopin.sym} -1080 -540 0 1 {name=p3 lab=dvdd}
C {ipin.sym} -1200 -375 0 0 {name=p4 lab=range}
C {opin.sym} 900 -500 0 0 {name=p5 lab=en}
C {opin.sym} -1700 -500 0 1 {name=p6 lab=en_b}

N -1800 -800 950 -800 {lab=avdd}
N -1800 0 950 0 {lab=avss}

C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -450 0 0 {name=MPI l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1000 -480 -1000 -450 {lab=dvdd}
N -1000 -480 -1000 -540 {lab=dvdd}
N -1000 -540 -1080 -540 {lab=dvdd}
N -1000 -420 -1000 -375 {lab=rb}
N -1000 -375 -1000 -330 {lab=rb}
N -1040 -450 -1080 -450 {lab=range}
N -1080 -450 -1080 -375 {lab=range}
N -1080 -375 -1080 -300 {lab=range}
N -1200 -375 -1080 -375 {lab=range}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 -300 0 0 {name=MNI l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1080 -300 -1040 -300 {lab=range}
N -1000 -270 -1000 0 {lab=avss}
N -1000 -300 -1000 -270 {lab=avss}
T {MPI, MNI: hv inverter on dvdd,
rb = not range; load is one gate} -1100 -240 0 1 0.2 0.2 {}

N -1000 -375 -780 -375 {lab=rb}
C {lab_wire.sym} -880 -375 0 0 {name=l1 lab=rb}
N -780 -375 -780 -300 {lab=rb}
N -780 -300 -740 -300 {lab=rb}

C {sg13g2_pr/sg13_hv_pmos.sym} -680 -700 0 1 {name=PB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -700 -800 -700 -730 {lab=avdd}
N -700 -730 -700 -700 {lab=avdd}
N -700 -670 -700 -600 {lab=b}
N -700 -600 -700 -400 {lab=b}
N -700 -400 -700 -330 {lab=b}
C {lab_wire.sym} -700 -500 0 0 {name=l2 lab=b}

C {sg13g2_pr/sg13_hv_pmos.sym} -120 -700 0 0 {name=PA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -100 -800 -100 -730 {lab=avdd}
N -100 -730 -100 -700 {lab=avdd}
N -100 -670 -100 -600 {lab=a}
N -100 -600 -100 -450 {lab=a}
N -100 -450 -100 -330 {lab=a}
C {lab_wire.sym} -100 -520 0 1 {name=l3 lab=a}
T {PA, PB: weak cross-coupled loads,
lose to MA, MB at ss -40C, 1.08V} -620 -900 0 0 0.2 0.2 {}

N -660 -700 -620 -700 {lab=a}
N -620 -700 -180 -600 {lab=a}
N -180 -600 -100 -600 {lab=a}
N -140 -700 -180 -700 {lab=b}
N -180 -700 -620 -600 {lab=b}
N -620 -600 -700 -600 {lab=b}

C {sg13g2_pr/sg13_hv_nmos.sym} -720 -300 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -700 -270 -700 0 {lab=avss}
N -700 -300 -700 -270 {lab=avss}
T {input pull-down (complement),
same as MA} -720 -225 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -80 -300 0 1 {name=MA l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -300 0 1 {name=l4 lab=range}
N -100 -270 -100 0 {lab=avss}
N -100 -300 -100 -270 {lab=avss}
T {input pull-down, wide: beats PA
with only 1.08V of gate drive
at ss -40C} 20 -340 0 0 0.2 0.2 {}

N -700 -400 -350 -400 {lab=b}

C {sg13g2_pr/sg13_hv_nmos.sym} -330 -300 0 1 {name=MK l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -350 -400 -350 -330 {lab=b}
N -350 -270 -350 0 {lab=avss}
N -350 -300 -350 -270 {lab=avss}
N -100 -450 -270 -450 {lab=a}
N -270 -450 -270 -300 {lab=a}
N -270 -300 -310 -300 {lab=a}
T {weak default: holds b low
while a is high; no input
(dvdd = 0): a high, en = 0;
zero static current} -335 -200 0 0 0.2 0.2 {}

N -100 -600 720 -600 {lab=a}

C {sg13g2_pr/sg13_hv_pmos.sym} 80 -700 0 0 {name=MW l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -800 100 -730 {lab=avdd}
N 100 -730 100 -700 {lab=avdd}
C {lab_pin.sym} 60 -700 0 0 {name=l5 lab=dvdd}
N 100 -670 100 -600 {lab=a}
T {MW: weak static default, pulls a high (en = 0)
while dvdd = 0; gate at dvdd weakens it to
~0.2uA when the input is alive; MA overpowers it} 20 -930 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 300 -700 2 0 {name=CA w=3.6u l=3.6u model=cap_cmim spiceprefix=X m=1}
N 300 -800 300 -730 {lab=avdd}
N 300 -670 300 -600 {lab=a}
T {CA: default at power-up: ~20fF lifts a
with avdd (beats the PMOS gate coupling),
so the latch starts a high, b low} 150 -580 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 -700 0 0 {name=MPO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 -800 800 -730 {lab=avdd}
N 800 -730 800 -700 {lab=avdd}
N 760 -700 720 -700 {lab=a}
N 720 -700 720 -600 {lab=a}
N 720 -600 720 -300 {lab=a}
N 800 -670 800 -500 {lab=en}
N 800 -500 800 -330 {lab=en}
N 800 -500 900 -500 {lab=en}
T {en = not a: drives ~1pF of
slice switches in ~20ns} 910 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -300 0 0 {name=MNO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -300 760 -300 {lab=a}
N 800 -270 800 0 {lab=avss}
N 800 -300 800 -270 {lab=avss}
T {en driver pull-down} 910 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -700 0 1 {name=MPO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1600 -800 -1600 -730 {lab=avdd}
N -1600 -730 -1600 -700 {lab=avdd}
N -1560 -700 -1520 -700 {lab=b}
N -1520 -700 -1520 -600 {lab=b}
N -1520 -600 -1520 -300 {lab=b}
N -1520 -600 -700 -600 {lab=b}
C {sg13g2_pr/cap_cmim.sym} -1420 -470 0 1 {name=CB w=3.6u l=3.6u model=cap_cmim spiceprefix=X m=1}
N -1420 -600 -1420 -500 {lab=b}
N -1420 -440 -1420 0 {lab=avss}
T {CB: default at power-up:
~20fF holds b at avss} -1410 -300 0 0 0.2 0.2 {}
N -1600 -670 -1600 -500 {lab=en_b}
N -1600 -500 -1600 -330 {lab=en_b}
N -1700 -500 -1600 -500 {lab=en_b}
T {en_b = not b:
drives ~1pF} -1710 -720 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1580 -300 0 1 {name=MNO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1520 -300 -1560 -300 {lab=b}
N -1600 -270 -1600 0 {lab=avss}
N -1600 -300 -1600 -270 {lab=avss}
T {en_b driver pull-down} -1710 -320 0 1 0.2 0.2 {}
