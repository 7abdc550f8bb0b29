* inject: internal 16 fC injection against 16 fC from the bench source
.param cdetector=50p ibias=10u ileak=100n charge=16f
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

* STIMULUS
* The run starts from its operating point, so the bench pulse needs no settling time before it.
ipulse 0 in pwl(0 0 0.3u 0 {0.3u+2n} {charge/5n} {0.3u+10n} 0)
vfire fire_s 0 pwl(0 0 1.3u 0 {1.3u+1n} {vdd_logic})
rfire fire_s inj_fire 50
* The held node has no DC path of its own, so the peak detector stays in reset.
vlogic_low logic_low 0 0
rlogic_low logic_low logic_in 50
vlogic_high logic_high 0 {vdd_logic}
rlogic_high logic_high reset_in 50

xfront in shaper_out held vref ibias vinj_lo vinj_hi reset_in logic_in inj_fire vth hit vdd vdd_logic 0
+ front_end

.control
set num_threads=1
tran 1n 1.6u
write inject.raw v(shaper_out)
.endc
.end
