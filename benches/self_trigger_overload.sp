* self_trigger_overload: a 16 fC event at the first ARMED after a 320 fC overload, against the twin
* The overload is read out at once (start 0.65 us after ready, 1 us long). RESET and the 20 us of
* SETTLE follow at 1 MHz, ARMED returns at 38.25 us and the event comes 30 us after the overload.
* The twin sees the 16 fC event alone.
.param cdetector=50p ibias=10u ileak=100n charge=16f
.param overload=9.2u event=39.2u twin_event=39.2u twin_lead=0.5u twin_hold=2u start_rise=13.9u
+ start_fall=14.9u second_start=43.9u
.include benches/self_trigger.inc

* EVENTS
ipulse 0 in pwl(0 0 {overload} 0 {overload+2n} {20*charge/5n} {overload+10n} 0
+ {event} 0 {event+2n} {charge/5n} {event+10n} 0)
ipulse_twin 0 in_twin pwl(0 0 {twin_event} 0 {twin_event+2n} {charge/5n} {twin_event+10n} 0)

.control
set num_threads=1
save v(held) v(shaper_out) v(held_twin) v(shaper_twin) v(ready) v(start) v(xchan.hit) v(xchan.pd_reset) v(xchan.pd_hold) v(xchan.xfront.pd_rst) v(vdd) v(vdd_logic)
tran 10n 44.5u
write self_trigger_overload.raw
.endc
.end
