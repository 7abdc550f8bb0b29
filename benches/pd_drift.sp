* pd_drift: rise of the held node over 50 us of tracking a still baseline
.include build/netlist/peak_detector.spice

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 100
iib ib 0 10u

* BASELINE
* The shaper output rests at vref and drives the detector through its output resistance.
vbaseline src 0 1.2
rshaper src in 1k

* CONTROLS
* Reset until 0.5 us, then tracking with no pulse to the end.
vrst rst_s 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+1n} 0)
rrst rst_s rst 200
vrst_b rst_b_s 0 pwl(0 0 0.5u 0 {0.5u+1n} {vdd})
rrst_b rst_b_s rst_b 200
vhold_b hold_b_s 0 {vdd}
rhold_b hold_b_s hold_b 200

xpd in held vref rst rst_b hold_b ib vdd 0 peak_detector
cload_held held 0 5p

.control
set num_threads=1
tran 5n 50.5u 0 20n
meas tran held_reset find v(held) at=0.49u
meas tran held_end find v(held) at=50.5u
* The release of the reset can leave held a fraction of a millivolt below vref, which the charger
* leaves there, so the change is judged both ways.
let drift_mv = abs(held_end - held_reset)*1000
echo "drift_mv = $&drift_mv"
.endc
.end
