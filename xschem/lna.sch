v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna.sch  common-source LNA with bleed} 40 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=rf_g}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=ld}
C {devices/opin.sym} 40 60 0 0 {name=p3 lab=out}
C {devices/opin.sym} 40 270 0 0 {name=p10 lab=gate}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=ibias}
C {devices/iopin.sym} 40 120 0 0 {name=p5 lab=vbleed}
C {devices/iopin.sym} 40 150 0 0 {name=p6 lab=vsb}
C {devices/ipin.sym} 40 180 0 0 {name=p9 lab=iref}
C {devices/iopin.sym} 40 210 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 240 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M1 L=0.15 W=320 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {320u at 31 uA/um, 4u fingers} 240 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=MB L=0.15 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=vsb}
C {devices/lab_pin.sym} 640 100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sixteen M1 fingers, 1:5, drain regulated} 560 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 100 0 0 {name=MBN L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=bleed}
C {devices/lab_pin.sym} 920 100 0 0 {name=l10 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {two MB fingers, drain near MB's} 880 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MBD L=0.15 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=bleed}
C {devices/lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=bleed}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {bleed diode, 1:30} 1200 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 100 0 0 {name=MBL L=0.15 W=480 nf=120 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l17 sig_type=std_logic lab=vbleed}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l18 sig_type=std_logic lab=bleed}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l20 sig_type=std_logic lab=vbleed}
T {own source port, about half of M1} 1520 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 100 0 0 {name=RL W=5.73 L=9.27 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l21 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l23 sig_type=std_logic lab=vss}
T {five units in parallel, 120 ohm} 1840 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2220 100 0 0 {name=RF W=5.73 L=7.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l25 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2200 100 0 0 {name=l26 sig_type=std_logic lab=vss}
T {sets R' near 50 ohm} 2160 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 100 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 2540 70 0 1 {name=l27 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2540 130 0 1 {name=l28 sig_type=std_logic lab=fb}
T {5.4p: half the Miller load on RB, K above 1 down to 0.1 GHz} 2480 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l29 sig_type=std_logic lab=rf_g}
C {devices/lab_pin.sym} 300 430 0 1 {name=l30 sig_type=std_logic lab=gate}
T {3p input coupling} 240 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 400 0 0 {name=RB W=0.69 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l31 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 430 0 1 {name=l32 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 600 400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {about 1k: M1 settles in 0.6 us for about 0.25 dB of NF} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 400 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 370 0 1 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 940 430 0 1 {name=l35 sig_type=std_logic lab=vss}
T {dominant pole of the bias loop} 880 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 700 0 0 {name=MK L=2 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 1 {name=l44 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1560 700 0 0 {name=l45 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1600 730 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 700 0 1 {name=l47 sig_type=std_logic lab=vss}
T {three DAC units, tail reference} 1520 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1000 0 0 {name=RD1 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1030 0 1 {name=l_RD1_a sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 970 0 1 {name=l_RD1_b sig_type=std_logic lab=drain_1}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l_RD1_w sig_type=std_logic lab=vss}
T {MB drain divider by four, bottom 3 um long to leave the zero state} 240 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1000 0 0 {name=RD2 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l_RD2_a sig_type=std_logic lab=drain_1}
C {devices/lab_pin.sym} 620 970 0 1 {name=l_RD2_b sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l_RD2_w sig_type=std_logic lab=vss}
T {} 560 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1000 0 0 {name=RD3 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l_RD3_a sig_type=std_logic lab=drain_2}
C {devices/lab_pin.sym} 940 970 0 1 {name=l_RD3_b sig_type=std_logic lab=drain_sense}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l_RD3_w sig_type=std_logic lab=vss}
T {} 880 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1000 0 0 {name=RO1 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l_RO1_a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l_RO1_b sig_type=std_logic lab=out_1}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l_RO1_w sig_type=std_logic lab=vss}
T {M1 drain divider, wide units for matching} 1200 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 1000 0 0 {name=RO2 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l_RO2_a sig_type=std_logic lab=out_1}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l_RO2_b sig_type=std_logic lab=out_2}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l_RO2_w sig_type=std_logic lab=vss}
T {} 1520 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 1000 0 0 {name=RO3 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 1030 0 1 {name=l_RO3_a sig_type=std_logic lab=out_2}
C {devices/lab_pin.sym} 1900 970 0 1 {name=l_RO3_b sig_type=std_logic lab=out_sense}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l_RO3_w sig_type=std_logic lab=vss}
T {} 1840 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 1000 0 0 {name=CO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l_co_t sig_type=std_logic lab=out_sense}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l_co_b sig_type=std_logic lab=vss}
T {keeps RF out of the sense} 2160 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MA1 L=0.5 W=128 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l_MA1_s sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l_MA1_g sig_type=std_logic lab=drain_sense}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l_MA1_d sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l_MA1_b sig_type=std_logic lab=amp_tail}
T {sense pair: area for offset well under the divider step} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=MA2 L=0.5 W=128 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1270 0 1 {name=l_MA2_s sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 600 1300 0 0 {name=l_MA2_g sig_type=std_logic lab=out_sense}
C {devices/lab_pin.sym} 640 1330 0 1 {name=l_MA2_d sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 640 1300 0 1 {name=l_MA2_b sig_type=std_logic lab=amp_tail}
T {} 560 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1300 0 0 {name=MN1 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1270 0 1 {name=l_MN1_d sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l_MN1_g sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 960 1330 0 1 {name=l_MN1_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 960 1300 0 1 {name=l_MN1_b sig_type=std_logic lab=vss}
T {pair load} 880 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=MN2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l_MN2_d sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l_MN2_g sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l_MN2_s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l_MN2_b sig_type=std_logic lab=vss}
T {} 1200 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1300 0 0 {name=MT L=0.5 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1270 0 1 {name=l_MT_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l_MT_g sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1600 1330 0 1 {name=l_MT_d sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1600 1300 0 1 {name=l_MT_b sig_type=std_logic lab=vdd}
T {30 uA tail: slews the gate's Miller load} 1520 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1300 0 0 {name=MTD L=0.5 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l_MTD_s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l_MTD_g sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l_MTD_d sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l_MTD_b sig_type=std_logic lab=vdd}
T {tail diode} 1840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1600 0 0 {name=RD4 W=0.69 L=113 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l_RD4_a sig_type=std_logic lab=drain_sense}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l_RD4_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l_RD4_w sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 620 1600 0 0 {name=RO4 W=0.69 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l_RO4_a sig_type=std_logic lab=out_sense}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l_RO4_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l_RO4_w sig_type=std_logic lab=vss}
