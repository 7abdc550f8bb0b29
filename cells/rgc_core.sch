v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=in}
C {opin.sym} -200 40 0 0 {name=p1 lab=outp}
C {ipin.sym} -200 80 0 0 {name=p2 lab=vbp_in}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MB l=1u w=720u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l100 sig_type=std_logic lab=g1}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {booster: gm near 2.5 mS at 200 uA, large WL for 1/f} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=RB w=2u l=72.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l104 sig_type=std_logic lab=g1}
C {lab_pin.sym} 620 30 0 0 {name=l105 sig_type=std_logic lab=vss}
T {R_B: 1.9 V over 200 uA, A = gm R_B near 25} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M1 l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l106 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 0 0 0 {name=l107 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 -30 0 0 {name=l108 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 0 0 0 {name=l109 sig_type=std_logic lab=in}
T {common gate, 10 uA in weak inversion for gm; own well at in} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MS l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l110 sig_type=std_logic lab=in}
C {lab_pin.sym} 1440 0 0 0 {name=l111 sig_type=std_logic lab=vbp_in}
C {lab_pin.sym} 1480 -30 0 0 {name=l112 sig_type=std_logic lab=sdeg}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=vdd}
T {in source, W/L 48 for 120 mV of saturation margin at ff, 3.0 V, wcs} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 220 0 0 {name=RS w=1u l=28.25u model=rppd body=vdd spiceprefix=X b=3 m=1}
C {lab_pin.sym} 200 190 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 250 0 0 {name=l115 sig_type=std_logic lab=sdeg}
T {0.3 V degeneration: noise near 4kT/R, leaves MS 100 mV at ff} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 220 0 0 {name=RT w=0.5u l=96.62u model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 620 190 0 0 {name=l116 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 250 0 0 {name=l117 sig_type=std_logic lab=vss}
T {R_T: 2 uA at 1.2 V, also the Sallen-Key R1} 680 260 0 0 0.2 0.2 {}
