* self-triggered readout: the channel with its sequencer as cells, and a normal-mode twin
* The twin is a second front end with ideal logic, released from reset {twin_lead} before the
* event and held {twin_hold} after it, so it reads the event as normal mode does. Both see the
* same event; the channel's detector is released by its discriminator alone.
.option itl4=100 rshunt=1e10 trtol=20 klu
.include benches/bench_sources.inc
.include spice/channel.spice
.include spice/front_end.spice
.include spice/wire_loads.spice
.include build/sequencer/tm_sequencer.spice
.include build/sequencer/sg13g2_stdcell.spice

* CLOCK
* The clock runs at 4 MHz until 7.9 us and at 1 MHz after it, so SETTLE after reset lasts 5 us
* instead of 20 in these benches only. The baseline is quiet then, and ARMED begins at 7.75 us.
* Both clocks are low at 7.9 us, so the change makes no short pulse. The logic pins are driven
* without series resistance, as in the channel bench.
vclk_fast clk_fast 0 pulse(0 {vdd_logic} 0.25u 1n 1n 124n 250n)
vclk_slow clk_slow 0 pulse(0 {vdd_logic} 0.25u 1n 1n 499n 1u)
bclk clk 0 v = time < 7.9u ? v(clk_fast) : v(clk_slow)

* LOGIC INPUTS
vrst_n rst_n 0 pwl(0 0 1.1u 0 {1.1u+1n} {vdd_logic})
vlogic_low logic_low 0 0
vself_trig self_trig 0 {vdd_logic}
vstart start 0 pwl(0 0 {start_rise} 0 {start_rise+1n} {vdd_logic} {start_fall} {vdd_logic} {start_fall+1n} 0
+ {second_start} 0 {second_start+1n} {vdd_logic})
cready ready 0 10f
chit_seen hit_seen 0 10f

xchan in shaper_out held vref ibias vinj_lo vinj_hi vth clk rst_n logic_low start logic_low
+ self_trig ready hit_seen vdd vdd_logic 0 channel

* NORMAL-MODE TWIN
cdetector_twin in_twin 0 {cdetector}
ileak_twin 0 in_twin {ileak}
iibias_twin 0 ibias_twin {ibias}
ribias_twin 0 ibias_twin 10meg
cibias_twin ibias_twin 0 2p
cload_shaper_twin shaper_twin 0 5p
cload_held_twin held_twin 0 5p
vpd_reset_twin pd_reset_twin 0 pwl(0 {vdd_logic} {twin_event-twin_lead} {vdd_logic} {twin_event-twin_lead+1n} 0)
vpd_hold_twin pd_hold_twin 0 pwl(0 0 {twin_event+twin_hold} 0 {twin_event+twin_hold+1n} {vdd_logic})

xtwin in_twin shaper_twin held_twin vref ibias_twin vinj_lo vinj_hi pd_reset_twin pd_hold_twin logic_low
+ vth hit_twin vdd vdd_logic 0 front_end
