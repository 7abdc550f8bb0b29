* shaper amplifier loop gain in its Sallen-Key network, Tian's probe at the OTA output
.include header.spice
.include source_side.spice
.include probed.spice
.param vac=1 iac=0

* SUPPLY, REFERENCE AND BIAS CURRENT
vsupply vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 100
iibias 0 ibias 10u
ribias 0 ibias 10meg
cibias ibias 0 2p

* DETECTOR AND SAMPLING LOAD
cdetector in 0 50p
ileak 0 in 100n
cload shaper_out 0 5p

* SOURCE SIDE
* R_T, M1's drain and the mirror's output on outp come from the cells' own
* netlists. The servo holds the baseline at vref as in the channel. Its loop
* crosses over below 25 kHz, far under the shaper's crossover. ib_pd stays open
* because the peak detector is not in this bench.
xrgc in outp vbp_in vdd 0 rgc_core
xmirror outp ctrl ifix vcn 0 div_mirror
xservo shaper_out vref ctrl ib_servo vdd 0 servo_ota
* discriminator reference returned to vdd
xbias ibias vbp_in ifix vcn ib_servo ib_shaper ib_pd vdd vdd 0 bias

xdut outp shaper_out vref ib_shaper vdd 0 shaper

.control
set num_threads=1
op
print v(outp) v(shaper_out) v(xdut.x) v(ib_shaper)
ac dec 20 1k 10g
write loop_voltage.raw v(shaper_out) i(v.xdut.vloop_probe)
alter @v.xdut.vloop_probe[acmag]=0
alter @i.xdut.iloop_probe[acmag]=1
ac dec 20 1k 10g
write loop_current.raw v(shaper_out) i(v.xdut.vloop_probe)
.endc
.end
