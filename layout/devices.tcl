proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Horizontal or vertical wire of the given width between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draws one device into its own cell, places the cell's origin at (x, y) in the
# top cell and returns the device's pin positions and outline in top-cell microns.
proc place {top name generator params x y} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $params {doports 1}]
    set device [dict create]
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        set label [port $index name]
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set device $label [list [expr {($x1 + $x2) / 2.0 + $x}] [expr {($y1 + $y2) / 2.0 + $y}]]
    }
    # Generator labels would become ports of the device cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    dict set device outline [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    erase labels
    load $top -silent
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    return $device
}

proc pin {device label axis} {
    return [lindex [dict get $device $label] [expr {$axis eq "x" ? 0 : 1}]]
}

proc edge {device side} {
    return [lindex [dict get $device outline] [dict get {left 0 bottom 1 right 2 top 3} $side]]
}

# Centre line of a guard ring side, found from its bulk label on the bottom side
proc ring {device side} {
    set inset [expr {[pin $device B y] - [edge $device bottom]}]
    set sign [dict get {left 1 bottom 1 right -1 top -1} $side]
    return [expr {[edge $device $side] + $sign * $inset}]
}
