namespace eval bbl {}

proc bbl::draw {frame rules netlist {plan {}}} {
    cmos::paint_cell $frame [layout $frame $rules $netlist $plan] $netlist
}

# PLAN
proc bbl::read_plan {path} {
    if {![file isfile $path]} {
        return -code error "bbl: plan $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        return -code error "bbl: plan $path is not a list of keys and values"
    }
    foreach key [dict keys $text] {
        if {$key ni {columns metal3 rows pad_floor}} {
            return -code error "bbl: plan $path has an unknown key $key (known: columns, metal3, rows, pad_floor)"
        }
    }
    if {![dict exists $text columns]} {
        return -code error "bbl: plan $path has no columns"
    }
    return $text
}

# Planned columns, fingers turned
# cmos::planned_options reads the whole width of a planned CMOS cell here too.
proc bbl::planned_half {fingers plan} {
    set byname {}
    foreach finger $fingers {
        dict set byname [dict get $finger name] $finger
    }
    set order {}
    foreach entry [dict get $plan columns] {
        if {[llength $entry] ni {5 6}} {
            return -code error "bbl: plan column \"$entry\" is not {gate n {left right} p {left right} ?space?}"
        }
        lassign $entry gate n n_nets p p_nets space
        set column [dict create gate $gate n "" p ""]
        if {$space ne ""} {
            dict set column space $space
        }
        foreach type {n p} name [list $n $p] nets [list $n_nets $p_nets] {
            if {$name eq "-"} continue
            if {![dict exists $byname $name]} {
                return -code error "bbl: plan names $name, which is no finger of the half or is placed twice"
            }
            set finger [dict get $byname $name]
            dict unset byname $name
            if {[dict get $finger type] ne $type} {
                return -code error "bbl: plan places $name in the [string toupper $type] row"
            }
            if {[dict get $finger gate] ne $gate} {
                return -code error "bbl: plan gives $name the gate $gate, not [dict get $finger gate]"
            }
            set own [list [dict get $finger left] [dict get $finger right]]
            if {$own ne $nets} {
                set finger [cmos::flip $finger]
            }
            if {[list [dict get $finger left] [dict get $finger right]] ne $nets} {
                return -code error "bbl: plan gives $name the nets $nets, not $own"
            }
            dict set column $type $finger
        }
        lappend order $column
    }
    if {[dict size $byname]} {
        return -code error "bbl: plan leaves out [join [lsort [dict keys $byname]] {, }]"
    }
    return $order
}

# HALF DEVICES
proc bbl::half_devices {netlist sides} {
    set left [lmap pair [dict get $sides pairs] {lindex $pair 0}]
    set self [dict get $sides self]
    set devices {}
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        if {$name in $left} {
            lappend devices $device
        } elseif {$name in $self} {
            set params [dict get $device params]
            set ng [expr {int([netlist::number $params ng 1])}]
            set m [expr {int([netlist::number $params m 1])}]
            # w is the width of all ng fingers together
            if {$ng % 2 == 0} {
                dict set params ng [expr {$ng / 2}]
                dict set params w [expr {[netlist::number $params w] / 2}]
            } elseif {$m % 2 == 0} {
                dict set params m [expr {$m / 2}]
            } else {
                dict set params w [expr {[netlist::number $params w] / 2}]
            }
            dict set device params $params
            lappend devices $device
        }
    }
    return $devices
}

# SYMMETRIC PLACEMENT
proc bbl::columns {netlist {plan {}}} {
    set mirror [mirror::find $netlist]
    puts [mirror::describe [dict get $netlist cell] $mirror]
    set sides [mirror::sides $netlist $mirror]
    set image [dict get $mirror nets]
    set half [dict create cell [dict get $netlist cell] ports [dict get $netlist ports] \
        devices [half_devices $netlist $sides]]
    set fingers [cmos::fingers $half]
    if {[llength $plan]} {
        set order [planned_half $fingers $plan]
    } else {
        set shared {}
        dict for {net other} $image {
            if {$net eq $other && $net ni {VDD VSS}} {
                lappend shared $net
            }
        }
        set order [cmos::order [cmos::columns $fingers] $shared]
    }

    # the space before a column stands after its image
    set full $order
    set count [llength $order]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set column [lindex $order $index]
        set copy [dict create gate [dict get $image [dict get $column gate]]]
        if {$index + 1 < $count && [dict exists [lindex $order [expr {$index + 1}]] space]} {
            dict set copy space [dict get [lindex $order [expr {$index + 1}]] space]
        }
        foreach type {n p} {
            set finger [dict get $column $type]
            if {$finger ne ""} {
                dict set finger name [dict get $finger name].mirror
                dict set finger gate [dict get $image [dict get $finger gate]]
                set left [dict get $image [dict get $finger right]]
                dict set finger right [dict get $image [dict get $finger left]]
                dict set finger left $left
            }
            dict set copy $type $finger
        }
        lappend full $copy
    }
    return $full
}

# ROUTING
# The wires are not mirrored, because the cross-coupled
# boost pair cannot be: a Y shape on the axis would be its own image, Y_N.
proc bbl::layout {frame rules netlist {plan {}}} {
    set order [columns $netlist $plan]
    set fingers {}
    foreach column $order {
        foreach type {n p} {
            if {[dict get $column $type] ne ""} {
                lappend fingers [dict get $column $type]
            }
        }
    }
    set pins [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS)$}]
    set options [dict create fingers $fingers order $order pins $pins \
        odd_sites 1 cross_rails 1 metal2_straps 1 metal2_first 1 track_rows 1]
    # Only a planned cell gets the Metal2 axis pins of PC and PC_b, because
    # the buffer does not route with them.
    if {[llength $plan]} {
        set routing [dict merge {metal3 {} rows {} pad_floor 0} [dict remove $plan columns]]
        set options [dict merge $options $routing [dict create fine_rows 1 \
            axis_pins [dict create PC [dict get $frame pc_span] PC_b [dict get $frame pcb_span]]]]
    }
    set built [cmos::layout $frame $rules $netlist $options]
    if {[dict get $built sites] % 2 == 0} {
        return -code error "bbl: [dict get $netlist cell] is [dict get $built sites] sites wide, so no site centre lies on its axis"
    }
    return $built
}
