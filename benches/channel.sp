* channel: whole channel with its sequencer, a normal-mode event and one test-mode sequence
* The gate-level sequencer can stall ngspice at clock edges ("timestep too small"). Its netlist
* carries 5 fF on every node inside its cells for that (mk/sequencer.mk), and this deck takes more
* iterations a step and a 10 GOhm shunt on every node. trtol 20 lets the steps grow back sooner
* after each clock edge. Steps of at most 10 ns run at all four corners with this sequencer (15 ns
* stopped at an edge at ss); KLU halves the time spent factoring (doc/design_notes.md).
.option itl4=100 rshunt=1e10 trtol=20 klu
.param cdetector=50p ibias=10u ileak=100n charge=16f
.include benches/bench_sources.inc
.include spice/channel.spice
.include spice/front_end.spice
.include spice/wire_loads.spice
.include build/sequencer/tm_sequencer.spice
.include build/sequencer/sg13g2_stdcell.spice

* LOGIC INPUTS
vclk clk_s 0 pulse(0 {vdd_logic} 0.25u 1n 1n 499n 1u)
rclk clk_s clk 50
vrst_n rst_n_s 0 pwl(0 0 2.1u 0 {2.1u+1n} {vdd_logic})
rrst_n rst_n_s rst_n 50
vtest test_s 0 pwl(0 0 9.1u 0 {9.1u+1n} {vdd_logic})
rtest test_s test 50
* start falls 2 ns after a rising clock edge, the worst phase for a release through the
* synchroniser.
vstart start_s 0 pwl(0 0 10.1u 0 {10.1u+1n} {vdd_logic} 68.252u {vdd_logic} 68.253u 0)
rstart start_s start 50
vreset_ext reset_ext_s 0 pwl(0 {vdd_logic} 1u {vdd_logic} {1u+1n} 0 4.3u 0 {4.3u+1n} {vdd_logic} 4.8u {vdd_logic} {4.8u+1n} 0)
rreset_ext reset_ext_s pd_reset_ext 50
cready ready 0 10f

* DETECTOR EVENTS
* The event at 3 us carries twice the charge and is cleared by the 500 ns external reset between
* clock edges, so the event at 7.5 us reads its own charge only if that reset reached the peak
* detector.
ipulse 0 in pwl(0 0 3u 0 {3u+2n} {2*charge/5n} {3u+10n} 0 7.5u 0 {7.5u+2n} {charge/5n} {7.5u+10n} 0)

xchan in shaper_out held vref ibias vinj_lo vinj_hi clk rst_n test start pd_reset_ext ready
+ vdd vdd_logic 0 channel

.control
set num_threads=1
save v(held) v(shaper_out) v(ready) v(start) v(xchan.inj_fire) v(xchan.pd_reset) v(vdd) v(vdd_logic) i(vsupply) i(vsupply_logic)
tran 10n 72.5u
write channel.raw
.endc
.end
