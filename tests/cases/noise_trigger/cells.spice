* written by make_case.py
.subckt rgc_core in outp vbp_in vdd vss
x0 g1 in vdd vdd sg13_hv_pmos w=10u l=1u
x1 outp g1 in in sg13_hv_pmos w=10u l=0.5u
.ends
