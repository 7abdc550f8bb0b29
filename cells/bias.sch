v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=ibias}
C {opin.sym} -200 40 0 0 {name=p1 lab=vbp_in}
C {opin.sym} -200 80 0 0 {name=p2 lab=ifix}
C {opin.sym} -200 120 0 0 {name=p3 lab=vcn}
C {iopin.sym} -200 160 0 0 {name=p4 lab=ib_servo}
C {iopin.sym} -200 200 0 0 {name=p5 lab=ib_shaper}
C {iopin.sym} -200 240 0 0 {name=p6 lab=ib_pd}
C {iopin.sym} -200 280 0 0 {name=p7 lab=ib_disc}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNR l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {10 uA reference diode} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MNSH l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l104 sig_type=std_logic lab=ib_shaper}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l107 sig_type=std_logic lab=vss}
T {shaper reference, 10 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNPD l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l108 sig_type=std_logic lab=ib_pd}
C {lab_pin.sym} 1020 0 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l111 sig_type=std_logic lab=vss}
T {peak detector reference, 10 uA} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MNDI l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l150 sig_type=std_logic lab=ib_disc}
C {lab_pin.sym} 1860 0 0 0 {name=l151 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1900 30 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l153 sig_type=std_logic lab=vss}
T {discriminator reference, a quarter of the diode, 2.5 uA} 1940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MNSV l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l112 sig_type=std_logic lab=ib_servo}
C {lab_pin.sym} 1440 0 0 0 {name=l113 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1480 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l115 sig_type=std_logic lab=vss}
T {servo reference, about 1 uA} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MNRP l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l116 sig_type=std_logic lab=gp}
C {lab_pin.sym} 180 220 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 250 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l119 sig_type=std_logic lab=vss}
T {replica current, 10 uA} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 220 0 0 {name=MPR l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l120 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 220 0 0 {name=l121 sig_type=std_logic lab=gp}
C {lab_pin.sym} 640 190 0 0 {name=l122 sig_type=std_logic lab=sr}
C {lab_pin.sym} 640 220 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {replica of MS in rgc_core, sets gp for MPF and MPC too} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=RSR w=1u l=28.25u model=rppd body=vdd spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 250 0 0 {name=l125 sig_type=std_logic lab=sr}
T {replica of RS} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 220 0 0 {name=RFB w=0.5u l=96.60u model=rppd body=vdd spiceprefix=X b=19 m=1}
C {lab_pin.sym} 1460 190 0 0 {name=l126 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1460 250 0 0 {name=l127 sig_type=std_logic lab=vbp_in}
T {vbp_in filter, 2 us} 1520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=CFB model=cap_cmim w=36.51u l=36.51u m=1 spiceprefix=X}
C {lab_pin.sym} 200 410 0 0 {name=l128 sig_type=std_logic lab=vbp_in}
C {lab_pin.sym} 200 470 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {vbp_in filter, returned to vdd} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 440 0 0 {name=MPF l=1u w=38.4u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l130 sig_type=std_logic lab=ifix}
C {lab_pin.sym} 600 440 0 0 {name=l131 sig_type=std_logic lab=gp}
C {lab_pin.sym} 640 410 0 0 {name=l132 sig_type=std_logic lab=sf}
C {lab_pin.sym} 640 440 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {fixed mirror input, 8 uA} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RSF w=1u l=35.51u model=rppd body=vdd spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 470 0 0 {name=l135 sig_type=std_logic lab=sf}
T {scaled degeneration for 8 uA} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 440 0 0 {name=MPC l=1u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 470 0 0 {name=l136 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1440 440 0 0 {name=l137 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1480 410 0 0 {name=l138 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1480 440 0 0 {name=l139 sig_type=std_logic lab=vdd}
T {cascode bias, 5 uA} 1520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=RSC w=1u l=57.28u model=rppd body=vdd spiceprefix=X b=3 m=1}
C {lab_pin.sym} 200 630 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 690 0 0 {name=l141 sig_type=std_logic lab=sc}
T {scaled degeneration for 5 uA} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 660 0 0 {name=MNC1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l142 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 600 660 0 0 {name=l143 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 640 690 0 0 {name=l144 sig_type=std_logic lab=mc}
C {lab_pin.sym} 640 660 0 0 {name=l145 sig_type=std_logic lab=vss}
T {two diodes, vcn near 1.6 V} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MNC2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l146 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1020 660 0 0 {name=l147 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1060 690 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l149 sig_type=std_logic lab=vss}
T {two diodes} 1100 700 0 0 0.2 0.2 {}
