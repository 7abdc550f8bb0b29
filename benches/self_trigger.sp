* self_trigger: one 16 fC event in self-triggered readout, against the normal-mode twin
* The event comes 1.45 us after ARMED begins and crosses the threshold just after a clock edge,
* the slowest phase for the hold, and the reader raises start 0.65 us after ready.
.param cdetector=50p ibias=10u ileak=100n charge=16f
.param event=9.2u twin_event=9.2u twin_lead=0.5u twin_hold=2u start_rise=13.9u
+ start_fall=100u second_start=200u
.include benches/self_trigger.inc

* EVENT
ipulse 0 in pwl(0 0 {event} 0 {event+2n} {charge/5n} {event+10n} 0)
ipulse_twin 0 in_twin pwl(0 0 {twin_event} 0 {twin_event+2n} {charge/5n} {twin_event+10n} 0)

.control
set num_threads=1
save v(held) v(shaper_out) v(held_twin) v(shaper_twin) v(ready) v(start) v(xchan.hit) v(xchan.pd_reset) v(xchan.pd_hold) v(xchan.xfront.pd_rst) v(vdd) v(vdd_logic)
tran 10n 14.5u
write self_trigger.raw
.endc
.end
