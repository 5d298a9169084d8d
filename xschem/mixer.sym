v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 100 -100 100 -100 -20 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=rf dir=in}
T {rf} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=lo_p dir=in}
T {lo_p} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=lo_n dir=in}
T {lo_n} -95 34 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=out_p dir=out}
T {out_p} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=out_n dir=out}
T {out_n} 95 14 0 1 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=in}
T {ibias} -95 54 0 0 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
T {vdd} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.25 0.25 {}
T {@name} -40 -45 0 0 0.25 0.25 {}
