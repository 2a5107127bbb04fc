# UNITS
# Every coordinate is in um. Magic names TopMetal1 metal6 and TopMetal2 metal7.
set metal_name {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}

# Typical sheet resistance in ohm per square, from the kit's Magic extraction rules
set sheet_ohm {- 0.110 0.088 0.088 0.088 0.088 0.018 0.011}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Kit device from its Magic generator, placed at (x, y)
proc dev {name gen x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gen $name {*}$args
}

# Terminal label of a placed device, as {x y}
proc at {inst label} {
    goto $inst/$label
    return [lrange [box values] 0 1]
}

proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}

# Via stack from metal level lo to hi over a rectangle of at least 0.6 um a side
proc vias {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k $x1 $y1 $x2 $y2
    }
}

# Wire of width w on metal level n through corner points x1 y1 x2 y2 ...
proc wire {n w args} {
    global metal_name
    set h [expr {$w / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect [lindex $metal_name $n] [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# A wire whose resistance the core's include must carry, since capacitance-only
# extraction drops it. Each segment is kept as {name level width length}.
set tracked {}
proc rwire {name n w args} {
    global tracked
    wire $n $w {*}$args
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        lappend tracked [list $name $n $w [expr {abs($x2 - $x1) + abs($y2 - $y1)}]]
    }
}

# Port: metal of level n carrying the net's label
proc pin {net n x1 y1 x2 y2} {
    global metal_name
    set layer [lindex $metal_name $n]
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
