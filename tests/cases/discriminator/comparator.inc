* Behavioural stand-in for the discriminator: trip, release, delays, current and input
* capacitance are the case's parameters.
.subckt discriminator in vth hit ib vdd vdd_logic vss

* DECISION
* The threshold drops by the hysteresis while the state is high. The state returns
* through 1 ps so that the loop is not algebraic. A second state switches 80 mV above
* the trip point, where hit comes after the fast delay.
bstate state vss v = 0.5*(1 + tanh((v(in) - v(vth) - case_offset + case_hysteresis*v(held))/1u))
rstate state held 1k
cstate held vss 1f
bfast fast vss v = 0.5*(1 + tanh((v(in) - v(vth) - case_offset - 80m)/1u))

* DELAYS
* Each delay node follows its state with a time constant of delay/ln 2, so it crosses
* half way exactly one delay after a full step. The slow node rises with the rise delay
* and falls with the fall delay, and hit follows the faster of the two nodes.
bslow 0 slow i = 1p*0.693147*(v(state) - v(slow))/(v(state) > v(slow) ? case_slow : case_fall)
cslow slow vss 1p
bfast_delay 0 fast_delay i = 1p*0.693147*(v(fast) - v(fast_delay))/case_fast
cfast_delay fast_delay vss 1p
bhit hit vss v = v(vdd_logic)*0.5*(1 + tanh((max(v(slow), v(fast_delay)) - 0.5)/50m))

* SUPPLY
vib vdd ib 0.9
isupply vdd vss {case_rest}
bhigh vdd vss i = case_high*v(held)

* INPUT CAPACITANCE
* The extra capacitor is connected through 1 ohm above 1.35 V and through 10 Tohm below.
cin in vss {case_cin}
bextra in extra i = v(in, extra)*(v(in) > 1.35 ? 1 : 1e-13)
cextra extra vss {case_extra}
.ends
