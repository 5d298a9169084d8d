v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -10 100 -10 100 100 -100 100 -100 -10 {}
T {@symname} -40 105 0 0 0.3 0.3 {}
T {@name} -100 -30 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=i_trim dir=out}
L 7 120 0 100 0 {}
T {i_trim} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=i_string dir=out}
L 7 120 20 100 20 {}
T {i_string} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=i_mix dir=out}
L 7 120 40 100 40 {}
T {i_mix} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=i_if dir=out}
L 7 120 60 100 60 {}
T {i_if} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=i_lo dir=out}
L 7 120 80 100 80 {}
T {i_lo} 95 74 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 7 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 7 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
