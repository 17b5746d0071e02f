namespace eval pc_charge_post {
    # Input count of each cell under test. Bit k of a state is its input k in
    # port order (D0, D1, S for the mux).
    variable inputs {el_bbl_mux2_x1 3 el_bbl_buf_x1 1}
    variable columns {cycle previous current pc pcb vdd kit y_level kit_level}
}

proc pc_charge_post::output {cell state} {
    switch -- $cell {
        el_bbl_mux2_x1 {
            expr {($state >> 2) & 1 ? ($state >> 1) & 1 : $state & 1}
        }
        el_bbl_buf_x1 {
            expr {$state & 1}
        }
        default {
            error "no function known for $cell"
        }
    }
}

# 1 if the data inputs of the state are equal, 0 if not, and empty for a
# cell with a single data input
proc pc_charge_post::orbit {cell state} {
    switch -- $cell {
        el_bbl_mux2_x1 {
            expr {($state & 1) == (($state >> 1) & 1)}
        }
        el_bbl_buf_x1 {
            return ""
        }
        default {
            error "no input orbits known for $cell"
        }
    }
}

proc pc_charge_post::charge {row name} {
    if {$name eq "supply"} {
        return [expr {[dict get $row pc] + [dict get $row pcb] + [dict get $row vdd]}]
    }
    dict get $row $name
}

# CHARGE LINES
# Returns a list of rows, each a dict keyed by the column names, in cycle
# order. Any line or set of lines that cannot be a whole measurement is an
# error.
proc pc_charge_post::parse {text cell} {
    variable inputs
    variable columns
    if {![dict exists $inputs $cell]} {
        error "no input count known for $cell"
    }
    set states [expr {1 << [dict get $inputs $cell]}]

    # FORMAT OF EACH LINE
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^\s*CHARGE\M} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns] + 1} {
            error "garbled line: $line"
        }
        set row {}
        foreach name $columns value [lrange $fields 1 end] {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "garbled line: $line"
            }
            dict set row $name $value
        }
        foreach name {cycle previous current} {
            set value [dict get $row $name]
            if {![string is integer -strict $value] || $value < 0} {
                error "garbled line: $line"
            }
        }
        foreach name {previous current} {
            if {[dict get $row $name] >= $states} {
                error "state [dict get $row $name] out of range for $cell: $line"
            }
        }
        foreach name {pc pcb vdd kit} {
            if {[dict get $row $name] < 0} {
                error "negative charge, which a positive part cannot give: $line"
            }
        }
        lappend rows $row
    }

    # EVERY TRANSITION EXACTLY ONCE
    set seen {}
    foreach row $rows {
        set key "[dict get $row previous] -> [dict get $row current]"
        if {[dict exists $seen $key]} {
            error "transition $key printed twice (cycles [dict get $seen $key] and [dict get $row cycle])"
        }
        dict set seen $key [dict get $row cycle]
    }
    set missing {}
    for {set previous 0} {$previous < $states} {incr previous} {
        for {set current 0} {$current < $states} {incr current} {
            if {![dict exists $seen "$previous -> $current"]} {
                lappend missing "$previous -> $current"
            }
        }
    }
    if {[llength $missing]} {
        error "[llength $missing] of [expr {$states * $states}] transitions missing: [join [lrange $missing 0 7] {, }]"
    }

    # ONE UNBROKEN RUN OF CYCLES
    set rows [lsort -command [list apply {{a b} {
        expr {[dict get $a cycle] - [dict get $b cycle]}
    }}] $rows]
    set before {}
    foreach row $rows {
        if {$before ne ""} {
            if {[dict get $row cycle] != [dict get $before cycle] + 1} {
                error "cycle [dict get $row cycle] follows cycle [dict get $before cycle]"
            }
            if {[dict get $row previous] != [dict get $before current]} {
                error "cycle [dict get $row cycle] starts from state [dict get $row previous], but cycle [dict get $before cycle] ended in [dict get $before current]"
            }
        }
        set before $row
    }

    # OUTPUTS HOLD THE STATE OF THEIR ROW
    # A row whose outputs disagree with its state was measured in the wrong
    # cycle, or the cell failed, and its charges are not that transition's.
    foreach row $rows {
        set sense [expr {2 * [output $cell [dict get $row current]] - 1}]
        if {$sense * [dict get $row y_level] < 0.5} {
            error "cycle [dict get $row cycle]: the boosted output difference is [dict get $row y_level] of the supply for state [dict get $row current]"
        }
        if {$sense * ([dict get $row kit_level] - 0.5) <= 0} {
            error "cycle [dict get $row cycle]: the kit cell's output is [dict get $row kit_level] of the supply for state [dict get $row current]"
        }
    }
    return $rows
}

# SPREADS, MEANS AND RATIOS
# Returns the figures as a dict, and the transitions at the extremes as a
# second dict of text.
proc pc_charge_post::figures {rows} {
    set figures {}
    set extremes {}
    foreach name {pc pcb vdd supply kit} {
        set least {}
        set greatest {}
        set sum 0.0
        foreach row $rows {
            set value [charge $row $name]
            set where "[dict get $row previous] -> [dict get $row current]"
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $where]
            }
            if {$greatest eq "" || $value > [lindex $greatest 0]} {
                set greatest [list $value $where]
            }
            set sum [expr {$sum + $value}]
        }
        dict set figures ${name}_spread_fc [expr {[lindex $greatest 0] - [lindex $least 0]}]
        dict set figures ${name}_mean_fc [expr {$sum / [llength $rows]}]
        dict set extremes $name [format "least %.6g fC at %s, greatest %.6g fC at %s" {*}$least {*}$greatest]
    }

    set kit [dict get $figures kit_spread_fc]
    if {$kit <= 0} {
        error "the kit cell's charge has no spread, so no ratio can be formed"
    }
    foreach {ratio name} {spread_ratio pc pcb_ratio pcb vdd_ratio vdd supply_spread_ratio supply} {
        dict set figures $ratio [expr {[dict get $figures ${name}_spread_fc] / $kit}]
    }
    list $figures $extremes
}

# DECOMPOSITION
# Returns the terms that a spread can come from, per supply, as a dict of
# figures in the order they are printed.
proc pc_charge_post::terms {rows cell} {
    variable inputs
    if {![dict exists $inputs $cell]} {
        error "no input count known for $cell"
    }
    set states [expr {1 << [dict get $inputs $cell]}]
    set history [expr {[orbit $cell 0] ne ""}]

    # CLASSES OF CYCLES
    set classes {}
    foreach row $rows {
        set previous [dict get $row previous]
        set current [dict get $row current]
        if {[output $cell $previous] != [output $cell $current]} {
            set step "output changes"
        } else {
            set step "output repeats"
        }
        dict lappend classes $step $row
        dict lappend classes "current state $current" $row
        dict lappend classes "previous state $previous" $row
        if {$history} {
            set relation [expr {[orbit $cell $previous] ? "=" : "!="}]
            dict lappend classes "$step after D0 $relation D1" $row
        }
    }

    # TERMS PER SUPPLY
    set terms {}
    foreach name {pc pcb vdd supply} {
        dict set terms ${name}_change_minus_repeat_fc [expr {
            [mean $classes "output changes" $name] - [mean $classes "output repeats" $name]
        }]
        foreach side {current previous} {
            set means {}
            for {set state 0} {$state < $states} {incr state} {
                lappend means [mean $classes "$side state $state" $name]
            }
            set means [lsort -real $means]
            dict set terms ${name}_${side}_range_fc [expr {[lindex $means end] - [lindex $means 0]}]
        }
        if {!$history} {
            continue
        }
        foreach step {change repeat} {
            set $step [expr {
                [mean $classes "output ${step}s after D0 = D1" $name] - [mean $classes "output ${step}s after D0 != D1" $name]
            }]
            dict set terms ${name}_history_${step}_fc [set $step]
        }
        # A tie in magnitude keeps the change term.
        dict set terms ${name}_history_fc [expr {abs($repeat) > abs($change) ? $repeat : $change}]
    }
    return $terms
}

# Mean charge of one class of cycles. An empty class has no mean, and is not
# taken as zero.
proc pc_charge_post::mean {classes class name} {
    if {![dict exists $classes $class]} {
        error "no cycles in class \"$class\""
    }
    set rows [dict get $classes $class]
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [charge $row $name]}]
    }
    expr {$sum / [llength $rows]}
}

proc pc_charge_post::main {arguments} {
    if {[llength $arguments] ni {1 2}} {
        error "usage: tclsh benches/pc_charge_post.tcl CELL ?LOG?"
    }
    lassign $arguments cell log
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set and no log was given"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    set stream [open $log]
    set text [read $stream]
    close $stream

    set rows [parse $text $cell]
    lassign [figures $rows] figures extremes
    set terms [terms $rows $cell]
    puts "$cell, [llength $rows] transitions from $log"
    dict for {name text} $extremes {
        puts "  $name: $text"
    }
    foreach name {spread_ratio pcb_ratio vdd_ratio supply_spread_ratio} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    foreach name {pc pcb vdd supply kit} {
        puts "${name}_spread_fc = [format %.6g [dict get $figures ${name}_spread_fc]]"
    }
    foreach name {pc pcb vdd supply kit} {
        puts "${name}_mean_fc = [format %.6g [dict get $figures ${name}_mean_fc]]"
    }
    dict for {name value} $terms {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pc_charge_post::main $argv} message]} {
        puts stderr "pc_charge_post: $message"
        exit 1
    }
}
