# HELPERS
source [file join [file dirname [info script]] devices.tcl]

# Gate contact on the side away from the G label
proc gate_bottom {device} {
    return [expr {2 * [pin $device D y] - [pin $device G y]}]
}

set cell injector
load $cell -force

# CI, BOTTOM PLATE ON BP
# The top plate (TopMetal1) carries inj and nothing else is drawn on that
# layer, so only the capacitor itself couples onto the detector node.
set ci [place $cell injector_ci cap_cmim {w 10.25 l 10.25} 0 0]

# TRANSMISSION GATES, LOW GATE ON THE LEFT COLUMN
# Each device sits in its own guard ring. The PMOS wells overlap into one well.
set mos_common {w 1 l 0.45 nf 1 guard 1}
set low_x 9.5
set high_x 12.8
set pmos_y 2.6
set nmos_y -2.6
set mpl [place $cell injector_mpl sg13_hv_pmos $mos_common $low_x $pmos_y]
set mph [place $cell injector_mph sg13_hv_pmos $mos_common $high_x $pmos_y]
set mnl [place $cell injector_mnl sg13_hv_nmos $mos_common $low_x $nmos_y]
set mnh [place $cell injector_mnh sg13_hv_nmos $mos_common $high_x $nmos_y]

# The outer strips take vlo and vhi, the inner ones bp
foreach device [list $mpl $mnl $mph $mnh] {
    via via2 [pin $device D x] [pin $device D y]
    via via2 [pin $device S x] [pin $device S y]
}

# NET BP
set bp_x [expr {($low_x + $high_x) / 2.0}]
foreach row [list $pmos_y $nmos_y] {
    wire m3 0.3 [pin $mpl S x] $row [pin $mph D x] $row
}
wire m3 0.3 $bp_x $pmos_y $bp_x $nmos_y
via via3 $bp_x 0
via via4 $bp_x 0
wire m4 0.6 $bp_x -0.1 $bp_x 0.1
wire m5 1.0 [edge $ci right] 0 $bp_x 0

# NETS VLO AND VHI
set vlo_x [pin $mpl D x]
set vhi_x [pin $mph S x]
wire m3 0.3 $vlo_x $pmos_y $vlo_x $nmos_y
wire m3 0.3 $vhi_x $pmos_y $vhi_x $nmos_y

# GATES
# fire drives MPL and MNH, fire_b drives MNL and MPH. Each pair meets on a
# Metal2 riser at the far right, so neither comes nearer to CI than the switches.
set fire_top [expr {$pmos_y + 2.6}]
set fire_b_top [expr {$pmos_y + 3.4}]
set fire_b_bottom [expr {$nmos_y - 2.6}]
set fire_bottom [expr {$nmos_y - 3.4}]
set fire_x [expr {$high_x + 2.5}]
set fire_b_x [expr {$high_x + 3.3}]

# The generator's gate pads on the unused side are under the Metal2 minimum area
foreach device [list $mpl $mph] {
    set pad [gate_bottom $device]
    wire m2 0.23 [pin $device G x] $pad [pin $device G x] [expr {$pad - 0.5}]
}
foreach device [list $mnl $mnh] {
    set pad [pin $device G y]
    wire m2 0.23 [pin $device G x] $pad [pin $device G x] [expr {$pad + 0.5}]
}

foreach {device bus} [list $mpl $fire_top $mph $fire_b_top] {
    wire m2 0.23 [pin $device G x] [pin $device G y] [pin $device G x] $bus
    via via2 [pin $device G x] $bus
}
foreach {device bus} [list $mnl $fire_b_bottom $mnh $fire_bottom] {
    wire m2 0.23 [pin $device G x] [gate_bottom $device] [pin $device G x] $bus
    via via2 [pin $device G x] $bus
}
wire m3 0.3 [pin $mpl G x] $fire_top $fire_x $fire_top
wire m3 0.3 [pin $mnh G x] $fire_bottom $fire_x $fire_bottom
wire m3 0.3 [pin $mph G x] $fire_b_top $fire_b_x $fire_b_top
wire m3 0.3 [pin $mnl G x] $fire_b_bottom $fire_b_x $fire_b_bottom
foreach {x y1 y2} [list $fire_x $fire_top $fire_bottom $fire_b_x $fire_b_top $fire_b_bottom] {
    via via2 $x $y1
    via via2 $x $y2
    wire m2 0.3 $x $y1 $x $y2
}

# NETS VDD AND VSS
wire m1 0.3 [ring $mpl right] $pmos_y [ring $mph left] $pmos_y
wire m1 0.3 [ring $mnl right] $nmos_y [ring $mnh left] $nmos_y

# NET INJ, TOPMETAL1 ONLY
wire m6 2.0 [expr {[edge $ci left] - 2.5}] 0 [edge $ci left] 0

# PORTS
proc port_label {name layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make
}
port_label inj m6 [expr {[edge $ci left] - 2.0}] 0
port_label fire m2 $fire_x 0
port_label fire_b m2 $fire_b_x 0
port_label vlo m3 $vlo_x 0
port_label vhi m3 $vhi_x 0
port_label vdd m1 $low_x [ring $mpl top]
port_label vss m1 $low_x [ring $mnl bottom]
box values [expr {$bp_x - 1.5}] -0.1 [expr {$bp_x - 1.3}] 0.1
label bp c m5

# OUTPUT
select top cell
gds write $env(GDS_OUT)
quit -noprompt
