set cell shaper
load $cell -force

# HELPERS
source [file join [file dirname [info script]] devices.tcl]

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc cut {layer x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via stack between two metal levels, 1 for metal1 up to 5 for metal5
proc stack {x y from to} {
    for {set level [expr {min($from, $to)}]} {$level < max($from, $to)} {incr level} {
        cut via$level $x $y
    }
}

# Draws one device into its own cell and places it with its outline's left
# edge or centre at x and its top, bottom or centre at y, as the two words of
# anchor say. mirror flips it left to right.
# Returns the pin positions and the outline in top-cell microns.
proc place_anchored {name generator params x y anchor {mirror 0}} {
    global cell
    load $name -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params {doports 1}]
    set pins [dict create]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set pins $label [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    # Generator labels would become ports of the device cell
    select top cell
    lassign [box values] left bottom right top
    erase labels
    lassign $anchor across along
    set dx [expr {$across eq "left" ? $x - $left : $x - ($left + $right) / 2.0}]
    set dy [dict get [list top [expr {$y - $top}] bottom [expr {$y - $bottom}] \
        centre [expr {$y - ($top + $bottom) / 2.0}]] $along]
    load $cell -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent $dx $dy
    if {$mirror} {sideways}
    set device [dict create outline [list [expr {$left + $dx}] [expr {$bottom + $dy}] [expr {$right + $dx}] [expr {$top + $dy}]]]
    dict for {label position} $pins {
        lassign $position px py
        if {$mirror} {set px [expr {$left + $right - $px}]}
        dict set device $label [list [expr {$px + $dx}] [expr {$py + $dy}]]
    }
    return $device
}

# Each MIM is 4 um square. The top plate leaves through a TopMetal1 tab and a
# via stack beside the plate, the bottom plate through a Metal5 tab.
proc top_plate {cap x y} {
    set centre_x [pin $cap C1 x]
    set centre_y [pin $cap C1 y]
    rect metal6 [expr {$centre_x - 1.0}] $centre_y [expr {$x + 1.0}] [expr {$y - 1.0}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

proc bottom_plate {cap x y} {
    set edge_x [expr {$x < [pin $cap C1 x] ? [edge $cap left] + 0.3 : [edge $cap right] - 0.3}]
    rect metal5 $edge_x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# CHANNEL
# Two halves of Metal3 buses between the rows: the lower half serves the
# NMOS row and the resistors, the upper half the PMOS row. Metal4 verticals
# drop from the devices onto them, and Metal2 links join a net's two buses.
set bus_pitch 1.0
set lower_nets {x vss fb tail f1 f2 a1 out vbn vbnc vbpc in}
set upper_nets {vdd ib vbn vbnc vbpc a1 b1 b2 out tail}
set bus_y [dict create]
set level 1.0
foreach net $lower_nets {
    dict set bus_y lower,$net $level
    set level [expr {$level + $bus_pitch}]
}
set level [expr {$level + 0.5}]
foreach net $upper_nets {
    dict set bus_y upper,$net $level
    set level [expr {$level + $bus_pitch}]
}
set row_b_bottom [expr {$level + 0.5}]
set spans [dict create]

proc bus {half net} {
    return [dict get $::bus_y $half,$net]
}

# Vertical from a stack at (x, y) on metal level `from` to the net's bus
set verticals {}
proc drop {net half x y from} {
    stack $x $y $from 4
    set target [bus $half $net]
    foreach other $::verticals {
        lassign $other other_net other_x low high
        if {$other_net ne $net && abs($other_x - $x) < 0.65 && min($y, $target) < $high + 0.5 && max($y, $target) > $low - 0.5} {
            error "$net vertical at $x meets $other_net at $other_x"
        }
    }
    lappend ::verticals [list $net $x [expr {min($y, $target)}] [expr {max($y, $target)}]]
    vwire metal4 $x $y $target
    cut via3 $x $target
    dict lappend ::spans $half,$net $x
}

# MOS device in a row: strips alternate between the even and odd nets, the
# strips are strapped in Metal2 when there are several, and every terminal
# drops to its bus from its own column.
set mos_common {guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 100}
set row_gap 2.5

proc mos {name generator params nets x row {mirror 0}} {
    global mos_common row_b_bottom row_gap
    lassign $nets even odd gate bulk
    set params [dict merge $mos_common $params]
    if {$row eq "a"} {
        set device [place_anchored shaper_$name $generator $params $x -0.5 {left top} $mirror]
        set half lower
    } else {
        set device [place_anchored shaper_$name $generator $params $x $row_b_bottom {left bottom} $mirror]
        set half upper
    }
    set nf [dict get $params nf]
    set centre_x [expr {([edge $device left] + [edge $device right]) / 2.0}]
    set centre_y [expr {([edge $device bottom] + [edge $device top]) / 2.0}]

    if {$nf == 1} {
        set first [pin $device D x]
        set pitch [expr {[pin $device S x] - $first}]
        cut via1 $first $centre_y
        drop $even $half $first $centre_y 2
        cut via1 [expr {$first + $pitch}] $centre_y
        drop $odd $half [expr {$first + $pitch}] $centre_y 2
    } else {
        set first [pin $device D0 x]
        set pitch [expr {[pin $device S1 x] - $first}]
        set offset [expr {[dict get $params w] / 4.0}]
        set last [expr {$first + $nf * $pitch}]
        foreach {net parity y} [list $even 0 [expr {$centre_y + $offset}] $odd 1 [expr {$centre_y - $offset}]] {
            for {set k $parity} {$k <= $nf} {incr k 2} {
                cut via1 [expr {$first + $k * $pitch}] $y
            }
            hwire metal2 $y $first $last
        }
        drop $even $half $first [expr {$centre_y + $offset}] 2
        drop $odd $half $last [expr {$centre_y - $offset}] 2
    }

    # gate bar on the channel side, widened in Metal2 to cover the contact pads
    set gate_y [pin $device G y]
    if {$row eq "b"} {set gate_y [expr {2 * $centre_y - $gate_y}]}
    hwire metal2 $gate_y $first [expr {$first + $nf * $pitch}] 0.4
    drop $gate $half $centre_x $gate_y 2

    # bulk through a stub off the guard ring's left side
    set stub_x [expr {[ring $device left] - 0.9}]
    set stub_y [expr {$row eq "a" ? [ring $device top] - 0.1 : [ring $device bottom] + 0.1}]
    hwire metal1 $stub_y [ring $device left] $stub_x 0.4
    drop $bulk $half $stub_x $stub_y 1
    return [expr {[edge $device right] + $row_gap}]
}

# ROW A, NMOS AND THE INPUT PAIR
set x 0.0
set x [mos mnc sg13_hv_nmos {w 1 l 2 nf 1} {vbnc vss vbnc vss} $x a]
set x [mos mnb sg13_hv_nmos {w 2 l 1 nf 1} {vbn vss vbn vss} $x a]
set x [mos mns sg13_hv_nmos {w 2 l 1 nf 1} {vbpc vss vbn vss} $x a]
set x [mos mn3 sg13_hv_nmos {w 10 l 0.5 nf 2} {f1 a1 vbnc vss} $x a]

# fold sinks, common centroid
set x [mos mn1a sg13_hv_nmos {w 13 l 1 nf 1} {f1 vss vbn vss} $x a]
set x [mos mn2a sg13_hv_nmos {w 13 l 1 nf 1} {f2 vss vbn vss} $x a]
set x [mos mn2b sg13_hv_nmos {w 13 l 1 nf 1} {f2 vss vbn vss} $x a 1]
set x [mos mn1b sg13_hv_nmos {w 13 l 1 nf 1} {f1 vss vbn vss} $x a 1]

set x [mos mn4 sg13_hv_nmos {w 10 l 0.5 nf 2} {f2 out vbnc vss} $x a]

# input pair in its own well at tail, common centroid
set x [expr {$x + 1.0}]
set x [mos mp1a sg13_hv_pmos {w 10 l 0.5 nf 3} {f1 tail x tail} $x a]
set x [mos mp2a sg13_hv_pmos {w 10 l 0.5 nf 3} {f2 tail fb tail} $x a]
set x [mos mp2b sg13_hv_pmos {w 10 l 0.5 nf 3} {f2 tail fb tail} $x a 1]
set x [mos mp1b sg13_hv_pmos {w 10 l 0.5 nf 3} {f1 tail x tail} $x a 1]
set row_a_right $x

# ROW B, PMOS AT VDD
set x 0.0
set x [mos mpd sg13_hv_pmos {w 1 l 2 nf 1} {vbpc vdd vbpc vdd} $x b]
set x [mos mpb sg13_hv_pmos {w 4 l 1 nf 1} {ib vdd ib vdd} $x b]
set x [mos mpn sg13_hv_pmos {w 4 l 1 nf 1} {vbn vdd ib vdd} $x b]
set x [mos mpc sg13_hv_pmos {w 4 l 1 nf 1} {vbnc vdd ib vdd} $x b]
set x [mos mpt sg13_hv_pmos {w 4 l 1 nf 16} {vdd tail ib vdd} $x b]
set x [mos mp3 sg13_hv_pmos {w 10 l 0.5 nf 2} {b1 a1 vbpc vdd} $x b]

# folded-cascode loads, common centroid
set x [mos mp5a sg13_hv_pmos {w 12.5 l 1 nf 1} {b1 vdd a1 vdd} $x b]
set x [mos mp6a sg13_hv_pmos {w 12.5 l 1 nf 1} {b2 vdd a1 vdd} $x b]
set x [mos mp6b sg13_hv_pmos {w 12.5 l 1 nf 1} {b2 vdd a1 vdd} $x b 1]
set x [mos mp5b sg13_hv_pmos {w 12.5 l 1 nf 1} {b1 vdd a1 vdd} $x b 1]

set x [mos mp4 sg13_hv_pmos {w 10 l 0.5 nf 2} {b2 out vbpc vdd} $x b]
set row_b_right $x

# C2 BESIDE THE PAIR
set c2 [place_anchored shaper_c2 cap_cmim {w 4 l 4} [expr {$row_a_right - 0.5}] -1.5 {left top}]
set c2_x [pin $c2 C1 x]
top_plate $c2 $c2_x [bus lower x]
drop x lower $c2_x [bus lower x] 5
set c2_tie [expr {[edge $c2 right] + 0.8}]
bottom_plate $c2 $c2_tie [pin $c2 C1 y]
drop vss lower $c2_tie [pin $c2 C1 y] 5

# R2, EIGHT STRIPS IN SERIES WITH A DUMMY AT EACH END
# The strip is the schematic's leff over eight (l = 60 um, b = 7), so the
# extracted series resistance equals the schematic's. x leaves from the strip
# nearest the pair.
set r2 [place_anchored shaper_r2 rppd {w 0.5 l 60.638 nx 10 bar 0 guard 1} [expr {$c2_tie + 1.2}] -0.5 {left top}]
for {set k 1} {$k < 8} {incr k 2} {
    set next [expr {$k + 1}]
    hwire metal2 [pin $r2 R2_$k y] [pin $r2 R2_$k x] [pin $r2 R2_$next x]
}
for {set k 2} {$k < 8} {incr k 2} {
    set next [expr {$k + 1}]
    hwire metal2 [pin $r2 R1_$k y] [pin $r2 R1_$k x] [pin $r2 R1_$next x]
}
foreach k {0 9} {
    foreach layer {metal1 metal2} {
        vwire $layer [pin $r2 R1_$k x] [pin $r2 R1_$k y] [ring $r2 top]
        vwire $layer [pin $r2 R2_$k x] [pin $r2 R2_$k y] [ring $r2 bottom]
    }
}
drop x lower [pin $r2 R1_1 x] [pin $r2 R1_1 y] 2
drop in lower [pin $r2 R1_8 x] [pin $r2 R1_8 y] 2
set stub_x [expr {[ring $r2 right] + 0.9}]
hwire metal1 [expr {[ring $r2 top] - 0.1}] [ring $r2 right] $stub_x 0.4
drop vss lower $stub_x [expr {[ring $r2 top] - 0.1}] 1

# C1 ABOVE THE CHANNEL
set c1 [place_anchored shaper_c1 cap_cmim {w 4 l 4} $row_b_right [expr {$row_b_bottom + 0.5}] {left bottom}]
set c1_x [pin $c1 C1 x]
set c1_out_y [expr {$row_b_bottom - 1.0}]
top_plate $c1 $c1_x $c1_out_y
drop out lower $c1_x $c1_out_y 5
set c1_tie [expr {[edge $c1 right] + 0.8}]
bottom_plate $c1 $c1_tie [pin $c1 C1 y]
drop in lower $c1_tie [pin $c1 C1 y] 5

# RF1 AND RF2, INTERDIGITATED WITH DUMMIES
# RF1 is two strips (l = 80 um, b = 1), each half its leff, and RF2 one strip
# in the middle, so K = 1 + RF1/RF2 does not follow a gradient across them.
set rf1_width 1
set rf_pitch 3.0
set rf1_length 80.635
set rf2_length 77.11
set rf_x [expr {[edge $r2 right] + 2.5}]
set rf_centre [expr {-1.5 - $rf1_length / 2.0}]
set rf [dict create]
foreach {name width length} [list d0 1 $rf1_length a1 $rf1_width $rf1_length b 1 $rf2_length \
        a2 $rf1_width $rf1_length d1 1 $rf1_length] {
    dict set rf $name [place_anchored shaper_rf_$name rppd [list w $width l $length nx 1 bar 0 guard 0] $rf_x $rf_centre {centre centre}]
    set rf_x [expr {$rf_x + $rf_pitch}]
}
proc rf_pin {strip end axis} {
    return [pin [dict get $::rf $strip] [dict get {top R1 bottom R2} $end] $axis]
}

# out at the head of the first RF1 strip, RF1's halves joined at the foot
drop out lower [rf_pin a1 top x] [rf_pin a1 top y] 2
hwire metal2 [rf_pin a1 bottom y] [rf_pin a1 bottom x] [rf_pin a2 bottom x]

# fb where RF1 meets the head of RF2, vref at the foot of RF2
set fb_y [rf_pin b top y]
vwire metal2 [rf_pin a2 top x] [rf_pin a2 top y] $fb_y
hwire metal2 $fb_y [rf_pin b top x] [rf_pin a2 top x]
drop fb lower [rf_pin b top x] $fb_y 2

foreach strip {d0 d1} {
    drop vss lower [rf_pin $strip top x] [rf_pin $strip top y] 2
    drop vss lower [rf_pin $strip bottom x] [rf_pin $strip bottom y] 2
}

# BUSES AND LINKS
set links {}
foreach net $upper_nets {
    if {[lsearch $lower_nets $net] < 0} continue
    set lower [dict get $spans lower,$net]
    set upper [dict get $spans upper,$net]
    set from [expr {max([tcl::mathfunc::min {*}$lower], [tcl::mathfunc::min {*}$upper])}]
    set to [expr {min([tcl::mathfunc::max {*}$lower], [tcl::mathfunc::max {*}$upper])}]
    set link [expr {$from < $to ? ($from + $to) / 2.0 : $from}]
    while {[lsearch [lmap other $links {expr {abs($other - $link) < 1.0}}] 1] >= 0} {
        set link [expr {$link + 1.0}]
    }
    lappend links $link
    foreach half {lower upper} {
        cut via2 $link [bus $half $net]
        dict lappend spans $half,$net $link
    }
    vwire metal2 $link [bus lower $net] [bus upper $net]
}
dict for {key positions} $spans {
    lassign [split $key ,] half net
    hwire metal3 [bus $half $net] [tcl::mathfunc::min {*}$positions] [tcl::mathfunc::max {*}$positions]
}

# PORTS AND NET NAMES
proc port_label {name layer x y {port 1}} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    if {$port} {port make}
}
foreach {net half} {in lower out lower ib upper vdd upper vss lower} {
    port_label $net metal3 [tcl::mathfunc::max {*}[dict get $spans $half,$net]] [bus $half $net]
}
rect metal2 [expr {[rf_pin b bottom x] - 0.3}] [expr {[rf_pin b bottom y] - 0.3}] [expr {[rf_pin b bottom x] + 0.3}] [expr {[rf_pin b bottom y] + 0.3}]
port_label vref metal2 [rf_pin b bottom x] [rf_pin b bottom y]
foreach {net half} {x lower fb lower tail lower f1 lower f2 lower a1 lower vbn lower vbnc lower vbpc lower b1 upper b2 upper} {
    port_label $net metal3 [tcl::mathfunc::min {*}[dict get $spans $half,$net]] [bus $half $net] 0
}

# OUTPUT
select top cell
gds write $env(GDS_OUT)
quit -noprompt
