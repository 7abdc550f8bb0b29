v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 40 0 0 {name=p1 lab=inn}
C {opin.sym} -200 80 0 0 {name=p2 lab=out}
C {iopin.sym} -200 120 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -30 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {reference diode, about 0.6 uA} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MPT l=4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 -30 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {tail about 0.2 uA} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=0.5u l=96.59u model=rppd body=vdd spiceprefix=X b=39 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l108 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1040 30 0 0 {name=l109 sig_type=std_logic lab=s1}
T {degeneration, gm near 0.45 uS for a 20 kHz crossover} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 0 0 0 {name=R2 w=0.5u l=96.59u model=rppd body=vdd spiceprefix=X b=39 m=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 30 0 0 {name=l111 sig_type=std_logic lab=s2}
T {degeneration} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MP1 l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l112 sig_type=std_logic lab=x}
C {lab_pin.sym} 180 220 0 0 {name=l113 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 190 0 0 {name=l114 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 220 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {input pair, large for 0.6 mV offset sigma} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 220 0 0 {name=MP2 l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l116 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 220 0 0 {name=l117 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 190 0 0 {name=l118 sig_type=std_logic lab=s2}
C {lab_pin.sym} 640 220 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {input pair} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MN1 l=32u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l120 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 220 0 0 {name=l121 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1060 250 0 0 {name=l122 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 220 0 0 {name=l123 sig_type=std_logic lab=vss}
T {mirror load, degenerated so its mismatch counts about half at the input} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 220 0 0 {name=MN2 l=32u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 190 0 0 {name=l124 sig_type=std_logic lab=x}
C {lab_pin.sym} 1440 220 0 0 {name=l125 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1480 250 0 0 {name=l126 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 220 0 0 {name=l127 sig_type=std_logic lab=vss}
T {mirror load} 1520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l128 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 440 0 0 {name=l129 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 470 0 0 {name=l130 sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 440 0 0 {name=l131 sig_type=std_logic lab=vss}
T {second stage} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 440 0 0 {name=MP3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l132 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 440 0 0 {name=l133 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 410 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 440 0 0 {name=l135 sig_type=std_logic lab=vdd}
T {second stage load, about 2.5 uA to drive R_trim} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=RZ w=1u l=95.96u model=rppd body=vss spiceprefix=X b=8 m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l136 sig_type=std_logic lab=x}
C {lab_pin.sym} 1040 470 0 0 {name=l137 sig_type=std_logic lab=cz}
T {zero nulling, above R5 so the zero stays in the left half-plane} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 440 0 0 {name=CC model=cap_cmim w=81.65u l=81.65u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 410 0 0 {name=l138 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1460 470 0 0 {name=l139 sig_type=std_logic lab=out}
T {Miller capacitor sets the crossover} 1520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=R3 w=0.5u l=96.59u model=rppd body=vss spiceprefix=X b=79 m=1}
C {lab_pin.sym} 200 630 0 0 {name=l140 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 690 0 0 {name=l141 sig_type=std_logic lab=vss}
T {load degeneration, twice the pair's} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 660 0 0 {name=R4 w=0.5u l=96.59u model=rppd body=vss spiceprefix=X b=79 m=1}
C {lab_pin.sym} 620 630 0 0 {name=l142 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 690 0 0 {name=l143 sig_type=std_logic lab=vss}
T {load degeneration} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 660 0 0 {name=R5 w=1u l=96u model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l144 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1040 690 0 0 {name=l145 sig_type=std_logic lab=vss}
T {lifts x so that MN2 keeps its drain headroom} 1100 700 0 0 0.2 0.2 {}
