v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {avelo_gm_slice: one tenth of avelo_gm. PMOS pair folded onto NMOS sinks, PMOS cascode sources.
zp is on the n side, zn on the p side: I(zp) = -I(zn) = gm/2 (p - n).} -1900 -1080 0 0 0.4 0.4 {}
T {Off (en low): tail and source gates pulled to avdd and cut from vpt/vps; sinks cut at their sources;
the common source pulled to avdd. The cascodes' inner nodes settle where the cascodes cut off.} -1900 -980 0 0 0.25 0.25 {}
T {SLICE ENABLE} -1800 -880 0 0 0.3 0.3 {}
T {P SIDE} -700 -880 0 0 0.3 0.3 {}
T {TAIL AND INPUT PAIR} -130 -880 0 0 0.3 0.3 {}
T {N SIDE} 580 -880 0 0 0.3 0.3 {}

C {iopin.sym} -1900 -800 0 1 {name=p1 lab=avdd}
C {iopin.sym} -1900 0 0 1 {name=p2 lab=avss}
C {ipin.sym} -180 -560 0 0 {name=p3 lab=p}
C {ipin.sym} 180 -560 0 1 {name=p4 lab=n}
C {iopin.sym} 1100 -500 0 0 {name=p5 lab=zp}
C {iopin.sym} -1100 -500 0 1 {name=p6 lab=zn}
C {ipin.sym} -1800 -700 0 0 {name=p7 lab=en}
C {ipin.sym} -1600 -700 0 0 {name=p8 lab=en_b}
C {ipin.sym} -1560 -760 0 0 {name=p9 lab=vpt}
C {ipin.sym} -1160 -760 0 0 {name=p10 lab=vps}
C {ipin.sym} -700 -260 0 0 {name=p11 lab=vgn}
C {ipin.sym} -960 -260 0 0 {name=p12 lab=vcm_ctl}
C {ipin.sym} -440 -580 0 0 {name=p13 lab=vbpc}
C {ipin.sym} -440 -420 0 0 {name=p14 lab=vbnc}

N -1900 -800 1000 -800 {lab=avdd}
N -1900 0 1000 0 {lab=avss}

C {sg13g2_pr/sg13_hv_pmos.sym} -1780 -700 0 0 {name=MGTU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1760 -800 -1760 -730 {lab=avdd}
N -1760 -730 -1760 -700 {lab=avdd}
N -1760 -670 -1760 -620 {lab=gt}
T {off: pulls tail
gate to avdd} -1800 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -700 0 0 {name=MGT l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1560 -730 -1560 -760 {lab=vpt}
N -1560 -700 -1490 -700 {lab=avdd}
C {lab_pin.sym} -1490 -700 0 1 {name=l1 lab=avdd}
N -1560 -670 -1560 -620 {lab=gt}
N -1760 -620 -1560 -620 {lab=gt}
N -1560 -620 -1480 -620 {lab=gt}
C {lab_pin.sym} -1480 -620 0 1 {name=l2 lab=gt}
T {pass switch vpt to
tail gate: no DC
current, no drop} -1600 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1380 -700 0 0 {name=MGSU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1360 -800 -1360 -730 {lab=avdd}
N -1360 -730 -1360 -700 {lab=avdd}
C {lab_pin.sym} -1400 -700 0 0 {name=l3 lab=en}
N -1360 -670 -1360 -620 {lab=gs}
T {off: pulls source
gates to avdd} -1400 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -1180 -700 0 0 {name=MGS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1160 -730 -1160 -760 {lab=vps}
C {lab_pin.sym} -1200 -700 0 0 {name=l4 lab=en_b}
N -1160 -700 -1090 -700 {lab=avdd}
C {lab_pin.sym} -1090 -700 0 1 {name=l5 lab=avdd}
N -1160 -670 -1160 -620 {lab=gs}
N -1360 -620 -1160 -620 {lab=gs}
N -1160 -620 -1080 -620 {lab=gs}
C {lab_pin.sym} -1080 -620 0 1 {name=l6 lab=gs}
T {pass switch vps to
source gates, no
DC current} -1200 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -860 -700 0 0 {name=MCSU l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -840 -800 -840 -730 {lab=avdd}
N -840 -730 -840 -700 {lab=avdd}
C {lab_pin.sym} -880 -700 0 0 {name=l35 lab=en}
N -840 -670 -840 -620 {lab=cs}
N -840 -620 -780 -620 {lab=cs}
C {lab_pin.sym} -780 -620 0 1 {name=l36 lab=cs}
T {off: pulls the common source,
and through the pair fp and fn,
to avdd: an off slice sits at a
defined point; no current} -880 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -420 -700 0 0 {name=MSP l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -400 -800 -400 -730 {lab=avdd}
N -400 -730 -400 -700 {lab=avdd}
C {lab_pin.sym} -440 -700 0 0 {name=l7 lab=gs}
T {source p side 0.3uA:
long L for high Vdsat,
low noise gm} -520 -730 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -420 -580 0 0 {name=MKP l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -400 -670 -400 -610 {lab=ap}
C {lab_wire.sym} -400 -640 0 0 {name=l8 lab=ap}
N -400 -580 -330 -580 {lab=avdd}
C {lab_pin.sym} -330 -580 0 1 {name=l9 lab=avdd}
T {cascode 0.3uA, gate vbpc:
holds MSP at Vdsat+0.1V} -540 -605 0 1 0.2 0.2 {}

N -400 -550 -400 -500 {lab=zn}
N -400 -500 -400 -450 {lab=zn}
N -1100 -500 -400 -500 {lab=zn}

C {sg13g2_pr/sg13_hv_nmos.sym} -420 -420 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 -420 -330 -420 {lab=avss}
C {lab_pin.sym} -330 -420 0 1 {name=l10 lab=avss}
N -400 -390 -400 -340 {lab=fp}
T {cascode p side 0.3uA, gate vbnc:
holds the sinks at Vdsat+0.1V} -540 -445 0 1 0.2 0.2 {}

N -920 -340 -660 -340 {lab=fp}
N -660 -340 -400 -340 {lab=fp}
N -400 -340 -140 -340 {lab=fp}
C {lab_wire.sym} -200 -340 0 0 {name=l11 lab=fp}

C {sg13g2_pr/sg13_hv_pmos.sym} -20 -700 0 0 {name=MT l=2u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -800 0 -730 {lab=avdd}
N 0 -730 0 -700 {lab=avdd}
C {lab_pin.sym} -40 -700 0 0 {name=l12 lab=gt}
N 0 -670 0 -630 {lab=cs}
N -140 -630 0 -630 {lab=cs}
N 0 -630 140 -630 {lab=cs}
C {lab_wire.sym} -70 -630 0 0 {name=l13 lab=cs}
T {tail 0.9uA: 9 fingers 2u/2u = 9/10
of the ibias diode; W/L 9, Vdsat 0.12V
(0.2V left at ss -40C 2.7V, vin 1.35V);
short L: small gate charge at enable} 110 -770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -160 -560 0 0 {name=MIP l=3.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -140 -630 -140 -590 {lab=cs}
N -140 -590 -140 -560 {lab=cs}
N -140 -530 -140 -340 {lab=fp}
T {input p: W/L 1/6 at 0.45uA, gm 2.0uS;
small area keeps the p-n bridging
Cgs/2 (ripple feedthrough) low;
bulk at common source} -160 -505 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 160 -560 0 1 {name=MIN l=3.6u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 140 -630 140 -590 {lab=cs}
N 140 -590 140 -560 {lab=cs}
N 140 -530 140 -340 {lab=fn}
T {input n: as MIP;
bulk at common source} 160 -505 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -420 -260 0 0 {name=MFP1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 -340 -400 -290 {lab=fp}
N -400 -230 -400 -180 {lab=sp}
C {lab_pin.sym} -440 -260 0 0 {name=l14 lab=vgn}
N -400 -260 -330 -260 {lab=avss}
C {lab_pin.sym} -330 -260 0 1 {name=l15 lab=avss}
T {fixed sink UN 0.25uA,
mirror of the UN diode} -396 -215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -680 -260 0 0 {name=MFP2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -660 -340 -660 -290 {lab=fp}
N -660 -230 -660 -180 {lab=sp}
N -660 -260 -590 -260 {lab=avss}
C {lab_pin.sym} -590 -260 0 1 {name=l16 lab=avss}
T {fixed sink UN 0.25uA} -656 -215 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -940 -260 0 0 {name=MCCP l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -920 -340 -920 -290 {lab=fp}
N -920 -230 -920 -180 {lab=sp}
N -920 -260 -850 -260 {lab=avss}
C {lab_pin.sym} -850 -260 0 1 {name=l17 lab=avss}
T {controlled sink UN 0.25uA
at balance, gate vcm_ctl} -916 -215 0 0 0.2 0.2 {}

N -920 -180 -660 -180 {lab=sp}
N -660 -180 -400 -180 {lab=sp}
C {lab_wire.sym} -480 -180 0 0 {name=l18 lab=sp}

C {sg13g2_pr/sg13_hv_nmos.sym} -680 -100 0 0 {name=MWP l=0.5u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N -660 -180 -660 -130 {lab=sp}
N -660 -70 -660 0 {lab=avss}
N -660 -100 -660 -70 {lab=avss}
C {lab_pin.sym} -700 -100 0 0 {name=l19 lab=en}
T {series switch for 3 sinks: 3 fingers,
about 1mV at 0.75uA; matched by MWD
in the diode} -565 -125 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 420 -700 0 1 {name=MSN l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -800 400 -730 {lab=avdd}
N 400 -730 400 -700 {lab=avdd}
C {lab_pin.sym} 440 -700 0 1 {name=l20 lab=gs}
T {source n side 0.3uA:
long L for high Vdsat,
low noise gm} 520 -730 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 420 -580 0 1 {name=MKN l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 400 -670 400 -610 {lab=an}
C {lab_wire.sym} 400 -640 0 1 {name=l21 lab=an}
C {lab_pin.sym} 440 -580 0 1 {name=l22 lab=vbpc}
N 400 -580 330 -580 {lab=avdd}
C {lab_pin.sym} 330 -580 0 0 {name=l23 lab=avdd}
T {cascode 0.3uA, gate vbpc} 540 -605 0 0 0.2 0.2 {}

N 400 -550 400 -500 {lab=zp}
N 400 -500 400 -450 {lab=zp}
N 400 -500 1100 -500 {lab=zp}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 -420 0 1 {name=MCN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -420 0 1 {name=l24 lab=vbnc}
N 400 -420 330 -420 {lab=avss}
C {lab_pin.sym} 330 -420 0 0 {name=l25 lab=avss}
N 400 -390 400 -340 {lab=fn}
T {cascode n side 0.3uA, gate vbnc} 540 -445 0 0 0.2 0.2 {}

N 920 -340 660 -340 {lab=fn}
N 660 -340 400 -340 {lab=fn}
N 400 -340 140 -340 {lab=fn}
C {lab_wire.sym} 200 -340 0 1 {name=l26 lab=fn}

C {sg13g2_pr/sg13_hv_nmos.sym} 420 -260 0 1 {name=MFN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 -340 400 -290 {lab=fn}
N 400 -230 400 -180 {lab=sn}
C {lab_pin.sym} 440 -260 0 1 {name=l27 lab=vgn}
N 400 -260 330 -260 {lab=avss}
C {lab_pin.sym} 330 -260 0 0 {name=l28 lab=avss}
T {fixed sink UN 0.25uA} 396 -215 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 -260 0 1 {name=MFN2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -340 660 -290 {lab=fn}
N 660 -230 660 -180 {lab=sn}
C {lab_pin.sym} 700 -260 0 1 {name=l29 lab=vgn}
N 660 -260 590 -260 {lab=avss}
C {lab_pin.sym} 590 -260 0 0 {name=l30 lab=avss}
T {fixed sink UN 0.25uA} 656 -215 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 940 -260 0 1 {name=MCCN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -340 920 -290 {lab=fn}
N 920 -230 920 -180 {lab=sn}
C {lab_pin.sym} 960 -260 0 1 {name=l31 lab=vcm_ctl}
N 920 -260 850 -260 {lab=avss}
C {lab_pin.sym} 850 -260 0 0 {name=l32 lab=avss}
T {controlled sink UN 0.25uA
at balance, gate vcm_ctl} 916 -215 0 1 0.2 0.2 {}

N 920 -180 660 -180 {lab=sn}
N 660 -180 400 -180 {lab=sn}
C {lab_wire.sym} 480 -180 0 1 {name=l33 lab=sn}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 -100 0 1 {name=MWN l=0.5u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -180 660 -130 {lab=sn}
N 660 -70 660 0 {lab=avss}
N 660 -100 660 -70 {lab=avss}
C {lab_pin.sym} 700 -100 0 1 {name=l34 lab=en}
T {series switch for 3 sinks, as MWP} 565 -125 0 1 0.2 0.2 {}
