v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 -100 130 100 130 {}
L 4 -100 -170 -100 130 {}
L 4 100 -170 100 130 {}
L 7 -120 -150 -100 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=avdd dir=inout}
T {avdd} -95 -156 0 0 0.15 0.15 {}
L 7 -120 -130 -100 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=avss dir=inout}
T {avss} -95 -136 0 0 0.15 0.15 {}
L 7 -120 -110 -100 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=p dir=in}
T {p} -95 -116 0 0 0.15 0.15 {}
L 7 -120 -90 -100 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=n dir=in}
T {n} -95 -96 0 0 0.15 0.15 {}
L 7 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=zp dir=inout}
T {zp} -95 -76 0 0 0.15 0.15 {}
L 7 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=zn dir=inout}
T {zn} -95 -56 0 0 0.15 0.15 {}
L 7 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=en dir=in}
T {en} -95 -36 0 0 0.15 0.15 {}
L 7 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=en_b dir=in}
T {en_b} -95 -16 0 0 0.15 0.15 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vpt dir=in}
T {vpt} -95 4 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vps dir=in}
T {vps} -95 24 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vgn dir=in}
T {vgn} -95 44 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vcm_ctl dir=in}
T {vcm_ctl} -95 64 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vbpc dir=in}
T {vbpc} -95 84 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=vbnc dir=in}
T {vbnc} -95 104 0 0 0.15 0.15 {}
T {@symname} -60 100 0 0 0.2 0.2 {}
T {@name} -60 -190 0 0 0.2 0.2 {}
