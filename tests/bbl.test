package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/shapes.tcl synth/cmos.tcl
              synth/route.tcl synth/mirror.tcl synth/bbl.tcl} {
    source [file join $root $file]
}
set buffer [netlist::read [file join $root tests cases netlist el_bbl_buf_x1.spice]]

proc finger_of {column type} {
    set finger [dict get $column $type]
    if {$finger eq ""} {
        return -
    }
    list [dict get $finger left] [dict get $finger gate] [dict get $finger right]
}

# HALF DEVICES
test bbl-1.1 {a self-mirrored device keeps half its fingers and width a side} -body {
    set mirror [mirror::find $buffer]
    set devices [bbl::half_devices $buffer [mirror::sides $buffer $mirror]]
    lmap device $devices {
        if {[dict get $device name] ni {XHEADER XBRIDGE}} continue
        set params [dict get $device params]
        format "%s %g %s" [dict get $device name] [netlist::number $params w] [dict get $params ng]
    }
} -result {{XHEADER 1.4e-06 1} {XBRIDGE 1.5e-07 1}}

test bbl-1.2 {seven devices a half: four of the pairs and three self-mirrored} -body {
    set mirror [mirror::find $buffer]
    llength [bbl::half_devices $buffer [mirror::sides $buffer $mirror]]
} -result 7

# SYMMETRIC PLACEMENT
test bbl-2.1 {the right half is the mirror image of the left} -body {
    set image [dict get [mirror::find $buffer] nets]
    set order [bbl::columns $buffer]
    set count [llength $order]
    set wrong {}
    for {set index 0} {$index < $count / 2} {incr index} {
        set left [lindex $order $index]
        set right [lindex $order [expr {$count - 1 - $index}]]
        foreach type {n p} {
            lassign [finger_of $left $type] a g b
            set expected [expr {$a eq "-" ? "-" : [list [dict get $image $b] [dict get $image $g] [dict get $image $a]]}]
            if {[finger_of $right $type] ne $expected} {
                lappend wrong $index$type
            }
        }
    }
    list [expr {$count % 2}] $wrong
} -result {0 {}}

test bbl-2.2 {the two middle columns share a source the mirror keeps} -body {
    set order [bbl::columns $buffer]
    set middle [expr {[llength $order] / 2}]
    set left [lindex $order [expr {$middle - 1}]]
    set right [lindex $order $middle]
    lmap type {n p} {
        expr {[dict get $left $type right] eq [dict get $right $type left] ? [dict get $left $type right] : "break"}
    }
} -result {PC_b PC}

# PAIRS FOR THE SYMMETRY CHECK
test bbl-3.1 {the buffer's mirror pairs are its two port pairs} -body {
    exec [info nameofexecutable] [file join $root tools pairs.tcl] [file join $root tests cases netlist el_bbl_buf_x1.spice]
} -result "A A_N\nY Y_N"

test bbl-3.2 {a netlist with no mirror gives no pairs} -body {
    exec [info nameofexecutable] [file join $root tools pairs.tcl] [file join $root tests cases netlist el_inv_x1.spice]
} -returnCodes error -match glob -result {*has no*}

cleanupTests
