* noise: ENC at the shaper output, 50 pF and 100 nA detector
.param cdetector=50p ibias=10u ileak=100n charge=16f
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

* DETECTOR SHOT NOISE
* A DC source is silent in .noise, so a resistor of 2kT/(q I) into a large capacitor carries the
* leakage's 2qI without moving the operating point. ngspice gives a resistor whose value holds
* temper no noise, so the value is fixed for 27 C. ngspice-45 makes an instance temp=0 resistor
* the noise of 27 C at every circuit temperature (temp=27 gives 54 C), which keeps its 4kT/R
* equal to 2qI (tests/test_shot_noise.py).
rshot in shot_return {2*1.380649e-23*300.15/(1.602177e-19*ileak)} temp=0
cshot shot_return 0 1u

* STIMULUS
ipulse 0 in pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0) ac 1
* The held node has no DC path of its own, so the peak detector stays in reset.
vlogic_low logic_low 0 0
rlogic_low logic_low logic_in 50
vlogic_high logic_high 0 {vdd_logic}
rlogic_high logic_high reset_in 50

xfront in shaper_out held vref ibias vinj_lo vinj_hi reset_in logic_in logic_in vth hit vdd vdd_logic 0
+ front_end

.control
set num_threads=1
noise v(shaper_out) ipulse dec 20 1k 1g 1
setplot noise1
write noise_spectra.raw all
tran 1n 1.6u
write noise_pulse.raw v(shaper_out)
.endc
.end
