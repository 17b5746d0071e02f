namespace eval shapes {}

# A layout under construction: a list of {layer net x0 y0 x1 y1}, painted at
# the end. Shapes of one net may touch; other nets keep their spacing.
proc shapes::new {} {
    return {}
}

proc shapes::add {layout_name layer net x0 y0 x1 y1} {
    upvar 1 $layout_name layout
    if {$x1 <= $x0 || $y1 <= $y0} {
        return -code error "shapes: empty $layer box for $net at $x0 $y0 $x1 $y1"
    }
    lappend layout [list $layer $net $x0 $y0 $x1 $y1]
}

# Euclidean distance between two boxes, 0 where they touch or overlap.
proc shapes::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {hypot($dx, $dy)}]
}

# Shapes of other nets on LAYER closer than SPACE to the box.
proc shapes::conflicts {layout layer net box space} {
    variable indexed
    variable index
    # the layers of the last layout asked about are kept apart, because the
    # router asks about one layout many times
    if {![info exists indexed] || $indexed ne $layout} {
        set index {}
        foreach shape $layout {
            dict lappend index [lindex $shape 0] $shape
        }
        set indexed $layout
    }
    if {![dict exists $index $layer]} {
        return {}
    }
    lassign $box x0 y0 x1 y1
    set found {}
    foreach shape [dict get $index $layer] {
        lassign $shape other_layer other_net bx0 by0 bx1 by1
        if {$other_net eq $net} continue
        set dx [expr {max(0.0, max($bx0 - $x1, $x0 - $bx1))}]
        if {$dx >= $space} continue
        set dy [expr {max(0.0, max($by0 - $y1, $y0 - $by1))}]
        if {hypot($dx, $dy) < $space - 1e-6} {
            lappend found $shape
        }
    }
    return $found
}

proc shapes::paint {layout} {
    foreach shape $layout {
        lassign $shape layer net x0 y0 x1 y1
        paint::rect $layer $x0 $y0 $x1 $y1
    }
}
