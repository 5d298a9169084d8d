v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -70 {}
T {@symname} -60 -95 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rf_g dir=in}
L 4 -100 -50 -80 -50 {}
T {rf_g} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ld dir=inout}
L 4 -100 -30 -80 -30 {}
T {ld} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=out dir=out}
L 4 -100 -10 -80 -10 {}
T {out} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ibias dir=in}
L 4 -100 10 -80 10 {}
T {ibias} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbleed dir=inout}
L 4 -100 30 -80 30 {}
T {vbleed} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vsb dir=inout}
L 4 -100 50 -80 50 {}
T {vsb} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=iref dir=in}
L 4 -100 70 -80 70 {}
T {iref} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=gate dir=out}
L 4 -100 90 -80 90 {}
T {gate} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vdd dir=inout}
L 4 -100 110 -80 110 {}
T {vdd} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vss dir=inout}
L 4 -100 130 -80 130 {}
T {vss} -75 124 0 0 0.15 0.15 {}
