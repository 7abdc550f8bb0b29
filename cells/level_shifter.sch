v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=a}
C {opin.sym} -200 40 0 0 {name=p1 lab=y}
C {opin.sym} -200 80 0 0 {name=p2 lab=y_b}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vdd_logic}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l100 sig_type=std_logic lab=ab}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -30 0 0 {name=l102 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vdd_logic}
T {input inverter} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l104 sig_type=std_logic lab=ab}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {input inverter} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l108 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 1020 0 0 0 {name=l109 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l111 sig_type=std_logic lab=vss}
T {wide: 0.24 V overdrive at sf, 1.08 V} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l112 sig_type=std_logic lab=y}
C {lab_pin.sym} 1440 0 0 0 {name=l113 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1480 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l115 sig_type=std_logic lab=vss}
T {wide: 0.24 V overdrive at sf, 1.08 V} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l116 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 180 220 0 0 {name=l117 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 190 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {weak, long latch PMOS} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 220 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l120 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 220 0 0 {name=l121 sig_type=std_logic lab=y_b}
C {lab_pin.sym} 640 190 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 220 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {weak, long latch PMOS} 680 260 0 0 0.2 0.2 {}
