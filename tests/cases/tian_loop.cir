tian probe on an ideal two-pole loop
* Forward path: inverting gain of 100, a 1 kHz RC pole, a buffer, then
* r2/c2 as a driver with 1k output impedance into a 10k load at the probe.
* Copy 1 injects the probe voltage, copy 2 the probe current.
.subckt stage x y
e1 n1 0 0 x 100
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 y 1k
c2 y 0 1.59155n
rload x 0 10k
.ends

x1 x1 y1 stage
vp1 x1 y1 dc 0 ac 1
ip1 0 x1 dc 0 ac 0

x2 x2 y2 stage
vp2 x2 y2 dc 0 ac 0
ip2 0 x2 dc 0 ac 1

.control
set num_threads=1
ac dec 20 10 100meg
write tian_loop.raw v(x1) i(vp1) v(x2) i(vp2)
.endc
.end
