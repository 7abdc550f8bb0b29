* div_mirror_dc: output current at outp against the input current at ifix and ctrl
.param ifix_current=8u trim_low=-0.5u trim_high=1u
.include build/netlist/div_mirror.spice

* The bias mirror and the servo trim both arrive as currents from high-impedance
* outputs. Each pin has a 0 V meter, so the figure uses the currents the cell sees.
* Two copies of the cell, one at each end of the leakage range (7.5 and 9 uA).

* LOW END, 7.5 uA
vcn_low vcn_low_s 0 1.6
rcn_low vcn_low_s vcn_low 10k
ifix_low 0 ifix_low_s {ifix_current}
rfix_low ifix_low_s 0 100meg
vmeter_fix_low ifix_low_s ifix_low 0
itrim_low 0 ctrl_low_s {trim_low}
rtrim_low ctrl_low_s 0 100meg
vmeter_ctrl_low ctrl_low_s ctrl_low 0
voutp_low outp_low_s 0 1.2
routp_low outp_low_s outp_low_m 100
vmeter_out_low outp_low_m outp_low 0
xlow outp_low ctrl_low ifix_low vcn_low 0 div_mirror

* HIGH END, 9 uA
vcn_high vcn_high_s 0 1.6
rcn_high vcn_high_s vcn_high 10k
ifix_high 0 ifix_high_s {ifix_current}
rfix_high ifix_high_s 0 100meg
vmeter_fix_high ifix_high_s ifix_high 0
itrim_high 0 ctrl_high_s {trim_high}
rtrim_high ctrl_high_s 0 100meg
vmeter_ctrl_high ctrl_high_s ctrl_high 0
voutp_high outp_high_s 0 1.2
routp_high outp_high_s outp_high_m 100
vmeter_out_high outp_high_m outp_high 0
xhigh outp_high ctrl_high ifix_high vcn_high 0 div_mirror

.control
set num_threads=1
op
let in_low = i(vmeter_fix_low) + i(vmeter_ctrl_low)
let in_high = i(vmeter_fix_high) + i(vmeter_ctrl_high)
let out_low = i(vmeter_out_low)
let out_high = i(vmeter_out_high)
let error_low = 100*(out_low - in_low)/in_low
let error_high = 100*(out_high - in_high)/in_high
let error_pct = max(abs(error_low), abs(error_high))
let iout_low_ua = out_low*1e6
let iout_high_ua = out_high*1e6
echo "iout_low_ua = $&iout_low_ua"
echo "iout_high_ua = $&iout_high_ua"
echo "error_low_pct = $&error_low"
echo "error_high_pct = $&error_high"
echo "error_pct = $&error_pct"
.endc
.end
