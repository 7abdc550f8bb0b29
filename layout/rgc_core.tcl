# HELPERS
source [file join [file dirname [info script]] devices.tcl]

set cell rgc_core
load $cell -force

set mos_common {guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100}

# BOOSTER MB, 72 FINGERS IN ONE ROW
set mb [place $cell rgc_core_mb sg13_hv_pmos [dict merge $mos_common {w 10 l 1 nf 72}] 0 0]
set pitch [expr {[pin $mb S1 x] - [pin $mb D0 x]}]
set mb_x0 [pin $mb D0 x]
for {set k 0} {$k <= 72} {incr k} {
    via via1 [expr {$mb_x0 + $k * $pitch}] [expr {$k % 2 ? 2.0 : -2.0}]
}
set g1_drop [expr {[edge $mb right] + 1.0}]
wire m2 0.8 [expr {$mb_x0 + $pitch}] 2.0 $g1_drop 2.0

# Sources reach the vdd tie ring through a patch outside its left side
set mb_tie [expr {[ring $mb left] - 0.4}]
rect m1 $mb_tie -2.3 [ring $mb left] -1.7
via via1 $mb_tie -2.0
wire m2 0.8 $mb_tie -2.0 [expr {$mb_x0 + 72 * $pitch}] -2.0

# BUSES BELOW MB
set g1_bus -9.0
set in_bus -12.0

# COMMON-GATE M1 IN ITS OWN WELL AT IN
set m1 [place $cell rgc_core_m1 sg13_hv_pmos [dict merge $mos_common {w 10 l 0.5 nf 6}] -24 -23]
set m1_pitch [expr {[pin $m1 S1 x] - [pin $m1 D0 x]}]
set m1_x0 [pin $m1 D0 x]
set m1_strap [expr {[pin $m1 D0 y] - 2.0}]
set m1_source_strap [expr {[pin $m1 D0 y] + 2.5}]
for {set k 0} {$k <= 6} {incr k} {
    via via1 [expr {$m1_x0 + $k * $m1_pitch}] [expr {$k % 2 ? $m1_strap : $m1_source_strap}]
}

# BIAS SOURCE MS, SIX FINGERS, SOURCES OUTSIDE
set ms [place $cell rgc_core_ms sg13_hv_pmos [dict merge $mos_common {w 8 l 1 nf 6}] -6 -22]
set ms_x0 [pin $ms D0 x]
set ms_pitch [expr {[pin $ms S1 x] - $ms_x0}]
set ms_drain [expr {$ms_x0 + $ms_pitch}]
set ms_strap [expr {[pin $ms D0 y] - 2.0}]
for {set k 0} {$k <= 6} {incr k} {
    via via1 [expr {$ms_x0 + $k * $ms_pitch}] [expr {$k % 2 ? [pin $ms D0 y] : $ms_strap}]
}
wire m2 0.3 $ms_drain [pin $ms D0 y] [expr {$ms_x0 + 5 * $ms_pitch}] [pin $ms D0 y]

# DEGENERATION RS, FOUR STRIPS IN A WELL AT VDD
set rs [place $cell rgc_core_rs rppd {w 1 l 28.25 nx 4 bar 0 guard 1 n_guard 1} 10 -28.58]

# BOOSTER LOAD RB
set rb [place $cell rgc_core_rb rppd {w 2 l 72.25 nx 1 bar 0 guard 1} 24 -54]

# R_T, TWELVE STRIPS IN SERIES WITH A DUMMY AT EACH END
set rt [place $cell rgc_core_rt rppd {w 0.5 l 96.62 nx 14 bar 0 guard 1} -41 -67]

# NET G1
wire m2 0.8 $g1_drop 2.0 $g1_drop $g1_bus
via via2 $g1_drop $g1_bus
wire m2 0.6 [pin $m1 G x] [pin $m1 G y] [pin $m1 G x] $g1_bus
via via2 [pin $m1 G x] $g1_bus
wire m2 0.6 [pin $rb R1 x] [pin $rb R1 y] [pin $rb R1 x] $g1_bus
via via2 [pin $rb R1 x] $g1_bus
wire m3 0.8 [pin $m1 G x] $g1_bus $g1_drop $g1_bus

# NET IN
set mb_gate [pin $mb G x]
wire m2 0.6 $mb_gate [expr {-[pin $mb G y]}] $mb_gate $in_bus
via via2 $mb_gate $in_bus
set m1_tie_x [expr {[ring $m1 left] - 0.4}]
set m1_tie_y $m1_source_strap
rect m1 $m1_tie_x [expr {$m1_tie_y - 0.3}] [ring $m1 left] [expr {$m1_tie_y + 0.3}]
via via1 $m1_tie_x $m1_tie_y
wire m2 0.6 $m1_tie_x $m1_tie_y [expr {$m1_x0 + 6 * $m1_pitch}] $m1_tie_y
wire m2 0.6 $m1_tie_x $m1_tie_y $m1_tie_x $in_bus
via via2 $m1_tie_x $in_bus
# The gate bars carry Metal2, so the drain leaves on Metal3
set ms_drain_via [expr {[pin $ms D0 y] + 0.6}]
wire m2 0.3 $ms_drain [pin $ms D0 y] $ms_drain $ms_drain_via
via via2 $ms_drain $ms_drain_via
wire m3 0.6 $ms_drain $ms_drain_via $ms_drain $in_bus
wire m3 0.8 $mb_gate $in_bus $ms_drain $in_bus

# NET OUTP
set rt_start_x [pin $rt R1_1 x]
wire m2 0.6 [expr {$m1_x0 + 5 * $m1_pitch}] $m1_strap $rt_start_x $m1_strap
wire m2 0.6 $rt_start_x $m1_strap $rt_start_x [pin $rt R1_1 y]

# NET SDEG
wire m2 0.6 $ms_x0 $ms_strap [pin $rs R1_3 x] $ms_strap
wire m2 0.6 [pin $rs R1_3 x] $ms_strap [pin $rs R1_3 x] [pin $rs R1_3 y]

# NET VBP_IN
set vbp_in_y [expr {[edge $ms bottom] - 1.5}]
set ms_bottom_bar [expr {2 * [pin $ms D0 y] - [pin $ms G y]}]
wire m2 0.6 [pin $ms G x] $ms_bottom_bar [pin $ms G x] $vbp_in_y

# RS SERPENTINE, VDD AT STRIP 0, SDEG AT STRIP 3
wire m1 0.3 [pin $rs R1_0 x] [pin $rs R1_0 y] [pin $rs R1_0 x] [ring $rs top]
wire m2 0.4 [pin $rs R2_0 x] [pin $rs R2_0 y] [pin $rs R2_1 x] [pin $rs R2_1 y]
wire m2 0.4 [pin $rs R1_1 x] [pin $rs R1_1 y] [pin $rs R1_2 x] [pin $rs R1_2 y]
wire m2 0.4 [pin $rs R2_2 x] [pin $rs R2_2 y] [pin $rs R2_3 x] [pin $rs R2_3 y]

# R_T SERPENTINE, OUTP AT STRIP 1, VSS AFTER STRIP 12
for {set k 1} {$k < 12} {incr k 2} {
    set next [expr {$k + 1}]
    wire m2 0.3 [pin $rt R2_$k x] [pin $rt R2_$k y] [pin $rt R2_$next x] [pin $rt R2_$next y]
}
for {set k 2} {$k < 12} {incr k 2} {
    set next [expr {$k + 1}]
    wire m2 0.3 [pin $rt R1_$k x] [pin $rt R1_$k y] [pin $rt R1_$next x] [pin $rt R1_$next y]
}
foreach layer {m1 m2} {
    wire $layer 0.3 [pin $rt R1_12 x] [pin $rt R1_12 y] [pin $rt R1_12 x] [ring $rt top]
}
foreach k {0 13} {
    foreach layer {m1 m2} {
        wire $layer 0.3 [pin $rt R1_$k x] [pin $rt R1_$k y] [pin $rt R1_$k x] [ring $rt top]
        wire $layer 0.3 [pin $rt R2_$k x] [pin $rt R2_$k y] [pin $rt R2_$k x] [ring $rt bottom]
    }
}

# NET VSS
wire m1 0.3 [pin $rb R2 x] [pin $rb R2 y] [pin $rb R2 x] [ring $rb bottom]
set vss_bus [expr {[edge $rt bottom] - 1.5}]
rect m1 [expr {[pin $rt B x] - 0.5}] [ring $rt bottom] [expr {[pin $rt B x] + 0.5}] $vss_bus
rect m1 [expr {[pin $rb B x] - 0.5}] [ring $rb bottom] [expr {[pin $rb B x] + 0.5}] $vss_bus
wire m1 1.0 [pin $rt B x] $vss_bus [pin $rb B x] $vss_bus

# NET VDD
# Ties stop on the ring centre lines so that they cannot reach the devices
set mb_ring [ring $mb bottom]
set ms_tie [expr {[pin $ms B x] + 1.5}]
rect m1 [expr {$ms_tie - 0.5}] [ring $ms top] [expr {$ms_tie + 0.5}] $mb_ring
rect m1 [expr {[pin $rs B x] - 0.5}] [ring $rs top] [expr {[pin $rs B x] + 0.5}] $mb_ring

# PORTS
proc port_label {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}
port_label in m3 [expr {($mb_gate + $ms_drain) / 2.0}] $in_bus
port_label outp m2 $rt_start_x $m1_strap
port_label vbp_in m2 [pin $ms G x] $vbp_in_y
port_label vdd m1 0 [ring $mb top]
port_label vss m1 [pin $rt B x] $vss_bus
box values [expr {$g1_drop - 0.1}] -5 [expr {$g1_drop + 0.1}] -4.8
label g1 c m2

# OUTPUT
select top cell
gds write $env(GDS_OUT)
quit -noprompt
