* startup: supplies and bench inputs ramped from 0 in 10 us, clock stopped
* The gate-level sequencer can stall the ramp ("timestep too small"). Its netlist carries 5 fF on
* every node inside its cells for that (mk/sequencer.mk), and this deck takes more iterations a
* step and a 10 GOhm shunt on every node (doc/design_notes.md).
* Steps of up to 1 us: the baseline settles with the servo's 10 us time constant, and the
* ramp's corners and the pulse at 900 us are breakpoints where ngspice steps finely again.
* The run starts from the operating point with every source at 0 V rather than from uic, whose
* state stopped ngspice at sf, -40 C when the discriminator released at 105 us.
.option itl4=100 rshunt=1e10
.param cdetector=50p ileak=100n charge=16f ramp=10u
.include spice/channel.spice
.include spice/front_end.spice
.include spice/wire_loads.spice
.include build/sequencer/tm_sequencer.spice
.include build/sequencer/sg13g2_stdcell.spice

* RAMPED SUPPLIES AND INPUTS
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsupply_logic vdd_logic 0 pwl(0 0 {ramp} {vdd_logic})
vref_source vref_s 0 pwl(0 0 {ramp} 1.2)
rref vref_s vref 100
iibias 0 ibias pwl(0 0 {ramp} 10u)
ribias 0 ibias 10meg
cibias ibias 0 2p
vinj_lo_source vinj_lo_s 0 pwl(0 0 {ramp} 1.0)
rinj_lo vinj_lo_s vinj_lo 100
vinj_hi_source vinj_hi_s 0 pwl(0 0 {ramp} 1.1)
rinj_hi vinj_hi_s vinj_hi 100
vth_source vth_s 0 pwl(0 0 {ramp} 1.25)
rth vth_s vth 100

* DETECTOR AND LOADS
cdetector in 0 {cdetector}
ileak 0 in pwl(0 0 {ramp} {ileak})
ipulse 0 in pwl(0 0 900u 0 {900u+2n} {charge/5n} {900u+10n} 0)
cload_shaper shaper_out 0 5p
cload_held held 0 5p

* LOGIC INPUTS, CLOCK STOPPED
* The logic pins are tied to the low source directly: 50 Ohm into a pin left nodes of a few ps
* that can stop ngspice (doc/design_notes.md).
vlogic_low logic_low 0 0
cready ready 0 10f
chit_seen hit_seen 0 10f

xchan in shaper_out held vref ibias vinj_lo vinj_hi vth logic_low logic_low logic_low logic_low logic_low
+ logic_low ready hit_seen vdd vdd_logic 0 channel

.control
set num_threads=1
save v(shaper_out) v(vdd)
tran 100n 1m 0 1u
write startup.raw
.endc
.end
