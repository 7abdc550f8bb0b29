* droop: held peak droop over 2 us from 200 mV above vref
.param amplitude=0.2 tstart=1u tpeak=100n thold=1.5u
.include build/netlist/peak_detector.spice

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 100
iib ib 0 10u

* SHAPER-LIKE PULSE
* CR-RC2 shape peaking at tstart + tpeak, driven through the shaper output resistance
bshaper src 0 v = 1.2 + (time > tstart ? amplitude*pow((time-tstart)/tpeak, 2)*exp(2*(1-(time-tstart)/tpeak)) : 0)
rshaper src in 1k

* CONTROLS
* Reset until 0.5 us, which also gives the held node its operating point, and hold from thold
* to the end, as from the level shifters.
vrst rst_s 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+1n} 0)
rrst rst_s rst 200
vrst_b rst_b_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vdd})
rrst_b rst_b_s rst_b 200
vhold_b hold_b_s 0 pwl(0 {vdd} {thold} {vdd} {thold+1n} 0)
rhold_b hold_b_s hold_b 200

xpd in held vref rst rst_b hold_b ib vdd 0 peak_detector
cload_held held 0 5p

.control
set num_threads=1
tran 0.5n 3.6u
meas tran held_start find v(held) at=1.51u
meas tran held_end find v(held) at=3.51u
* A held value that creeps up is as wrong as one that droops.
let droop_mv = abs(held_start - held_end)*1000
echo "droop_mv = $&droop_mv"
.endc
.end
