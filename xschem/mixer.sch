v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mixer.sch  Single-balanced mixer, resistive loads
------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 -120 0 0 {name=p1 lab=rf}
C {devices/ipin.sym} 40 -90 0 0 {name=p2 lab=lo_p}
C {devices/ipin.sym} 40 -60 0 0 {name=p3 lab=lo_n}
C {devices/opin.sym} 40 -30 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} 40 0 0 0 {name=p5 lab=out_n}
C {devices/ipin.sym} 40 30 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 40 60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 90 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=Rload_p W=5.73 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l2 lab=load_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
T {250 ohm, sets gain and output DC} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=Rload_n W=5.73 L=3.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 600 30 0 1 {name=l5 lab=load_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=vss}
T {250 ohm, sets gain and output DC} 560 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cif_p model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l7 lab=load_p}
C {devices/lab_pin.sym} 900 30 0 1 {name=l8 lab=vss}
T {first IF pole near 1.1 GHz} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=Cif_n model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l9 lab=load_n}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l10 lab=vss}
T {first IF pole near 1.1 GHz} 1060 50 0 0 0.2 0.2 {}
T {The second pole cuts the LO feedthrough
below the follower slew limit into the IF load.} 1300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=Rfilt_p W=1.41 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l11 lab=load_p}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l12 lab=out_p}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l13 lab=vss}
T {1 kohm, isolates the second pole} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=Rfilt_n W=1.41 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l14 lab=load_n}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l15 lab=out_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=vss}
T {1 kohm, isolates the second pole} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=Cfilt_p model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l18 lab=vss}
T {second IF pole near 1.1 GHz} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=Cfilt_n model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l20 lab=vss}
T {second IF pole near 1.1 GHz} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=Msw_p L=0.15 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l21 lab=load_p}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 lab=lo_p}
C {devices/lab_pin.sym} 320 280 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 250 0 1 {name=l24 lab=vss}
T {120 um, low Vgs keeps the gm drain up at the LO crossing} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=Msw_n L=0.15 W=120 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 1 {name=l25 lab=load_n}
C {devices/lab_pin.sym} 580 250 0 0 {name=l26 lab=lo_n}
C {devices/lab_pin.sym} 620 280 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} 620 250 0 1 {name=l28 lab=vss}
T {120 um, low Vgs keeps the gm drain up at the LO crossing} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 500 0 0 {name=Mgm L=0.15 W=200 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 470 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 430 500 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 470 530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 470 500 0 1 {name=l32 lab=vss}
T {16 uA/um, gm/Id near 10, 0.2 V above Vdsat at ss_hot} 410 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 470 0 0 {name=Cin model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 440 0 1 {name=l33 lab=rf}
C {devices/lab_pin.sym} 150 500 0 1 {name=l34 lab=gate}
T {1.8 pF, 22 ohm at 4 GHz} 110 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 700 0 0 {name=Rbias W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 670 0 1 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 150 730 0 1 {name=l36 lab=gate}
C {devices/lab_pin.sym} 130 700 0 0 {name=l37 lab=vss}
T {20 kohm, isolates the bias diode} 110 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=Mdiode L=0.15 W=2.86 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 770 0 1 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 430 800 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 470 830 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 470 800 0 1 {name=l41 lab=vss}
T {70x mirror reference at the gm density, 1.43 um fingers} 410 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 300 0 0 {name=Cw_rf m=1 value=10f}
C {devices/lab_pin.sym} 900 270 0 1 {name=l42 lab=rf}
C {devices/lab_pin.sym} 900 330 0 1 {name=l43 lab=vss}
T {estimated wire load} 860 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 300 0 0 {name=Cw_tail m=1 value=5f}
C {devices/lab_pin.sym} 1050 270 0 1 {name=l44 lab=tail}
C {devices/lab_pin.sym} 1050 330 0 1 {name=l45 lab=vss}
T {estimated wire load} 1010 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 500 0 0 {name=Cw_load_p m=1 value=10f}
C {devices/lab_pin.sym} 900 470 0 1 {name=l46 lab=load_p}
C {devices/lab_pin.sym} 900 530 0 1 {name=l47 lab=vss}
T {estimated wire load} 860 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 500 0 0 {name=Cw_load_n m=1 value=10f}
C {devices/lab_pin.sym} 1050 470 0 1 {name=l48 lab=load_n}
C {devices/lab_pin.sym} 1050 530 0 1 {name=l49 lab=vss}
T {estimated wire load} 1010 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 500 0 0 {name=Cw_out_p m=1 value=10f}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l50 lab=out_p}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l51 lab=vss}
T {estimated wire load} 1160 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 500 0 0 {name=Cw_out_n m=1 value=10f}
C {devices/lab_pin.sym} 1350 470 0 1 {name=l52 lab=out_n}
C {devices/lab_pin.sym} 1350 530 0 1 {name=l53 lab=vss}
T {estimated wire load} 1310 550 0 0 0.2 0.2 {}
