* easel-scint channel

.subckt channel in shaper_out held vref ibias vinj_lo vinj_hi vth clk rst_n test start pd_reset_ext
+ self_trig ready hit_seen vdd vdd_logic vss
xfront in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic vss
+ front_end
xseq clk rst_n test start pd_reset_ext pd_reset pd_hold inj_fire ready self_trig hit hit_seen vdd_logic vss
+ tm_sequencer
xwires clk rst_n test start pd_reset_ext pd_reset pd_hold inj_fire ready self_trig hit_seen vss
+ logic_wire_loads
.ends channel
