* headroom: saturation margins of the tight devices, front end at rest
.param cdetector=50p ibias=10u ileak=100n
.include benches/bench_sources.inc
.include spice/front_end.spice
.include spice/wire_loads.spice

* CONTROLS
* The held node has no DC path of its own, so the peak detector stays in reset.
vpd_reset pd_reset_s 0 {vdd_logic}
rpd_reset pd_reset_s pd_reset 50
vpd_hold pd_hold_s 0 0
rpd_hold pd_hold_s pd_hold 50
vinj_fire inj_fire_s 0 0
rinj_fire inj_fire_s inj_fire 50

xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic 0
+ front_end

.control
set num_threads=1
save v(in) v(shaper_out)
+ @n.xfront.xrgc.xms.nsg13_hv_pmos[vds] @n.xfront.xrgc.xms.nsg13_hv_pmos[vdss]
+ @n.xfront.xpd.xm2.nsg13_hv_pmos[vds] @n.xfront.xpd.xm2.nsg13_hv_pmos[vdss]
+ @n.xfront.xpd.xm4.nsg13_hv_nmos[vds] @n.xfront.xpd.xm4.nsg13_hv_nmos[vdss]
+ @n.xfront.xpd.xm5.nsg13_hv_nmos[vds] @n.xfront.xpd.xm5.nsg13_hv_nmos[vdss]
+ @n.xfront.xpd.xm9.nsg13_hv_pmos[vds] @n.xfront.xpd.xm9.nsg13_hv_pmos[vdss]
tran 10n 20u

* MARGINS AT THE END OF THE TRANSIENT
* V_DS and V_DSAT are signed for a PMOS, and an extracted finger may have its drain and source
* swapped, so every margin is taken on their magnitudes.
let last = length(time) - 1
let ms = (abs(@n.xfront.xrgc.xms.nsg13_hv_pmos[vds]) - abs(@n.xfront.xrgc.xms.nsg13_hv_pmos[vdss]))*1000
let pd_m2 = (abs(@n.xfront.xpd.xm2.nsg13_hv_pmos[vds]) - abs(@n.xfront.xpd.xm2.nsg13_hv_pmos[vdss]))*1000
let pd_tail = (abs(@n.xfront.xpd.xm4.nsg13_hv_nmos[vds]) - abs(@n.xfront.xpd.xm4.nsg13_hv_nmos[vdss]))*1000
let pd_m5 = (abs(@n.xfront.xpd.xm5.nsg13_hv_nmos[vds]) - abs(@n.xfront.xpd.xm5.nsg13_hv_nmos[vdss]))*1000
let pd_m9 = (abs(@n.xfront.xpd.xm9.nsg13_hv_pmos[vds]) - abs(@n.xfront.xpd.xm9.nsg13_hv_pmos[vdss]))*1000
let ms_margin_mv = ms[last]
let pd_m2_margin_mv = pd_m2[last]
let pd_tail_margin_mv = pd_tail[last]
let pd_pair_margin_mv = pd_m5[last]
let pd_load_margin_mv = pd_m9[last]
compose margins values $&ms_margin_mv $&pd_m2_margin_mv $&pd_tail_margin_mv $&pd_pair_margin_mv $&pd_load_margin_mv
let margin_min_mv = vecmin(margins)
echo "ms_margin_mv = $&ms_margin_mv"
echo "pd_m2_margin_mv = $&pd_m2_margin_mv"
echo "pd_tail_margin_mv = $&pd_tail_margin_mv"
echo "pd_pair_margin_mv = $&pd_pair_margin_mv"
echo "pd_load_margin_mv = $&pd_load_margin_mv"
echo "margin_min_mv = $&margin_min_mv"
.endc
.end
