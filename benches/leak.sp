* leak: baseline and gain for a detector leakage step from 0 to 500 nA
.param cdetector=50p ibias=10u ileak=0 charge=16f
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

* STIMULUS
ipulse 0 in pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0)
* The held node has no DC path of its own, so the peak detector stays in reset.
vlogic_low logic_low 0 0
rlogic_low logic_low logic_in 50
vlogic_high logic_high 0 {vdd_logic}
rlogic_high logic_high reset_in 50

xfront in shaper_out held vref ibias vinj_lo vinj_hi reset_in logic_in logic_in vth hit vdd vdd_logic 0
+ front_end

.control
set num_threads=1
tran 1n 1.6u
write leak_0na.raw v(shaper_out)
alterparam ileak=500n
reset
tran 1n 1.6u
write leak_500na.raw v(shaper_out)
.endc
.end
