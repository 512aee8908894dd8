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
C {ipin.sym} -400 160 0 0 {name=p9 lab=vpt}
C {ipin.sym} -400 180 0 0 {name=p10 lab=vps}
C {ipin.sym} -400 200 0 0 {name=p11 lab=vgn}
C {ipin.sym} -400 220 0 0 {name=p12 lab=vcm_ctl}
C {ipin.sym} -400 240 0 0 {name=p13 lab=vbpc}
C {ipin.sym} -400 260 0 0 {name=p14 lab=vbnc}
T {avelo_gm_slice: one tenth of avelo_gm. PMOS pair folded onto NMOS sinks, PMOS cascode sources. zp is on n side, zn on p side: I(zp) = gm/2 (p - n).} -400 -200 0 0 0.3 0.3 {}
T {Off (en low): tail and source gates pulled to avdd and cut from vpt/vps; sinks cut at their sources. Nodes settle where the cascodes cut off.} -400 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=2u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gt}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=avdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
T {tail 0.9uA: 9 fingers 2u/2u = 9/10 of the ibias diode; W/L 9 for Vdsat 0.12V (0.2V left at ss -40C 2.7V, vin 1.35V); short L keeps the gate charge dumped on ibias at enable small} 90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MGT l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=gt}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=vpt}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=avdd}
T {pass switch vpt->tail gate, no DC current, so no drop} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MGTU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=gt}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=avdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=avdd}
T {off: pulls tail gate to avdd} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MGS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l13 lab=gs}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=en_b}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=vps}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=avdd}
T {pass switch vps->source gates, no DC current} 90 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MGSU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l17 lab=gs}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=avdd}
T {off: pulls source gates to avdd} 90 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MIP l=3.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l21 lab=fp}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=p}
C {lab_pin.sym} 920 -30 0 1 {name=l23 lab=cs}
C {lab_pin.sym} 920 0 0 1 {name=l24 lab=cs}
T {input p: W/L 1/6 at 0.45uA, gm 2.0uS; small area keeps the p-n bridging Cgs/2 (ripple feedthrough) low; bulk at common source} 990 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MIN l=3.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l25 lab=fn}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=n}
C {lab_pin.sym} 920 170 0 1 {name=l27 lab=cs}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=cs}
T {input n: W/L 1/6 at 0.45uA, gm 2.0uS; small area keeps the p-n bridging Cgs/2 low; bulk at common source} 990 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MSP l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l29 lab=ap}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=gs}
C {lab_pin.sym} 1820 -30 0 1 {name=l31 lab=avdd}
C {lab_pin.sym} 1820 0 0 1 {name=l32 lab=avdd}
T {source p side 0.3uA: long for high Vdsat, low noise gm} 1890 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MKP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l33 lab=zn}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 1820 170 0 1 {name=l35 lab=ap}
C {lab_pin.sym} 1820 200 0 1 {name=l36 lab=avdd}
T {cascode 0.3uA, gate vbpc: holds MSP at Vdsat+0.1V} 1890 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MSN l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l37 lab=an}
C {lab_pin.sym} 1780 400 0 0 {name=l38 lab=gs}
C {lab_pin.sym} 1820 370 0 1 {name=l39 lab=avdd}
C {lab_pin.sym} 1820 400 0 1 {name=l40 lab=avdd}
T {source n side 0.3uA: long for high Vdsat, low noise gm} 1890 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MKN l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l41 lab=zp}
C {lab_pin.sym} 1780 600 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1820 570 0 1 {name=l43 lab=an}
C {lab_pin.sym} 1820 600 0 1 {name=l44 lab=avdd}
T {cascode 0.3uA, gate vbpc} 1890 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l45 lab=zn}
C {lab_pin.sym} 2680 0 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 2720 30 0 1 {name=l47 lab=fp}
C {lab_pin.sym} 2720 0 0 1 {name=l48 lab=avss}
T {cascode p side 0.3uA, gate vbnc: holds sinks at Vdsat+0.1V} 2790 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 200 0 0 {name=MFP1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l49 lab=fp}
C {lab_pin.sym} 2680 200 0 0 {name=l50 lab=vgn}
C {lab_pin.sym} 2720 230 0 1 {name=l51 lab=sp}
C {lab_pin.sym} 2720 200 0 1 {name=l52 lab=avss}
T {fixed sink UN 0.25uA, mirror of the UN diode} 2790 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 400 0 0 {name=MFP2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l53 lab=fp}
C {lab_pin.sym} 2680 400 0 0 {name=l54 lab=vgn}
C {lab_pin.sym} 2720 430 0 1 {name=l55 lab=sp}
C {lab_pin.sym} 2720 400 0 1 {name=l56 lab=avss}
T {fixed sink UN 0.25uA} 2790 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 600 0 0 {name=MCCP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 570 0 1 {name=l57 lab=fp}
C {lab_pin.sym} 2680 600 0 0 {name=l58 lab=vcm_ctl}
C {lab_pin.sym} 2720 630 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 2720 600 0 1 {name=l60 lab=avss}
T {controlled sink UN 0.25uA at balance, gate vcm_ctl} 2790 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 800 0 0 {name=MWP l=0.5u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 2680 800 0 0 {name=l62 lab=en}
C {lab_pin.sym} 2720 830 0 1 {name=l63 lab=avss}
C {lab_pin.sym} 2720 800 0 1 {name=l64 lab=avss}
T {series switch for 3 sinks: 3 fingers, about 1mV at 0.75uA; matched by MWD in the diode} 2790 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MCN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l65 lab=zp}
C {lab_pin.sym} 3580 0 0 0 {name=l66 lab=vbnc}
C {lab_pin.sym} 3620 30 0 1 {name=l67 lab=fn}
C {lab_pin.sym} 3620 0 0 1 {name=l68 lab=avss}
T {cascode n side 0.3uA, gate vbnc} 3690 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MFN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l69 lab=fn}
C {lab_pin.sym} 3580 200 0 0 {name=l70 lab=vgn}
C {lab_pin.sym} 3620 230 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 3620 200 0 1 {name=l72 lab=avss}
T {fixed sink UN 0.25uA} 3690 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 400 0 0 {name=MFN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 1 {name=l73 lab=fn}
C {lab_pin.sym} 3580 400 0 0 {name=l74 lab=vgn}
C {lab_pin.sym} 3620 430 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 3620 400 0 1 {name=l76 lab=avss}
T {fixed sink UN 0.25uA} 3690 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 600 0 0 {name=MCCN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 570 0 1 {name=l77 lab=fn}
C {lab_pin.sym} 3580 600 0 0 {name=l78 lab=vcm_ctl}
C {lab_pin.sym} 3620 630 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 3620 600 0 1 {name=l80 lab=avss}
T {controlled sink UN 0.25uA at balance, gate vcm_ctl} 3690 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 800 0 0 {name=MWN l=0.5u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 1 {name=l81 lab=sn}
C {lab_pin.sym} 3580 800 0 0 {name=l82 lab=en}
C {lab_pin.sym} 3620 830 0 1 {name=l83 lab=avss}
C {lab_pin.sym} 3620 800 0 1 {name=l84 lab=avss}
T {series switch for 3 sinks, as MWP} 3690 770 0 0 0.2 0.2 {}
