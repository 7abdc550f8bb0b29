* injector_charge: charge that one fire edge moves into inj, held at the level of in
.param t_fire=70n window=50n
.csparam t_fire={t_fire} window={window}
.include build/netlist/level_shifter.spice

* SUPPLIES AND LEVELS
vsupply vdd 0 {vdd}
vsupply_logic vdd_logic 0 {vdd_logic}
vinj_lo_source vinj_lo_s 0 1.0
rinj_lo vinj_lo_s vinj_lo 100
vinj_hi_source vinj_hi_s 0 1.1
rinj_hi vinj_hi_s vinj_hi 100

* HELD INPUT
* inj is held where in sits, one V_SG of the booster below vdd (2.55 V at tt). The
* charge is the integral of this source's current.
vhold hold_s 0 {vdd-0.75}
rhold hold_s inj 100

* FIRE EDGE THROUGH THE LEVEL SHIFTER
vfire fire_s 0 pwl(0 0 {t_fire} 0 {t_fire+1n} {vdd_logic})
rfire fire_s fire_in 50
xc_fire_in fire_in 0 cparasitic c=15f
xshifter fire_in fire fire_b vdd_logic vdd 0 level_shifter
xc_fire fire 0 cparasitic c=10f
xc_fire_b fire_b 0 cparasitic c=10f

xinjector inj fire fire_b vinj_lo vinj_hi vdd 0 injector

.control
set num_threads=1
save i(vhold)
let edge_start = t_fire - 10n
let edge_stop = edge_start + window
let base_start = edge_start - window
* Steps of at most 20 ps. With 100 ps the integral across the plate's edge read 0.2 %
* low on a lone cap_cmim, against the charge on a capacitor fed by the same current.
tran 0.02n $&edge_stop

* CHARGE
* The window opens 10 ns before the edge and closes 40 ns after it, long after the
* switches settle. The same length just before it takes out any standing current.
meas tran q_edge integ i(vhold) from=$&edge_start to=$&edge_stop
meas tran q_base integ i(vhold) from=$&base_start to=$&edge_start
let charge_fc = (q_edge - q_base)*1e15
let error_pct = abs(charge_fc - 16)/16*100
echo "charge_fc = $&charge_fc"
echo "error_pct = $&error_pct"
.endc
.end
