namespace eval plan_route {}

# METAL3 ROWS
proc plan_route::moves {layout rules context net ends gate_columns y port} {
    set moves {}
    foreach {side order} {0 high 1 high -1 high 0 near 1 near -1 near} {
        set move [move $layout $rules $context $net $ends $gate_columns $y $port $side $order]
        if {[llength $move] && $move ni $moves} {
            lappend moves $move
        }
    }
    return $moves
}

# One move, contacts to SIDE (1 right, -1 left)
proc plan_route::move {layout rules context net ends gate_columns y port side order} {
    set frame [dict get $context frame]
    set sink [route::sink $rules]
    set shapes {}
    set xs {}
    # pads of this net keep their spacing from each other too, because
    # two that nearly touch leave notches
    set working $layout

    # straps from sources and drains
    foreach end $ends {
        lassign $end name type x bottom top
        set landing [expr {min(max($y, $bottom + $sink), $top - $sink)}]
        set stack [stack $rules $x $landing $y [expr {[dict get $frame height] / 2}]]
        if {![route::clear $layout $net $stack $context $rules]} {
            set ::route::reason "no clear Metal2 strap from [string toupper $type]-diffusion at x = $x to y = $y"
            return {}
        }
        lappend shapes {*}$stack
        lappend xs $x
    }

    # gate contacts
    set pin ""
    foreach entry $gate_columns {
        lassign $entry column x
        set found {}
        set offsets [route::steps [expr {[dict get $frame m1_pitch] * 3 / 4}] [expr {2 * [dict get $frame grid]}]]
        if {$side != 0} {
            set offsets [lmap dx $offsets {expr {$dx * $side >= 0 ? $dx : [continue]}}]
        }
        set heights [pad_rows $frame $rules $column $y [dict get $context options pad_floor]]
        set reach [expr {min([cmos::column_length $column], [rules::get $rules Cnt_a] + 2 * [rules::get $rules Cnt_d]) / 2}]
        if {$order eq "high"} {
            set heights [lsort -real -decreasing $heights]
        }
        foreach dx $offsets {
            set pad_x [expr {$x + $dx}]
            foreach pad_y $heights {
                set candidate [route::gate_contact $rules $x $reach $pad_x $pad_y [cmos::pin_size $rules]]
                lappend candidate {*}[route::gate_reach $frame $rules $column $x $pad_y]
                lappend candidate {*}[stack $rules $pad_x $pad_y $y [expr {[dict get $frame height] / 2}]]
                if {[route::clear $working $net $candidate $context $rules]} {
                    set found $candidate
                    set found_x $pad_x
                    break
                }
            }
            if {[llength $found]} break
        }
        if {![llength $found]} {
            set ::route::reason "no gate contact for the column at x = $x that reaches y = $y"
            return {}
        }
        if {$port && $pin eq ""} {
            set pin [lrange [lindex $found 2] 1 end]
        }
        lappend shapes {*}$found
        lappend xs $found_x
        route::commit working $net/pad $found
    }

    # the row, its Via2 endcap past the outer vias and at least Mn.d long
    set half [expr {[rules::get $rules Mn_a] / 2}]
    set endcap [expr {[rules::get $rules Vn_a] / 2 + [rules::get $rules Vn_c1]}]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $endcap}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $endcap}]
    set least [template::ceil [expr {[rules::get $rules Mn_d] / [rules::get $rules Mn_a]}] [dict get $frame grid]]
    if {$x1 - $x0 < $least} {
        set grow [template::ceil [expr {($least - ($x1 - $x0)) / 2}] [dict get $frame grid]]
        set x0 [expr {$x0 - $grow}]
        set x1 [expr {$x1 + $grow}]
    }
    set row [list metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
    if {![route::clear $layout $net [list $row] $context $rules]} {
        set ::route::reason "Metal3 row at y = $y is not clear"
        return {}
    }
    lappend shapes $row

    # axis pin
    if {[dict exists $context axis_pins $net]} {
        set box [axis_pin $rules $context $net $y]
        if {![route::clear $layout $net [list $box] $context $rules]} {
            set ::route::reason "no clear Metal2 pin on the axis"
            return {}
        }
        lappend shapes $box
        set pin $box
    }
    return [list [dict create bar {} shapes $shapes] $pin]
}

# Via1, Metal2 strap and Via2
proc plan_route::stack {rules x from to {middle 0}} {
    set half [expr {([rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]) / 2}]
    set cover [expr {([rules::get $rules Vn_a] + 2 * [rules::get $rules Vn_c1]) / 2}]
    set shapes [route::via $rules $x $from y 1]
    lappend shapes [list via2 [expr {$x - $half}] [expr {$to - $half}] [expr {$x + $half}] [expr {$to + $half}]]
    set low [expr {min($from, $to) - $cover}]
    set high [expr {max($from, $to) + $cover}]
    set least [expr {[rules::get $rules Mn_d] / (2 * $half)}]
    if {$high - $low < $least} {
        # A strap below Mn.d grows past its Via1 end, so the Via2 keeps its
        # place on the row. Two stacked vias grow away from the nearer edge.
        set grow [template::ceil [expr {$least - ($high - $low)}] 0.005]
        if {$from < $to || ($from == $to && $to > $middle)} {
            set low [expr {$low - $grow}]
        } else {
            set high [expr {$high + $grow}]
        }
    }
    lappend shapes [list metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high]
    return $shapes
}

# Gate contact heights, nearest first
proc plan_route::pad_rows {frame rules column y {floor 0}} {
    variable ::route::step
    set grid [dict get $frame grid]
    set cut [rules::get $rules Cnt_a]
    set away [expr {[rules::get $rules Cnt_e] + $cut / 2}]
    set pad [expr {[lindex [cmos::pin_size $rules] 1] / 2}]
    set n [dict get $column n]
    set p [dict get $column p]
    set low [expr {[rules::get $rules M1_b] + [dict get $frame rail_half] + $pad}]
    set high [expr {[dict get $frame height] - $low}]
    if {$n ne ""} {
        set low [expr {max($low, [lindex [cmos::row_span $frame n [dict get $n width]] 1] + $away)}]
    }
    if {$p ne ""} {
        set high [expr {min($high, [lindex [cmos::row_span $frame p [dict get $p width]] 0] - $away)}]
    } else {
        set low [expr {max($low, $floor)}]
    }
    set rows {}
    for {set value [template::ceil $low $grid]} {$value <= $high + 1e-6} {set value [expr {$value + $step}]} {
        lappend rows [list [expr {abs($value - $y)}] [template::floor $value $grid]]
    }
    lmap entry [lsort -real -index 0 $rows] {lindex $entry 1}
}

# Metal2 pin on the axis
proc plan_route::axis_pin {rules context net y} {
    lassign [dict get $context axis_pins $net] axis from to
    set half [expr {([rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]) / 2}]
    set cover [expr {([rules::get $rules Vn_a] + 2 * [rules::get $rules Vn_c1]) / 2}]
    list metal2 [expr {$axis - $half}] [expr {min($from, $y - $cover)}] [expr {$axis + $half}] [expr {max($to, $y + $cover)}]
}
