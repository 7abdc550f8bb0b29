* common bench sources: supplies, references, detector and loads

* SUPPLIES
vsupply vdd 0 {vdd}
vsupply_logic vdd_logic 0 {vdd_logic}

* REFERENCES
vref_source vref_s 0 1.2
rref vref_s vref 100
iibias 0 ibias {ibias}
ribias 0 ibias 10meg
cibias ibias 0 2p
vinj_lo_source vinj_lo_s 0 1.0
rinj_lo vinj_lo_s vinj_lo 100
vinj_hi_source vinj_hi_s 0 1.1
rinj_hi vinj_hi_s vinj_hi 100
vth_source vth_s 0 1.25
rth vth_s vth 100

* DETECTOR
cdetector in 0 {cdetector}
ileak 0 in {ileak}

* SAMPLING LOADS
cload_shaper shaper_out 0 5p
cload_held held 0 5p
