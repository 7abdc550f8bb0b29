* easel-scint analog front end

.subckt front_end in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit
+ vdd vdd_logic vss

* SIGNAL PATH
xrgc in outp vbp_in vdd vss rgc_core
xmirror outp ctrl ifix vcn vss div_mirror
xshaper outp shaper_out vref ib_shaper vdd vss shaper
xpd shaper_out held vref pd_rst pd_rst_b pd_hold_hb ib_pd vdd vss peak_detector

* DISCRIMINATOR
xdisc shaper_out vth hit ib_disc vdd vdd_logic vss discriminator

* SERVO AND BIAS
xservo shaper_out vref ctrl ib_servo vdd vss servo_ota
xbias ibias vbp_in ifix vcn ib_servo ib_shaper ib_pd ib_disc vdd vss bias

* TEST INJECTION
xinj in inj_fire_h inj_fire_hb vinj_lo vinj_hi vdd vss injector

* LEVEL SHIFTERS
xls_reset pd_reset pd_rst pd_rst_b vdd_logic vdd vss level_shifter
xls_hold pd_hold pd_hold_h pd_hold_hb vdd_logic vdd vss level_shifter
xls_fire inj_fire inj_fire_h inj_fire_hb vdd_logic vdd vss level_shifter

* WIRES
xwires in outp shaper_out held ctrl ifix vcn vbp_in ib_servo ib_shaper ib_pd ib_disc vref vth hit
+ pd_rst pd_rst_b pd_hold_h pd_hold_hb inj_fire_h inj_fire_hb vss wire_loads
.ends front_end
