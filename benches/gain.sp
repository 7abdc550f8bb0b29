* gain: 16 fC detector pulse at the shaper peak
.param cdetector=50p ibias=10u ileak=100n charge=16f
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

* STIMULUS
ipulse 0 in pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0)
* The held node has no DC path of its own, so the peak detector stays in reset.
vpd_reset pd_reset_s 0 {vdd_logic}
rpd_reset pd_reset_s pd_reset 50
vpd_hold pd_hold_s 0 0
rpd_hold pd_hold_s pd_hold 50
vinj_fire inj_fire_s 0 0
rinj_fire inj_fire_s inj_fire 50

xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic 0
+ front_end

.control
set num_threads=1
tran 1n 1.6u
write gain.raw v(shaper_out) v(held)
.endc
.end
