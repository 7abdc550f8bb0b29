* no_trip: the trip point lies above the top of the ramp
.param case_offset=30m case_hysteresis=6m case_slow=25n case_fast=8n case_fall=5n
.param case_rest=40u case_high=5u case_cin=60f case_extra=40f
