* known: trip 2 mV over vth, release 6 mV below it, hit 25 ns after the state rises, or
* 8 ns after 80 mV of overdrive, and 5 ns after it falls, 40 uA at rest and 5 uA more
* while high, 60 fF on in and 40 fF more above 1.35 V
.param case_offset=2m case_hysteresis=6m case_slow=25n case_fast=8n case_fall=5n
.param case_rest=40u case_high=5u case_cin=60f case_extra=40f
