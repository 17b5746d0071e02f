namespace eval mirror {
    variable transistors {sg13_lv_nmos sg13_lv_pmos}
    variable no_axis_track {VDD VSS PC PC_b}   ;# nets that need no Metal1 track at the axis
}

# PORTS AND TERMINALS
proc mirror::port_pairs {netlist} {
    set ports [dict get $netlist ports]
    set pairs {}
    foreach port $ports {
        if {![string match *_N $port] && "${port}_N" in $ports} {
            lappend pairs $port
        }
    }
    return [lsort -dictionary $pairs]
}

# Terminals of a device as {class net}. Drain and source share one class
# because they are interchangeable.
proc mirror::terminals {device} {
    variable transistors
    set nodes [dict get $device nodes]
    if {[dict get $device model] in $transistors} {
        lassign $nodes drain gate source bulk
        return [list [list sd $drain] [list g $gate] [list sd $source] [list b $bulk]]
    }
    set index 0
    lmap node $nodes {list pin[incr index] $node}
}

# Node orders of a device under which another device may be its image.
proc mirror::alignments {device} {
    variable transistors
    set nodes [dict get $device nodes]
    if {[dict get $device model] in $transistors} {
        lassign $nodes drain gate source bulk
        return [list $nodes [list $source $gate $drain $bulk]]
    }
    return [list $nodes]
}

proc mirror::size {device} {
    set params [dict get $device params]
    set size [list [dict get $device model]]
    foreach key {w l ng m} {
        if {[dict exists $params $key]} {
            lappend size $key [format %.6g [netlist::number $params $key]]
        } elseif {$key in {ng m}} {
            lappend size $key 1
        }
    }
    return $size
}

# A port pair is an output when either net reaches a source or drain.
proc mirror::outputs {netlist pairs} {
    set touched {}
    foreach device [dict get $netlist devices] {
        foreach terminal [terminals $device] {
            lassign $terminal class net
            if {$class ne "g" && $class ne "b"} {
                lappend touched $net
            }
        }
    }
    lmap port $pairs {
        if {$port ni $touched && "${port}_N" ni $touched} continue
        set port
    }
}

proc mirror::choose {items count} {
    if {$count == 0} {
        return [list {}]
    }
    if {[llength $items] < $count} {
        return {}
    }
    set first [lindex $items 0]
    set rest [lrange $items 1 end]
    set result [lmap tail [choose $rest [expr {$count - 1}]] {linsert $tail 0 $first}]
    return [concat $result [choose $rest $count]]
}

# FIND
proc mirror::find {netlist} {
    set cell [dict get $netlist cell]
    set pairs [port_pairs $netlist]
    if {![llength $pairs]} {
        return -code error "mirror: $cell has no mirror: it has no true and false port pair"
    }
    set outputs [outputs $netlist $pairs]
    set inputs [lmap port $pairs {
        if {$port in $outputs} continue
        set port
    }]

    # LARGEST SWAP FIRST
    set found {}
    for {set size [llength $inputs]} {$size >= 0 && ![llength $found]} {incr size -1} {
        foreach choice [choose $inputs $size] {
            set swapped [lsort -dictionary [concat $outputs $choice]]
            if {![llength $swapped]} continue
            set map [automorphism $netlist $swapped]
            if {$map ne ""} {
                lappend found [dict create swapped $swapped {*}$map]
            }
        }
    }

    if {![llength $found]} {
        set which [expr {[llength $outputs] ? " that swaps the outputs ([join $outputs {, }])" : ""}]
        return -code error "mirror: $cell has no mirror: no swap of port pairs$which maps the netlist onto itself"
    }
    if {[llength $found] == 1} {
        return [dict replace [lindex $found 0] held [list [list [dict get [lindex $found 0] swapped] ""]]]
    }
    return [rank $netlist $found]
}

# Of several swaps of equal size that hold, the one with the fewest axis
# crossings is taken, then the one whose ports come first. The others are
# kept under held, with their crossings, for the synthesis log.
proc mirror::rank {netlist found} {
    set ports [dict get $netlist ports]
    set keyed {}
    foreach entry $found {
        set crossings [llength [dict get [sides $netlist $entry] crossing]]
        set positions [lsort -integer [lmap port [dict get $entry swapped] {lsearch -exact $ports $port}]]
        lappend keyed [list $crossings $positions $entry]
    }
    set keyed [lsort -command mirror::compare $keyed]
    set held [lmap key $keyed {list [dict get [lindex $key 2] swapped] [lindex $key 0]}]
    return [dict replace [lindex $keyed 0 2] held $held]
}

proc mirror::compare {a b} {
    if {[lindex $a 0] != [lindex $b 0]} {
        return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : 1}]
    }
    foreach x [lindex $a 1] y [lindex $b 1] {
        if {$x != $y} {
            return [expr {$x < $y ? -1 : 1}]
        }
    }
    return 0
}

# One line for the synthesis log: the swap taken and any others that held.
proc mirror::describe {cell mirror} {
    set held [dict get $mirror held]
    set line "mirror: $cell swaps [join [dict get $mirror swapped] {, }]"
    if {[llength $held] > 1} {
        set others [lmap entry $held {format "{%s} %d crossings" [join [lindex $entry 0] {, }] [lindex $entry 1]}]
        append line ", first of [llength $held] that hold by fewest axis crossings, then port order ([join $others {; }])"
    }
    return $line
}

# AUTOMORPHISM
# The map is searched as an involution, because a mirror takes each half
# onto the other and back. Returns {nets MAP devices MAP}, or "" if none.
proc mirror::automorphism {netlist swapped} {
    set ports [dict get $netlist ports]
    set devices {}
    set terminals {}
    set incidences {}
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        dict set devices $name $device
        dict set terminals $name [terminals $device]
        foreach terminal [dict get $terminals $name] {
            lassign $terminal class net
            dict lappend incidences $net [list $name $class]
        }
    }
    foreach port $ports {
        if {![dict exists $incidences $port]} {
            dict set incidences $port {}
        }
    }

    # INITIAL COLOURS
    set net_map {}
    set net_colour {}
    dict for {net list} $incidences {
        dict set net_colour $net internal
    }
    foreach port $ports {
        dict set net_colour $port [list port $port]
        dict set net_map $port $port
    }
    foreach port $swapped {
        dict set net_colour $port [list pair $port]
        dict set net_colour ${port}_N [list pair $port]
        dict set net_map $port ${port}_N
        dict set net_map ${port}_N $port
    }
    set device_colour {}
    dict for {name device} $devices {
        dict set device_colour $name [size $device]
    }

    # REFINEMENT
    set classes 0
    while 1 {
        set signatures {}
        dict for {name list} $terminals {
            set signature [lsort [lmap terminal $list {
                list [lindex $terminal 0] [dict get $net_colour [lindex $terminal 1]]
            }]]
            dict set signatures $name [list [dict get $device_colour $name] $signature]
        }
        set device_colour [relabel $signatures]
        set signatures {}
        dict for {net list} $incidences {
            set signature [lsort [lmap incidence $list {
                list [dict get $device_colour [lindex $incidence 0]] [lindex $incidence 1]
            }]]
            dict set signatures $net [list [dict get $net_colour $net] $signature]
        }
        set net_colour [relabel $signatures]
        set count [expr {[llength [lsort -unique [dict values $device_colour]]]
                         + [llength [lsort -unique [dict values $net_colour]]]}]
        if {$count == $classes} break
        set classes $count
    }
    dict for {net image} $net_map {
        if {[dict get $net_colour $net] != [dict get $net_colour $image]} {
            return ""
        }
    }

    set state [dict create devices $devices net_colour $net_colour device_colour $device_colour]
    set result [search $state $net_map {}]
    if {$result eq ""} {
        return ""
    }
    lassign $result net_map device_map
    set nets [lsort -dictionary [dict keys $incidences]]
    set names [dict keys $devices]
    return [list nets [dict create {*}[concat {*}[lmap net $nets {list $net [dict get $net_map $net]}]]] \
        devices [dict create {*}[concat {*}[lmap name $names {list $name [dict get $device_map $name]}]]]]
}

proc mirror::relabel {signatures} {
    set unique [lsort -unique [dict values $signatures]]
    set index {}
    set number 0
    foreach signature $unique {
        dict set index $signature [incr number]
    }
    set colours {}
    dict for {key signature} $signatures {
        dict set colours $key [dict get $index $signature]
    }
    return $colours
}

proc mirror::bind {map_name colours net image} {
    upvar 1 $map_name map
    if {[dict get $colours $net] != [dict get $colours $image]} {
        return 0
    }
    if {[dict exists $map $net]} {
        return [expr {[dict get $map $net] eq $image}]
    }
    # image already belongs to another net
    if {[dict exists $map $image]} {
        return 0
    }
    dict set map $net $image
    dict set map $image $net
    return 1
}

# BACKTRACKING
proc mirror::search {state net_map device_map} {
    set devices [dict get $state devices]
    set net_colour [dict get $state net_colour]
    set device_colour [dict get $state device_colour]

    # most constrained device next
    set next ""
    set best -1
    dict for {name device} $devices {
        if {[dict exists $device_map $name]} continue
        set bound 0
        foreach node [dict get $device nodes] {
            if {[dict exists $net_map $node]} {
                incr bound
            }
        }
        if {$bound > $best} {
            set next $name
            set best $bound
        }
    }
    if {$next eq ""} {
        return [list $net_map $device_map]
    }

    set candidates [list $next]
    foreach name [lsort -dictionary [dict keys $devices]] {
        if {$name ne $next && ![dict exists $device_map $name]
                && [dict get $device_colour $name] == [dict get $device_colour $next]} {
            lappend candidates $name
        }
    }
    set nodes [dict get $devices $next nodes]
    foreach candidate $candidates {
        foreach images [alignments [dict get $devices $candidate]] {
            set trial $net_map
            set fits 1
            foreach node $nodes image $images {
                if {![bind trial $net_colour $node $image]} {
                    set fits 0
                    break
                }
            }
            if {!$fits} continue
            set mapped $device_map
            dict set mapped $next $candidate
            dict set mapped $candidate $next
            set result [search $state $trial $mapped]
            if {$result ne ""} {
                return $result
            }
        }
    }
    return ""
}

# SIDES
proc mirror::sides {netlist mirror} {
    variable no_axis_track
    set images [dict get $mirror devices]
    set devices {}
    foreach device [dict get $netlist devices] {
        dict set devices [dict get $device name] $device
    }

    set pairs {}
    set self {}
    set seen {}
    foreach name [lsort -dictionary [dict keys $devices]] {
        set image [dict get $images $name]
        if {$image eq $name} {
            lappend self $name
        } elseif {$name ni $seen} {
            lappend pairs [preferred [dict get $devices $name] [dict get $devices $image]]
            lappend seen $name $image
        }
    }
    if {[llength $pairs] > 12} {
        return -code error "mirror: [dict get $netlist cell] has [llength $pairs] mirror pairs,\
            more than the side search takes"
    }

    # NET INCIDENCES
    # member 0 is the preferred left device of its pair
    set touches {}
    set gates_only {}
    foreach name [dict keys $devices] {
        set index -1
        set member 0
        for {set number 0} {$number < [llength $pairs]} {incr number} {
            set position [lsearch -exact [lindex $pairs $number] $name]
            if {$position >= 0} {
                set index $number
                set member $position
            }
        }
        foreach terminal [terminals [dict get $devices $name]] {
            lassign $terminal class net
            if {$net in $no_axis_track} continue
            dict lappend touches $net [list $index $member]
            if {![dict exists $gates_only $net]} {
                dict set gates_only $net 1
            }
            if {$index >= 0 || $class ne "g"} {
                dict set gates_only $net 0
            }
        }
    }
    set poly {}
    set nets {}
    dict for {net list} $touches {
        if {[dict get $gates_only $net]} {
            lappend poly $net
        } else {
            dict set nets $net $list
        }
    }

    # ALL SIDE CHOICES
    # fewest crossings, then fewest pairs out of their preferred order
    set best ""
    for {set choice 0} {$choice < (1 << [llength $pairs])} {incr choice} {
        set crossing [crossing_nets $nets $choice]
        set flipped 0
        for {set bits $choice} {$bits} {set bits [expr {$bits >> 1}]} {
            incr flipped [expr {$bits & 1}]
        }
        set key [list [llength $crossing] $flipped]
        if {$best eq "" || [lindex $key 0] < [lindex $best 0]
                || ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] < [lindex $best 1])} {
            set best [list {*}$key $choice $crossing]
        }
    }
    set choice [lindex $best 2]
    set sided {}
    for {set number 0} {$number < [llength $pairs]} {incr number} {
        set pair [lindex $pairs $number]
        if {($choice >> $number) & 1} {
            set pair [lreverse $pair]
        }
        lappend sided $pair
    }
    return [dict create pairs $sided self $self crossing [lindex $best 3] poly [lsort -dictionary $poly]]
}

# Left first: the device gated by a true net, otherwise the first by name.
proc mirror::preferred {first second} {
    set gate_first [lindex [dict get $first nodes] 1]
    set gate_second [lindex [dict get $second nodes] 1]
    set names [list [dict get $first name] [dict get $second name]]
    set true_first [expr {![string match *_N $gate_first]}]
    set true_second [expr {![string match *_N $gate_second]}]
    if {$true_first != $true_second} {
        return [expr {$true_first ? $names : [lreverse $names]}]
    }
    return [lsort -dictionary $names]
}

# Self-mirrored devices sit on both sides (pair index -1).
proc mirror::crossing_nets {nets choice} {
    set crossing {}
    dict for {net list} $nets {
        set left 0
        set right 0
        foreach touch $list {
            lassign $touch index member
            if {$index < 0} {
                set left 1
                set right 1
            } elseif {$member == (($choice >> $index) & 1)} {
                set left 1
            } else {
                set right 1
            }
        }
        if {$left && $right} {
            lappend crossing $net
        }
    }
    return [lsort -dictionary $crossing]
}

proc mirror::crossings {netlist} {
    llength [dict get [sides $netlist [find $netlist]] crossing]
}
