Two-pole loop with the probe and node names of benches/shaper_loop.sp
* Inverting gain of 100 with a 1 kHz pole, then a 1k driver into out_loop, and a 10k
* load with 2 nF on out, so the second pole sits near 87.5 kHz.
.param vac=1 iac=0

.subckt shaper out vss
vloop_probe out out_loop dc 0 ac {vac}
iloop_probe vss out dc 0 ac {iac}
e1 n1 vss vss out 100
r1 n1 n2 1k
c1 n2 vss 159.155n
e2 n3 vss n2 vss 1
r2 n3 out_loop 1k
c2 out_loop vss 2n
rload out vss 10k
.ends

xdut shaper_out 0 shaper

.control
set num_threads=1
ac dec 20 10 100meg
write loop_voltage.raw v(shaper_out) i(v.xdut.vloop_probe)
alter @v.xdut.vloop_probe[acmag]=0
alter @i.xdut.iloop_probe[acmag]=1
ac dec 20 10 100meg
write loop_current.raw v(shaper_out) i(v.xdut.vloop_probe)
.endc
.end
