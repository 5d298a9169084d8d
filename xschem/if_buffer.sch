v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
if_buffer.sch  Source-follower IF buffer pair
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -120 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} 40 -90 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} 40 -60 0 0 {name=p3 lab=if_p}
C {devices/opin.sym} 40 -30 0 0 {name=p4 lab=if_n}
C {devices/ipin.sym} 40 0 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 40 30 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mfol_p L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=if_p}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {1.25 mA at 16 uA/um, gm/Id near 11} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mfol_n L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=if_n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {1.25 mA at 16 uA/um, gm/Id near 11} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Msink_p L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l9 lab=if_p}
C {devices/lab_pin.sym} 280 250 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 320 280 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=l12 lab=vss}
T {25x mirror, Vdsat near 0.12 V} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=Msink_n L=0.15 W=80 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l13 lab=if_n}
C {devices/lab_pin.sym} 580 250 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 620 280 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l16 lab=vss}
T {25x mirror, Vdsat near 0.12 V} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=Mdiode L=0.15 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 470 0 1 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 430 500 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 470 530 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 470 500 0 1 {name=l20 lab=vss}
T {mirror reference at the sink density} 410 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=Cw_in_p m=1 value=5f}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l21 lab=in_p}
C {devices/lab_pin.sym} 900 30 0 1 {name=l22 lab=vss}
T {estimated wire load} 860 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 0 0 0 {name=Cw_in_n m=1 value=5f}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l23 lab=in_n}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l24 lab=vss}
T {estimated wire load} 1010 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 250 0 0 {name=Cw_if_p m=1 value=20f}
C {devices/lab_pin.sym} 900 220 0 1 {name=l25 lab=if_p}
C {devices/lab_pin.sym} 900 280 0 1 {name=l26 lab=vss}
T {estimated wire load} 860 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 250 0 0 {name=Cw_if_n m=1 value=20f}
C {devices/lab_pin.sym} 1050 220 0 1 {name=l27 lab=if_n}
C {devices/lab_pin.sym} 1050 280 0 1 {name=l28 lab=vss}
T {estimated wire load} 1010 300 0 0 0.2 0.2 {}
