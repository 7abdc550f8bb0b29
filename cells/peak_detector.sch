v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p0 lab=in}
C {opin.sym} -200 40 0 0 {name=p1 lab=held}
C {ipin.sym} -200 80 0 0 {name=p2 lab=vref}
C {ipin.sym} -200 120 0 0 {name=p3 lab=rst}
C {ipin.sym} -200 160 0 0 {name=p4 lab=rst_b}
C {ipin.sym} -200 240 0 0 {name=p6 lab=hold_b}
C {iopin.sym} -200 280 0 0 {name=p7 lab=ib}
C {iopin.sym} -200 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l100 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l101 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -30 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {10 uA reference diode, W/L 8 so that M2 keeps 100 mV of margin at ss under the raised vc} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M2 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l104 sig_type=std_logic lab=vc}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=ib}
C {lab_pin.sym} 640 -30 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l107 sig_type=std_logic lab=vdd}
T {1:1 copy of ib feeds the cascode bias string} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1 w=0.5u l=39u model=rppd body=vss spiceprefix=X b=7 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l108 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1040 30 0 0 {name=l109 sig_type=std_logic lab=nb}
T {about 165k, lifts vc 1.5 to 1.8 V above nb, so that M5 and M6 keep 120 mV with in at 1.8 V at ff and M2 keeps 120 mV at ss} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=M3 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l110 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1440 0 0 0 {name=l111 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l113 sig_type=std_logic lab=vss}
T {NMOS diode, W/L 5 at 10 uA} 1520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=M4 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 220 0 0 {name=l115 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 250 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l117 sig_type=std_logic lab=vss}
T {4x M3 gives the 40 uA tail, W/L 20 keeps V_DSAT near 0.2 V for 100 mV of margin at ss with in at 1.2 V} 260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 220 0 0 {name=M5 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l118 sig_type=std_logic lab=c1}
C {lab_pin.sym} 600 220 0 0 {name=l119 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 250 0 0 {name=l120 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 220 0 0 {name=l121 sig_type=std_logic lab=vss}
T {wide pair in weak inversion, whose gm against the hold capacitor sets the loop crossover and keeps the pull-up pedestal I16/gm small} 680 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=M6 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l122 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1020 220 0 0 {name=l123 sig_type=std_logic lab=held}
C {lab_pin.sym} 1060 250 0 0 {name=l124 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 220 0 0 {name=l125 sig_type=std_logic lab=vss}
T {matches M5} 1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 220 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 190 0 0 {name=l126 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1440 220 0 0 {name=l127 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1480 250 0 0 {name=l128 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1480 220 0 0 {name=l129 sig_type=std_logic lab=vss}
T {cascode equalises the pair drains and removes the gain offset, wide for a low V_GS so that the pair keeps 120 mV with in at 1.8 V at ff and 3.0 V} 1520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 440 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l130 sig_type=std_logic lab=dm}
C {lab_pin.sym} 180 440 0 0 {name=l131 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 470 0 0 {name=l132 sig_type=std_logic lab=c2}
C {lab_pin.sym} 220 440 0 0 {name=l133 sig_type=std_logic lab=vss}
T {matches M7} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 440 0 0 {name=M9 l=0.45u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l134 sig_type=std_logic lab=dmd}
C {lab_pin.sym} 600 440 0 0 {name=l135 sig_type=std_logic lab=dm}
C {lab_pin.sym} 640 410 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 440 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {mirror load, W/L 107 so that M10 pulls the charger gate close to vdd while held tracks a still baseline, minimum L because its output conductance on the gate node holds the loop margin at small charger currents} 680 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=M10 l=0.45u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 0 {name=l138 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 440 0 0 {name=l139 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1060 410 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {matches M9} 1100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 440 0 0 {name=R2 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1460 410 0 0 {name=l142 sig_type=std_logic lab=dmd}
C {lab_pin.sym} 1460 470 0 0 {name=l143 sig_type=std_logic lab=dm}
T {about 10k, gives M9 the source-drain voltage of M10 while charging, for the offset} 1520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 660 0 0 {name=M11 l=0.9u w=1.26u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l144 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 660 0 0 {name=l145 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 630 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 660 0 0 {name=l147 sig_type=std_logic lab=vdd}
T {diode turns OTA current into charger gate voltage, short so that little gate capacitance loads the gate node} 260 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 660 0 0 {name=M12 l=0.9u w=5.04u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l148 sig_type=std_logic lab=held}
C {lab_pin.sym} 600 660 0 0 {name=l149 sig_type=std_logic lab=gate}
C {lab_pin.sym} 640 630 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 660 0 0 {name=l151 sig_type=std_logic lab=vdd}
T {four fingers of M11, 160 uA at full OTA swing} 680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l152 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 660 0 0 {name=l153 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1060 630 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l155 sig_type=std_logic lab=vdd}
T {hold pull-up, holds gate within 0.1 V of vdd against 40 uA} 1100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 660 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l156 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1440 660 0 0 {name=l157 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1480 630 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 660 0 0 {name=l159 sig_type=std_logic lab=vdd}
T {keeps the charger off during reset} 1520 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 880 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l160 sig_type=std_logic lab=held}
C {lab_pin.sym} 180 880 0 0 {name=l161 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 910 0 0 {name=l162 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 880 0 0 {name=l163 sig_type=std_logic lab=vss}
T {2.5k on, 18 pF settles in 0.3 us, leaks fA with Vgs -1.2 V} 260 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 880 0 0 {name=C1 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l164 sig_type=std_logic lab=held}
C {lab_pin.sym} 620 910 0 0 {name=l165 sig_type=std_logic lab=vss}
T {hold capacitor, four 3.2 pF units C1 to C4 beside the 5 pF load, for loop margin at small charger currents and less creep} 680 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 880 0 0 {name=M16 l=3u w=0.64u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 0 {name=l166 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 880 0 0 {name=l167 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1060 850 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l169 sig_type=std_logic lab=vdd}
T {0.27 uA pull-up, the OTA must exceed it before the charger conducts, so the charger stays off while held tracks a still baseline} 1100 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 1100 0 0 {name=C2 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l170 sig_type=std_logic lab=held}
C {lab_pin.sym} 620 1130 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=C3 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 0 {name=l172 sig_type=std_logic lab=held}
C {lab_pin.sym} 1040 1130 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 1100 0 0 {name=C4 model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 1070 0 0 {name=l174 sig_type=std_logic lab=held}
C {lab_pin.sym} 1460 1130 0 0 {name=l175 sig_type=std_logic lab=vss}
T {matches C1} 680 1140 0 0 0.2 0.2 {}
