load div_mirror -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {cut x y} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pin {name layer x y {port 1}} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    if {$port} {port make}
}

# hv NMOS unit, w = 4u, lower left corner at (x, 0). The kit generator draws
# source and drain as metal1 and metal2 strips 0.15 in from each side and the
# gate contact bar on top only.
proc mos {name x l args} {
    box position ${x}um 0um
    magic::gencell sg13g2::sg13_hv_nmos $name w 4 l $l nf 1 guard 0 botc 0 doports 0 {*}$args
}

# rppd stripe placed by its centre; heads sit at l/2 + 0.28 from it.
proc stripe {name x y w l} {
    box position [expr {$x - $w / 2.0}]um [expr {$y - $l / 2.0 - 0.43}]um
    magic::gencell sg13g2::rppd $name w $w l $l nx 1 guard 0 bar 0 vias 0 doports 0
}

proc head {x y {width 1.0}} {
    rect metal1 [expr {$x - $width / 2.0}] [expr {$y - 0.2}] [expr {$x + $width / 2.0}] [expr {$y + 0.2}]
}

# Substrate tap strip on the centre line of a box.
proc tap {x1 y1 x2 y2} {
    rect psc $x1 $y1 $x2 $y2
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

# BUS ROWS (metal3)
set bus_y {
    nmid -2.4  omid -3.2  sdi -4.0  sdo -4.8  ifix_low -5.6  outp -6.4  vss -7.2
    ifix 6.4  shield 7.2  vcn 8.0  gout 8.8
}
proc bus {net} {return [dict get $::bus_y $net]}

# MIRROR ARRAY, ABBA WITH DUMMIES, CASCODES BESIDE IT
mos DL    0.0  2
mos MIa   3.2  2
mos MOa   6.4  2
mos MOb   9.6  2
mos MIb  12.8  2
mos DR   16.0  2
mos MCI  19.15 1
mos MCO  21.3  1

# dummies, drain, gate and source to the ring
foreach x {0.0 16.0} {
    rect metal1 $x 4.0 [expr {$x + 2.68}] 4.505
    vwire metal1 [expr {$x + 1.34}] 4.3 5.55 0.3
}

# substrate ring
tap -1.15 -1.15 24.35 -0.85
tap -1.15 5.25 24.35 5.55
tap -1.15 -1.15 -0.85 5.55
tap 24.05 -1.15 24.35 5.55

# gates up to their buses
foreach {x net} {4.54 ifix  7.74 gout  10.94 gout  14.14 ifix  19.99 vcn  22.14 vcn} {
    vwire metal2 $x 4.3 [bus $net]
    via via2 $x [bus $net]
}

# drains and sources down to their buses
foreach {x net} {
    3.35 nmid   5.73 sdi    6.55 omid   8.93 sdo
    9.75 sdo   12.13 omid  12.95 sdi   15.33 nmid
   19.30 ifix_low  20.68 nmid  21.45 omid  22.83 outp
} {
    vwire metal2 $x [bus $net] 0.4
    via via2 $x [bus $net]
}

# ring to vss
foreach x {1.34 18.2} {
    via via1 $x -1.0
    vwire metal2 $x [bus vss] -1.0
    via via2 $x [bus vss]
}

# DEGENERATION, RDI AND RDO INTERLEAVED
# Each is four stripes in series (b = 3 in the schematic). The stripe is
# 0.95 um longer than the schematic's l so that the four add up to its leff.
set rd_top -9.0
set rd_bottom -52.05
set rd_y [expr {($rd_top + $rd_bottom) / 2.0}]
foreach {name x} {
    RDdl 1  RDI1 3  RDO1 5  RDO2 7  RDI2 9  RDI3 11  RDO3 13  RDO4 15  RDI4 17  RDdr 19
} {
    stripe $name $x $rd_y 1 42.49
    head $x $rd_top
    head $x $rd_bottom
}

# sdi on stripe 3, sdo on 5, vss on 15 and 17
foreach {x net} {3 sdi  5 sdo  15 vss  17 vss} {
    via via1 $x $rd_top
    vwire metal2 $x $rd_top [bus $net]
    via via2 $x [bus $net]
}

# series links, metal1 between neighbours and metal2 across
hwire metal1 $rd_top 9 11 0.4
hwire metal1 $rd_bottom 5 7 0.4
hwire metal1 $rd_bottom 13 15 0.4
foreach {y x1 x2} [list $rd_top 7 13  $rd_bottom 3 9  $rd_bottom 11 17] {
    via via1 $x1 $y
    via via1 $x2 $y
    hwire metal2 $y $x1 $x2
}

# dummy stripes, both heads strapped to vss
foreach x {1 19} {
    foreach y [list $rd_top $rd_bottom] {
        via via1 $x $y
        via via2 $x $y
    }
    vwire metal3 $x $rd_bottom [bus vss] 0.3
}

# R_TRIM AND R_F
# Twelve and twenty stripes in series, with a dummy at each end. The stripe
# length gives the schematic's leff for b = 11 and b = 19.
set rf_top 4.0
set rf_bottom -93.85
set rf_y [expr {($rf_top + $rf_bottom) / 2.0}]
proc rs_x {k} {return [expr {41.0 + 1.4 * $k}]}
for {set k 0} {$k < 34} {incr k} {
    stripe RS$k [rs_x $k] $rf_y 0.5 97.29
    head [rs_x $k] $rf_top 0.6
    head [rs_x $k] $rf_bottom 0.6
}

# R_trim on stripes 1 to 12, R_F on 13 to 32; links alternate bottom and top.
for {set k 1} {$k < 32} {incr k} {
    if {$k == 12} {
        hwire metal1 $rf_top [rs_x 12] [rs_x 13] 0.4
        continue
    }
    set first [expr {$k < 12 ? 1 : 13}]
    set y [expr {($k - $first) % 2 == 0 ? $rf_bottom : $rf_top}]
    hwire metal1 $y [rs_x $k] [rs_x [expr {$k + 1}]] 0.4
}

foreach k {0 33} {
    foreach y [list $rf_top $rf_bottom] {
        via via1 [rs_x $k] $y
        via via2 [rs_x $k] $y
    }
    vwire metal3 [rs_x $k] $rf_bottom $rf_top 0.3
}
hwire metal3 [bus vss] -2.2 [rs_x 33]

# stripe heads up to ifix and gout
foreach {k net} {13 ifix  32 gout} {
    via via1 [rs_x $k] $rf_top
    vwire metal2 [rs_x $k] $rf_top [bus $net]
    via via2 [rs_x $k] [bus $net]
}

# FILTER CAPACITOR CF
# Bottom plate (metal5) to vss on the left, top plate through a TopMetal1
# tab and a via stack to gout.
box position 0.5um -96.0um
magic::gencell sg13g2::cap_cmim CF w 36.51 l 36.51 wmax 40 lmax 40 doports 0

rect metal5 -3.0 -62.0 0.6 -60.0
via via4 -2.0 -61.0
vwire metal4 -2.0 -61.0 [bus vss] 0.3
via via3 -2.0 [bus vss]

rect metal6 28.0 -60.0 30.0 -55.0
rect metal5 28.0 -57.0 30.0 -53.0
rect via5 28.65 -56.35 29.35 -55.65
via via4 29.0 -54.0
vwire metal4 29.0 -54.0 [bus gout] 0.3
via via3 29.0 [bus gout]

# BUSES
hwire metal3 [bus nmid] 3.15 20.88
hwire metal3 [bus omid] 6.35 21.65
hwire metal3 [bus sdi] 2.8 13.15
hwire metal3 [bus sdo] 4.8 9.95
hwire metal3 [bus ifix_low] 19.1 25.4
hwire metal3 [bus outp] 22.63 27.0
hwire metal3 [bus ifix] 4.34 [expr {[rs_x 13] + 0.2}]
hwire metal3 [bus gout] 7.54 [expr {[rs_x 32] + 0.2}]
hwire metal3 [bus vcn] 19.79 27.0

# A vss line between the ifix and gout buses keeps ifix off the filtered gate.
hwire metal3 [bus shield] 4.0 [expr {[rs_x 13] + 0.4}]
via via1 16.6 5.4
vwire metal2 16.6 5.4 [bus shield]
via via2 16.6 [bus shield]

# ifix down to the cascode drain
via via2 25.2 [bus ifix_low]
vwire metal2 25.2 [bus ifix_low] [bus ifix]
via via2 25.2 [bus ifix]

# PORTS AND NET NAMES
pin outp metal3 26.8 [bus outp]
pin ctrl metal1 [rs_x 1] $rf_top
pin ifix metal3 26.8 [bus ifix]
pin vcn metal3 26.8 [bus vcn]
pin vss metal3 -1.5 [bus vss]
foreach {net x} {gout 30.0  nmid 12.0  omid 12.0  sdi 12.0  sdo 9.3} {
    pin $net metal3 $x [bus $net] 0
}

select top cell
gds write $env(GDS_OUT)
quit -noprompt
