namespace eval bbl {}

proc bbl::draw {frame rules netlist} {
    cmos::paint_cell $frame [layout $frame $rules $netlist] $netlist
}

# The half's devices: the left member of each mirror pair, and each device
# that the mirror maps onto itself as one of its two equal fingers.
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

# Columns of the whole cell: the left half's, then their mirror images in
# reverse order, so the placement is symmetric about the axis and the two
# middle columns share the diffusion of a net that the mirror keeps.
proc bbl::columns {netlist} {
    set mirror [mirror::find $netlist]
    puts [mirror::describe [dict get $netlist cell] $mirror]
    set sides [mirror::sides $netlist $mirror]
    set image [dict get $mirror nets]
    set half [dict create cell [dict get $netlist cell] ports [dict get $netlist ports] \
        devices [half_devices $netlist $sides]]
    set fingers [cmos::fingers $half]
    set shared {}
    dict for {net other} $image {
        if {$net eq $other && $net ni {VDD VSS}} {
            lappend shared $net
        }
    }
    set order [cmos::order [cmos::columns $fingers] $shared]

    set full $order
    foreach column [lreverse $order] {
        set copy [dict create gate [dict get $image [dict get $column gate]]]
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

# The whole cell is routed at once on the symmetric placement, with Metal2
# straps. The routing itself is not mirrored, because the cross-coupled
# boost pair cannot be: a Y shape on the axis would be its own image, Y_N.
proc bbl::layout {frame rules netlist} {
    set order [columns $netlist]
    set fingers {}
    foreach column $order {
        foreach type {n p} {
            if {[dict get $column $type] ne ""} {
                lappend fingers [dict get $column $type]
            }
        }
    }
    set pins [lsearch -all -inline -not -regexp [dict get $netlist ports] {^(VDD|VSS)$}]
    set built [cmos::layout $frame $rules $netlist [dict create fingers $fingers order $order pins $pins \
        odd_sites 1 cross_rails 1 metal2_straps 1 metal2_first 1 track_rows 1]]
    if {[dict get $built sites] % 2 == 0} {
        return -code error "bbl: [dict get $netlist cell] is [dict get $built sites] sites wide, so no site centre lies on its axis"
    }
    return $built
}
