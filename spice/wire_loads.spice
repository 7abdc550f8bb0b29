* estimated wire loads; the drawn cells (rgc_core, div_mirror, shaper, peak_detector, injector)
* carry their own extracted wiring, and these loads stand for the routes between the cells,
* which are not drawn

.subckt wire_loads in outp shaper_out held ctrl ifix vcn vbp_in ib_servo ib_shaper ib_pd ib_disc vref vth hit
+ pd_rst pd_rst_b pd_hold_h pd_hold_hb inj_fire_h inj_fire_hb vss

* SIGNAL PATH
xc_in in vss cparasitic c=150f
xc_outp outp vss cparasitic c=30f
xc_shaper_out shaper_out vss cparasitic c=60f
xc_held held vss cparasitic c=40f

* SERVO AND BIAS
xc_ctrl ctrl vss cparasitic c=20f
xc_ifix ifix vss cparasitic c=20f
xc_vcn vcn vss cparasitic c=20f
xc_vbp_in vbp_in vss cparasitic c=20f
xc_ib_servo ib_servo vss cparasitic c=20f
xc_ib_shaper ib_shaper vss cparasitic c=20f
xc_ib_pd ib_pd vss cparasitic c=20f
xc_ib_disc ib_disc vss cparasitic c=20f
xc_vref vref vss cparasitic c=40f
xc_vth vth vss cparasitic c=20f

* DISCRIMINATOR OUTPUT
xc_hit hit vss cparasitic c=20f

* LEVEL SHIFTER OUTPUTS
xc_pd_rst pd_rst vss cparasitic c=10f
xc_pd_rst_b pd_rst_b vss cparasitic c=10f
xc_pd_hold_h pd_hold_h vss cparasitic c=10f
xc_pd_hold_hb pd_hold_hb vss cparasitic c=10f
xc_inj_fire_h inj_fire_h vss cparasitic c=10f
xc_inj_fire_hb inj_fire_hb vss cparasitic c=10f
.ends wire_loads

.subckt logic_wire_loads clk rst_n test start pd_reset_ext pd_reset pd_hold inj_fire ready self_trig
+ hit_seen vss
xc_clk clk vss cparasitic c=30f
xc_rst_n rst_n vss cparasitic c=20f
xc_test test vss cparasitic c=20f
xc_start start vss cparasitic c=20f
xc_pd_reset_ext pd_reset_ext vss cparasitic c=20f
xc_ready ready vss cparasitic c=20f
xc_self_trig self_trig vss cparasitic c=20f
xc_hit_seen hit_seen vss cparasitic c=20f
xc_pd_reset pd_reset vss cparasitic c=15f
xc_pd_hold pd_hold vss cparasitic c=15f
xc_inj_fire inj_fire vss cparasitic c=15f
.ends logic_wire_loads
