* rgc_core booster loop gain at 20 pF and 50 pF on in, Tian's probe at the gate of M1
.include header.spice
.include probed.spice
.param vac=1 iac=0 cdetector=20p

* SUPPLY AND DETECTOR
vsupply vdd 0 {vdd}
cdetector in 0 {cdetector}
ileak 0 in 100n

* BIAS REPLICA OF THE IN SOURCE, 10 uA
xrs_replica vdd sdeg_replica vdd rppd w=1u l=37.67u b=3
xms_replica vbp_in vbp_in sdeg_replica vdd sg13_hv_pmos w=16u l=2u ng=2
ireplica vbp_in 0 10u
cbias vbp_in 0 10p

* NEXT STAGE ON OUTP
* The inductor stands in for div_mirror and the servo: it holds outp at its 1.2 V
* baseline in the operating point and is open above 1 kHz.
lmirror outp baseline 1meg
vbaseline baseline 0 1.2
cshaper outp 0 150f
rshaper outp shaper_x 180k
cshaper_x shaper_x 0 25f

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
