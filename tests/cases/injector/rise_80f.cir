* rise_80f: ideal 80 fF, bottom plate 1.0 to 1.1 V, 20 nA standing out of inj
.options method=gear reltol=1e-4
vhold hold_s 0 2.55
rhold hold_s inj 100
istanding inj 0 20n
cinjector inj plate 80f
vplate plate_s 0 pwl(0 1.0 {t_fire} 1.0 {t_fire+1n} 1.1)
rplate plate_s plate 50k
