* kickback: shaper output of a front end whose discriminator switches, against a twin whose does not
* Both front ends see the same 16 fC pulse. The first one's threshold sits at vref + 50 mV, so its hit
* rises and falls on the pulse, and the second one's at vref - 100 mV, below the baseline, so its
* hit stays high. Their shaper outputs differ by what the switching discriminator puts back on its
* input, its change of input capacitance included.
.param cdetector=50p ibias=10u ileak=100n charge=16f
* KLU: with the default solver the operating point of the two front ends at ss, -40 C failed its
* gmin and source stepping and left a transient op with the detector node still charging.
.option klu
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

* TWIN FRONT END
cdetector_quiet in_quiet 0 {cdetector}
ileak_quiet 0 in_quiet {ileak}
iibias_quiet 0 ibias_quiet {ibias}
ribias_quiet 0 ibias_quiet 10meg
cibias_quiet ibias_quiet 0 2p
cload_shaper_quiet shaper_quiet 0 5p
cload_held_quiet held_quiet 0 5p
vth_quiet_source vth_quiet_s 0 1.1
rth_quiet vth_quiet_s vth_quiet 100

* STIMULUS
ipulse 0 in pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0)
ipulse_quiet 0 in_quiet pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0)
vpd_reset pd_reset_s 0 {vdd_logic}
rpd_reset pd_reset_s pd_reset 50
vlogic_low logic_low 0 0
rpd_hold logic_low pd_hold 50
rinj_fire logic_low inj_fire 50

xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic 0
+ front_end
xquiet in_quiet shaper_quiet held_quiet vref ibias_quiet vinj_lo vinj_hi pd_reset pd_hold inj_fire vth_quiet
+ hit_quiet vdd vdd_logic 0 front_end

.control
set num_threads=1
tran 1n 1.6u
write kickback.raw v(shaper_out) v(shaper_quiet) v(hit) v(hit_quiet) v(vdd_logic)
.endc
.end
