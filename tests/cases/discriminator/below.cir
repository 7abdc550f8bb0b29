* below: trip 3 mV under vth, 4 mV of hysteresis, other delays, current and capacitance
.param case_offset=-3m case_hysteresis=4m case_slow=30n case_fast=12n case_fall=3n
.param case_rest=30u case_high=0 case_cin=50f case_extra=0
