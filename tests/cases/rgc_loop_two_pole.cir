two-pole loop with the probe and node names of benches/rgc_core_loop.sp
* Inverting gain of 100 with a 1 kHz pole, then a 1k driver into a 10k load at
* the probe and a capacitor of 100 times cdetector, so each case moves the second pole.
.param vac=1 iac=0 cdetector=20p

.subckt rgc_core vss
vloop_probe g1_loop g1 dc 0 ac {vac}
iloop_probe vss g1_loop dc 0 ac {iac}
e1 n1 vss vss g1_loop 100
r1 n1 n2 1k
c1 n2 vss 159.155n
e2 n3 vss n2 vss 1
r2 n3 g1 1k
c2 g1 vss {cdetector * 100}
rload g1_loop vss 10k
.ends

xdut 0 rgc_core

.control
set num_threads=1
ac dec 20 10 100meg
write cin_20p_voltage.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 100meg
write cin_20p_current.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
alterparam cdetector=50p
reset
ac dec 20 10 100meg
write cin_50p_current.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
alterparam vac=1
alterparam iac=0
reset
ac dec 20 10 100meg
write cin_50p_voltage.raw v(xdut.g1_loop) i(v.xdut.vloop_probe)
.endc
.end
