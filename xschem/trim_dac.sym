v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 80 -130 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -130 {}
T {@symname} -60 -155 0 0 0.3 0.3 {}
T {@name} -60 125 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=itrim dir=in}
L 4 -100 -110 -80 -110 {}
T {itrim} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=code0 dir=in}
L 4 -100 -90 -80 -90 {}
T {code0} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=code1 dir=in}
L 4 -100 -70 -80 -70 {}
T {code1} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=code2 dir=in}
L 4 -100 -50 -80 -50 {}
T {code2} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=code3 dir=in}
L 4 -100 -30 -80 -30 {}
T {code3} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=half dir=in}
L 4 -100 -10 -80 -10 {}
T {half} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rep_en dir=in}
L 4 -100 10 -80 10 {}
T {rep_en} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=i_lna dir=out}
L 4 -100 30 -80 30 {}
T {i_lna} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=i_tail dir=out}
L 4 -100 50 -80 50 {}
T {i_tail} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=i_gate dir=out}
L 4 -100 70 -80 70 {}
T {i_gate} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vdd dir=inout}
L 4 -100 90 -80 90 {}
T {vdd} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vss dir=inout}
L 4 -100 110 -80 110 {}
T {vss} -75 104 0 0 0.15 0.15 {}
