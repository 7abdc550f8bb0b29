v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {ipin.sym} -200 40 0 0 {name=p1 lab=vth}
C {opin.sym} -200 80 0 0 {name=p2 lab=hit}
C {iopin.sym} -200 120 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p5 lab=vdd_logic}
C {iopin.sym} -200 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -30 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {2.5 uA reference diode, the unit of both tails} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MPT1 l=2u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l104 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 -30 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {eight units, 20 uA preamplifier tail} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPT2 l=2u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l108 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1020 0 0 0 {name=l109 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 -30 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {twelve units, 30 uA gain stage tail, which sets how fast a and b move at 10 mV overdrive} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MP1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l112 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1440 0 0 0 {name=l113 sig_type=std_logic lab=in}
C {lab_pin.sym} 1480 -30 0 0 {name=l114 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1480 0 0 0 {name=l115 sig_type=std_logic lab=tail1}
T {input pair in its own well on tail1, 32 um2 for about 1 mV of offset sigma and under 80 fF on in} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l116 sig_type=std_logic lab=o2}
C {lab_pin.sym} 180 220 0 0 {name=l117 sig_type=std_logic lab=vth}
C {lab_pin.sym} 220 190 0 0 {name=l118 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 220 220 0 0 {name=l119 sig_type=std_logic lab=tail1}
T {matches MP1} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 220 0 0 {name=R1 w=0.75u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 190 0 0 {name=l120 sig_type=std_logic lab=o1}
C {lab_pin.sym} 620 250 0 0 {name=l121 sig_type=std_logic lab=vss}
T {about 100k, a gain of about 6 at tt with o1 near 1 V, wide so that the loads add 0.3 mV of offset} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=R2 w=0.75u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l122 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1040 250 0 0 {name=l123 sig_type=std_logic lab=vss}
T {matches R1} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 220 0 0 {name=MP3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l124 sig_type=std_logic lab=a}
C {lab_pin.sym} 1440 220 0 0 {name=l125 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1480 190 0 0 {name=l126 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1480 220 0 0 {name=l127 sig_type=std_logic lab=tail2}
T {gain stage pair, its offset divided by the preamplifier gain} 1520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=MP4 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l128 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 440 0 0 {name=l129 sig_type=std_logic lab=o2}
C {lab_pin.sym} 220 410 0 0 {name=l130 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 220 440 0 0 {name=l131 sig_type=std_logic lab=tail2}
T {matches MP3} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 440 0 0 {name=MNA l=2.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 410 0 0 {name=l132 sig_type=std_logic lab=a}
C {lab_pin.sym} 600 440 0 0 {name=l133 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 470 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 440 0 0 {name=l135 sig_type=std_logic lab=vss}
T {diode load, long for a low gm/I, so that a 1 % ratio error costs about 0.3 mV at the input} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 440 0 0 {name=MNB l=2.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l136 sig_type=std_logic lab=b}
C {lab_pin.sym} 1020 440 0 0 {name=l137 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 470 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l139 sig_type=std_logic lab=vss}
T {matches MNA} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 440 0 0 {name=MXA l=2.5u w=3.05u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 410 0 0 {name=l140 sig_type=std_logic lab=a}
C {lab_pin.sym} 1440 440 0 0 {name=l141 sig_type=std_logic lab=b}
C {lab_pin.sym} 1480 470 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l143 sig_type=std_logic lab=vss}
T {cross-coupled, a takes over at equal currents, 1.6 % wider than MNB to cancel the channel-length modulation of MP3 and MP4} 1520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=MXB l=2.5u w=3.78u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l144 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 660 0 0 {name=l145 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 690 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 660 0 0 {name=l147 sig_type=std_logic lab=vss}
T {cross-coupled, 1.26 times MNA, so b needs 26 % more current to release, about 6 mV below the trip at tt} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 660 0 0 {name=MN7 l=2.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l148 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 660 0 0 {name=l149 sig_type=std_logic lab=a}
C {lab_pin.sym} 640 690 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 660 0 0 {name=l151 sig_type=std_logic lab=vss}
T {copies the current of a, pulls y low} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MN8 l=2.5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l152 sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 660 0 0 {name=l153 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 690 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l155 sig_type=std_logic lab=vss}
T {copies 0.15 of the current of b, so that y falls early in the regeneration} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 660 0 0 {name=MP8 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l156 sig_type=std_logic lab=m}
C {lab_pin.sym} 1440 660 0 0 {name=l157 sig_type=std_logic lab=m}
C {lab_pin.sym} 1480 630 0 0 {name=l158 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1480 660 0 0 {name=l159 sig_type=std_logic lab=vdd_logic}
T {mirror on vdd_logic, wide so that MN8 keeps 0.25 V at ss and 1.08 V} 1520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MP9 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 910 0 0 {name=l160 sig_type=std_logic lab=y}
C {lab_pin.sym} 180 880 0 0 {name=l161 sig_type=std_logic lab=m}
C {lab_pin.sym} 220 850 0 0 {name=l162 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 220 880 0 0 {name=l163 sig_type=std_logic lab=vdd_logic}
T {matches MP8, pulls y high} 260 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 880 0 0 {name=MPO l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 910 0 0 {name=l164 sig_type=std_logic lab=hit}
C {lab_pin.sym} 600 880 0 0 {name=l165 sig_type=std_logic lab=y}
C {lab_pin.sym} 640 850 0 0 {name=l166 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 640 880 0 0 {name=l167 sig_type=std_logic lab=vdd_logic}
T {output inverter on vdd_logic, drives the 20 fF of hit in about 1 ns} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 880 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l168 sig_type=std_logic lab=hit}
C {lab_pin.sym} 1020 880 0 0 {name=l169 sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 910 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 880 0 0 {name=l171 sig_type=std_logic lab=vss}
T {output inverter} 1100 920 0 0 0.2 0.2 {}
