v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
comparator.sch  -  dual-pair StrongARM with SR latch
------------------------------------------------------------} -400 -520 0 0 0.3 0.3 {}
T {Clock buffer} 0 -470 0 0 0.3 0.3 {}
T {small load on the clock line} 40 -340 0 0 0.2 0.2 {}
T {small load on the clock line} 40 -190 0 0 0.2 0.2 {}
T {drives tail and precharge gates} 340 -340 0 0 0.2 0.2 {}
T {drives tail and precharge gates} 340 -190 0 0 0.2 0.2 {}
T {StrongARM} 700 -470 0 0 0.3 0.3 {}
T {precharge} 740 -340 0 0 0.2 0.2 {}
T {latch pull-up, area for matching at ff_hot} 1040 -340 0 0 0.2 0.2 {}
T {latch pull-up, area for matching at ff_hot} 1340 -340 0 0 0.2 0.2 {}
T {precharge} 1640 -340 0 0 0.2 0.2 {}
T {latch pull-down, area for matching} 1040 -190 0 0 0.2 0.2 {}
T {latch pull-down, area for matching} 1340 -190 0 0 0.2 0.2 {}
T {precharge} 740 -40 0 0 0.2 0.2 {}
T {precharge} 1640 -40 0 0 0.2 0.2 {}
T {input pair, area for a 0.5 mV sigma, wide for gm/Id} 740 160 0 0 0.2 0.2 {}
T {input pair, area for a 0.5 mV sigma, wide for gm/Id} 1640 160 0 0 0.2 0.2 {}
T {tail, long L slows the common-mode fall so the latch resolves first} 1190 310 0 0 0.2 0.2 {}
T {Output buffers} 700 330 0 0 0.3 0.3 {}
T {Two inverters a side keep the load on xa and xb the same whatever the latch holds.} 700 360 0 0 0.2 0.2 {}
T {minimum load on the StrongARM} 2040 460 0 0 0.2 0.2 {}
T {minimum load on the StrongARM} 2040 610 0 0 0.2 0.2 {}
T {drives one NAND input} 2340 460 0 0 0.2 0.2 {}
T {drives one NAND input} 2340 610 0 0 0.2 0.2 {}
T {minimum load on the StrongARM} 2640 460 0 0 0.2 0.2 {}
T {minimum load on the StrongARM} 2640 610 0 0 0.2 0.2 {}
T {drives one NAND input} 2940 460 0 0 0.2 0.2 {}
T {drives one NAND input} 2940 610 0 0 0.2 0.2 {}
T {SR latch and output} 2000 -470 0 0 0.3 0.3 {}
T {minimum gate} 2040 -340 0 0 0.2 0.2 {}
T {minimum gate} 2340 -340 0 0 0.2 0.2 {}
T {minimum gate} 2040 -190 0 0 0.2 0.2 {}
T {minimum gate} 2040 -40 0 0 0.2 0.2 {}
T {minimum gate} 2640 -340 0 0 0.2 0.2 {}
T {minimum gate} 2940 -340 0 0 0.2 0.2 {}
T {minimum gate} 2640 -190 0 0 0.2 0.2 {}
T {minimum gate} 2640 -40 0 0 0.2 0.2 {}
T {drives the logic input} 2340 160 0 0 0.2 0.2 {}
T {drives the logic input} 2340 310 0 0 0.2 0.2 {}
T {Estimated wire loads} 700 730 0 0 0.3 0.3 {}
T {estimated wire load} 720 870 0 0 0.15 0.15 {}
T {estimated wire load} 870 870 0 0 0.15 0.15 {}
T {estimated wire load} 1020 870 0 0 0.15 0.15 {}
T {estimated wire load} 1170 870 0 0 0.15 0.15 {}
T {estimated wire load} 1320 870 0 0 0.15 0.15 {}
T {estimated wire load} 1470 870 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=ref_p}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=ref_n}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 -200 0 0 {name=p6 lab=dec}
C {devices/iopin.sym} -300 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MC1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -320 1 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MC1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 3 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -170 1 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=MC2P L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 3 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 320 -320 1 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 320 -350 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MC2N L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 3 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 320 -170 1 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 3 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 720 -320 1 0 {name=l19 lab=xa}
C {devices/lab_pin.sym} 720 -350 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -350 0 0 {name=MPA L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 3 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l22 lab=xb}
C {devices/lab_pin.sym} 1020 -320 1 0 {name=l23 lab=xa}
C {devices/lab_pin.sym} 1020 -350 2 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=MPB L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -380 3 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l26 lab=xa}
C {devices/lab_pin.sym} 1320 -320 1 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 1320 -350 2 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=MR2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 3 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 1620 -320 1 0 {name=l31 lab=xb}
C {devices/lab_pin.sym} 1620 -350 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MLA L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 3 0 {name=l33 lab=xa}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 1020 -170 1 0 {name=l35 lab=da}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MLB L=0.3 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 3 0 {name=l37 lab=xb}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l38 lab=xa}
C {devices/lab_pin.sym} 1320 -170 1 0 {name=l39 lab=db}
C {devices/lab_pin.sym} 1320 -200 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 3 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 720 -20 1 0 {name=l43 lab=da}
C {devices/lab_pin.sym} 720 -50 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -50 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -80 3 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 1620 -20 1 0 {name=l47 lab=db}
C {devices/lab_pin.sym} 1620 -50 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MIP L=0.5 W=96 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 3 0 {name=l49 lab=da}
C {devices/lab_pin.sym} 680 150 0 0 {name=l50 lab=sum_p}
C {devices/lab_pin.sym} 720 180 1 0 {name=l51 lab=tail}
C {devices/lab_pin.sym} 720 150 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MIN L=0.5 W=96 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 3 0 {name=l61 lab=db}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l62 lab=sum_n}
C {devices/lab_pin.sym} 1620 180 1 0 {name=l63 lab=tail}
C {devices/lab_pin.sym} 1620 150 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=MT L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 270 3 0 {name=l65 lab=tail}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l66 lab=ck}
C {devices/lab_pin.sym} 1170 330 1 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1170 300 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=MBA1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 3 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l70 lab=xa}
C {devices/lab_pin.sym} 2020 480 1 0 {name=l71 lab=ya}
C {devices/lab_pin.sym} 2020 450 2 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MBA1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 3 0 {name=l73 lab=ya}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l74 lab=xa}
C {devices/lab_pin.sym} 2020 630 1 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 450 0 0 {name=MBA2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 420 3 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2280 450 0 0 {name=l78 lab=ya}
C {devices/lab_pin.sym} 2320 480 1 0 {name=l79 lab=za}
C {devices/lab_pin.sym} 2320 450 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=MBA2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 3 0 {name=l81 lab=za}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l82 lab=ya}
C {devices/lab_pin.sym} 2320 630 1 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2320 600 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 450 0 0 {name=MBB1P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 420 3 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l86 lab=xb}
C {devices/lab_pin.sym} 2620 480 1 0 {name=l87 lab=yb}
C {devices/lab_pin.sym} 2620 450 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MBB1N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 3 0 {name=l89 lab=yb}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l90 lab=xb}
C {devices/lab_pin.sym} 2620 630 1 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2620 600 2 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 450 0 0 {name=MBB2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 420 3 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2880 450 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 2920 480 1 0 {name=l95 lab=zb}
C {devices/lab_pin.sym} 2920 450 2 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=MBB2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 3 0 {name=l97 lab=zb}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l98 lab=yb}
C {devices/lab_pin.sym} 2920 630 1 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2920 600 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -350 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -380 3 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l102 lab=za}
C {devices/lab_pin.sym} 2020 -320 1 0 {name=l103 lab=q}
C {devices/lab_pin.sym} 2020 -350 2 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -350 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -380 3 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 2320 -320 1 0 {name=l107 lab=q}
C {devices/lab_pin.sym} 2320 -350 2 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MSA3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 3 0 {name=l109 lab=q}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l110 lab=za}
C {devices/lab_pin.sym} 2020 -170 1 0 {name=l111 lab=sa}
C {devices/lab_pin.sym} 2020 -200 2 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MSA4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 3 0 {name=l113 lab=sa}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l114 lab=qb}
C {devices/lab_pin.sym} 2020 -20 1 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2020 -50 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -350 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -380 3 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2580 -350 0 0 {name=l118 lab=zb}
C {devices/lab_pin.sym} 2620 -320 1 0 {name=l119 lab=qb}
C {devices/lab_pin.sym} 2620 -350 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -350 0 0 {name=MSB2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -380 3 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2880 -350 0 0 {name=l122 lab=q}
C {devices/lab_pin.sym} 2920 -320 1 0 {name=l123 lab=qb}
C {devices/lab_pin.sym} 2920 -350 2 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MSB3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 3 0 {name=l125 lab=qb}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l126 lab=zb}
C {devices/lab_pin.sym} 2620 -170 1 0 {name=l127 lab=sb}
C {devices/lab_pin.sym} 2620 -200 2 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -50 0 0 {name=MSB4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -80 3 0 {name=l129 lab=sb}
C {devices/lab_pin.sym} 2580 -50 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 2620 -20 1 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2620 -50 2 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 150 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 3 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l134 lab=qb}
C {devices/lab_pin.sym} 2320 180 1 0 {name=l135 lab=dec}
C {devices/lab_pin.sym} 2320 150 2 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MON L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 3 0 {name=l137 lab=dec}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l138 lab=qb}
C {devices/lab_pin.sym} 2320 330 1 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2320 300 2 0 {name=l140 lab=vss}
C {devices/capa.sym} 700 830 0 0 {name=Cw_ck m=1 value=5f}
C {devices/lab_pin.sym} 700 800 3 0 {name=l141 lab=ck}
C {devices/lab_pin.sym} 700 860 1 0 {name=l142 lab=vss}
C {devices/capa.sym} 850 830 0 0 {name=Cw_xa m=1 value=2f}
C {devices/lab_pin.sym} 850 800 3 0 {name=l143 lab=xa}
C {devices/lab_pin.sym} 850 860 1 0 {name=l144 lab=vss}
C {devices/capa.sym} 1000 830 0 0 {name=Cw_xb m=1 value=2f}
C {devices/lab_pin.sym} 1000 800 3 0 {name=l145 lab=xb}
C {devices/lab_pin.sym} 1000 860 1 0 {name=l146 lab=vss}
C {devices/capa.sym} 1150 830 0 0 {name=Cw_da m=1 value=2f}
C {devices/lab_pin.sym} 1150 800 3 0 {name=l147 lab=da}
C {devices/lab_pin.sym} 1150 860 1 0 {name=l148 lab=vss}
C {devices/capa.sym} 1300 830 0 0 {name=Cw_db m=1 value=2f}
C {devices/lab_pin.sym} 1300 800 3 0 {name=l149 lab=db}
C {devices/lab_pin.sym} 1300 860 1 0 {name=l150 lab=vss}
C {devices/capa.sym} 1450 830 0 0 {name=Cw_dec m=1 value=10f}
C {devices/lab_pin.sym} 1450 800 3 0 {name=l151 lab=dec}
C {devices/lab_pin.sym} 1450 860 1 0 {name=l152 lab=vss}
T {Input summer} 700 1000 0 0 0.3 0.3 {}
T {The pair sees (in_p + ref_n)/2 against (in_n + ref_p)/2, so the decision does not depend on the common modes of the two inputs. A pair for each input traded current between them when the common modes differed.} 700 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1150 0 0 {name=Rsum_ip W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1120 3 0 {name=l200 lab=in_p}
C {devices/lab_pin.sym} 700 1180 1 0 {name=l201 lab=sum_p}
C {devices/lab_pin.sym} 680 1150 0 0 {name=l202 lab=vss}
T {100 kohm, loads the strings under 2 %} 740 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1150 0 0 {name=Rsum_rn W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1120 3 0 {name=l203 lab=ref_n}
C {devices/lab_pin.sym} 1000 1180 1 0 {name=l204 lab=sum_p}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l205 lab=vss}
T {equal to Rsum_ip} 1040 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1150 0 0 {name=Rsum_in W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 1120 3 0 {name=l206 lab=in_n}
C {devices/lab_pin.sym} 1300 1180 1 0 {name=l207 lab=sum_n}
C {devices/lab_pin.sym} 1280 1150 0 0 {name=l208 lab=vss}
T {equal to Rsum_ip} 1340 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1150 0 0 {name=Rsum_rp W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1120 3 0 {name=l209 lab=ref_p}
C {devices/lab_pin.sym} 1600 1180 1 0 {name=l210 lab=sum_n}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l211 lab=vss}
T {equal to Rsum_ip} 1640 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1150 0 0 {name=Csum_p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1120 3 0 {name=l212 lab=sum_p}
C {devices/lab_pin.sym} 1900 1180 1 0 {name=l213 lab=vss}
T {20 fF holds the sum against kickback, 2 ns with the summer} 1940 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1150 0 0 {name=Csum_n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1120 3 0 {name=l214 lab=sum_n}
C {devices/lab_pin.sym} 2200 1180 1 0 {name=l215 lab=vss}
T {equal to Csum_p} 2240 1160 0 0 0.2 0.2 {}
T {estimated wire load} 1620 870 0 0 0.15 0.15 {}
T {estimated wire load} 1770 870 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 830 0 0 {name=Cw_sum_p m=1 value=3f}
C {devices/lab_pin.sym} 1600 800 3 0 {name=l216 lab=sum_p}
C {devices/lab_pin.sym} 1600 860 1 0 {name=l217 lab=vss}
C {devices/capa.sym} 1750 830 0 0 {name=Cw_sum_n m=1 value=3f}
C {devices/lab_pin.sym} 1750 800 3 0 {name=l218 lab=sum_n}
C {devices/lab_pin.sym} 1750 860 1 0 {name=l219 lab=vss}
