* rgc_core booster loop gain at 20 pF and 50 pF on in, Tian's probe at the gate of M1
.include header.spice
.include probed.spice
.param vac=1 iac=0 cdetector=20p

* SUPPLY AND DETECTOR
vsupply vdd 0 {vdd}
cdetector in 0 {cdetector}
ileak 0 in 100n

* BIAS AND SHAPER
* The real bias block sets the in source, and the real shaper loads outp. Both are copied
* from build/netlist into the run folder beside this deck.
.include bias.spice
.include shaper.spice
iibias 0 ibias 10u
ribias 0 ibias 10meg
cibias ibias 0 2p
vref_source vref_s 0 1.2
rref vref_s vref 100
* discriminator reference returned to vdd
xbias ibias vbp_in ifix vcn ib_servo ib_shaper ib_pd vdd vdd 0 bias
xshaper outp shaper_out vref ib_shaper vdd 0 shaper
cload_shaper shaper_out 0 5p

* MIRROR AND SERVO AT DC
* The inductor stands in for div_mirror and the servo: it holds outp at its 1.2 V
* baseline in the operating point and is open above 1 kHz. The bias block's other
* current outputs end at about their loads' levels.
lmirror outp baseline 1meg
vbaseline baseline 0 1.2
vifix ifix 0 1.0
vib_servo ib_servo 0 1.6
vib_pd ib_pd 0 2.3

xdut in outp vbp_in vdd 0 rgc_core

.control
set num_threads=1
op
print v(in) v(xdut.g1) v(outp) v(vbp_in) i(vsupply) i(vbaseline)
ac dec 20 1k 10g
write cin_20p_voltage.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1k 10g
write cin_20p_current.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
alterparam cdetector=50p
reset
ac dec 20 1k 10g
write cin_50p_current.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
alterparam vac=1
alterparam iac=0
reset
ac dec 20 1k 10g
write cin_50p_voltage.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
.endc
.end
