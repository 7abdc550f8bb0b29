* no_release: 40 mV of hysteresis, so hit stays high down to the end of the ramp
.param case_offset=2m case_hysteresis=40m case_slow=25n case_fast=8n case_fall=5n
.param case_rest=40u case_high=5u case_cin=60f case_extra=40f
