v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=outp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=ctrl}
C {iopin.sym} -200 80 0 0 {name=p2 lab=ifix}
C {ipin.sym} -200 120 0 0 {name=p3 lab=vcn}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MCI l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l100 sig_type=std_logic lab=ifix}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 30 0 0 {name=l102 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {input cascode, matches MCO drain} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MI l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l104 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=ifix}
C {lab_pin.sym} 640 30 0 0 {name=l106 sig_type=std_logic lab=sdi}
C {lab_pin.sym} 640 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {input side, same as MO} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RDI w=1u l=41.54u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l108 sig_type=std_logic lab=sdi}
C {lab_pin.sym} 1040 30 0 0 {name=l109 sig_type=std_logic lab=vss}
T {0.35 V degeneration} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=RTRIM w=0.5u l=96.62u model=rppd body=vss spiceprefix=X b=11 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l110 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1460 30 0 0 {name=l111 sig_type=std_logic lab=ifix}
T {R_trim: about +-2 uA of trim over the servo range} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 220 0 0 {name=RF w=0.5u l=96.60u model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 200 190 0 0 {name=l112 sig_type=std_logic lab=ifix}
C {lab_pin.sym} 200 250 0 0 {name=l113 sig_type=std_logic lab=gout}
T {gate filter, 2 us with CF} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 220 0 0 {name=CF model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l114 sig_type=std_logic lab=gout}
C {lab_pin.sym} 620 250 0 0 {name=l115 sig_type=std_logic lab=vss}
T {gate filter, 2 pF} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MO l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l116 sig_type=std_logic lab=omid}
C {lab_pin.sym} 1020 220 0 0 {name=l117 sig_type=std_logic lab=gout}
C {lab_pin.sym} 1060 250 0 0 {name=l118 sig_type=std_logic lab=sdo}
C {lab_pin.sym} 1060 220 0 0 {name=l119 sig_type=std_logic lab=vss}
T {output side, long for 1/f and match} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 220 0 0 {name=RDO w=1u l=41.54u model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1460 190 0 0 {name=l120 sig_type=std_logic lab=sdo}
C {lab_pin.sym} 1460 250 0 0 {name=l121 sig_type=std_logic lab=vss}
T {0.35 V degeneration sets the output noise} 1520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=MCO l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l122 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 440 0 0 {name=l123 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 470 0 0 {name=l124 sig_type=std_logic lab=omid}
C {lab_pin.sym} 220 440 0 0 {name=l125 sig_type=std_logic lab=vss}
T {output cascode, high impedance at outp} 260 480 0 0 0.2 0.2 {}
