* self-triggered readout curves: front end, ideal gating and a normal-mode twin
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

.func above(x, width) {0.5*(1 + tanh(x/width))}

* IDEAL GATING
* Behavioural sources stand in for the sequencer's hit latch and hold, because XSPICE gates
* force trtol to 1 and slow the front end's transient down. The latch is set by hit at half
* vdd_logic, keeps itself set, and is cleared while clear is high. The timer then ramps at
* 1 V/us from the set, and pd_reset falls when it reaches release, pd_hold rises when it
* reaches hold. Both edges take about 1 ns, as the bench's PWL edges do.
.subckt ideal_gating hit clear pd_reset pd_hold vdd_logic vss release=3n hold=3u
blatch vss latch i = 1e-3*((1 - above(v(clear, vss) - 0.5*v(vdd_logic, vss), 0.01))
+ * max(above(v(hit, vss) - 0.5*v(vdd_logic, vss), 0.005), above(v(latch, vss) - 0.5, 0.05)) - v(latch, vss))
clatch latch vss 1p
btimer vss timer i = 1e-6*v(latch, vss) - 1e-3*v(timer, vss)*above(v(clear, vss) - 0.5*v(vdd_logic, vss), 0.01)
ctimer timer vss 1p
rtimer timer vss 1e12
breset pd_reset_s vss v = v(vdd_logic, vss)*(1 - above(v(timer, vss) - {release*1e6}, 3e-4))
bhold pd_hold_s vss v = v(vdd_logic, vss)*above(v(timer, vss) - {hold*1e6}, 3e-4)
rpd_reset pd_reset_s pd_reset 50
rpd_hold pd_hold_s pd_hold 50
.ends ideal_gating

* NORMAL-MODE TWIN
* A second front end with its own detector, leakage, bias source and loads, on the bench's
* supplies and references
.subckt twin_channel in shaper_out held pd_reset pd_hold vref vinj_lo vinj_hi vth vdd vdd_logic vss
cdetector in vss {cdetector}
ileak vss in {ileak}
iibias vss ibias {ibias}
ribias vss ibias 10meg
cibias ibias vss 2p
cload_shaper shaper_out vss 5p
cload_held held vss 5p
rinj_fire vss inj_fire 50
xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic vss
+ front_end
.ends twin_channel

* SELF-TRIGGERED FRONT END
* On the nodes of bench_sources.inc, with its threshold on vth_front from the deck
vlogic_low logic_low 0 0
rinj_fire logic_low inj_fire 50
xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth_front hit vdd vdd_logic 0
+ front_end
