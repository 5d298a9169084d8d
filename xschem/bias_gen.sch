v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_gen.sch  -  constant-gm beta-multiplier bias with start-up
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
T {Core} 0 -470 0 0 0.3 0.3 {}
T {W/L = 2560 keeps Vsg near Vt, so MN4 has room at 1.62 V} 40 -340 0 0 0.2 0.2 {}
T {matches M3} 340 -340 0 0 0.2 0.2 {}
T {transconductor, 31 uA/um in 4 um fingers like LNA M1,
16 um for 3 mV sigma(Vt)} 40 -140 0 0 0.2 0.2 {}
T {K = 8, copy 1 of 8 of M1} 340 -140 0 0 0.2 0.2 {}
T {Transconductor copies} 1200 -470 0 0 0.3 0.3 {}
T {M2 is eight copies of M1 rather than one wide device. Without ngbehavior=hs,
ngspice bins a multi-finger device by its total width, so only identical devices
are sure to share a bin.
MN4 holds the drains of M2 at nc less one Vgs, so M2's Vds no longer
follows vdd. Uncascoded, DIBL in M2 moved the core current by 36 % from 1.62 to
1.98 V at sf, -40 C.} 1200 -420 0 0 0.2 0.2 {}
T {copy 2 of 8} 1240 -140 0 0 0.2 0.2 {}
T {copy 3 of 8} 1440 -140 0 0 0.2 0.2 {}
T {copy 4 of 8} 1640 -140 0 0 0.2 0.2 {}
T {copy 5 of 8} 1840 -140 0 0 0.2 0.2 {}
T {copy 6 of 8} 2040 -140 0 0 0.2 0.2 {}
T {copy 7 of 8} 2240 -140 0 0 0.2 0.2 {}
T {copy 8 of 8} 2440 -140 0 0 0.2 0.2 {}
T {R_B = 16 units in parallel at a drawable width, 247 ohm} 350 10 0 0 0.2 0.2 {}
T {Start-up} 600 -470 0 0 0.3 0.3 {}
T {weak pull-up, under 1 uA} 640 -340 0 0 0.2 0.2 {}
T {holds st low once nb is up} 640 -140 0 0 0.2 0.2 {}
T {pulls pb down until nb is up} 940 -140 0 0 0.2 0.2 {}
T {MS3 sinks from pb to vss instead of feeding nb. At ss_cold pb sits
below nb, so a pb-to-nb path would pull nb down while the start-up is on.} 640 -60 0 0 0.2 0.2 {}
T {Outputs} 0 130 0 0 0.3 0.3 {}
T {1.3/10 of M4, about 55 uA at tt;
20 uA or more at ff, -40 C, res high} 40 260 0 0 0.2 0.2 {}
T {1/10 of M4, about 40 uA at tt} 340 260 0 0 0.2 0.2 {}
T {1/10 of M4, about 40 uA at tt} 640 260 0 0 0.2 0.2 {}
T {1/10 of M4, about 40 uA at tt} 940 260 0 0 0.2 0.2 {}
T {1/10 of M4, about 40 uA at tt} 1240 260 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 400 0 0 0.3 0.3 {}
T {estimated wire load} 20 540 0 0 0.15 0.15 {}
T {estimated wire load} 170 540 0 0 0.15 0.15 {}
T {estimated wire load} 320 540 0 0 0.15 0.15 {}
T {estimated wire load} 470 540 0 0 0.15 0.15 {}
T {estimated wire load} 620 540 0 0 0.15 0.15 {}
T {estimated wire load} 770 540 0 0 0.15 0.15 {}
T {estimated wire load} 920 540 0 0 0.15 0.15 {}
C {devices/opin.sym} -300 -400 0 0 {name=p1 lab=i_trim}
C {devices/opin.sym} -300 -360 0 0 {name=p2 lab=i_string}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=i_mix}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=i_if}
C {devices/opin.sym} -300 -240 0 0 {name=p5 lab=i_lo}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=M3 L=2 W=5120 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -320 1 0 {name=l3 lab=nc}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=M4 L=2 W=5120 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 3 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 320 -320 1 0 {name=l7 lab=pb}
C {devices/lab_pin.sym} 320 -350 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 3 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 -120 1 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M2A L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 3 0 {name=l13 lab=n2d}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 320 -120 1 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 320 -150 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M2B L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 3 0 {name=l66 lab=n2d}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l67 lab=nb}
C {devices/lab_pin.sym} 1220 -120 1 0 {name=l68 lab=ns}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M2C L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 3 0 {name=l70 lab=n2d}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l71 lab=nb}
C {devices/lab_pin.sym} 1420 -120 1 0 {name=l72 lab=ns}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M2D L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 3 0 {name=l74 lab=n2d}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l75 lab=nb}
C {devices/lab_pin.sym} 1620 -120 1 0 {name=l76 lab=ns}
C {devices/lab_pin.sym} 1620 -150 2 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M2E L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 3 0 {name=l200 lab=n2d}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l201 lab=nb}
C {devices/lab_pin.sym} 1820 -120 1 0 {name=l202 lab=ns}
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=M2F L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 3 0 {name=l204 lab=n2d}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l205 lab=nb}
C {devices/lab_pin.sym} 2020 -120 1 0 {name=l206 lab=ns}
C {devices/lab_pin.sym} 2020 -150 2 0 {name=l207 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=M2G L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 3 0 {name=l208 lab=n2d}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l209 lab=nb}
C {devices/lab_pin.sym} 2220 -120 1 0 {name=l210 lab=ns}
C {devices/lab_pin.sym} 2220 -150 2 0 {name=l211 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M2H L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 3 0 {name=l212 lab=n2d}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l213 lab=nb}
C {devices/lab_pin.sym} 2420 -120 1 0 {name=l214 lab=ns}
C {devices/lab_pin.sym} 2420 -150 2 0 {name=l215 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RB W=1.41 L=15.97 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} 320 -30 3 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 320 30 1 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 3 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 -320 1 0 {name=l22 lab=st}
C {devices/lab_pin.sym} 620 -350 2 0 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 3 0 {name=l24 lab=st}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 620 -120 1 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 -150 2 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 3 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l29 lab=st}
C {devices/lab_pin.sym} 920 -120 1 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MO1 L=2 W=665.6 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 3 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 20 280 1 0 {name=l34 lab=i_trim}
C {devices/lab_pin.sym} 20 250 2 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MO2 L=2 W=512 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 3 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 280 250 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 320 280 1 0 {name=l38 lab=i_string}
C {devices/lab_pin.sym} 320 250 2 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MO3 L=2 W=512 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 3 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 580 250 0 0 {name=l41 lab=pb}
C {devices/lab_pin.sym} 620 280 1 0 {name=l42 lab=i_mix}
C {devices/lab_pin.sym} 620 250 2 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MO4 L=2 W=512 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 220 3 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 880 250 0 0 {name=l45 lab=pb}
C {devices/lab_pin.sym} 920 280 1 0 {name=l46 lab=i_if}
C {devices/lab_pin.sym} 920 250 2 0 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MO5 L=2 W=512 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 3 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l49 lab=pb}
C {devices/lab_pin.sym} 1220 280 1 0 {name=l50 lab=i_lo}
C {devices/lab_pin.sym} 1220 250 2 0 {name=l51 lab=vdd}
C {devices/capa.sym} 0 500 0 0 {name=Cw_pb m=1 value=20f}
C {devices/lab_pin.sym} 0 470 3 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 0 530 1 0 {name=l53 lab=vss}
C {devices/capa.sym} 150 500 0 0 {name=Cw_nb m=1 value=5f}
C {devices/lab_pin.sym} 150 470 3 0 {name=l54 lab=nb}
C {devices/lab_pin.sym} 150 530 1 0 {name=l55 lab=vss}
C {devices/capa.sym} 300 500 0 0 {name=Cw_i_trim m=1 value=20f}
C {devices/lab_pin.sym} 300 470 3 0 {name=l56 lab=i_trim}
C {devices/lab_pin.sym} 300 530 1 0 {name=l57 lab=vss}
C {devices/capa.sym} 450 500 0 0 {name=Cw_i_string m=1 value=20f}
C {devices/lab_pin.sym} 450 470 3 0 {name=l58 lab=i_string}
C {devices/lab_pin.sym} 450 530 1 0 {name=l59 lab=vss}
C {devices/capa.sym} 600 500 0 0 {name=Cw_i_mix m=1 value=20f}
C {devices/lab_pin.sym} 600 470 3 0 {name=l60 lab=i_mix}
C {devices/lab_pin.sym} 600 530 1 0 {name=l61 lab=vss}
C {devices/capa.sym} 750 500 0 0 {name=Cw_i_if m=1 value=20f}
C {devices/lab_pin.sym} 750 470 3 0 {name=l62 lab=i_if}
C {devices/lab_pin.sym} 750 530 1 0 {name=l63 lab=vss}
C {devices/capa.sym} 900 500 0 0 {name=Cw_i_lo m=1 value=20f}
C {devices/lab_pin.sym} 900 470 3 0 {name=l64 lab=i_lo}
C {devices/lab_pin.sym} 900 530 1 0 {name=l65 lab=vss}
T {Cascode} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 20 -650 0 0 {name=RC W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -680 3 0 {name=l216 lab=nc}
C {devices/lab_pin.sym} 20 -620 1 0 {name=l218 lab=nb}
C {devices/lab_pin.sym} 0 -650 0 0 {name=l219 lab=vss}
T {lifts nc above nb by I R_C, about 0.25 V} 40 -640 0 0 0.2 0.2 {}
T {R_C is the same poly as R_B, so I R_C scales with I R_B and with
the overdrive of M1 at every corner. That keeps M2 and MN4 both
in saturation, which a diode of the kit's own Vt cannot do at 1.62 V.} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=MN4 L=0.5 W=1280 nf=128 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 3 0 {name=l220 lab=pb}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l221 lab=nc}
C {devices/lab_pin.sym} 320 -620 1 0 {name=l222 lab=n2d}
C {devices/lab_pin.sym} 320 -650 2 0 {name=l223 lab=vss}
T {M2 cascode, W/L = 2560 for a Vgs below that of M1} 340 -640 0 0 0.2 0.2 {}
T {MN4 is kept wide so that its Vgs stays below that of M1 down to a few uA.
With W = 160 the core left M2 in triode at low current, and the operating
point at ss_cold often failed dynamic gmin stepping.} 700 -760 0 0 0.2 0.2 {}
