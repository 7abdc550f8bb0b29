* easel-scint analog channel as its Verilog-A model, fitted parameters from a .param file

.subckt front_end_model in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire
+ vth hit vdd vdd_logic vss
nchannel in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic vss
+ easel_channel_fitted
.model easel_channel_fitted easel_channel
+ input_resistance={model_input_resistance}
+ input_drop={model_input_drop}
+ transimpedance={model_transimpedance}
+ outp_time={model_outp_time}
+ feedback_time={model_feedback_time}
+ resistor_ratio={model_resistor_ratio}
+ filter_time={model_filter_time}
+ shaper_gain={model_shaper_gain}
+ shaper_curvature={model_shaper_curvature}
+ amplifier_time={model_amplifier_time}
+ slew_rise={model_slew_rise}
+ slew_fall={model_slew_fall}
+ output_headroom={model_output_headroom}
+ output_floor={model_output_floor}
+ swing_knee={model_swing_knee}
+ output_resistance={model_output_resistance}
+ servo_time={model_servo_time}
+ baseline_offset={model_baseline_offset}
+ pd_offset={model_pd_offset}
+ pd_gain={model_pd_gain}
+ pd_curvature={model_pd_curvature}
+ charger_current={model_charger_current}
+ charger_transconductance={model_charger_transconductance}
+ charger_knee={model_charger_knee}
+ hold_capacitance={model_hold_capacitance}
+ droop_conductance={model_droop_conductance}
+ reset_resistance={model_reset_resistance}
+ comparator_offset={model_comparator_offset}
+ comparator_hysteresis={model_comparator_hysteresis}
+ comparator_width={model_comparator_width}
+ comparator_time={model_comparator_time}
+ hit_resistance={model_hit_resistance}
+ injection_capacitance={model_injection_capacitance}
+ plate_time={model_plate_time}
+ logic_width={model_logic_width}
+ bias_resistance={model_bias_resistance}
+ supply_current={model_supply_current}
.ends front_end_model
