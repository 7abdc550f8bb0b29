* discriminator: trip point, hysteresis, delays, supply current and input capacitance
.param vref=1.2 vth_level={vref+0.05} ib_current=2.5u
.param rate=1e3 t_ramp=2u span_start=100m span_up=15m span_down=25m trip={vth_level}
.param t_top={t_ramp+0.2u+(span_start+span_up)/rate} t_end={t_top+(span_up+span_down)/rate}
.param t_step10=200u t_step100={t_step10+1.5u}
.csparam vref={vref} t_ramp={t_ramp} t_end={t_end} half={vdd_logic/2}
.include build/netlist/discriminator.spice

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vsupply_logic vdd_logic 0 {vdd_logic}
vth_source vth_s 0 {vth_level}
rth vth_s vth 100
iib ib 0 {ib_current}

* INPUT
* At 1 mV/us the comparator's own delay moves the trip point by about 0.15 mV and the
* hysteresis by about 0.3 mV. The ramp starts 100 mV under vth, so that a trip point far
* below vth is still found. The steps start 50 mV under the trip point measured on the ramp
* (the baseline when the trip sits on vth) and cross it, so that the offset does not change
* the overdrive.
vin in_s 0 pwl(0 {vref} {t_ramp} {vref} {t_ramp+0.2u} {vth_level-span_start}
+ {t_top} {vth_level+span_up} {t_end} {vth_level-span_down} {t_end+0.2u} {trip-50m}
+ {t_step10} {trip-50m} {t_step10+1n} {trip+10m} {t_step10+0.5u} {trip+10m} {t_step10+0.5u+1n} {trip-50m}
+ {t_step100} {trip-50m} {t_step100+1n} {trip+100m} {t_step100+0.5u} {trip+100m})
vin_small in in_s dc 0 ac 1

xdisc in vth hit ib vdd vdd_logic 0 discriminator
chit hit 0 20f

.control
set num_threads=1
save in hit vth i(vsupply) i(vin_small)

* RAMP
tran 10n $&t_end 0 50n
meas tran t_trip when v(hit)=$&half rise=1
meas tran trip_level find v(in) at=t_trip
meas tran vth_at_trip find v(vth) at=t_trip
meas tran supply_rest avg i(vsupply) from=1u to=$&t_ramp
let trip_error_mv = (trip_level - vth_at_trip)*1000
let trip_offset = trip_level - vref
let supply_rest_ua = -1e6*supply_rest
set trip_level = $&trip_level
set trip_offset = $&trip_offset
set trip_error_mv = $&trip_error_mv
set supply_rest_ua = $&supply_rest_ua

* A comparator that never releases on the ramp prints no hysteresis, and its other
* figures still come out.
let release_level = 0
meas tran t_release when v(hit)=$&half fall=1
meas tran release_level find v(in) at=t_release
if release_level > 0
  let hysteresis_mv = (trip_level - release_level)*1000
  set hysteresis_mv = $&hysteresis_mv
end

* STEPS
* The same source again, with a fast ramp and the steps 10 mV and 100 mV over the trip point
alterparam trip = $trip_level
alterparam rate = 1e5
alterparam t_ramp = 0.5u
alterparam t_step10 = 2.5u
reset
* Steps of at most 0.5 ns. With 2 ns the delay at 10 mV read 0.6 ns short against 0.2 ns steps.
tran 0.1n 4.5u 0 0.5n
meas tran t_in10 when v(in)=$trip_level rise=1 from=2.4u
meas tran t_hit10 when v(hit)=$&half rise=1 from=2.4u
meas tran t_in100 when v(in)=$trip_level rise=1 from=3.9u
meas tran t_hit100 when v(hit)=$&half rise=1 from=3.9u
meas tran supply_high avg i(vsupply) from=4.2u to=4.5u
let delay_10mv_ns = (t_hit10 - t_in10)*1e9
let delay_100mv_ns = (t_hit100 - t_in100)*1e9
let supply_high_ua = -1e6*supply_high
compose supplies values $supply_rest_ua $&supply_high_ua
let supply_ua = vecmax(supplies)
set delay_10mv_ns = $&delay_10mv_ns
set delay_100mv_ns = $&delay_100mv_ns
set supply_ua = $&supply_ua

* INPUT CAPACITANCE
* The largest of the baseline, the trip point and 100 to 400 mV above the baseline. Above
* the trip the input device turns off and its gate-to-well capacitance is no longer
* bootstrapped by the tail.
set capacitances = ( )
foreach level 0 $trip_offset 0.1 0.2 0.4
  alter vin_small dc = $level
  op
  ac lin 1 1meg 1meg
  let capacitance = abs(imag(i(vin_small)))/(2*pi*1meg)*1e15
  set capacitances = ( $capacitances $&capacitance )
end
compose capacitances values $capacitances
let input_cap_ff = vecmax(capacitances)

echo "trip_error_mv = $trip_error_mv"
if $?hysteresis_mv
  echo "hysteresis_mv = $hysteresis_mv"
end
echo "delay_10mv_ns = $delay_10mv_ns"
echo "delay_100mv_ns = $delay_100mv_ns"
echo "supply_ua = $supply_ua"
echo "input_cap_ff = $&input_cap_ff"
.endc
.end
