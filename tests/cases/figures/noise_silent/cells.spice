* written by make_figure_cases.py
.subckt rgc_core in outp vbp_in vdd vss
x0 g1 in vdd vdd sg13_hv_pmos w=10u l=1u
x1 outp g1 in in sg13_hv_pmos w=10u l=0.5u
x2 vdd vss vss rppd w=2u l=72u
x3 vdd in
+ g1 vdd sg13_hv_pmos w=10u l=1u
.ends
