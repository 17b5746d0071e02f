namespace eval cmos {
    variable supplies {n VSS p VDD}
}

# FINGERS
# Every transistor becomes ng * m fingers of one gate each.
proc cmos::fingers {netlist} {
    set fingers {}
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
            return -code error "cmos: [dict get $device name] is a $model, not a transistor of a CMOS cell"
        }
        lassign [dict get $device nodes] drain gate source bulk
        set type [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}]
        set params [dict get $device params]
        set count [expr {[netlist::number $params ng 1] * [netlist::number $params m 1]}]
        set width [expr {[netlist::number $params w] * 1e6 / [netlist::number $params ng 1]}]
        set length [expr {[netlist::number $params l] * 1e6}]
        for {set index 0} {$index < $count} {incr index} {
            lappend fingers [dict create name [dict get $device name].$index type $type \
                gate $gate left $source right $drain width $width length $length bulk $bulk]
        }
    }
    return $fingers
}

# COLUMNS
# A column is one gate net with at most one N and one P finger, so that the
# two share a poly line. The search orders the columns and flips each
# finger to share as much diffusion as it can.
proc cmos::columns {fingers} {
    set columns {}
    set gates [lsort -unique [lmap finger $fingers {dict get $finger gate}]]
    foreach gate $gates {
        set n {}
        set p {}
        foreach finger $fingers {
            if {[dict get $finger gate] ne $gate} continue
            lappend [dict get $finger type] $finger
        }
        set count [expr {max([llength $n], [llength $p])}]
        for {set index 0} {$index < $count} {incr index} {
            lappend columns [dict create gate $gate n [lindex $n $index] p [lindex $p $index]]
        }
    }
    return $columns
}

proc cmos::flip {finger} {
    if {$finger eq ""} {
        return ""
    }
    set left [dict get $finger left]
    dict set finger left [dict get $finger right]
    dict set finger right $left
    return $finger
}

# Breaks between neighbouring columns, in both rows, for a finished order.
proc cmos::breaks {order} {
    set count 0
    foreach type {n p} {
        set previous ""
        foreach column $order {
            set finger [dict get $column $type]
            if {$finger eq ""} {
                if {$previous ne ""} {
                    incr count
                }
                set previous ""
                continue
            }
            if {$previous ne "" && [dict get $previous right] ne [dict get $finger left]} {
                incr count
            }
            set previous $finger
        }
    }
    return $count
}

# ENDS, when given, are nets wanted on the right side of the last column:
# the half of a dual-rail cell ends on a net that the mirror shares.
proc cmos::order {columns {ends {}}} {
    if {[llength $columns] > 10} {
        return -code error "cmos: [llength $columns] gate columns are more than the search takes"
    }
    set best ""
    set best_cost 1e9
    variable visited 0

    # a last column that ends on the wanted nets is fixed first, so the
    # search proper never tries orders that end anywhere else
    if {[llength $ends]} {
        for {set index 0} {$index < [llength $columns]} {incr index} {
            foreach candidate [flips [lindex $columns $index]] {
                set good 1
                foreach type {n p} {
                    set finger [dict get $candidate $type]
                    if {$finger ne "" && [dict get $finger right] ni $ends} {
                        set good 0
                    }
                }
                if {$good} {
                    set visited 0
                    search [lreplace $columns $index $index] {} best best_cost [list $candidate]
                }
            }
        }
        if {$best ne ""} {
            return $best
        }
    }
    search $columns {} best best_cost
    return $best
}

proc cmos::flips {column} {
    set result {}
    foreach flip_n {0 1} {
        foreach flip_p {0 1} {
            set candidate $column
            if {$flip_n} {dict set candidate n [flip [dict get $column n]]}
            if {$flip_p} {dict set candidate p [flip [dict get $column p]]}
            if {$candidate ni $result} {
                lappend result $candidate
            }
        }
    }
    return $result
}

# A rail that reaches the other row must be strapped across the channel,
# which no trunk can pass, so it may only sit at the outer left end.
proc cmos::cost {placed} {
    set misplaced 0
    foreach {type rail} {n VDD p VSS} {
        set first 1
        foreach column $placed {
            set finger [dict get $column $type]
            if {$finger eq ""} continue
            foreach side {left right} {
                if {[dict get $finger $side] eq $rail && !($first && $side eq "left")} {
                    incr misplaced
                }
            }
            set first 0
        }
    }
    return [expr {[breaks $placed] + 100 * $misplaced}]
}

proc cmos::search {left placed bestVar costVar {tail {}}} {
    upvar 1 $bestVar best $costVar best_cost
    set cost [cost $placed]
    if {$cost >= $best_cost} {
        return
    }
    if {![llength $left]} {
        set whole [concat $placed $tail]
        set cost [cost $whole]
        if {$cost < $best_cost} {
            set best $whole
            set best_cost $cost
        }
        return
    }
    # equal columns, such as the fingers of one device, are tried once
    # past a fixed number of steps the best order found so far is kept
    variable visited
    if {[incr visited] > 200000 && $best ne ""} {
        return
    }
    set seen {}
    for {set index 0} {$index < [llength $left]} {incr index} {
        set column [lindex $left $index]
        set signature [list [dict get $column gate]]
        foreach type {n p} {
            set finger [dict get $column $type]
            lappend signature [expr {$finger eq "" ? "" : [lmap key {left right width length} {dict get $finger $key}]}]
        }
        if {$signature in $seen} continue
        lappend seen $signature
        set rest [lreplace $left $index $index]
        foreach candidate [flips $column] {
            search $rest [linsert $placed end $candidate] best best_cost $tail
        }
    }
}

# GEOMETRY
# Contact to gate. A finger narrower than a contact with its cover gets a
# wider diffusion round the contact, which must keep Gat.d from its poly.
proc cmos::gate_space {rules width} {
    set contact [expr {[rules::get $rules Cnt_a] + 2 * [rules::get $rules Cnt_c]}]
    if {$width < $contact - 1e-6} {
        return [expr {max([rules::get $rules Cnt_f], [rules::get $rules Cnt_c] + [rules::get $rules Gat_d])}]
    }
    return [rules::get $rules Cnt_f]
}

proc cmos::end_extension {rules {width 1e9}} {
    expr {[gate_space $rules $width] + [rules::get $rules Cnt_a] + [rules::get $rules Cnt_c]}
}

# A diffusion net needs a contact unless it only joins two fingers in series.
proc cmos::contacted {netlist fingers net} {
    if {$net in [dict get $netlist ports]} {
        return 1
    }
    set ends 0
    foreach finger $fingers {
        if {[dict get $finger gate] eq $net} {
            return 1
        }
        foreach side {left right} {
            if {[dict get $finger $side] eq $net} {
                incr ends
            }
        }
    }
    return [expr {$ends > 2}]
}

# Gate x of each column, from the left edge of the first diffusion.
proc cmos::place {order rules netlist fingers} {
    set gate_space [rules::get $rules Gat_b]
    set cut [rules::get $rules Cnt_a]
    set cut_gate [rules::get $rules Cnt_f]
    set diff_space [rules::get $rules Act_b]
    set extension [end_extension $rules]

    set xs {}
    set previous ""
    foreach column $order {
        set length [column_length $column]
        if {$previous eq ""} {
            lappend xs [expr {[column_extension $rules $column] + $length / 2}]
            set previous $column
            continue
        }
        set half [expr {([column_length $previous] + $length) / 2}]
        set pitch [expr {$half + $gate_space}]
        foreach type {n p} {
            set before [dict get $previous $type]
            set after [dict get $column $type]
            if {$before eq "" || $after eq ""} {
                continue
            }
            set space_before [gate_space $rules [dict get $before width]]
            set space_after [gate_space $rules [dict get $after width]]
            if {[dict get $before right] ne [dict get $after left]} {
                set need [expr {$half + [end_extension $rules [dict get $before width]] \
                    + [end_extension $rules [dict get $after width]] + $diff_space}]
            } elseif {[contacted $netlist $fingers [dict get $after left]]} {
                set need [expr {$half + $space_before + $cut + $space_after}]
            } else {
                set need [expr {$half + $gate_space}]
            }
            set pitch [expr {max($pitch, $need)}]
        }
        lappend xs [expr {[lindex $xs end] + $pitch}]
        set previous $column
    }
    return $xs
}

proc cmos::column_extension {rules column} {
    set extension 0
    foreach type {n p} {
        set finger [dict get $column $type]
        if {$finger ne ""} {
            set extension [expr {max($extension, [end_extension $rules [dict get $finger width]])}]
        }
    }
    return $extension
}

proc cmos::column_length {column} {
    set length 0
    foreach type {n p} {
        set finger [dict get $column $type]
        if {$finger ne ""} {
            set length [expr {max($length, [dict get $finger length])}]
        }
    }
    return $length
}

# Diffusion rows: runs of neighbouring fingers that share a net, each with the
# nets and x of its source and drain regions.
proc cmos::runs {order xs type} {
    set runs {}
    set run {}
    foreach column $order x $xs {
        set finger [dict get $column $type]
        if {$finger eq ""} {
            if {[llength $run]} {lappend runs $run}
            set run {}
            continue
        }
        if {[llength $run] && [dict get [lindex $run end 0] right] ne [dict get $finger left]} {
            lappend runs $run
            set run {}
        }
        lappend run [list $finger $x]
    }
    if {[llength $run]} {
        lappend runs $run
    }
    return $runs
}

# DRAWING
proc cmos::draw {frame rules netlist} {
    set built [layout $frame $rules $netlist]
    frame::draw $frame [dict get $built sites] $netlist
    shapes::paint [dict get $built layout]
    label_pins [dict get $built layout] [dict get $built pins] $netlist
    return [dict get $built width]
}

# Shapes, pins and width of a cell, before anything is painted. Options:
#   fingers  the fingers to draw, in place of the netlist's
#   order    their columns in order, in place of the search's
#   pins     nets that get a Metal1 pin (default: the ports but the rails)
#   odd      1: an odd number of sites, so a site centre is the middle
#   strict   0: a rail may reach either row
#   metal2   1: straps may run on Metal2 where Metal1 is blocked
#   lift     1: every strap tries Metal2 first, which keeps the channel's
#            Metal1 for trunks (two-layer channel routing)
#   tracks   1: trunks try the Metal1 tracks first, which packs them, and
#            gates that no poly bar joins each get a contact on the trunk
proc cmos::layout {frame rules netlist {options {}}} {
    variable supplies
    variable pins {}
    set options [dict merge [dict create fingers "" order "" odd 0 metal2 0 lift 0 tracks 0 \
        pins [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS)$}] strict 1] $options]
    set fingers [dict get $options fingers]
    if {$fingers eq ""} {
        set fingers [fingers $netlist]
    }
    set order [dict get $options order]
    if {$order eq ""} {
        set order [order [columns $fingers]]
    }
    set xs [place $order $rules $netlist $fingers]

    set cut [rules::get $rules Cnt_a]
    set cut_space [rules::get $rules Cnt_b]
    set cut_diff [rules::get $rules Cnt_c]
    set cut_gate [rules::get $rules Cnt_f]
    set cut_poly [rules::get $rules Cnt_d]
    set cut_to_diff [rules::get $rules Cnt_e]
    set endcap [rules::get $rules Gat_c]
    set m1_space [rules::get $rules M1_b]
    set m1_cover [rules::get $rules M1_c1]
    set poly_space [rules::get $rules Gat_b]
    set poly_diff [rules::get $rules Gat_d]
    set extension [end_extension $rules]
    set diff_side [dict get $frame diff_side]
    set site [dict get $frame site_width]

    # CELL WIDTH
    # Content is centred in a whole number of sites.
    set first [expr {[lindex $xs 0] - [column_length [lindex $order 0]] / 2 - [column_extension $rules [lindex $order 0]]}]
    set last [expr {[lindex $xs end] + [column_length [lindex $order end]] / 2 + [column_extension $rules [lindex $order end]]}]
    set content [expr {$last - $first + 2 * $diff_side}]
    set sites [expr {int(ceil($content / $site - 1e-6))}]
    if {[dict get $options odd] && $sites % 2 == 0} {
        incr sites
    }
    set width [expr {$sites * $site}]
    set shift [template::floor [expr {($width - ($last - $first)) / 2 - $first}] [dict get $frame grid]]
    set xs [lmap x $xs {expr {$x + $shift}}]

    set layout [shapes::new]
    set terminals {}

    # DIFFUSION, GATES AND CONTACTS
    foreach type {n p} {
        foreach run [runs $order $xs $type] {
            # A finger that is wider than its neighbour stops Gat.d short of the
            # neighbour's gate, whose poly runs on past the narrower diffusion.
            for {set index 0} {$index < [llength $run]} {incr index} {
                lassign [lindex $run $index] finger x
                set own [dict get $finger width]
                set half [expr {[dict get $finger length] / 2}]
                lassign [row_span $frame $type $own] y0 y1
                set x0 [expr {$x - $half - [end_extension $rules $own]}]
                set x1 [expr {$x + $half + [end_extension $rules $own]}]
                if {$index > 0} {
                    lassign [lindex $run [expr {$index - 1}]] before x_before
                    set x0 [expr {$x_before + [dict get $before length] / 2}]
                    if {[dict get $before width] < $own - 1e-6} {
                        set x0 [expr {$x0 + $poly_diff}]
                    }
                }
                if {$index < [llength $run] - 1} {
                    lassign [lindex $run [expr {$index + 1}]] after x_after
                    set x1 [expr {$x_after - [dict get $after length] / 2}]
                    if {[dict get $after width] < $own - 1e-6} {
                        set x1 [expr {$x1 - $poly_diff}]
                    }
                }
                shapes::add layout ${type}diff [dict get $finger left] $x0 $y0 $x1 $y1
                shapes::add layout poly [dict get $finger gate] [expr {$x - $half}] [expr {$y0 - $endcap}] \
                    [expr {$x + $half}] [expr {$y1 + $endcap}]
            }

            # source and drain regions: left end, between fingers, right end
            set regions {}
            lassign [lindex $run 0] finger x
            set own [dict get $finger width]
            lappend regions [list [dict get $finger left] \
                [expr {$x - [dict get $finger length] / 2 - [gate_space $rules $own] - $cut / 2}] $own]
            for {set index 1} {$index < [llength $run]} {incr index} {
                lassign [lindex $run [expr {$index - 1}]] before x_before
                lassign [lindex $run $index] after x_after
                set net [dict get $after left]
                if {![contacted $netlist $fingers $net]} continue
                set from [expr {$x_before + [dict get $before length] / 2 + [gate_space $rules [dict get $before width]]}]
                set to [expr {$x_after - [dict get $after length] / 2 - [gate_space $rules [dict get $after width]]}]
                set centre [template::floor [expr {($from + $to) / 2}] [dict get $frame grid]]
                lappend regions [list $net $centre [expr {min([dict get $before width], [dict get $after width])}]]
            }
            lassign [lindex $run end] finger x
            set own [dict get $finger width]
            lappend regions [list [dict get $finger right] \
                [expr {$x + [dict get $finger length] / 2 + [gate_space $rules $own] + $cut / 2}] $own]

            set contact [expr {$cut + 2 * $cut_diff}]
            foreach region $regions {
                lassign $region net x height
                if {$height < $contact - 1e-6} {
                    set height $contact
                    lassign [row_span $frame $type $height] y0 y1
                    shapes::add layout ${type}diff $net [expr {$x - $cut / 2 - $cut_diff}] $y0 \
                        [expr {$x + $cut / 2 + $cut_diff}] $y1
                }
                lassign [row_span $frame $type $height] y0 y1
                set cuts [cut_column [expr {$y0 + $cut_diff}] [expr {$y1 - $cut_diff}] $cut $cut_space [dict get $frame grid]]
                foreach y $cuts {
                    shapes::add layout ${type}dc $net [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
                        [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
                }
                set bottom [expr {[lindex $cuts 0] - $cut / 2 - $m1_cover}]
                set top [expr {[lindex $cuts end] + $cut / 2 + $m1_cover}]
                shapes::add layout metal1 $net [expr {$x - $cut / 2}] $bottom [expr {$x + $cut / 2}] $top
                lappend terminals [list $net $type $x $bottom $top]
            }
        }
    }

    # SUPPLY STRAPS
    # VSS runs down to its rail and VDD up to its own. A CMOS cell has VSS
    # only on N and VDD only on P; the header of a BBL gate has VDD on N.
    set height [dict get $frame height]
    set context [dict create width $width options $options frame $frame]
    foreach terminal $terminals {
        lassign $terminal net type x bottom top
        if {$net ni [dict values $supplies]} continue
        if {$net ne [dict get $supplies $type] && [dict get $options strict]} {
            return -code error "cmos: $net reaches a [string toupper $type]MOS source or drain"
        }
        if {$net eq [dict get $supplies $type]} {
            if {$net eq "VSS"} {
                set straps [list [list metal1 [expr {$x - $cut / 2}] 0 [expr {$x + $cut / 2}] $bottom]]
            } else {
                set straps [list [list metal1 [expr {$x - $cut / 2}] $top [expr {$x + $cut / 2}] $height]]
            }
        } else {
            # a rail across the other row rises on Metal2, over the trunks
            # the via on the rail stays inside the cell by Mn.b/2, so rows
            # that share the rail never bring two of them together
            set reach [expr {[rules::get $rules Mn_b] / 2 + ([rules::get $rules V1_a] + 2 * [rules::get $rules V1_c1]) / 2}]
            set rail [expr {$net eq "VSS" ? $reach : $height - $reach}]
            set middle [template::floor [expr {($bottom + $top) / 2}] [dict get $frame grid]]
            set straps [metal2_strap $rules $x $middle $rail]
        }
        foreach strap $straps {
            shapes::add layout {*}[linsert $strap 1 $net]
        }
    }

    # POLY THROUGH THE CHANNEL
    foreach column $order x $xs {
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n eq "" || $p eq ""} continue
        set half [expr {[column_length $column] / 2}]
        set top [expr {[lindex [row_span $frame n [dict get $n width]] 1] + $endcap}]
        set bottom [expr {[lindex [row_span $frame p [dict get $p width]] 0] - $endcap}]
        shapes::add layout poly [dict get $column gate] [expr {$x - $half}] $top [expr {$x + $half}] $bottom
    }

    # SIGNAL NETS
    # Least freedom first: nets of sources and drains only, then nets that
    # also drive a gate, then inputs, whose gate contact can go anywhere.
    set gated [lsort -unique [lmap column $order {dict get $column gate}]]
    set drained [lsort -unique [lmap terminal $terminals {lindex $terminal 0}]]
    set nets {}
    foreach group {0 1 2} {
        foreach net [signal_nets $netlist $fingers] {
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
        lappend jobs [list $net $ends $gate_columns]
    }
    variable tries 0
    variable failed ""
    variable deepest 0
    if {![route_all layout $rules $context $jobs 0]} {
        return -code error "cmos: no routing found after $tries tries, at best stuck at $failed ([lsearch -index 0 $jobs $failed] of [llength $jobs] nets routed)"
    }

    return [dict create layout $layout pins $pins sites $sites width $width]
}

proc cmos::row_span {frame type width} {
    if {$type eq "n"} {
        set y0 [dict get $frame ngate_bottom]
        return [list $y0 [expr {$y0 + $width}]]
    }
    set y1 [dict get $frame pdiff_top]
    return [list [expr {$y1 - $width}] $y1]
}

# Centres of a column of cuts at minimum pitch, centred between y0 and y1.
proc cmos::cut_column {y0 y1 size space grid} {
    set ys [paint::cut_centres $y0 $y1 $size $space]
    if {![llength $ys]} {
        return -code error "cmos: no contact fits in a diffusion [expr {$y1 - $y0}] um high"
    }
    return $ys
}

# A pin takes a Via1 with its one-direction cover and meets M1.d.
proc cmos::pin_size {rules} {
    set via [rules::get $rules V1_a]
    set narrow [expr {$via + 2 * [rules::get $rules V1_c]}]
    set long [expr {$via + 2 * [rules::get $rules V1_c1]}]
    set long [expr {max($long, [rules::get $rules M1_d] / $narrow)}]
    return [list $narrow [template::ceil $long 0.005]]
}

proc cmos::signal_nets {netlist fingers} {
    variable supplies
    set nets {}
    foreach finger $fingers {
        foreach key {gate left right} {
            set net [dict get $finger $key]
            if {$net ni [dict values $supplies] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return [lsort $nets]
}

# ROUTING
# Keep-outs from the cell sides, so that abutted cells keep their spacing.
proc cmos::inside {box width layer rules} {
    lassign $box x0 y0 x1 y1
    set space [dict create metal1 M1_b metal2 Mn_b poly Gat_b]
    set keep [expr {[rules::get $rules [dict get $space $layer]] / 2}]
    expr {$x0 >= $keep - 1e-6 && $x1 <= $width - $keep + 1e-6}
}

# Shapes of NET clear of other nets and of the cell sides.
proc cmos::clear {layout net shapes context rules} {
    set width [dict get $context width]
    set m1_space [rules::get $rules M1_b]
    set poly_space [rules::get $rules Gat_b]
    set poly_diff [expr {max([rules::get $rules Gat_d], [rules::get $rules Cnt_e] - [rules::get $rules Cnt_d])}]
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        set box [list $x0 $y0 $x1 $y1]
        if {$layer eq "via1"} continue
        if {![inside $box $width $layer $rules]} {
            return 0
        }
        if {$layer eq "metal1"} {
            if {[llength [shapes::conflicts $layout metal1 $net $box $m1_space]]} {return 0}
        } elseif {$layer eq "metal2"} {
            if {[llength [shapes::conflicts $layout metal2 $net $box [rules::get $rules Mn_b]]]} {return 0}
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

# Via1 with its Metal1 and Metal2 covers, the long cover along DIRECTION.
# With area, the Metal1 cover alone meets M1.d, for a contact strap that
# is too small to.
proc cmos::via {rules x y direction {area 0}} {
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

# A vertical Metal2 strap from a contact strap at (x, from) to a trunk at
# (x, to), with a Via1 at each end, its long Metal1 cover along each.
proc cmos::metal2_strap {rules x from to} {
    set half [expr {([rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]) / 2}]
    set shapes [concat [via $rules $x $from y 1] [via $rules $x $to x]]
    lappend shapes [list metal2 [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]]
    return $shapes
}

# Channel between the N and P diffusion, where gate contacts and trunks go.
proc cmos::channel {layout} {
    set low 0
    set high 1e9
    foreach shape $layout {
        lassign $shape layer net x0 y0 x1 y1
        if {$layer eq "ndiff"} {set low [expr {max($low, $y1)}]}
        if {$layer eq "pdiff"} {set high [expr {min($high, $y0)}]}
    }
    return [list $low $high]
}

# Offsets 0, +g, -g, +2g ... up to limit.
proc cmos::steps {limit grid} {
    set values {0.0}
    for {set k 1} {$k * $grid <= $limit + 1e-9} {incr k} {
        lappend values [expr {$k * $grid}] [expr {-$k * $grid}]
    }
    return $values
}

# Shapes of a gate contact at (cx, cy) for a gate column at x.
proc cmos::gate_contact {rules x half cx cy pin} {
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

# Poly that carries a gate column on to row y, where its own poly stops
# at the endcap of a lone N or P finger.
proc cmos::gate_reach {frame rules column x y} {
    set half [expr {[column_length $column] / 2}]
    set pad [expr {[rules::get $rules Cnt_a] / 2 + [rules::get $rules Cnt_d]}]
    set endcap [rules::get $rules Gat_c]
    set n [dict get $column n]
    set p [dict get $column p]
    set shapes {}
    if {$n ne "" && $p eq ""} {
        set top [expr {[lindex [row_span $frame n [dict get $n width]] 1] + $endcap}]
        if {$y + $pad > $top} {
            lappend shapes [list poly [expr {$x - $half}] $top [expr {$x + $half}] [expr {$y + $pad}]]
        }
    } elseif {$p ne "" && $n eq ""} {
        set bottom [expr {[lindex [row_span $frame p [dict get $p width]] 0] - $endcap}]
        if {$y - $pad < $bottom} {
            lappend shapes [list poly [expr {$x - $half}] [expr {$y - $pad}] [expr {$x + $half}] $bottom]
        }
    }
    return $shapes
}

proc cmos::commit {layoutVar net candidate} {
    upvar 1 $layoutVar layout
    foreach shape $candidate {
        shapes::add layout {*}[linsert $shape 1 $net]
    }
}

# ROUTER
# Nets are routed in turn, each on the first of a few candidate rows that is
# clear. When a net finds none, the nets before it try their next rows. The
# search stops after a fixed number of tries.
namespace eval cmos {
    variable choices 10
    variable budget 20000
    variable step 0.02     ;# search step of rows and contact offsets
}

proc cmos::route_all {layoutVar rules context jobs index} {
    upvar 1 $layoutVar layout
    variable pins
    variable tries
    variable budget
    variable failed
    if {$index == [llength $jobs]} {
        return 1
    }
    lassign [lindex $jobs $index] net ends gate_columns
    set saved_layout $layout
    set saved_pins $pins
    set moves [route_net layout $rules $context $net $ends $gate_columns]
    variable deepest
    if {![llength $moves] && $index >= $deepest} {
        set deepest $index
        set failed $net
    }
    foreach move $moves {
        if {[incr tries] > $budget} {
            return 0
        }
        lassign $move shapes pin
        set layout $saved_layout
        foreach shape [dict get [lindex $move 0] bar] {
            shapes::add layout {*}[linsert $shape 1 $net]
        }
        commit layout $net [dict get [lindex $move 0] shapes]
        set pins $saved_pins
        if {$pin ne ""} {
            lappend pins [list $net {*}$pin]
        }
        if {[route_all layout $rules $context $jobs [expr {$index + 1}]]} {
            return 1
        }
    }
    set layout $saved_layout
    set pins $saved_pins
    return 0
}

# Candidate moves of one net, best first: each {{bar SHAPES shapes SHAPES} PIN}.
proc cmos::route_net {layoutVar rules context net ends gate_columns} {
    upvar 1 $layoutVar layout
    variable choices
    set moves {}
    set bar {}
    set frame [dict get $context frame]
    set width [dict get $context width]
    set options [dict get $context options]
    set grid [dict get $frame grid]
    set cut [rules::get $rules Cnt_a]
    set cut_to_diff [rules::get $rules Cnt_e]
    set strap [expr {[rules::get $rules M1_a] / 2}]
    # a via on a contact strap sits this far inside its end, so that its
    # larger Metal1 cover grows over the strap rather than into the channel
    set sink [expr {([lindex [pin_size $rules] 1] - [rules::get $rules V1_a] - 2 * [rules::get $rules V1_c1]) / 2}]
    set pin [pin_size $rules]
    lassign $pin pin_narrow pin_long
    set port [expr {$net in [dict get $options pins]}]
    lassign [channel $layout] low high
    set middle [expr {($low + $high) / 2}]
    set reach [dict get $frame m1_pitch]

    if {![llength $ends] && !$port} {
        return [list [list [dict create bar {} shapes {}] ""]]
    }

    # POLY BAR
    # Gates of one net are joined by a poly bar across the channel, which
    # passes under Metal1 straps, so the net needs one gate contact.
    if {[llength $gate_columns] > 1} {
        set half [expr {[column_length [lindex $gate_columns 0 0]] / 2}]
        set x0 [expr {[lindex $gate_columns 0 1] - $half}]
        set x1 [expr {[lindex $gate_columns end 1] + $half}]
        set spread [expr {[dict get $options tracks] ? [dict get $frame height] / 2 - [dict get $frame m1_pitch] : ($high - $low) / 2}]
        foreach dy [steps $spread $grid] {
            set y [template::floor [expr {$middle + $dy}] $grid]
            set strip [list poly $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]
            if {![dict get $options tracks] && ([lindex $strip 2] < $low || [lindex $strip 4] > $high)} continue
            set shapes [list $strip]
            foreach entry $gate_columns {
                lappend shapes {*}[gate_reach $frame $rules {*}$entry $y]
            }
            if {![clear $layout $net $shapes $context $rules]} continue
            set layout_with_bar $layout
            commit layout_with_bar $net $shapes
            set bar $shapes
            set bar_row $y
            set gate_columns [lrange $gate_columns 0 0]
            break
        }
    }
    # gates that no bar joins each get a contact on the trunk
    set extra_columns [lrange $gate_columns 1 end]
    if {[llength $extra_columns] && ![dict get $options tracks]} {
        return {}
    }
    if {[info exists layout_with_bar]} {
        set layout $layout_with_bar
    }

    # CANDIDATE ROWS
    # Trunks and gate contacts go on the template's Metal1 tracks, nearest
    # the middle of the channel first, then half way between two tracks,
    # then anywhere on the search step. A gate contact keeps Cnt.e from the
    # diffusion.
    set lowest [expr {$low + $cut_to_diff + $cut / 2}]
    set highest [expr {$high - $cut_to_diff - $cut / 2}]
    set pitch [dict get $frame m1_pitch]
    set height [dict get $frame height]
    set wide [dict get $options tracks]
    set bottom [expr {$wide ? $pitch : $low}]
    set top [expr {$wide ? $height - $pitch : $high}]
    variable step
    set lattices [expr {[dict get $options tracks] ? [list $pitch [expr {$pitch / 2}]] : [list $step]}]
    set rows {}
    foreach lattice $lattices {
        set found {}
        for {set k [expr {int(ceil($bottom / $lattice - 1e-6))}]} {$k * $lattice <= $top + 1e-6} {incr k} {
            set y [template::floor [expr {$k * $lattice}] $grid]
            if {$y in $rows} continue
            # with tracks, a gate contact anywhere clear of the diffusion will do
            if {[llength $gate_columns] && ![dict get $options tracks] && ($y < $lowest - 1e-6 || $y > $highest + 1e-6)} continue
            lappend found [list [expr {abs($y - $middle)}] $y]
        }
        lappend rows {*}[lmap entry [lsort -real -index 0 $found] {lindex $entry 1}]
    }
    set columns [lmap end $ends {lindex $end 2}]
    foreach entry $extra_columns {
        lappend columns [lindex $entry 1]
    }
    if {![llength $columns] && [llength $gate_columns]} {
        lappend columns [lindex $gate_columns 0 1]
    }
    set columns [lsort -unique -real $columns]

    # GATE ONLY: a contact whose Metal1 pad is the pin
    if {![llength $ends] && ![llength $extra_columns]} {
        lassign [lindex $gate_columns 0] column x
        set half [expr {[column_length $column] / 2}]
        foreach dx [steps [expr {2 * $reach}] $grid] {
            foreach y $rows {
                set candidate [gate_contact $rules $x $half [expr {$x + $dx}] $y $pin]
                lappend candidate {*}[gate_reach $frame $rules $column $x $y]
                if {![clear $layout $net [lsearch -all -inline -not -index 0 $candidate pc] $context $rules]} continue
                lappend moves [list [dict create bar $bar shapes $candidate] [lrange [lindex $candidate 2] 1 end]]
                if {[llength $moves] >= $choices} {
                    return $moves
                }
                break
            }
        }
        return $moves
    }

    # SOURCES AND DRAINS IN ONE COLUMN, NO GATE: a straight strap
    if {![llength $gate_columns] && [llength $columns] == 1} {
        set x [lindex $columns 0]
        set bottom [tcl::mathfunc::min {*}[lmap end $ends {lindex $end 3}]]
        set top [tcl::mathfunc::max {*}[lmap end $ends {lindex $end 4}]]
        if {$top - $bottom < $pin_long} {
            set bottom [expr {($top + $bottom - $pin_long) / 2}]
            set top [expr {$bottom + $pin_long}]
        }
        set half [expr {($port ? $pin_narrow : $cut) / 2}]
        set box [list metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
        if {![clear $layout $net [list $box] $context $rules]} {
            return {}
        }
        return [list [list [dict create bar $bar shapes [list $box]] [expr {$port ? [lrange $box 1 end] : ""}]]]
    }

    # EDGE ROWS
    # With lift, a net that drives no gate may run on Metal2 along the top or
    # the bottom edge, where no Metal2 strap reaches. The row keeps Mn.b/2
    # from the edge, for the flipped row beyond it.
    if {[dict get $options lift] && ![llength $gate_columns] && [llength $ends] > 1} {
        set half2 [expr {([rules::get $rules V1_a] + 2 * [rules::get $rules Mn_c]) / 2}]
        set keep [expr {[rules::get $rules Mn_b] / 2}]
        set height [dict get $frame height]
        foreach y [list [expr {$keep + $half2}] [expr {$height - $keep - $half2}]] {
            set x0 [expr {[tcl::mathfunc::min {*}[lmap end $ends {lindex $end 2}]] - $half2}]
            set x1 [expr {[tcl::mathfunc::max {*}[lmap end $ends {lindex $end 2}]] + $half2}]
            set candidate [list [list metal2 $x0 [expr {$y - $half2}] $x1 [expr {$y + $half2}]]]
            foreach end $ends {
                lassign $end name type x bottom top
                set landing [expr {$y > $top ? $top - $sink : $bottom + $sink}]
                lappend candidate {*}[via $rules $x $landing y 1]
                lappend candidate [list metal2 [expr {$x - $half2}] [expr {min($y, $landing)}] \
                    [expr {$x + $half2}] [expr {max($y, $landing)}]]
            }
            if {[clear $layout $net $candidate $context $rules]} {
                lappend moves [list [dict create bar {} shapes $candidate] ""]
            }
        }
    }

    # TRUNK: a horizontal Metal1 run on one row, a strap from every source and
    # drain, and the gate contact, if any, on the trunk itself. The trunk is
    # the pin, so a gate contact inside it needs only the contact's cover.
    set pad [list [expr {$cut + 2 * [rules::get $rules M1_c]}] [expr {$cut + 2 * [rules::get $rules M1_c1]}]]
    set offsets {0.0}
    if {[llength $gate_columns]} {
        lassign [lindex $gate_columns 0] column gate_x
        set half [expr {[column_length $column] / 2}]
        set offsets [expr {[dict get $options tracks] ? [steps $reach [expr {2 * $step}]] : [steps [expr {2 * $reach}] $grid]}]
    }
    set rise [expr {$port ? $pin_narrow / 2 : $strap}]
    set taken {}
    set core_x0 [expr {[tcl::mathfunc::min {*}$columns] - $strap}]
    set core_x1 [expr {[tcl::mathfunc::max {*}$columns] + $strap}]
    foreach y $rows {
        # candidates on rows a Metal1 pitch apart, so a retry really differs
        set near 0
        foreach row $taken {
            if {abs($row - $y) < [dict get $frame m1_pitch] / 2} {set near 1}
        }
        if {$near} continue
        set core [list metal1 $core_x0 [expr {$y - $rise}] $core_x1 [expr {$y + $rise}]]
        if {![clear $layout $net [list $core] $context $rules]} continue

        # each source or drain reaches the trunk on Metal1, or on Metal2
        # where a Metal1 strap would cut another net's trunk. Where Metal2 is
        # allowed, a strap longer than a track pitch is first tried on it,
        # because a long Metal1 strap walls off the channel for later nets.
        set variants {}
        foreach prefer [expr {[dict get $options metal2] ? {metal2 metal1} : {metal1}}] {
            set straps {}
            set reached 1
            foreach end $ends {
                lassign $end name type x bottom top
                set straight [list metal1 [expr {$x - $strap}] [expr {min($y - $strap, $bottom)}] \
                    [expr {$x + $strap}] [expr {max($y + $strap, $top)}]]
                set landing [expr {$y > $top ? $top - $sink : $bottom + $sink}]
                set lifted [metal2_strap $rules $x $landing $y]
                set long [expr {[dict get $options lift] || [lindex $straight 4] - [lindex $straight 2] > $pitch + 2 * $strap}]
                set order [expr {$prefer eq "metal2" && $long ? [list $lifted [list $straight]] : [list [list $straight] $lifted]}]
                set done 0
                foreach option $order {
                    if {$option eq $lifted && ![dict get $options metal2]} continue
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
        if {![llength $variants]} continue

        foreach straps $variants {
        foreach dx $offsets {
            set candidate {}
            set xs $columns
            if {[llength $gate_columns]} {
                set candidate [gate_contact $rules $gate_x $half [expr {$gate_x + $dx}] $y $pad]
                lappend candidate {*}[gate_reach $frame $rules $column $gate_x $y]
                lappend xs [expr {$gate_x + $dx}]
                foreach entry $extra_columns {
                    lassign $entry other other_x
                    set other_half [expr {[column_length $other] / 2}]
                    lappend candidate {*}[gate_contact $rules $other_x $other_half $other_x $y $pad]
                    lappend candidate {*}[gate_reach $frame $rules $other $other_x $y]
                    lappend xs $other_x
                }
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $strap}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + $strap}]
            set trunk [list metal1 $x0 [expr {$y - $rise}] $x1 [expr {$y + $rise}]]
            lappend candidate $trunk
            if {![clear $layout $net [lsearch -all -inline -not -index 0 $candidate pc] $context $rules]} continue
            lappend candidate {*}$straps
            lappend moves [list [dict create bar $bar shapes $candidate] [expr {$port ? [lrange $trunk 1 end] : ""}]]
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

proc cmos::label_pins {layout pins netlist} {
    set ports [dict get $netlist ports]
    foreach pin $pins {
        lassign $pin net x0 y0 x1 y1
        set class input
        foreach shape $layout {
            if {[lindex $shape 1] eq $net && [lindex $shape 0] in {ndc pdc}} {
                set class output
                break
            }
        }
        paint::pin $net [expr {[lsearch -exact $ports $net] + 1}] $class signal metal1 $x0 $y0 $x1 $y1
    }
}
