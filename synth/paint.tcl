namespace eval paint {
    variable grid 0.005
}

# Magic dispatches on the command word, so its commands are called bare.
# Coordinates are um and must lie on the manufacturing grid.
proc paint::um {value} {
    variable grid
    set steps [expr {round($value / $grid)}]
    if {abs($steps * $grid - $value) > 1e-6} {
        return -code error "paint: $value um is off the $grid um grid"
    }
    return [format %.3fum [expr {$steps * $grid}]]
}

proc paint::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        return -code error "paint: empty $layer box $x0 $y0 $x1 $y1"
    }
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc paint::pin {name index class use layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Centres of cuts at minimum pitch, centred between from and to, or none
# if no cut fits. An off-grid spacing is rounded up to the next grid step.
proc paint::cut_centres {from to size space} {
    variable grid
    set pitch [expr {ceil(($size + $space) / $grid - 1e-6) * $grid}]
    set space [expr {$pitch - $size}]
    set count [expr {int(floor(($to - $from + $space) / $pitch + 1e-6))}]
    set used [expr {$count * $pitch - $space}]
    set start [expr {round(($from + ($to - $from - $used) / 2 + $size / 2) / $grid) * $grid}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lappend centres [expr {$start + $index * $pitch}]
    }
    return $centres
}

# A row of contact cuts between x0 and x1 at height y.
proc paint::cuts {layer x0 x1 y size space} {
    set centres [cut_centres $x0 $x1 $size $space]
    if {![llength $centres]} {
        return -code error "paint: no $layer cut fits between $x0 and $x1"
    }
    foreach x $centres {
        rect $layer [expr {$x - $size / 2}] [expr {$y - $size / 2}] [expr {$x + $size / 2}] [expr {$y + $size / 2}]
    }
    return [llength $centres]
}
