v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac.sch  4-bit trim DAC with half cell} 40 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=itrim}
C {devices/ipin.sym} 40 30 0 0 {name=p2 lab=code0}
C {devices/ipin.sym} 40 60 0 0 {name=p3 lab=code1}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} 40 150 0 0 {name=p6 lab=half}
C {devices/ipin.sym} 40 180 0 0 {name=p7 lab=rep_en}
C {devices/opin.sym} 40 210 0 0 {name=p8 lab=i_lna}
C {devices/opin.sym} 40 240 0 0 {name=p9 lab=i_tail}
C {devices/opin.sym} 40 270 0 0 {name=p10 lab=i_gate}
C {devices/iopin.sym} 40 300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 40 330 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MI L=2 W=2 nf=1 mult=26
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {26 units, about 2 uA each at tt} 240 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MC L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 units, always on} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 100 0 0 {name=MC_code0 L=2 W=2 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=g_code0}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {8 units} 1200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=MS_code0 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l17 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l18 sig_type=std_logic lab=on_code0}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=g_code0}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MNA_code0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=off_code0}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 100 0 0 {name=MPA_code0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 70 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 100 0 0 {name=l26 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 2240 130 0 1 {name=l27 sig_type=std_logic lab=off_code0}
C {devices/lab_pin.sym} 2240 100 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 100 0 0 {name=MNB_code0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 70 0 1 {name=l29 sig_type=std_logic lab=on_code0}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l30 sig_type=std_logic lab=off_code0}
C {devices/lab_pin.sym} 2560 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPB_code0 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 sig_type=std_logic lab=off_code0}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 sig_type=std_logic lab=on_code0}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MC_code1 L=2 W=2 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 600 400 0 0 {name=l38 sig_type=std_logic lab=g_code1}
C {devices/lab_pin.sym} 640 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {16 units} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MS_code1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l41 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 920 400 0 0 {name=l42 sig_type=std_logic lab=on_code1}
C {devices/lab_pin.sym} 960 430 0 1 {name=l43 sig_type=std_logic lab=g_code1}
C {devices/lab_pin.sym} 960 400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MNA_code1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l45 sig_type=std_logic lab=off_code1}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l46 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 400 0 0 {name=MPA_code1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l50 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l51 sig_type=std_logic lab=off_code1}
C {devices/lab_pin.sym} 1600 400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MNB_code1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l53 sig_type=std_logic lab=on_code1}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l54 sig_type=std_logic lab=off_code1}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 400 0 0 {name=MPB_code1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 370 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l58 sig_type=std_logic lab=off_code1}
C {devices/lab_pin.sym} 2240 430 0 1 {name=l59 sig_type=std_logic lab=on_code1}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 400 0 0 {name=MC_code2 L=2 W=2 nf=1 mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 370 0 1 {name=l61 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l62 sig_type=std_logic lab=g_code2}
C {devices/lab_pin.sym} 2560 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {32 units} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MS_code2 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l65 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 280 700 0 0 {name=l66 sig_type=std_logic lab=on_code2}
C {devices/lab_pin.sym} 320 730 0 1 {name=l67 sig_type=std_logic lab=g_code2}
C {devices/lab_pin.sym} 320 700 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MNA_code2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 1 {name=l69 sig_type=std_logic lab=off_code2}
C {devices/lab_pin.sym} 600 700 0 0 {name=l70 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 640 730 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 700 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 700 0 0 {name=MPA_code2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 670 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 700 0 0 {name=l74 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 960 730 0 1 {name=l75 sig_type=std_logic lab=off_code2}
C {devices/lab_pin.sym} 960 700 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MNB_code2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l77 sig_type=std_logic lab=on_code2}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l78 sig_type=std_logic lab=off_code2}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 700 0 0 {name=MPB_code2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 700 0 0 {name=l82 sig_type=std_logic lab=off_code2}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l83 sig_type=std_logic lab=on_code2}
C {devices/lab_pin.sym} 1600 700 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MC_code3 L=2 W=2 nf=1 mult=64
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l85 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l86 sig_type=std_logic lab=g_code3}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l88 sig_type=std_logic lab=vss}
T {64 units} 1840 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 700 0 0 {name=MS_code3 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 670 0 1 {name=l89 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 2200 700 0 0 {name=l90 sig_type=std_logic lab=on_code3}
C {devices/lab_pin.sym} 2240 730 0 1 {name=l91 sig_type=std_logic lab=g_code3}
C {devices/lab_pin.sym} 2240 700 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2540 700 0 0 {name=MNA_code3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 670 0 1 {name=l93 sig_type=std_logic lab=off_code3}
C {devices/lab_pin.sym} 2520 700 0 0 {name=l94 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2560 730 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 700 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPA_code3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l98 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l99 sig_type=std_logic lab=off_code3}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MNB_code3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 1 {name=l101 sig_type=std_logic lab=on_code3}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l102 sig_type=std_logic lab=off_code3}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=MPB_code3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 970 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l106 sig_type=std_logic lab=off_code3}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l107 sig_type=std_logic lab=on_code3}
C {devices/lab_pin.sym} 960 1000 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MC_half L=2 W=2 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l109 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l110 sig_type=std_logic lab=g_half}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
T {4 units} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1000 0 0 {name=MS_half L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l113 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l114 sig_type=std_logic lab=on_half}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l115 sig_type=std_logic lab=g_half}
C {devices/lab_pin.sym} 1600 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1000 0 0 {name=MNA_half L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l117 sig_type=std_logic lab=off_half}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l118 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1000 0 0 {name=MPA_half L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 970 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l122 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2240 1030 0 1 {name=l123 sig_type=std_logic lab=off_half}
C {devices/lab_pin.sym} 2240 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1000 0 0 {name=MNB_half L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 970 0 1 {name=l125 sig_type=std_logic lab=on_half}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l126 sig_type=std_logic lab=off_half}
C {devices/lab_pin.sym} 2560 1030 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 1000 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPB_half L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l130 sig_type=std_logic lab=off_half}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l131 sig_type=std_logic lab=on_half}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=MPD L=1 W=480 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l134 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l135 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {DAC output diode. L = 1 rather than 2 at the same W/L, so pbias carries a
quarter of the gate area and settles within one code step of gm_cal} 560 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1300 0 0 {name=MPL L=1 W=5080 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l138 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l139 sig_type=std_logic lab=i_lna}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {10.3:1 into MB at 1:5, L = 1 with MPD. 2.4 % wider than the ratio, since at
L = 1 its low Vsd costs that much current at word 0, where the mirror row reads it} 880 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1300 0 0 {name=MPR L=1 W=340 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l142 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l143 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {0.71:1 to replica tail diode, L = 1 with MPD} 1200 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1300 0 0 {name=MPG L=1 W=346 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l146 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l147 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 1600 1300 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {1:1 to replica gate level. 1.8 % wider than MPR, because at L = 1 its lower
Vsd costs current, and MT's margin at the top word with it} 1520 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1300 0 0 {name=MNA_rep_en L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1270 0 1 {name=l157 sig_type=std_logic lab=rep_en_n}
C {devices/lab_pin.sym} 2520 1300 0 0 {name=l158 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 2560 1330 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 1300 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPA_rep_en L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l162 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l163 sig_type=std_logic lab=rep_en_n}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l164 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l501 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l502 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 640 1630 0 1 {name=l503 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 640 1600 0 1 {name=l504 sig_type=std_logic lab=vss}
T {rep_gate to pbias, low side} 560 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1600 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1570 0 1 {name=l505 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l506 sig_type=std_logic lab=rep_en_n}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l507 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 960 1600 0 1 {name=l508 sig_type=std_logic lab=vdd}
T {rep_gate to pbias, high side} 880 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1600 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l509 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l510 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l511 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l512 sig_type=std_logic lab=vdd}
T {holds MPR and MPG off} 1200 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1600 0 0 {name=MOFF_code0 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l513 sig_type=std_logic lab=g_code0}
C {devices/lab_pin.sym} 1560 1600 0 0 {name=l514 sig_type=std_logic lab=off_code0}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l515 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 1600 0 1 {name=l516 sig_type=std_logic lab=vss}
T {grounds g_code0 when off} 1520 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MOFF_code1 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l517 sig_type=std_logic lab=g_code1}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l518 sig_type=std_logic lab=off_code1}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=l519 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1600 0 1 {name=l520 sig_type=std_logic lab=vss}
T {grounds g_code1 when off} 1840 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1600 0 0 {name=MOFF_code2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1570 0 1 {name=l521 sig_type=std_logic lab=g_code2}
C {devices/lab_pin.sym} 2200 1600 0 0 {name=l522 sig_type=std_logic lab=off_code2}
C {devices/lab_pin.sym} 2240 1630 0 1 {name=l523 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l524 sig_type=std_logic lab=vss}
T {grounds g_code2 when off} 2160 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1600 0 0 {name=MOFF_code3 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1570 0 1 {name=l525 sig_type=std_logic lab=g_code3}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l526 sig_type=std_logic lab=off_code3}
C {devices/lab_pin.sym} 2560 1630 0 1 {name=l527 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 1600 0 1 {name=l528 sig_type=std_logic lab=vss}
T {grounds g_code3 when off} 2480 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=MOFF_half L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l529 sig_type=std_logic lab=g_half}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l530 sig_type=std_logic lab=off_half}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l531 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l532 sig_type=std_logic lab=vss}
T {grounds g_half when off} 240 1945 0 0 0.2 0.2 {}
T {Each cell is switched at its gate, so no switch carries DAC current and every
mirror keeps its full Vds. MS_* joins a cell's gate to itrim and MOFF_* grounds it.} 40 2010 0 0 0.2 0.2 {}
T {MPR and MPG are switched the same way by MSN, MSP and MPU, which leaves
vdd - Vdsat of headroom to the replica gate level at every word.} 40 2080 0 0 0.2 0.2 {}
T {W = 4 so the cell gate reaches itrim within a code step at ss_cold} 1520 145 0 0 0.2 0.2 {}
T {W = 4 so the cell gate reaches itrim within a code step at ss_cold} 880 445 0 0 0.2 0.2 {}
T {W = 4 so the cell gate reaches itrim within a code step at ss_cold} 240 745 0 0 0.2 0.2 {}
T {W = 4 so the cell gate reaches itrim within a code step at ss_cold} 2160 745 0 0 0.2 0.2 {}
T {W = 4 so the cell gate reaches itrim within a code step at ss_cold} 1520 1045 0 0 0.2 0.2 {}
