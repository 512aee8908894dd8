v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_ls: dvdd -> avdd level shifter (hv MOS), en = avdd when range = 1, default en = 0 while dvdd = 0} -600 -300 0 0 0.4 0.4 {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -500 20 0 0 {name=p2 lab=avss}
C {iopin.sym} -500 40 0 0 {name=p3 lab=dvdd}
C {ipin.sym} -500 60 0 0 {name=p4 lab=range}
C {opin.sym} -500 80 0 0 {name=p5 lab=en}
C {opin.sym} -500 100 0 0 {name=p6 lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=range}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=dvdd}
T {hv inverter on dvdd: rb = not range; load is one gate} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNI l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=rb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=range}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=avss}
T {hv inverter on dvdd} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MA l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=range}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avss}
T {input pull-down, wide: beats PA with only 1.08 V of gate drive at ss -40 C} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=rb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=avss}
T {input pull-down (complement), same as MA} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=PA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=b}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=a}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=avdd}
T {weak cross-coupled load: loses to MA at ss -40 C, 1.08 V} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=PB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=a}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=b}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=avdd}
T {weak cross-coupled load: loses to MB} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=MK l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 lab=b}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=a}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=avss}
T {weak default: holds b low while a is high; no input (dvdd = 0) -> a high, en = 0; zero static current} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=MW l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=dvdd}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=a}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=avdd}
T {weak static default: pulls a high (en = 0) while dvdd = 0; gate at dvdd weakens it to ~0.2 uA when the input is alive; MA overpowers it} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CA w=3.6u l=3.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 490 0 1 {name=l33 lab=a}
C {lab_pin.sym} 0 550 0 1 {name=l34 lab=avdd}
T {default at power-up: ~20 fF lifts a with avdd (beats the PMOS gate coupling), so the latch starts a high / b low} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=CB w=3.6u l=3.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 490 0 1 {name=l35 lab=b}
C {lab_pin.sym} 400 550 0 1 {name=l36 lab=avss}
T {default at power-up: ~20 fF holds b at avss} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=MPO1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 780 520 0 0 {name=l38 lab=a}
C {lab_pin.sym} 820 550 0 1 {name=l39 lab=en}
C {lab_pin.sym} 820 520 0 1 {name=l40 lab=avdd}
T {en = not a: drives ~1 pF of slice switches in ~20 ns} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MNO1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l41 lab=en}
C {lab_pin.sym} 1180 520 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1220 550 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1220 520 0 1 {name=l44 lab=avss}
T {en driver pull-down} 1260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPO2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=b}
C {lab_pin.sym} 20 810 0 1 {name=l47 lab=en_b}
C {lab_pin.sym} 20 780 0 1 {name=l48 lab=avdd}
T {en_b = not b: drives ~1 pF} 60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 780 0 0 {name=MNO2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l49 lab=en_b}
C {lab_pin.sym} 380 780 0 0 {name=l50 lab=b}
C {lab_pin.sym} 420 810 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 420 780 0 1 {name=l52 lab=avss}
T {en_b driver pull-down} 460 820 0 0 0.2 0.2 {}
