v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core.sch  LNA, trim DAC and replica} 40 -120 0 0 0.5 0.5 {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=rf_g}
C {devices/iopin.sym} 40 30 0 0 {name=p2 lab=ld}
C {devices/opin.sym} 40 60 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=code0}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} 40 150 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} 40 180 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} 40 210 0 0 {name=p8 lab=half}
C {devices/ipin.sym} 40 240 0 0 {name=p9 lab=rep_en}
C {devices/ipin.sym} 40 270 0 0 {name=p10 lab=swap}
C {devices/ipin.sym} 40 300 0 0 {name=p11 lab=itrim}
C {devices/ipin.sym} 40 330 0 0 {name=p12 lab=istring}
C {devices/opin.sym} 40 360 0 0 {name=p13 lab=rep_p}
C {devices/opin.sym} 40 390 0 0 {name=p14 lab=rep_n}
C {devices/opin.sym} 40 420 0 0 {name=p15 lab=ref_p}
C {devices/opin.sym} 40 450 0 0 {name=p16 lab=ref_n}
C {devices/opin.sym} 40 600 0 0 {name=p21 lab=gate}
C {devices/opin.sym} 40 630 0 0 {name=p22 lab=rep_gp}
C {devices/opin.sym} 40 660 0 0 {name=p23 lab=rep_gn}
C {devices/iopin.sym} 40 480 0 0 {name=p17 lab=vbleed}
C {devices/iopin.sym} 40 510 0 0 {name=p18 lab=vsb}
C {devices/iopin.sym} 40 540 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} 40 570 0 0 {name=p20 lab=vss}
C {lna.sym} 300 200 0 0 {name=xlna}
C {trim_dac.sym} 620 200 0 0 {name=xdac}
C {devices/lab_pin.sym} 520 90 0 0 {name=l7 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 520 110 0 0 {name=l8 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 130 0 0 {name=l9 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 520 150 0 0 {name=l10 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 520 170 0 0 {name=l11 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 520 190 0 0 {name=l12 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 520 210 0 0 {name=l13 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 520 230 0 0 {name=l14 sig_type=std_logic lab=i_lna}
C {devices/lab_pin.sym} 520 250 0 0 {name=l15 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 520 270 0 0 {name=l16 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 520 290 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 310 0 0 {name=l18 sig_type=std_logic lab=vss}
C {replica.sym} 940 200 0 0 {name=xrep}
C {devices/lab_pin.sym} 200 150 0 0 {name=lx0 sig_type=std_logic lab=rf_g}
C {devices/lab_pin.sym} 200 170 0 0 {name=lx1 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 200 190 0 0 {name=lx2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 210 0 0 {name=lx3 sig_type=std_logic lab=i_lna}
C {devices/lab_pin.sym} 200 230 0 0 {name=lx4 sig_type=std_logic lab=vbleed}
C {devices/lab_pin.sym} 200 250 0 0 {name=lx5 sig_type=std_logic lab=vsb}
C {devices/lab_pin.sym} 200 270 0 0 {name=lx6 sig_type=std_logic lab=itrim}
C {devices/lab_pin.sym} 200 290 0 0 {name=lx7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 200 310 0 0 {name=lx8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 330 0 0 {name=lx9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 100 0 0 {name=rx0 sig_type=std_logic lab=rep_en}
C {devices/lab_pin.sym} 840 120 0 0 {name=rx1 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 840 140 0 0 {name=rx2 sig_type=std_logic lab=istring}
C {devices/lab_pin.sym} 840 160 0 0 {name=rx3 sig_type=std_logic lab=i_tail}
C {devices/lab_pin.sym} 840 180 0 0 {name=rx4 sig_type=std_logic lab=i_gate}
C {devices/lab_pin.sym} 840 200 0 0 {name=rx5 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 840 220 0 0 {name=rx6 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 840 240 0 0 {name=rx7 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 840 260 0 0 {name=rx8 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 840 280 0 0 {name=rx9 sig_type=std_logic lab=rep_gp}
C {devices/lab_pin.sym} 840 300 0 0 {name=rx10 sig_type=std_logic lab=rep_gn}
C {devices/lab_pin.sym} 840 320 0 0 {name=rx11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 340 0 0 {name=rx12 sig_type=std_logic lab=vss}
