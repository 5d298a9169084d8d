v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lo_buffer.sch  CML LO buffer with self-biased inputs
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {The tail is a mirror in parallel with a resistor under a common level two Vgs high.
The resistor part goes as Vth/R and rises at ss_cold, where the constant-gm
reference falls to half, so the swing holds there.} 300 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -120 0 0 {name=p1 lab=lo_in_p}
C {devices/ipin.sym} 40 -90 0 0 {name=p2 lab=lo_in_n}
C {devices/opin.sym} 40 -60 0 0 {name=p3 lab=lo_p}
C {devices/opin.sym} 40 -30 0 0 {name=p4 lab=lo_n}
C {devices/ipin.sym} 40 0 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 40 30 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rload_p W=5.73 L=4.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l2 lab=lo_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
T {340 ohm, crossing stays near vdd - 0.45 V} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rload_n W=5.73 L=4.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l5 lab=lo_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=vss}
T {340 ohm, crossing stays near vdd - 0.45 V} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Mpair_p L=0.15 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l7 lab=lo_n}
C {devices/lab_pin.sym} 280 250 0 0 {name=l8 lab=gate_p}
C {devices/lab_pin.sym} 320 280 0 1 {name=l9 lab=common}
C {devices/lab_pin.sym} 320 250 0 1 {name=l10 lab=vss}
T {12.5 uA/um at balance, steers with 0.3 V} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=Mpair_n L=0.15 W=100 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l11 lab=lo_p}
C {devices/lab_pin.sym} 580 250 0 0 {name=l12 lab=gate_n}
C {devices/lab_pin.sym} 620 280 0 1 {name=l13 lab=common}
C {devices/lab_pin.sym} 620 250 0 1 {name=l14 lab=vss}
T {12.5 uA/um at balance, steers with 0.3 V} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=Mtail L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 470 0 1 {name=l15 lab=common}
C {devices/lab_pin.sym} 430 500 0 0 {name=l16 lab=ibias}
C {devices/lab_pin.sym} 470 530 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 470 500 0 1 {name=l18 lab=vss}
T {0.9 mA, 20:1 copy at the reference density} 410 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 500 0 0 {name=Rtail W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 470 0 1 {name=l61 lab=common}
C {devices/lab_pin.sym} 750 530 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 730 500 0 0 {name=l63 lab=vss}
T {300 ohm, load width so the ratio tracks} 710 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 750 0 0 {name=Mdiode L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 720 0 1 {name=l19 lab=ibias}
C {devices/lab_pin.sym} 430 750 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 470 780 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 470 750 0 1 {name=l22 lab=vss}
T {mirror reference, 25 uA/um} 410 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 150 0 0 {name=Cin_p model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 120 0 1 {name=l23 lab=lo_in_p}
C {devices/lab_pin.sym} 100 180 0 1 {name=l24 lab=gate_p}
T {1 pF, small loss into the pair} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=Cin_n model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 1 {name=l25 lab=lo_in_n}
C {devices/lab_pin.sym} 100 430 0 1 {name=l26 lab=gate_n}
T {1 pF, small loss into the pair} 60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 150 0 0 {name=Rin_p W=1.41 L=3.135 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 120 0 1 {name=l27 lab=gate_p}
C {devices/lab_pin.sym} 800 180 0 1 {name=l28 lab=vcm}
C {devices/lab_pin.sym} 780 150 0 0 {name=l29 lab=vss}
T {1 kohm, 1.2 ns settling with Cin} 760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=Rin_n W=1.41 L=3.135 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l30 lab=gate_n}
C {devices/lab_pin.sym} 800 430 0 1 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 780 400 0 0 {name=l32 lab=vss}
T {1 kohm, 1.2 ns settling with Cin} 760 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=Mleg L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l33 lab=pgate}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l36 lab=vss}
T {1:1 copy of the reference} 1060 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=Mpdiode L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l37 lab=pgate}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l38 lab=pgate}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l40 lab=vdd}
T {long pfet mirror, low offset} 1060 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 500 0 0 {name=Mpcopy L=0.5 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 530 0 1 {name=l41 lab=vcm}
C {devices/lab_pin.sym} 1330 500 0 0 {name=l42 lab=pgate}
C {devices/lab_pin.sym} 1370 470 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1370 500 0 1 {name=l44 lab=vdd}
T {long pfet mirror, low offset} 1310 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 750 0 0 {name=Mcm L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 720 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1330 750 0 0 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 1370 780 0 1 {name=l47 lab=stack}
C {devices/lab_pin.sym} 1370 750 0 1 {name=l48 lab=vss}
T {1 uA/um, near weak inversion} 1310 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 950 0 0 {name=Mcm2 L=0.15 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 920 0 1 {name=l49 lab=stack}
C {devices/lab_pin.sym} 1330 950 0 0 {name=l50 lab=stack}
C {devices/lab_pin.sym} 1370 980 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1370 950 0 1 {name=l60 lab=vss}
T {second Vgs, puts the tail at one Vth} 1310 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=Cvcm model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l52 lab=vcm}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l53 lab=vss}
T {holds vcm against LO kickback} 1560 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 0 0 0 {name=Cw_lo_p m=1 value=20f}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l54 lab=lo_p}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l55 lab=vss}
T {estimated wire load} 1060 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 0 0 0 {name=Cw_lo_n m=1 value=20f}
C {devices/lab_pin.sym} 1250 -30 0 1 {name=l56 lab=lo_n}
C {devices/lab_pin.sym} 1250 30 0 1 {name=l57 lab=vss}
T {estimated wire load} 1210 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 250 0 0 {name=Cw_common m=1 value=5f}
C {devices/lab_pin.sym} 1100 220 0 1 {name=l58 lab=common}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l59 lab=vss}
T {estimated wire load} 1060 300 0 0 0.2 0.2 {}
