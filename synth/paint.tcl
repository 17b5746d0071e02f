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

# A row of contact cuts at minimum pitch, centred between x0 and x1. An
# off-grid spacing is rounded up to the next grid step.
proc paint::cuts {layer x0 x1 y size space} {
    variable grid
    set pitch [expr {ceil(($size + $space) / $grid - 1e-6) * $grid}]
    set space [expr {$pitch - $size}]
    set count [expr {int(floor(($x1 - $x0 + $space) / $pitch + 1e-6))}]
    if {$count < 1} {
        return -code error "paint: no $layer cut fits between $x0 and $x1"
    }
    set used [expr {$count * $pitch - $space}]
    set start [expr {round(($x0 + ($x1 - $x0 - $used) / 2) / $grid) * $grid}]
    for {set index 0} {$index < $count} {incr index} {
        set left [expr {$start + $index * $pitch}]
        rect $layer $left [expr {$y - $size / 2}] [expr {$left + $size}] [expr {$y + $size / 2}]
    }
    return $count
}
