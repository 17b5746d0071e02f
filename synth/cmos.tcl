namespace eval cmos {
    variable supplies {n VSS p VDD}
    variable most_columns 10        ;# largest column search
    variable most_steps 200000      ;# search steps before the best order so far is kept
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
    variable most_columns
    if {[llength $columns] > $most_columns} {
        return -code error "cmos: [llength $columns] gate columns are more than the $most_columns that the search takes"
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

proc cmos::search {left placed best_name cost_name {tail {}}} {
    upvar 1 $best_name best $cost_name best_cost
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
    variable most_steps
    if {[incr visited] > $most_steps && $best ne ""} {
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
    set diff_space [rules::get $rules Act_b]

    set xs {}
    set previous ""
    set last {}
    foreach column $order {
        set length [column_length $column]
        if {$previous eq ""} {
            lappend xs [expr {[column_extension $rules $column] + $length / 2}]
            set previous $column
            remember_last last $column [lindex $xs end]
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
        if {[dict exists $column space]} {
            set pitch [expr {$pitch + [dict get $column space]}]
        }
        # past a column with no finger in one row, that row's diffusion is
        # broken, and its last finger keeps Act.b from the next one
        foreach type {n p} {
            set after [dict get $column $type]
            if {[dict get $previous $type] ne "" || $after eq "" || ![dict exists $last $type]} continue
            lassign [dict get $last $type] before x_before
            set need [expr {([dict get $before length] + [dict get $after length]) / 2 \
                + [end_extension $rules [dict get $before width]] + [end_extension $rules [dict get $after width]] \
                + $diff_space - ([lindex $xs end] - $x_before)}]
            set pitch [expr {max($pitch, $need)}]
        }
        lappend xs [expr {[lindex $xs end] + $pitch}]
        set previous $column
        remember_last last $column [lindex $xs end]
    }
    return $xs
}

proc cmos::remember_last {last_name column x} {
    upvar 1 $last_name last
    foreach type {n p} {
        if {[dict get $column $type] ne ""} {
            dict set last $type [list [dict get $column $type] $x]
        }
    }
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
proc cmos::draw {frame rules netlist {plan {}}} {
    paint_cell $frame [layout $frame $rules $netlist [planned_options $netlist $plan]] $netlist
}

# PLANNED CELLS
# A plan gives the columns of the whole cell, read as for a BBL half, and
# the cell is routed in the two-layer mode with the plan's rows.
proc cmos::planned_options {netlist plan} {
    if {![llength $plan]} {
        return {}
    }
    set fingers [fingers $netlist]
    set options [dict create fingers $fingers order [bbl::planned_half $fingers $plan] \
        metal2_straps 1 metal2_first 1 track_rows 1]
    return [dict merge $options [dict remove $plan columns]]
}

# Paints a built cell in its frame and labels its pins. Returns the width.
proc cmos::paint_cell {frame built netlist} {
    frame::draw $frame [dict get $built sites] $netlist
    shapes::paint [dict get $built layout]
    label_pins [dict get $built layout] [dict get $built pins] $netlist
    return [dict get $built width]
}

# LAYOUT
# Shapes, pins and width of a cell, before anything is painted.
proc cmos::layout {frame rules netlist {options {}}} {
    set defaults [dict create \
        fingers       "" \
        order         "" \
        pins          [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS)$}] \
        odd_sites     0 \
        cross_rails   0 \
        metal2_straps 0 \
        metal2_first  0 \
        track_rows    0 \
        metal3        {} \
        pad_floor     0 \
        fine_rows     0 \
        rows          {} \
        axis_pins     {}]
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            return -code error "cmos: unknown layout option $key (known: [join [dict keys $defaults] {, }])"
        }
    }
    set options [dict merge $defaults $options]

    # FINGERS AND COLUMNS
    set fingers [dict get $options fingers]
    if {$fingers eq ""} {
        set fingers [fingers $netlist]
    }
    set order [dict get $options order]
    if {$order eq ""} {
        set order [order [columns $fingers]]
    }
    set xs [place $order $rules $netlist $fingers]

    # CELL WIDTH
    lassign [fit $frame $rules $order $xs [dict get $options odd_sites]] sites width xs

    # DIFFUSION, GATES AND CONTACTS
    set layout [shapes::new]
    set terminals [devices layout $frame $rules $netlist $fingers $order $xs]

    # SUPPLY STRAPS
    supply_straps layout $frame $rules $terminals [dict get $options cross_rails]

    # POLY THROUGH THE CHANNEL
    channel_poly layout $frame $rules $order $xs

    # SIGNAL NETS
    set context [dict create width $width options $options frame $frame axis_pins {}]
    dict for {net span} [dict get $options axis_pins] {
        dict set context axis_pins $net [list [expr {$width / 2}] {*}$span]
    }
    set jobs [route::jobs $netlist $fingers $order $xs $terminals]
    foreach key {metal3 rows} {
        foreach net [dict keys [dict get $options $key]] {
            if {[lsearch -index 0 -exact $jobs $net] < 0} {
                return -code error "cmos: $key names $net, which is no signal net of [dict get $netlist cell]"
            }
        }
    }
    set first {}
    foreach net [dict keys [dict get $options metal3]] {
        lappend first {*}[lsearch -all -inline -index 0 -exact $jobs $net]
    }
    set rest [lmap job $jobs {expr {[dict exists [dict get $options metal3] [lindex $job 0]] ? [continue] : $job}}]
    set pins [route::run layout $rules $context [concat $first $rest]]

    return [dict create layout $layout pins $pins sites $sites width $width]
}

# Sites of the cell and gate x shifted so that the content is centred in
# a whole number of sites: {sites width xs}.
proc cmos::fit {frame rules order xs odd} {
    set site [dict get $frame site_width]
    set first [expr {[lindex $xs 0] - [column_length [lindex $order 0]] / 2 - [column_extension $rules [lindex $order 0]]}]
    set last [expr {[lindex $xs end] + [column_length [lindex $order end]] / 2 + [column_extension $rules [lindex $order end]]}]
    set content [expr {$last - $first + 2 * [dict get $frame diff_side]}]
    set sites [expr {int(ceil($content / $site - 1e-6))}]
    if {$odd && $sites % 2 == 0} {
        incr sites
    }
    set width [expr {$sites * $site}]
    set shift [template::floor [expr {($width - ($last - $first)) / 2 - $first}] [dict get $frame grid]]
    return [list $sites $width [lmap x $xs {expr {$x + $shift}}]]
}

# Diffusion, poly and contacted source and drain regions of every run.
# Returns the terminals, each {net type x bottom top} of its contact strap.
proc cmos::devices {layout_name frame rules netlist fingers order xs} {
    upvar 1 $layout_name layout
    set cut [rules::get $rules Cnt_a]
    set cut_space [rules::get $rules Cnt_b]
    set cut_diff [rules::get $rules Cnt_c]
    set endcap [rules::get $rules Gat_c]
    set m1_cover [rules::get $rules M1_c1]
    set poly_diff [rules::get $rules Gat_d]
    set terminals {}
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
    return $terminals
}

# VSS runs down to its rail and VDD up to its own. A CMOS cell has VSS
# only on N and VDD only on P; the header of a BBL gate has VDD on N.
proc cmos::supply_straps {layout_name frame rules terminals cross_rails} {
    upvar 1 $layout_name layout
    variable supplies
    set cut [rules::get $rules Cnt_a]
    set height [dict get $frame height]
    foreach terminal $terminals {
        lassign $terminal net type x bottom top
        if {$net ni [dict values $supplies]} continue
        if {$net ne [dict get $supplies $type] && !$cross_rails} {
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
            set straps [route::metal2_strap $rules $x $middle $rail]
        }
        route::commit layout $net $straps
    }
}

# Poly of a column with both an N and a P finger runs across the channel.
proc cmos::channel_poly {layout_name frame rules order xs} {
    upvar 1 $layout_name layout
    set endcap [rules::get $rules Gat_c]
    foreach column $order x $xs {
        set n [dict get $column n]
        set p [dict get $column p]
        if {$n eq "" || $p eq ""} continue
        set half [expr {[column_length $column] / 2}]
        set top [expr {[lindex [row_span $frame n [dict get $n width]] 1] + $endcap}]
        set bottom [expr {[lindex [row_span $frame p [dict get $p width]] 0] - $endcap}]
        shapes::add layout poly [dict get $column gate] [expr {$x - $half}] $top [expr {$x + $half}] $bottom
    }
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

proc cmos::label_pins {layout pins netlist} {
    set ports [dict get $netlist ports]
    foreach pin $pins {
        set layer metal1
        if {[llength $pin] == 6} {
            set layer [lindex $pin 1]
            set pin [lreplace $pin 1 1]
        }
        lassign $pin net x0 y0 x1 y1

        # without the schematic's direction, a pin on a source or drain is an output
        set class input
        foreach shape $layout {
            if {[lindex $shape 1] eq $net && [lindex $shape 0] in {ndc pdc}} {
                set class output
                break
            }
        }
        if {[dict exists $netlist directions $net]} {
            set class [dict get $netlist directions $net]
        }
        paint::pin $net [expr {[lsearch -exact $ports $net] + 1}] $class signal $layer $x0 $y0 $x1 $y1
    }
}
