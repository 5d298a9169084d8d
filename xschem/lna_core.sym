v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 80 -190 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -190 {}
T {@symname} -60 -215 0 0 0.3 0.3 {}
T {@name} -60 285 0 0 0.2 0.2 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=rf_g dir=in}
L 4 -100 -170 -80 -170 {}
T {rf_g} -75 -176 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=ld dir=inout}
L 4 -100 -150 -80 -150 {}
T {ld} -75 -156 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=out dir=out}
L 4 -100 -130 -80 -130 {}
T {out} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=code0 dir=in}
L 4 -100 -110 -80 -110 {}
T {code0} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=code1 dir=in}
L 4 -100 -90 -80 -90 {}
T {code1} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=code2 dir=in}
L 4 -100 -70 -80 -70 {}
T {code2} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=code3 dir=in}
L 4 -100 -50 -80 -50 {}
T {code3} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=half dir=in}
L 4 -100 -30 -80 -30 {}
T {half} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rep_en dir=in}
L 4 -100 -10 -80 -10 {}
T {rep_en} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=swap dir=in}
L 4 -100 10 -80 10 {}
T {swap} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=itrim dir=in}
L 4 -100 30 -80 30 {}
T {itrim} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=istring dir=in}
L 4 -100 50 -80 50 {}
T {istring} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=rep_p dir=out}
L 4 -100 70 -80 70 {}
T {rep_p} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=rep_n dir=out}
L 4 -100 90 -80 90 {}
T {rep_n} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=ref_p dir=out}
L 4 -100 110 -80 110 {}
T {ref_p} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=ref_n dir=out}
L 4 -100 130 -80 130 {}
T {ref_n} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=gate dir=out}
L 4 -100 150 -80 150 {}
T {gate} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=rep_gp dir=out}
L 4 -100 170 -80 170 {}
T {rep_gp} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=rep_gn dir=out}
L 4 -100 190 -80 190 {}
T {rep_gn} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=vbleed dir=inout}
L 4 -100 210 -80 210 {}
T {vbleed} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=vsb dir=inout}
L 4 -100 230 -80 230 {}
T {vsb} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=vdd dir=inout}
L 4 -100 250 -80 250 {}
T {vdd} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=vss dir=inout}
L 4 -100 270 -80 270 {}
T {vss} -75 264 0 0 0.15 0.15 {}
