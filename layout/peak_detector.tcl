# HELPERS
source [file join [file dirname [info script]] devices.tcl]

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc area_of {layer} {
    box values -500 -500 500 500
    select area $layer
    return [select bbox]
}

# Draws one device into its own cell and returns its pins and outline in the
# cell's microns. Source and drain strips are listed from left to right.
proc unit {name generator params} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params {doports 1}]
    set device [dict create name $name]
    set strips {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        dict set device $label [list $x $y]
        if {[regexp {^[DS][0-9]*$} $label]} {lappend strips $x}
    }
    if {[llength $strips]} {
        set strips [lsort -real $strips]
        set pitch [expr {[lindex $strips 1] - [lindex $strips 0]}]
        set first [lindex $strips 0]
        set strips {}
        for {set k 0} {$k <= [dict get $params nf]} {incr k} {lappend strips [expr {$first + $k * $pitch}]}
        dict set device strips $strips
        set contact [area_of [expr {$generator eq "sg13_hv_nmos" ? "hvndc" : "hvpdc"}]]
        dict set device bottom [lindex $contact 1]
    }
    select top cell
    dict set device outline [box values]
    erase labels
    return $device
}

proc put {device x y} {
    load $::cell -silent
    box values 0 0 0 0
    getcell [dict get $device name] child 0 0 parent $x $y
}

# BUSES
# Every terminal reaches a Metal3 bus beside its row on a Metal2 drop. Buses
# run to the channel on the right, where each net has a Metal4 trunk.
set buses {}
proc bus {net y x} {
    lappend ::buses [list $net $y $x]
}

proc drop {net x y1 y2} {
    wire m2 0.3 $x $y1 $x $y2
    via via2 $x $y2
    bus $net $y2 $x
}

# Substrate or well tie ring
proc tie_ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff hvpsd
        set contact hvpsc
    } else {
        set diff hvnsd
        set contact hvnsc
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.3}]  $x1 [expr {$y2 - 0.3}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.3}] $y2  [expr {$x2 - 0.3}] $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.07}] [expr {$b - 0.07}] [expr {$c + 0.07}] [expr {$d + 0.07}]
        rect $contact $a $b $c $d
    }
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 0.7}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]
    }
}

# One row of devices inside its own tie ring. Each entry is a device, its gate
# net, the nets of its strips from left to right, extra space after it and
# options. The row's diffusions start at height y. Buses below take the strips
# (first name nearest the row, "-" leaves a track free) and buses above take
# the gates. A gate net "" is strapped by the caller, a strip net "^NET" is
# lifted on Metal4 by the caller, and option "diode" joins the first strip to
# the gate. Returns a dict with the ring, the buses and the gate pins.
proc row {kind x0 y gap entries below above tie} {
    set x $x0
    set top $y
    set gates {}
    set strips {}
    set pins {}
    foreach entry $entries {
        lassign $entry device gate nets extra options
        lassign [dict get $device outline] left bottom right upper
        set cx [expr {$x - $left}]
        set cy [expr {$y - [dict get $device bottom]}]
        put $device $cx $cy
        set gx [expr {$cx + [pin $device G x]}]
        set gy [expr {$cy + [pin $device G y]}]
        foreach sx [dict get $device strips] net $nets {
            set sx [expr {$cx + $sx}]
            if {[string index $net 0] eq "^"} {
                lift [string range $net 1 end] $sx [expr {$y + 0.4}]
            } else {
                lappend strips [list $net $sx [expr {$y + 0.22}]]
            }
        }
        if {"diode" in $options} {
            set sx [expr {$cx + [lindex [dict get $device strips] 0]}]
            rect m1 [expr {$sx - 0.13}] [expr {$gy - 0.5}] [expr {$gx - 0.2}] [expr {$gy + 0.14}]
        }
        if {$gate ne ""} {lappend gates [list $gate $gx $gy]}
        lappend pins [list $gx $gy]
        set top [expr {max($top, $cy + $upper)}]
        set x [expr {$x + $right - $left + $gap + ($extra eq "" ? 0 : $extra)}]
    }
    set right [expr {$x - $gap}]
    set bottom [expr {$y - 0.3}]

    # tie ring 1.2 um clear of the devices
    set rx1 [expr {$x0 - 1.5}]
    set rx2 [expr {$right + 1.5}]
    set ry1 [expr {$bottom - 1.5}]
    set ry2 [expr {$top + 1.2}]
    tie_ring $kind $rx1 $ry1 $rx2 $ry2

    # strips down to their buses
    set level 0
    set low [dict create]
    foreach net $below {
        dict set low $net [expr {$ry1 - 1.2 - 0.8 * $level}]
        incr level
    }
    foreach strip $strips {
        lassign $strip net sx sy
        via via1 $sx $sy
        drop $net $sx $sy [dict get $low $net]
    }
    set tx [expr {$rx1 + 0.15}]
    via via1 $tx [expr {$ry1 + 0.15}]
    drop $tie $tx [expr {$ry1 + 0.15}] [dict get $low $tie]

    # gates up to theirs
    set level 0
    set high [dict create]
    foreach net $above {
        dict set high $net [expr {$ry2 + 1.2 + 0.8 * $level}]
        incr level
    }
    foreach gate $gates {
        lassign $gate net gx gy
        drop $net $gx $gy [dict get $high $net]
    }
    return [dict create box [list $rx1 $ry1 $rx2 $ry2] next [expr {$ry2 + 1.2 + 0.8 * [llength $above]}] \
        low $low high $high pins $pins]
}

# A strip that leaves upwards: Metal1 to Metal4 in a staircase at the strip,
# finished by reach once the bus above is placed
set lifts {}
proc lift {net x y} {
    via via1 $x $y
    wire m2 0.3 $x $y $x [expr {$y + 0.6}]
    via via2 $x [expr {$y + 0.6}]
    wire m3 0.3 $x [expr {$y + 0.6}] $x [expr {$y + 1.2}]
    via via3 $x [expr {$y + 1.2}]
    lappend ::lifts [list $net $x [expr {$y + 1.2}]]
}
proc reach {net y} {
    foreach item $::lifts {
        lassign $item name x y0
        if {$name ne $net} continue
        wire m4 0.4 $x $y0 $x $y
        via via3 $x $y
        bus $net $y $x
    }
}

proc box_of {rowdict index} {
    return [lindex [dict get $rowdict box] $index]
}

set cell peak_detector
load $cell -force

set nmos {guard 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100 topc 1 botc 0}
set pmos $nmos

# DEVICE CELLS
set pair [unit pd_pair sg13_hv_nmos [dict merge $nmos {w 10 l 1 nf 2}]]
set tail [unit pd_tail sg13_hv_nmos [dict merge $nmos {w 5 l 2 nf 4}]]
set diode [unit pd_diode sg13_hv_nmos [dict merge $nmos {w 5 l 2 nf 2}]]
set tail_dummy [unit pd_tail_dummy sg13_hv_nmos [dict merge $nmos {w 5 l 2 nf 1}]]
set cascode [unit pd_cascode sg13_hv_nmos [dict merge $nmos {w 4 l 0.5 nf 2}]]
set reset [unit pd_reset sg13_hv_nmos [dict merge $nmos {w 1 l 0.45 nf 1}]]
set load [unit pd_load sg13_hv_pmos [dict merge $pmos {w 12 l 0.45 nf 2}]]
set source [unit pd_source sg13_hv_pmos [dict merge $pmos {w 8 l 2 nf 1}]]
set charger [unit pd_charger sg13_hv_pmos [dict merge $pmos {w 1.26 l 0.9 nf 1}]]
set hold_pullup [unit pd_hold_pullup sg13_hv_pmos [dict merge $pmos {w 2 l 0.45 nf 1}]]
set reset_pullup [unit pd_reset_pullup sg13_hv_pmos [dict merge $pmos {w 1 l 0.45 nf 1}]]
set bleed [unit pd_bleed sg13_hv_pmos [dict merge $pmos {w 0.64 l 3 nf 1}]]
set r1 [unit pd_r1 rppd {w 0.5 l 39.635 nx 10 bar 0 guard 1}]
set r2 [unit pd_r2 rppd {w 0.5 l 10.365 nx 4 bar 0 guard 1}]
set hold_unit [unit pd_hold_unit cap_cmim {w 46 l 46 wmax 50 lmax 50}]
load $cell -silent

# PAIR M5 (A) AND M6 (B), ABBAABBA WITH DUMMIES
set a [list $pair in {tail c1 tail}]
set b [list $pair held {tail c2 tail}]
set d [list $pair vss {vss vss vss}]
set n1 [row n 0 0 0.6 [list $d $a $b $b $a $a $b $b $a $d] {tail c1 c2 vss} {in held vss} vss]

# TAIL M4 ABOUT ITS DIODE M3, CASCODES M7 AND M8, RESET M15
# The drain of M7 is the charger gate, which climbs straight to its bus above
# to keep that node's wiring short.
set y [expr {[dict get $n1 next] + 0.8 * 8 + 2.7}]
set n2 [row n 0 $y 0.6 [list \
    [list $tail_dummy vss {vss vss}] \
    [list $tail nb {tail vss tail vss tail}] \
    [list $diode nb {nb vss nb}] \
    [list $tail nb {tail vss tail vss tail}] \
    [list $tail_dummy vss {vss vss} 3.0] \
    [list $cascode vc {c1 ^gate c1}] \
    [list $cascode vc {c2 dm c2} 1.0] \
    [list $reset rst {held vref}]] \
    {tail nb vss c1 dm c2 held vref} {nb vc rst vss} vss]

# MIRROR LOAD M9 (A) AND M10 (B) ABBA, CHARGER M12 ABOUT ITS DIODE M11, PULL-UPS
# The charger gate net is kept to one short bus next to the row.
set y [expr {[dict get $n2 next] + 0.8 * 5 + 3.4}]
set a [list $load dm {vdd dmd vdd}]
set b [list $load dm {vdd gate vdd}]
set p1 [row p 0 $y 0.6 [list \
    [list $load vdd {vdd vdd vdd}] $a $b $b $a [list $load vdd {vdd vdd vdd} 0.4] \
    [list $charger vdd {vdd vdd}] \
    [list $charger "" {held vdd}] \
    [list $charger "" {held vdd}] \
    [list $charger "" {gate vdd} {} diode] \
    [list $charger "" {held vdd}] \
    [list $charger "" {held vdd}] \
    [list $charger vdd {vdd vdd} 0.4] \
    [list $hold_pullup hold_b {gate vdd}] \
    [list $reset_pullup rst_b {gate vdd}] \
    [list $bleed ib {gate vdd}]] \
    {gate - held dmd vdd} {dm vdd hold_b rst_b ib} vdd]
set charger_gates [lrange [dict get $p1 pins] 7 11]
wire m2 0.29 [lindex $charger_gates 0 0] [lindex $charger_gates 0 1] [lindex $charger_gates end 0] [lindex $charger_gates 0 1]
reach gate [dict get $p1 low gate]

# SOURCES M1 AND M2, ABBA WITH DUMMIES
set y [expr {[dict get $p1 next] + 0.8 * 3 + 3.4}]
set p2 [row p 0 $y 0.6 [list \
    [list $source vdd {vdd vdd}] \
    [list $source ib {ib vdd}] \
    [list $source ib {vc vdd}] \
    [list $source ib {vc vdd}] \
    [list $source ib {ib vdd}] \
    [list $source vdd {vdd vdd}]] \
    {ib vc vdd} {ib vdd} vdd]

# CHANNEL
set trunk_nets {vss vdd tail c1 c2 in held nb vc rst dm dmd vref ib hold_b rst_b}
set local_nets {gate}
set channel [expr {max([box_of $n1 2], [box_of $n2 2], [box_of $p1 2], [box_of $p2 2]) + 2.0}]
proc trunk {net} {
    return [expr {$::channel + 1.0 * [lsearch -exact $::trunk_nets $net]}]
}
proc middle {rowdict} {
    return [snap [expr {([box_of $rowdict 1] + [box_of $rowdict 3]) / 2.0}]]
}

# Dummy heads tie to the guard ring on both metals
proc rppd_tie {device cx cy index} {
    set inset [expr {[pin $device B y] - [lindex [dict get $device outline] 1]}]
    set top [expr {$cy + [lindex [dict get $device outline] 3] - $inset}]
    set bottom [expr {$cy + [lindex [dict get $device outline] 1] + $inset}]
    set x [expr {$cx + [pin $device R1_$index x]}]
    foreach layer {m1 m2} {
        wire $layer 0.3 $x [expr {$cy + [pin $device R1_$index y]}] $x $top
        wire $layer 0.3 $x [expr {$cy + [pin $device R2_$index y]}] $x $bottom
    }
}

proc head {device cx cy label} {
    return [list [expr {$cx + [pin $device $label x]}] [expr {$cy + [pin $device $label y]}]]
}

# Head to a Metal3 line towards the channel, lifted by rise on Metal2
proc lead {net point rise} {
    lassign $point x y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$rise != 0} {wire m2 0.3 $x $y $x [expr {$y + $rise}]}
    via via2 $x [expr {$y + $rise}]
    bus $net [expr {$y + $rise}] $x
}

# R1, EIGHT STRIPS IN SERIES WITH A DUMMY AT EACH END
# The strips are the schematic's effective length over eight (l = 39 um, b = 7).
set r1_left [expr {[trunk rst_b] + 4.0}]
set r1_x [expr {$r1_left - [lindex [dict get $r1 outline] 0]}]
set r1_y [expr {[middle $n2] - [pin $r1 R1_1 y]}]
put $r1 $r1_x $r1_y
for {set k 1} {$k < 8} {incr k} {
    set next [expr {$k + 1}]
    set side [expr {$k % 2 ? "R2" : "R1"}]
    lassign [head $r1 $r1_x $r1_y ${side}_$k] x1 y1
    lassign [head $r1 $r1_x $r1_y ${side}_$next] x2 y2
    wire m2 0.3 $x1 $y1 $x2 $y2
}
rppd_tie $r1 $r1_x $r1_y 0
rppd_tie $r1 $r1_x $r1_y 9
lead vc [head $r1 $r1_x $r1_y R1_1] 0
lead nb [head $r1 $r1_x $r1_y R1_8] 0.8
lead vss [head $r1 $r1_x $r1_y R1_0] -0.8

# R2, TWO STRIPS WITH A DUMMY AT EACH END
set r2_left [expr {$r1_x + [lindex [dict get $r1 outline] 2] + 3.0}]
set r2_x [expr {$r2_left - [lindex [dict get $r2 outline] 0]}]
set r2_y [expr {[middle $p1] - [pin $r2 R1_1 y]}]
put $r2 $r2_x $r2_y
lassign [head $r2 $r2_x $r2_y R2_1] x1 y1
lassign [head $r2 $r2_x $r2_y R2_2] x2 y2
wire m2 0.3 $x1 $y1 $x2 $y2
rppd_tie $r2 $r2_x $r2_y 0
rppd_tie $r2 $r2_x $r2_y 3
lead dmd [head $r2 $r2_x $r2_y R1_1] 0
lead dm [head $r2 $r2_x $r2_y R1_2] 0.8
lead vss [head $r2 $r2_x $r2_y R1_0] -0.8

# HOLD CAPACITOR, FOUR UNITS
# Top plates (TopMetal1) are strapped together and reach held through a
# TopVia1 beside the array; the bottom plates (Metal5) are merged and go to vss.
set cap_left [expr {$r2_x + [lindex [dict get $r2 outline] 2] + 10.0}]
set cap_x [expr {$cap_left + 23.6}]
set cap_y [expr {[box_of $n1 1] + 23.6}]
foreach {i j} {0 0 1 0 0 1 1 1} {
    put $hold_unit [expr {$cap_x + 48.0 * $i}] [expr {$cap_y + 48.0 * $j}]
}
rect metal5 [expr {$cap_x - 23.6}] [expr {$cap_y - 23.6}] [expr {$cap_x + 71.6}] [expr {$cap_y + 71.6}]
rect metal6 [expr {$cap_x + 20.0}] [expr {$cap_y - 5.0}] [expr {$cap_x + 28.0}] [expr {$cap_y + 53.0}]
rect metal6 [expr {$cap_x - 5.0}] [expr {$cap_y + 20.0}] [expr {$cap_x + 53.0}] [expr {$cap_y + 28.0}]

set tab_y [expr {$cap_y + 48.0}]
set tab_x [expr {$cap_x - 23.6 - 3.0}]
rect metal6 [expr {$tab_x - 0.5}] [expr {$tab_y - 1.0}] [expr {$cap_x - 20.0}] [expr {$tab_y + 1.0}]
rect metal5 [expr {$tab_x - 2.5}] [expr {$tab_y - 1.0}] [expr {$tab_x + 1.0}] [expr {$tab_y + 1.0}]
rect via5 [expr {$tab_x + 0.15}] [expr {$tab_y - 0.35}] [expr {$tab_x + 0.85}] [expr {$tab_y + 0.35}]
via via4 [expr {$tab_x - 1.0}] $tab_y
wire m4 0.4 [expr {$tab_x - 1.0}] $tab_y [expr {$tab_x - 2.0}] $tab_y
via via3 [expr {$tab_x - 2.0}] $tab_y
set held_y [middle $p2]
wire m3 0.3 [expr {$tab_x - 2.0}] $tab_y [expr {$tab_x - 2.0}] $held_y
bus held $held_y [expr {$tab_x - 2.0}]

set bottom_x [expr {$cap_x - 23.6}]
rect metal5 [expr {$bottom_x - 3.5}] [expr {$cap_y - 1.0}] $bottom_x [expr {$cap_y + 1.0}]
via via4 [expr {$bottom_x - 2.5}] $cap_y
wire m4 0.4 [expr {$bottom_x - 2.5}] $cap_y [expr {$bottom_x - 3.5}] $cap_y
via via3 [expr {$bottom_x - 3.5}] $cap_y
set vss_y [middle $n1]
wire m3 0.3 [expr {$bottom_x - 3.5}] $cap_y [expr {$bottom_x - 3.5}] $vss_y
bus vss $vss_y [expr {$bottom_x - 3.5}]

# BUSES AND TRUNKS
set lines [dict create]
foreach record $buses {
    lassign $record net y x
    set key [list $net [snap $y]]
    dict lappend lines $key $x
}
set span [dict create]
dict for {key xs} $lines {
    lassign $key net y
    if {$net in $local_nets} {
        set xs [lsort -real $xs]
        wire m3 0.3 [lindex $xs 0] $y [lindex $xs end] $y
        set local_label($net) [list [lindex $xs 0] $y]
        continue
    }
    set tx [trunk $net]
    set xs [lsort -real [concat $xs $tx]]
    wire m3 0.3 [lindex $xs 0] $y [lindex $xs end] $y
    via via3 $tx $y
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}
dict for {net range} $span {
    lassign $range low high
    wire m4 0.4 [trunk $net] $low [trunk $net] [expr {$high + 1.0}]
}

# PORTS AND NET NAMES
proc port_label {name {port 1}} {
    set x [trunk $name]
    set y [expr {[lindex [dict get $::span $name] 1] + 0.8}]
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c m4
    if {$port} {port make}
}
foreach net {in held vref rst rst_b hold_b ib vdd vss} {port_label $net}
foreach net {dm dmd vc nb tail c1 c2} {port_label $net 0}
foreach net $local_nets {
    lassign $local_label($net) x y
    box values $x [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    label $net c m3
}

# OUTPUT
select top cell
gds write $env(GDS_OUT)
