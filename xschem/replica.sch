v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica.sch  replica pair, gate level and strings} 40 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=rep_en}
C {devices/ipin.sym} 40 30 0 0 {name=p2 lab=swap}
C {devices/ipin.sym} 40 60 0 0 {name=p3 lab=istring}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=i_tail}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=i_gate}
C {devices/opin.sym} 40 150 0 0 {name=p6 lab=rep_p}
C {devices/opin.sym} 40 180 0 0 {name=p7 lab=rep_n}
C {devices/opin.sym} 40 210 0 0 {name=p8 lab=ref_p}
C {devices/opin.sym} 40 240 0 0 {name=p9 lab=ref_n}
C {devices/opin.sym} 40 330 0 0 {name=p12 lab=gp}
C {devices/opin.sym} 40 360 0 0 {name=p13 lab=gn}
C {devices/iopin.sym} 40 270 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNA_rep_en L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=MPA_rep_en L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MNB_rep_en L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MPB_rep_en L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 100 0 0 {name=MNA_swap L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l17 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l18 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPA_swap L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l22 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 100 0 0 {name=MNB_swap L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 70 0 1 {name=l25 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 2200 100 0 0 {name=l26 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 2240 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 100 0 0 {name=MPB_swap L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 70 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l30 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 2560 130 0 1 {name=l31 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 2560 100 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MRP L=0.15 W=80 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l33 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {M1/4 at M1 density, gn drives rep_p.
80 um, not 40, for the offset on drawn 4 um fingers} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 400 0 0 {name=MRN L=0.15 W=80 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 1 {name=l37 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 600 400 0 0 {name=l38 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 430 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 640 400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as MRP, gp drives rep_n} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 400 0 0 {name=RRP W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 940 370 0 1 {name=l41 sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 940 430 0 1 {name=l42 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 920 400 0 0 {name=l43 sig_type=std_logic lab=vss}
T {R_rep 0.2 RL unit, 120 ohm, halved with the pair's gm:
gm*R_rep = k leaves} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2230 0 0 {name=RRPT W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 300 2200 0 1 {name=l41t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 2260 0 1 {name=l42t sig_type=std_logic lab=load_p}
C {devices/lab_pin.sym} 280 2230 0 0 {name=l43t sig_type=std_logic lab=vss}
T {room below gm saturation at ff_hot} 240 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 400 0 0 {name=RRN W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l44 sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l45 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {as RRP} 1200 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 2230 0 0 {name=RRNT W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l44t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2260 0 1 {name=l45t sig_type=std_logic lab=load_n}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l46t sig_type=std_logic lab=vss}
T {as RRPT} 560 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 400 0 0 {name=MT L=0.7 W=4760 nf=850 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l48 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 400 0 1 {name=l50 sig_type=std_logic lab=vss}
T {42x tail diode, W/L doubled with the pair, which stays at M1's density.
L = 0.7, not 1, keeps the gate area on i_tail, so the tail
still settles within gm_cal's 12 cycles after rep_en} 1520 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MTD L=0.7 W=112 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l51 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l52 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l54 sig_type=std_logic lab=vss}
T {tail diode, 1:42 with MT, at its L} 1840 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 400 0 0 {name=RG W=1.41 L=1.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l55 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l56 sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l57 sig_type=std_logic lab=vss}
T {short, so the level follows Vgs more than the DAC current} 2160 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 400 0 0 {name=MG L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 370 0 1 {name=l58 sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l59 sig_type=std_logic lab=gdiode}
C {devices/lab_pin.sym} 2560 430 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2560 400 0 1 {name=l61 sig_type=std_logic lab=vss}
T {replica density} 2480 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MSI L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l62 sig_type=std_logic lab=istring}
C {devices/lab_pin.sym} 280 700 0 0 {name=l63 sig_type=std_logic lab=istring}
C {devices/lab_pin.sym} 320 730 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l65 sig_type=std_logic lab=vss}
T {istring termination, 128 um2 for matching} 240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 700 0 0 {name=MSB L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 670 0 1 {name=l66 sig_type=std_logic lab=sg_bot}
C {devices/lab_pin.sym} 600 700 0 0 {name=l67 sig_type=std_logic lab=istring}
C {devices/lab_pin.sym} 640 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 700 0 1 {name=l69 sig_type=std_logic lab=vss}
T {1:1 sink, gate string} 560 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=MSBS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 670 0 1 {name=l70 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 920 700 0 0 {name=l71 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 960 730 0 1 {name=l72 sig_type=std_logic lab=sg_bot}
C {devices/lab_pin.sym} 960 700 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=MSK L=4 W=33.1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l74 sig_type=std_logic lab=sk_bot}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l75 sig_type=std_logic lab=istring}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l77 sig_type=std_logic lab=vss}
T {k string sink, 3 % over MSB: the comparator's
input resistors take that share of the string current} 1200 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 700 0 0 {name=MSKS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l78 sig_type=std_logic lab=ref_bot}
C {devices/lab_pin.sym} 1560 700 0 0 {name=l79 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l80 sig_type=std_logic lab=sk_bot}
C {devices/lab_pin.sym} 1600 700 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MSF L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l82 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l83 sig_type=std_logic lab=istring}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l85 sig_type=std_logic lab=vss}
T {feeds the gate level top-up} 1840 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 700 0 0 {name=MSFS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 670 0 1 {name=l86 sig_type=std_logic lab=pstring}
C {devices/lab_pin.sym} 2200 700 0 0 {name=l87 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2240 730 0 1 {name=l88 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2240 700 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2540 700 0 0 {name=MPS L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 670 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 700 0 0 {name=l91 sig_type=std_logic lab=pstring}
C {devices/lab_pin.sym} 2560 730 0 1 {name=l92 sig_type=std_logic lab=pstring}
C {devices/lab_pin.sym} 2560 700 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {weak inversion, low Vdsat} 2480 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPSG L=0.5 W=190 nf=19 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l95 sig_type=std_logic lab=pstring}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l96 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {3.2x, returns the string current plus a fixed tail lift} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l99 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l100 sig_type=std_logic lab=pstring}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {holds the top-up off} 560 1045 0 0 0.2 0.2 {}
T {Both strings hang from a low-impedance tap and only the nfet sinks set their current, so k is the unit count ratio at every code once MSK covers the comparator's input current.} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1000 0 0 {name=RSG1 W=5.73 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 970 0 1 {name=l102 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l103 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
T {dV string unit, 1.2 kohm, wide for matching;
120 mV dV keeps comparator offset small in gm.R} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1000 0 0 {name=RSG2 W=5.73 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l105 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l106 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1580 1000 0 0 {name=RSK1 W=5.73 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l108 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l109 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l110 sig_type=std_logic lab=vss}
T {k string unit, same as the dV unit} 1520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 1000 0 0 {name=RSK2 W=5.73 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l111 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l112 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 1000 0 0 {name=RSK3 W=5.73 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l114 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l115 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 2200 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 1000 0 0 {name=RSK4 W=5.73 L=19.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2540 970 0 1 {name=l117 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l118 sig_type=std_logic lab=ref_bot}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1300 0 0 {name=RD1 W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l121 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l122 sig_type=std_logic lab=vss}
T {2 units, 10 R_rep} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1300 0 0 {name=RD2 W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l123 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l124 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=MD L=0.7 W=100.8 nf=18 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l126 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l127 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l129 sig_type=std_logic lab=vss}
T {0.9x tail diode, ref common mode with R_rep, at MT's L} 880 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MNGT0 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l130 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l131 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l132 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1300 0 0 {name=MPGT0 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l134 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l135 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l136 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1600 1300 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MNGB0 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l138 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l139 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l140 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1300 0 0 {name=MPGB0 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1270 0 1 {name=l142 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 2200 1300 0 0 {name=l143 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 2240 1330 0 1 {name=l144 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2240 1300 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1300 0 0 {name=MNGT1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1270 0 1 {name=l146 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2520 1300 0 0 {name=l147 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 2560 1330 0 1 {name=l148 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 2560 1300 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MPGT1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l150 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l151 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l152 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=MNGB1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l154 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l155 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 640 1630 0 1 {name=l156 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 640 1600 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1600 0 0 {name=MPGB1 L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1570 0 1 {name=l158 sig_type=std_logic lab=gbot}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l159 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 960 1630 0 1 {name=l160 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 960 1600 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {ref switches wide: the comparator's input current flows through them} 1200 1645 0 0 0.2 0.2 {}
T {gate switches wide: at 1.62 V and -40 C both halves
run near threshold at the gate level} 1240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=MNRT0 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l162 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l163 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l164 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1600 0 0 {name=MPRT0 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1570 0 1 {name=l166 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 1560 1600 0 0 {name=l167 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 1600 1630 0 1 {name=l168 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1600 1600 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1600 0 0 {name=MNRB0 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l170 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1880 1600 0 0 {name=l171 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=l172 sig_type=std_logic lab=ref_bot}
C {devices/lab_pin.sym} 1920 1600 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 1600 0 0 {name=MPRB0 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1570 0 1 {name=l174 sig_type=std_logic lab=ref_bot}
C {devices/lab_pin.sym} 2200 1600 0 0 {name=l175 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 2240 1630 0 1 {name=l176 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 2240 1600 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1600 0 0 {name=MNRT1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1570 0 1 {name=l178 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 2520 1600 0 0 {name=l179 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 2560 1630 0 1 {name=l180 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2560 1600 0 1 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MPRT1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l182 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l183 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l184 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 1900 0 0 {name=MNRB1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1870 0 1 {name=l186 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 600 1900 0 0 {name=l187 sig_type=std_logic lab=crossed}
C {devices/lab_pin.sym} 640 1930 0 1 {name=l188 sig_type=std_logic lab=ref_bot}
C {devices/lab_pin.sym} 640 1900 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1900 0 0 {name=MPRB1 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1870 0 1 {name=l190 sig_type=std_logic lab=ref_bot}
C {devices/lab_pin.sym} 920 1900 0 0 {name=l191 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} 960 1930 0 1 {name=l192 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 960 1900 0 1 {name=l193 sig_type=std_logic lab=vdd}
