rc low-pass for the raw-file reader tests
* R = 1k, C = 1n, so RC = 1 us and the corner is 159.155 kHz
v1 in 0 dc 0 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
tran 20n 3u 0 20n
write rc_tran.raw
ac dec 20 1k 100meg
write rc_ac.raw
noise v(out) v1 dec 20 1k 100meg
write rc_noise.raw noise1.all noise2.all
set filetype=ascii
write rc_tran_ascii.raw tran1.allv
write rc_ac_ascii.raw ac1.all
.endc
.end
