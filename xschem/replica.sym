v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -120 {}
T {@symname} -60 -145 0 0 0.3 0.3 {}
T {@name} -60 155 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rep_en dir=in}
L 4 -100 -100 -80 -100 {}
T {rep_en} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=swap dir=in}
L 4 -100 -80 -80 -80 {}
T {swap} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=istring dir=in}
L 4 -100 -60 -80 -60 {}
T {istring} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=i_tail dir=in}
L 4 -100 -40 -80 -40 {}
T {i_tail} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=i_gate dir=in}
L 4 -100 -20 -80 -20 {}
T {i_gate} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rep_p dir=out}
L 4 -100 0 -80 0 {}
T {rep_p} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rep_n dir=out}
L 4 -100 20 -80 20 {}
T {rep_n} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ref_p dir=out}
L 4 -100 40 -80 40 {}
T {ref_p} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ref_n dir=out}
L 4 -100 60 -80 60 {}
T {ref_n} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gp dir=out}
L 4 -100 80 -80 80 {}
T {gp} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=gn dir=out}
L 4 -100 100 -80 100 {}
T {gn} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
L 4 -100 120 -80 120 {}
T {vdd} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=inout}
L 4 -100 140 -80 140 {}
T {vss} -75 134 0 0 0.15 0.15 {}
