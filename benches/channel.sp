* channel: whole channel with its sequencer, a normal-mode event and one test-mode sequence
* The gate-level sequencer can stall ngspice at clock edges ("timestep too small"). Its netlist
* carries 5 fF on every node inside its cells for that (mk/sequencer.mk), and this deck takes more
* iterations a step and a 10 GOhm shunt on every node. trtol 20 lets the steps grow back sooner
* after each clock edge. Steps of at most 10 ns run at all four corners with the self-triggered
* sequencer and the logic pins driven directly (15 ns stopped at an edge at ss with an earlier
* sequencer); KLU halves the time spent factoring (doc/design_notes.md).
.option itl4=100 rshunt=1e10 trtol=20 klu
.param cdetector=50p ibias=10u ileak=100n charge=16f
.include benches/bench_sources.inc
.include spice/channel.spice
.include spice/front_end.spice
.include spice/wire_loads.spice
.include build/sequencer/tm_sequencer.spice
.include build/sequencer/sg13g2_stdcell.spice

* LOGIC INPUTS
* The logic pins are driven without series resistance. 50 Ohm into a pin left a node of a few
* ps, which stopped ngspice at clock edges ("trouble with node clk") at some corner whenever the
* sequencer's netlist changed (doc/design_notes.md).
vclk clk 0 pulse(0 {vdd_logic} 0.25u 1n 1n 499n 1u)
vrst_n rst_n 0 pwl(0 0 2.1u 0 {2.1u+1n} {vdd_logic})
vtest test 0 pwl(0 0 9.1u 0 {9.1u+1n} {vdd_logic})
* start falls 2 ns after a rising clock edge, the worst phase for a release through the
* synchroniser.
vstart start 0 pwl(0 0 10.1u 0 {10.1u+1n} {vdd_logic} 68.252u {vdd_logic} 68.253u 0)
vreset_ext pd_reset_ext 0 pwl(0 {vdd_logic} 1u {vdd_logic} {1u+1n} 0 4.3u 0 {4.3u+1n} {vdd_logic} 4.8u {vdd_logic} {4.8u+1n} 0)
vself_trig self_trig 0 0
cready ready 0 10f
chit_seen hit_seen 0 10f

* DETECTOR EVENTS
* The event at 3 us carries twice the charge and is cleared by the 500 ns external reset between
* clock edges, so the event at 7.5 us reads its own charge only if that reset reached the peak
* detector.
ipulse 0 in pwl(0 0 3u 0 {3u+2n} {2*charge/5n} {3u+10n} 0 7.5u 0 {7.5u+2n} {charge/5n} {7.5u+10n} 0)

xchan in shaper_out held vref ibias vinj_lo vinj_hi vth clk rst_n test start pd_reset_ext
+ self_trig ready hit_seen vdd vdd_logic 0 channel

.control
set num_threads=1
save v(held) v(shaper_out) v(vref) v(ready) v(start) v(hit_seen) v(xchan.hit) v(xchan.inj_fire) v(xchan.pd_reset) v(vdd) v(vdd_logic) i(vsupply) i(vsupply_logic)
tran 10n 72.5u
write channel.raw
.endc
.end
