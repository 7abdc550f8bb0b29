* no_hold: as rise_160f, with inj held by a source of another name
.options method=gear reltol=1e-4
vinput hold_s 0 2.55
rhold hold_s inj 100
istanding 0 inj 50n
cinjector inj plate 160f
vplate plate_s 0 pwl(0 1.0 {t_fire} 1.0 {t_fire+1n} 1.1)
rplate plate_s plate 25k
