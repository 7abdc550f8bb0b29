* fall_160f: ideal 160 fF, bottom plate 1.1 to 1.0 V, 50 nA standing into inj
.options method=gear reltol=1e-4
vhold hold_s 0 2.55
rhold hold_s inj 100
istanding 0 inj 50n
cinjector inj plate 160f
vplate plate_s 0 pwl(0 1.1 {t_fire} 1.1 {t_fire+1n} 1.0)
rplate plate_s plate 25k
