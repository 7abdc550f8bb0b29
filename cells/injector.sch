v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=inj}
C {ipin.sym} -200 40 0 0 {name=p1 lab=fire}
C {ipin.sym} -200 80 0 0 {name=p2 lab=fire_b}
C {iopin.sym} -200 120 0 0 {name=p3 lab=vlo}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vhi}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CI model=cap_cmim w=10.25u l=10.25u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l100 sig_type=std_logic lab=inj}
C {lab_pin.sym} 200 30 0 0 {name=l101 sig_type=std_logic lab=bp}
T {160 fF with the fringe and 0.9 fF of extracted wiring, 16 fC for 100 mV} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MNL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l102 sig_type=std_logic lab=bp}
C {lab_pin.sym} 600 0 0 0 {name=l103 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 640 30 0 0 {name=l104 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 640 0 0 0 {name=l105 sig_type=std_logic lab=vss}
T {low switch, small for little charge} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPL l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l106 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 0 0 0 {name=l107 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1060 -30 0 0 {name=l108 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1060 0 0 0 {name=l109 sig_type=std_logic lab=vdd}
T {low switch} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MNH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l110 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1440 0 0 0 {name=l111 sig_type=std_logic lab=fire}
C {lab_pin.sym} 1480 30 0 0 {name=l112 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=vss}
T {high switch} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MPH l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l114 sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 220 0 0 {name=l115 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 220 190 0 0 {name=l116 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 220 220 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {high switch} 260 260 0 0 0.2 0.2 {}
