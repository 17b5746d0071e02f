package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set run [file join $root benches study run.sh]
set study [file join $root benches study el_cvt_tbuf_x1.sp]
set scratch [makeDirectory converter]

# figures that a deck prints, as a dict; CVT replaces the converter. An
# ngspice error is kept under the name error, because ngspice goes on after
# one and signoff voids such a run.
proc figures {deck corner {cvt ""} args} {
    set command [list env]
    if {$cvt ne ""} {
        lappend command CVT=$cvt
    }
    catch {exec {*}$command $::run [file join $::root benches $deck] $corner {*}$args 2>@1} output
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
        if {[string match "Error*" $line]} {
            dict set result error $line
        }
    }
    return $result
}

# a copy of the study converter with some device lines edited
proc variant {name changes} {
    set channel [open $::study r]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel [string map $changes $text]
    close $channel
    return $path
}

# RING WITH THE CONVERTER
test converter-1.1 {the study converter reads every bit of the ring at tt} -body {
    set ring [figures bbl_chain.sp tt]
    list [dict exists $ring error] [dict get $ring z_checked_bits] [dict get $ring z_wrong_bits] \
        [expr {[dict get $ring z_hold_margin_ps] > 0}] [expr {[dict get $ring z_setup_margin_ps] > 0}]
} -result {0 14 0 1 1}

test converter-1.2 {an output from the wrong latch node is wrong on every check} -body {
    set cvt [variant inverted {{XZN       Z     QB} {XZN       Z     Q } {XZP       Z     QB} {XZP       Z     Q }}]
    set ring [figures bbl_chain.sp tt $cvt]
    dict get $ring z_wrong_bits
} -result 14

test converter-1.3 {fixed trip points take the value during the evaluation at ff and 125 C} -body {
    set ring [figures bbl_chain.sp ff_hot [file join $root benches study cvt_trip.sp]]
    list [expr {[dict get $ring z_wrong_bits] > 0}] [expr {[dict get $ring z_hold_margin_ps] < 0}]
} -result {1 1}

test converter-1.4 {a converter without the latch nodes that the deck probes is an ngspice error} -body {
    set cvt [variant renamed {{ Q } { QQ } { QB } { QQB }}]
    set ring [figures bbl_chain.sp tt $cvt]
    dict exists $ring error
} -result 1

# RESTART
test converter-2.1 {Z is right from three periods after a restart with either clock first} -body {
    set restart [figures bbl_restart.sp tt]
    list [dict get $restart restart_checked_bits] [dict get $restart restart_wrong_bits]
} -result {20 0}

test converter-2.2 {checked from two periods after the restart, one window is wrong} -body {
    set restart [figures bbl_restart.sp tt "" stages=3]
    dict get $restart restart_wrong_bits
} -result 1

cleanupTests
