* flat_160f: as rise_160f, with the edge after the end of the run
.options method=gear reltol=1e-4
vhold hold_s 0 2.55
rhold hold_s inj 100
istanding 0 inj 50n
cinjector inj plate 160f
vplate plate_s 0 pwl(0 1.0 {t_fire+1u} 1.0 {t_fire+1.001u} 1.1)
rplate plate_s plate 25k
