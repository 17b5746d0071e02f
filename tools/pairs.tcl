set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root synth netlist.tcl]
source [file join $root synth mirror.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tools/pairs.tcl NETLIST"
    exit 2
}
if {[catch {
    set netlist [netlist::read [lindex $argv 0]]
    set image [dict get [mirror::find $netlist] nets]
    set pairs {}
    foreach true [dict get [mirror::find $netlist] swapped] {
        lappend pairs [list $true [dict get $image $true]]
    }
    # internal nets that the mirror moves, each pair once
    dict for {net other} $image {
        if {$net ne $other && $net ni [dict get $netlist ports] && [string compare $net $other] < 0} {
            lappend pairs [list $net $other]
        }
    }
} message]} {
    puts stderr "pairs: $message"
    exit 1
}
foreach pair $pairs {
    puts [join $pair " "]
}
