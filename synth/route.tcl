namespace eval route {
    variable choices 10     ;# candidate moves of one net
    variable budget 300     ;# tries in the whole routing of one cell
    variable step 0.02      ;# search step of rows and contact offsets
}

# SEARCH
proc route::run {layout_name rules context jobs} {
    upvar 1 $layout_name layout
    variable pins {}
    variable tries 0
    variable failed ""
    variable deepest 0
    variable reason ""
    variable why ""
    if {[next layout $rules $context $jobs 0]} {
        return $pins
    }

    # REFUSAL
    variable budget
    set routed [lmap job [lrange $jobs 0 [expr {$deepest - 1}]] {lindex $job 0}]
    set names [expr {[llength $routed] ? " ([join $routed {, }])" : ""}]
    set detail [expr {$why eq "" ? "" : ", $why"}]
    set ending [expr {$tries >= $budget ? "within the limit of $budget tries" : "after $tries tries"}]
    return -code error "route: no routing found $ending, at best stuck at $failed with $deepest of [llength $jobs] nets routed$names$detail"
}

# JOBS
# least freedom first
proc route::jobs {netlist fingers order xs terminals} {
    set gated [lsort -unique [lmap column $order {dict get $column gate}]]
    set drained [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
    set nets {}
    foreach group {0 1 2} {
        foreach net [cmos::signal_nets $netlist $fingers] {
            set kind [expr {$net ni $gated ? 0 : ($net in $drained ? 1 : 2)}]
            if {$kind == $group} {
                lappend nets $net
            }
        }
    }
    set jobs {}
    foreach net $nets {
        set ends [lsearch -all -inline -index 0 $terminals $net]
        set gate_columns {}
        foreach column $order x $xs {
            if {[dict get $column gate] eq $net && ([dict get $column n] ne "" || [dict get $column p] ne "")} {
                lappend gate_columns [list $column $x]
            }
        }
        lappend jobs [list $net $ends $gate_columns]   ;# gate columns as {column x}
    }
    return $jobs
}

# BACKTRACKING
proc route::next {layout_name rules context jobs index} {
    upvar 1 $layout_name layout
    variable pins
    variable tries
    variable budget
    variable failed
    variable deepest
    if {$index == [llength $jobs]} {
        return 1
    }
    lassign [lindex $jobs $index] net ends gate_columns
    variable reason ""
    set saved_layout $layout
    set saved_pins $pins
    set moves [moves $layout $rules $context $net $ends $gate_columns]
    if {![llength $moves] && $index >= $deepest} {
        set deepest $index
        set failed $net
        variable why $reason
    }
    foreach move $moves {
        if {$tries >= $budget} {
            # a limit this low may strike before any net is stuck
            if {$failed eq ""} {
                set deepest $index
                set failed $net
            }
            return 0
        }
        incr tries
        lassign $move shapes pin
        set layout $saved_layout
        commit layout $net [dict get $shapes bar]
        commit layout $net [dict get $shapes shapes]
        set pins $saved_pins
        if {$pin ne ""} {
            lappend pins [list $net {*}$pin]
        }
        if {[next layout $rules $context $jobs [expr {$index + 1}]]} {
            return 1
        }
    }
    set layout $saved_layout
    set pins $saved_pins
    return 0
}

proc route::commit {layout_name net candidate} {
    upvar 1 $layout_name layout
    foreach shape $candidate {
        shapes::add layout {*}[linsert $shape 1 $net]
    }
}

# MOVES OF ONE NET
proc route::moves {layout rules context net ends gate_columns} {
    set options [dict get $context options]
    set port [expr {$net in [dict get $options pins]}]
    if {![llength $ends] && !$port} {
        return [list [list [dict create bar {} shapes {}] ""]]
    }
    if {[dict exists $options metal3 $net]} {
        return [plan_route::moves $layout $rules $context $net $ends $gate_columns [dict get $options metal3 $net] $port]
    }
    # poly bar first, else a contact each
    set moves [metal1_moves $layout $rules $context $net $ends $gate_columns $port 1]
    if {![llength $moves] && [llength $gate_columns] > 1 && [dict get $options track_rows]} {
        set moves [metal1_moves $layout $rules $context $net $ends $gate_columns $port 0]
    }
    return $moves
}

proc route::metal1_moves {layout rules context net ends gate_columns port use_bar} {
    set options [dict get $context options]
    lassign [channel $layout] low high

    set bar {}
    if {$use_bar && [llength $gate_columns] > 1} {
        set bar [poly_bar $layout $rules $context $net $gate_columns $low $high]
        if {[llength $bar]} {
            commit layout $net $bar
            set gate_columns [lrange $gate_columns 0 0]
        }
    }
    # gates off the bar
    set extra_columns [lrange $gate_columns 1 end]
    if {[llength $extra_columns] && ![dict get $options track_rows]} {
        return {}
    }
    set rows [rows $rules $context $low $high [llength $gate_columns]]
    if {[dict exists $options rows $net]} {
        set rows [dict get $options rows $net]
    }

    if {![llength $ends] && ![llength $extra_columns]} {
        return [gate_pins $layout $rules $context $net [lindex $gate_columns 0] $rows $bar]
    }

    set columns [lmap end $ends {lindex $end 2}]
    foreach entry $extra_columns {
        lappend columns [lindex $entry 1]
    }
    if {![llength $columns] && [llength $gate_columns]} {
        lappend columns [lindex $gate_columns 0 1]
    }
    set columns [lsort -unique -real $columns]
    if {![llength $gate_columns] && [llength $columns] == 1} {
        return [straight $layout $rules $context $net $ends [lindex $columns 0] $port $bar]
    }

    set moves {}
    if {[dict get $options metal2_first] && !$port && ![llength $gate_columns] && [llength $ends] > 1} {
        set moves [edge_rows $layout $rules $context $net $ends]
    }
    return [trunks $layout $rules $context $net $ends $rows $columns $gate_columns $extra_columns $bar $port $moves]
}

# POLY BAR
proc route::poly_bar {layout rules context net gate_columns low high} {
    set frame [dict get $context frame]
    set grid [dict get $frame grid]
    set tracks [dict get $context options track_rows]
    set middle [expr {($low + $high) / 2}]
    set half [expr {[cmos::column_length [lindex $gate_columns 0 0]] / 2}]
    set x0 [expr {[lindex $gate_columns 0 1] - $half}]
    set x1 [expr {[lindex $gate_columns end 1] + $half}]
    set spread [expr {$tracks ? [dict get $frame height] / 2 - [dict get $frame m1_pitch] : ($high - $low) / 2}]
    foreach dy [steps $spread $grid] {
        set y [template::floor [expr {$middle + $dy}] $grid]
        set strip [list poly $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
        if {!$tracks && ([lindex $strip 2] < $low || [lindex $strip 4] > $high)} continue
        set shapes [list $strip]
        foreach entry $gate_columns {
            lappend shapes {*}[gate_reach $frame $rules {*}$entry $y]
        }
        if {[clear $layout $net $shapes $context $rules]} {
            return $shapes
        }
    }
    return {}
}

# CANDIDATE ROWS
# tracks, half tracks and fine step, middle first
proc route::rows {rules context low high gated} {
    variable step
    set frame [dict get $context frame]
    set grid [dict get $frame grid]
    set tracks [dict get $context options track_rows]
    set cut [rules::get $rules Cnt_a]
    set cut_to_diff [rules::get $rules Cnt_e]
    set middle [expr {($low + $high) / 2}]
    set lowest [expr {$low + $cut_to_diff + $cut / 2}]
    set highest [expr {$high - $cut_to_diff - $cut / 2}]
    set pitch [dict get $frame m1_pitch]
    set bottom [expr {$tracks ? $pitch : $low}]
    set top [expr {$tracks ? [dict get $frame height] - $pitch : $high}]
    set lattices [expr {$tracks ? [list $pitch [expr {$pitch / 2}]] : [list $step]}]
    if {$tracks && [dict get $context options fine_rows]} {
        lappend lattices [expr {$step * 2.5}]
    }
    set rows {}
    foreach lattice $lattices {
        set found {}
        for {set k [expr {int(ceil($bottom / $lattice - 1e-6))}]} {$k * $lattice <= $top + 1e-6} {incr k} {
            set y [template::floor [expr {$k * $lattice}] $grid]
            if {$y in $rows} continue
            if {$gated && !$tracks && ($y < $lowest - 1e-6 || $y > $highest + 1e-6)} continue
            lappend found [list [expr {abs($y - $middle)}] $y]
        }
        lappend rows {*}[lmap entry [lsort -real -index 0 $found] {lindex $entry 1}]
    }
    return $rows
}

# INPUT PINS
proc route::gate_pins {layout rules context net gate_column rows bar} {
    variable choices
    set frame [dict get $context frame]
    set pin [cmos::pin_size $rules]
    lassign $gate_column column x
    set half [expr {[cmos::column_length $column] / 2}]
    set moves {}
    foreach dx [steps [expr {2 * [dict get $frame m1_pitch]}] [dict get $frame grid]] {
        foreach y $rows {
            set candidate [gate_contact $rules $x $half [expr {$x + $dx}] $y $pin]
            lappend candidate {*}[gate_reach $frame $rules $column $x $y]
            if {![clear $layout $net $candidate $context $rules]} continue
            if {![apart $bar $candidate poly [rules::get $rules Gat_b]]} continue
            lappend moves [list [dict create bar $bar shapes $candidate] [lrange [lindex $candidate 2] 1 end]]
            if {[llength $moves] >= $choices} {
                return $moves
            }
            break
        }
    }
    return $moves
}

# STRAIGHT STRAP
proc route::straight {layout rules context net ends x port bar} {
    lassign [cmos::pin_size $rules] pin_narrow pin_long
    set bottom [tcl::mathfunc::min {*}[lmap end $ends {lindex $end 3}]]
    set top [tcl::mathfunc::max {*}[lmap end $ends {lindex $end 4}]]
    if {$top - $bottom < $pin_long} {
        set bottom [expr {($top + $bottom - $pin_long) / 2}]
        set top [expr {$bottom + $pin_long}]
    }
    set half [expr {($port ? $pin_narrow : [rules::get $rules Cnt_a]) / 2}]
    set box [list metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
    if {![clear $layout $net [list $box] $context $rules]} {
        return {}
    }
    return [list [list [dict create bar $bar shapes [list $box]] [expr {$port ? [lrange $box 1 end] : ""}]]]
}

# A via on a contact strap sits this far inside its end, so that its larger
# Metal1 cover grows over the strap rather than into the channel.
proc route::sink {rules} {
    expr {([lindex [cmos::pin_size $rules] 1] - [rules::get $rules V1_a] - 2 * [rules::get $rules V1_c1]) / 2}
}

# EDGE ROWS
proc route::edge_rows {layout rules context net ends} {
    set sink [sink $rules]
    set half [expr {([rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]) / 2}]
    set keep [expr {[rules::get $rules Mn_b] / 2}]   ;# for the flipped row beyond the rail
    set height [dict get $context frame height]
    set moves {}
    foreach y [list [expr {$keep + $half}] [expr {$height - $keep - $half}]] {
        set x0 [expr {[tcl::mathfunc::min {*}[lmap end $ends {lindex $end 2}]] - $half}]
        set x1 [expr {[tcl::mathfunc::max {*}[lmap end $ends {lindex $end 2}]] + $half}]
        set candidate [list [list metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]]
        foreach end $ends {
            lassign $end name type x bottom top
            set landing [expr {$y > $top ? $top - $sink : $bottom + $sink}]
            lappend candidate {*}[via $rules $x $landing y 1]
            lappend candidate [list metal2 [expr {$x - $half}] [expr {min($y, $landing)}] \
                [expr {$x + $half}] [expr {max($y, $landing)}]]
        }
        if {[clear $layout $net $candidate $context $rules]} {
            lappend moves [list [dict create bar {} shapes $candidate] ""]
        }
    }
    return $moves
}

# TRUNKS
proc route::trunks {layout rules context net ends rows columns gate_columns extra_columns bar port moves} {
    variable choices
    variable step
    set frame [dict get $context frame]
    set options [dict get $context options]
    set cut [rules::get $rules Cnt_a]
    set strap [expr {[rules::get $rules M1_a] / 2}]
    set pitch [dict get $frame m1_pitch]
    lassign [cmos::pin_size $rules] pin_narrow
    # a gate contact inside the trunk needs only its own Metal1 cover
    set pad [list [expr {$cut + 2 * [rules::get $rules M1_c]}] [expr {$cut + 2 * [rules::get $rules M1_c1]}]]
    if {[dict get $options fine_rows]} {
        # trunks packed closely take the contact's endcap cover along the trunk
        set pad [lreverse $pad]
    }
    set offsets {0.0}
    if {[llength $gate_columns]} {
        lassign [lindex $gate_columns 0] column gate_x
        set half [expr {[cmos::column_length $column] / 2}]
        set offsets [expr {[dict get $options track_rows] ? [steps $pitch [expr {2 * $step}]] : [steps [expr {2 * $pitch}] [dict get $frame grid]]}]
    }
    set rise [expr {$port && ![dict exists $context axis_pins $net] ? $pin_narrow / 2 : $strap}]
    set taken {}
    set core_x0 [expr {[tcl::mathfunc::min {*}$columns] - $strap}]
    set core_x1 [expr {[tcl::mathfunc::max {*}$columns] + $strap}]
    foreach y $rows {
        # candidates on rows a Metal1 pitch apart, so a retry really differs
        set near 0
        foreach row $taken {
            if {abs($row - $y) < $pitch / 2} {set near 1}
        }
        if {$near} continue
        set core [list metal1 $core_x0 [expr {$y - $rise}] $core_x1 [expr {$y + $rise}]]
        if {![clear $layout $net [list $core] $context $rules]} continue

        foreach straps [strap_sets $layout $rules $context $net $ends $y] {
            foreach dx $offsets {
                set candidate {}
                set xs $columns
                if {[llength $gate_columns]} {
                    set candidate [gate_contact $rules $gate_x $half [expr {$gate_x + $dx}] $y $pad]
                    lappend candidate {*}[gate_reach $frame $rules $column $gate_x $y]
                    lappend xs [expr {$gate_x + $dx}]
                    foreach entry $extra_columns {
                        lassign $entry other other_x
                        set other_half [expr {[cmos::column_length $other] / 2}]
                        lappend candidate {*}[gate_contact $rules $other_x $other_half $other_x $y $pad]
                        lappend candidate {*}[gate_reach $frame $rules $other $other_x $y]
                        lappend xs $other_x
                    }
                }
                set x0 [expr {[tcl::mathfunc::min {*}$xs] - $strap}]
                set x1 [expr {[tcl::mathfunc::max {*}$xs] + $strap}]
                set trunk [list metal1 $x0 [expr {$y - $rise}] $x1 [expr {$y + $rise}]]
                lappend candidate $trunk
                if {![clear $layout $net $candidate $context $rules]} continue
                if {![apart $bar $candidate poly [rules::get $rules Gat_b]]} continue
                lappend candidate {*}$straps
                set pin [expr {$port ? [lrange $trunk 1 end] : ""}]
                if {[dict exists $context axis_pins $net]} {
                    set box [plan_route::axis_pin $rules $context $net $y]
                    if {![clear $layout $net [list $box] $context $rules]} continue
                    lappend candidate $box
                    set pin $box
                }
                lappend moves [list [dict create bar $bar shapes $candidate] $pin]
                lappend taken $y
                if {[llength $moves] >= $choices} {
                    return $moves
                }
                break
            }
        }
    }
    return $moves
}

# STRAPS TO A TRUNK
proc route::strap_sets {layout rules context net ends y} {
    set options [dict get $context options]
    set strap [expr {[rules::get $rules M1_a] / 2}]
    set pitch [dict get $context frame m1_pitch]
    set sink [sink $rules]
    set metal2 [dict get $options metal2_straps]
    set variants {}
    foreach prefer [expr {$metal2 ? {metal2 metal1} : {metal1}}] {
        set straps {}
        set reached 1
        foreach end $ends {
            lassign $end name type x bottom top
            set straight [list metal1 [expr {$x - $strap}] [expr {min($y - $strap, $bottom)}] \
                [expr {$x + $strap}] [expr {max($y + $strap, $top)}]]
            set landing [expr {$y > $top ? $top - $sink : $bottom + $sink}]
            set lifted [metal2_strap $rules $x $landing $y]
            # A long Metal1 strap walls off the channel for later nets, so a
            # strap longer than a track pitch tries Metal2 first.
            set long [expr {[dict get $options metal2_first] || [lindex $straight 4] - [lindex $straight 2] > $pitch + 2 * $strap}]
            set attempts [expr {$prefer eq "metal2" && $long ? [list $lifted [list $straight]] : [list [list $straight] $lifted]}]
            set done 0
            foreach option $attempts {
                if {$option eq $lifted && !$metal2} continue
                if {[clear $layout $net $option $context $rules]} {
                    lappend straps {*}$option
                    set done 1
                    break
                }
            }
            if {!$done} {
                set reached 0
                break
            }
        }
        if {$reached && $straps ni $variants} {
            lappend variants $straps
        }
    }
    return $variants
}

# KEEP-OUTS
proc route::inside {box width layer rules} {
    lassign $box x0 y0 x1 y1
    set space [dict create metal1 M1_b metal2 Mn_b metal3 Mn_b poly Gat_b]
    set keep [expr {[rules::get $rules [dict get $space $layer]] / 2}]
    expr {$x0 >= $keep - 1e-6 && $x1 <= $width - $keep + 1e-6}
}

# Clear of other nets and sides
proc route::clear {layout net shapes context rules} {
    set width [dict get $context width]
    set m1_space [rules::get $rules M1_b]
    set poly_space [rules::get $rules Gat_b]
    set poly_diff [expr {max([rules::get $rules Gat_d], [rules::get $rules Cnt_e] - [rules::get $rules Cnt_d])}]
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set box [list $x0 $y0 $x1 $y1]
        if {$layer in {via1 via2}} continue
        if {$layer eq "pc"} {
            # cuts keep Cnt.b from every other cut, whatever its net
            foreach cut {ndc pdc pc} {
                if {[llength [shapes::conflicts $layout $cut "" $box [rules::get $rules Cnt_b]]]} {return 0}
            }
            continue
        }
        if {![inside $box $width $layer $rules]} {
            return 0
        }
        if {$layer eq "metal1"} {
            if {[llength [shapes::conflicts $layout metal1 $net $box $m1_space]]} {return 0}
        } elseif {$layer in {metal2 metal3}} {
            # rows that share a rail bring these layers together across it
            set keep [expr {[rules::get $rules Mn_b] / 2}]
            if {$y0 < $keep - 1e-6 || $y1 > [dict get $context frame height] - $keep + 1e-6} {return 0}
            if {[llength [shapes::conflicts $layout $layer $net $box [rules::get $rules Mn_b]]]} {return 0}
        } else {
            if {[llength [shapes::conflicts $layout poly $net $box $poly_space]]} {return 0}
            foreach diff {ndiff pdiff} {
                # a pad over or beside diffusion of any net would form or touch a gate
                if {[llength [shapes::conflicts $layout $diff "" $box $poly_diff]]} {return 0}
            }
        }
    }
    return 1
}

# SHAPES
# With AREA set, the Metal1 cover alone meets M1.d, for a contact strap
# that is too small to.
proc route::via {rules x y direction {area 0}} {
    set via [expr {[rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]}]
    set narrow [expr {[rules::get $rules V1_a] + 2 * [rules::get $rules V1_c]}]
    set long [expr {[rules::get $rules V1_a] + 2 * [rules::get $rules V1_c1]}]
    set metal2_long $long
    if {$area} {
        set long [template::ceil [expr {max($long, [rules::get $rules M1_d] / $narrow)}] 0.005]
    }
    set half [expr {$via / 2}]
    set shapes [list [list via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
    if {$direction eq "x"} {
        lappend shapes [list metal1 [expr {$x - $long / 2}] [expr {$y - $narrow / 2}] [expr {$x + $long / 2}] [expr {$y + $narrow / 2}]]
    } else {
        lappend shapes [list metal1 [expr {$x - $narrow / 2}] [expr {$y - $long / 2}] [expr {$x + $narrow / 2}] [expr {$y + $long / 2}]]
    }
    lappend shapes [list metal2 [expr {$x - $half}] [expr {$y - $metal2_long / 2}] [expr {$x + $half}] [expr {$y + $metal2_long / 2}]]
    return $shapes
}

# Metal2 strap, contact to trunk
proc route::metal2_strap {rules x from to} {
    set half [expr {([rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]) / 2}]
    set shapes [concat [via $rules $x $from y 1] [via $rules $x $to x]]
    lappend shapes [list metal2 [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]]
    return $shapes
}

# Channel between the diffusions
proc route::channel {layout} {
    set low 0
    set high 1e9
    foreach shape $layout {
        lassign $shape layer net x0 y0 x1 y1
        if {$layer eq "ndiff"} {set low [expr {max($low, $y1)}]}
        if {$layer eq "pdiff"} {set high [expr {min($high, $y0)}]}
    }
    return [list $low $high]
}

# Offsets 0, +g, -g, +2g ...
proc route::steps {limit grid} {
    set values {0.0}
    for {set k 1} {$k * $grid <= $limit + 1e-9} {incr k} {
        lappend values [expr {$k * $grid}] [expr {-$k * $grid}]
    }
    return $values
}

# Gate contact at (cx, cy)
proc route::gate_contact {rules x half cx cy pin} {
    set cut [rules::get $rules Cnt_a]
    set pad [expr {$cut / 2 + [rules::get $rules Cnt_d]}]
    lassign $pin narrow long
    return [list \
        [list poly [expr {$cx - $pad}] [expr {$cy - $pad}] [expr {$cx + $pad}] [expr {$cy + $pad}]] \
        [list poly [expr {min($x - $half, $cx - $pad)}] [expr {$cy - $pad}] \
            [expr {max($x + $half, $cx + $pad)}] [expr {$cy + $pad}]] \
        [list metal1 [expr {$cx - $narrow / 2}] [expr {$cy - $long / 2}] \
            [expr {$cx + $narrow / 2}] [expr {$cy + $long / 2}]] \
        [list pc [expr {$cx - $cut / 2}] [expr {$cy - $cut / 2}] [expr {$cx + $cut / 2}] [expr {$cy + $cut / 2}]]]
}

# Poly on from a lone finger
proc route::gate_reach {frame rules column x y} {
    set pad [expr {[rules::get $rules Cnt_a] / 2 + [rules::get $rules Cnt_d]}]
    # a long gate reaches on no wider than its contact pad
    set half [expr {min([cmos::column_length $column] / 2, $pad)}]
    set endcap [rules::get $rules Gat_c]
    set n [dict get $column n]
    set p [dict get $column p]
    set shapes {}
    if {$n ne "" && $p eq ""} {
        set top [expr {[lindex [cmos::row_span $frame n [dict get $n width]] 1] + $endcap}]
        if {$y + $pad > $top} {
            lappend shapes [list poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$y + $pad}]]
        }
    } elseif {$p ne "" && $n eq ""} {
        set bottom [expr {[lindex [cmos::row_span $frame p [dict get $p width]] 0] - $endcap}]
        if {$y - $pad < $bottom} {
            lappend shapes [list poly [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] $bottom]
        }
    }
    return $shapes
}

# Shapes of one net on LAYER either overlap or keep SPACE, because two that
# nearly touch leave a notch.
proc route::apart {shapes others layer space} {
    foreach shape $shapes {
        if {[lindex $shape 0] ne $layer} continue
        foreach other $others {
            if {[lindex $other 0] ne $layer} continue
            set gap [shapes::distance [lrange $shape 1 end] [lrange $other 1 end]]
            if {$gap > 1e-6 && $gap < $space - 1e-6} {
                return 0
            }
        }
    }
    return 1
}
