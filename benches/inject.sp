* inject: test-mode readings of the internal 16 fC injection and of bench pulses
.param cdetector=50p ibias=10u ileak=100n charge=16f fire=0
.option klu
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice
.include build/sequencer/sg13g2_stdcell.spice

* TEST-MODE TIMING
* As the sequencer runs it: the detector leaves reset one clock before the event, holds 2 us
* after it, and inj_fire falls one clock later, when ready rises. Each reading starts from the
* operating point, so the baseline has settled as after TRACK.
vreset_drive reset_drive 0 pwl(0 {vdd_logic} 0.2u {vdd_logic} {0.2u+1n} 0)
vhold_drive hold_drive 0 pwl(0 0 3.2u 0 {3.2u+1n} {vdd_logic})
vfire_drive fire_drive 0 pwl(0 0 1.2u 0 {1.2u+1n} {fire*vdd_logic} 4.2u {fire*vdd_logic} {4.2u+1n} 0)
xbuffer_reset pd_reset reset_drive vdd_logic 0 sg13g2_buf_1
xbuffer_hold pd_hold hold_drive vdd_logic 0 sg13g2_buf_1
xbuffer_fire inj_fire fire_drive vdd_logic 0 sg13g2_buf_1

* BENCH PULSE
ipulse 0 in pwl(0 0 1.2u 0 {1.2u+2n} {charge/5n} {1.2u+10n} 0)

xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic 0
+ front_end

* READINGS
* The three runs share one mismatch draw: a 16 fC bench pulse, a 4 fC bench pulse, and the
* injection alone.
.control
set num_threads=1
save v(held) v(shaper_out) v(vref)
tran 1n 4.8u 0 20n
write inject_bench.raw
alterparam charge=4f
reset
tran 1n 4.8u 0 20n
write inject_small.raw
alterparam charge=0
alterparam fire=1
reset
tran 1n 4.8u 0 20n
write inject_internal.raw
.endc
.end
