package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set run [file join $root benches study run.sh]
set study [file join $root benches study el_cvt_tbuf_x1.sp]
source [file join $root benches pc_charge.tcl]
set scratch [makeDirectory cvt_chain]

# figures that a deck prints, as a dict, with an ngspice error kept under the
# name error; CVT replaces the converter
proc figures {deck corner {cvt ""}} {
    set command [list env]
    if {$cvt ne ""} {
        lappend command CVT=$cvt
    }
    catch {exec {*}$command $::run $deck $corner 2>@1} output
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

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a copy of the study converter with some device lines edited
proc variant {name changes} {
    set channel [open $::study r]
    set text [read $channel]
    close $channel
    write $name.sp [string map $changes $text]
}

set deck [file join $root benches cvt_chain.sp]

# ORDER AND EXPECTED VALUES
test cvt_chain-1.1 {the mux selects D0 with S low and D1 with S high} -body {
    lmap state {0 1 2 3 4 5 6 7} {pc_charge::selected $state}
} -result {0 1 0 1 0 0 1 1}

# The first checked state has no timed change, and each later one closes one
# transition of the mux.
test cvt_chain-1.2 {Z is checked after every transition once, and changes both ways} -body {
    set states [pc_charge::states 3]
    lassign [pc_charge::z_states $states] first last
    set seen {}
    set rises 0
    set falls 0
    for {set j [expr {$first + 1}]} {$j <= $last} {incr j} {
        set previous [lindex $states [expr {$j - 1}]]
        set current [lindex $states $j]
        dict incr seen "$previous $current"
        incr rises [expr {[pc_charge::selected $previous] < [pc_charge::selected $current]}]
        incr falls [expr {[pc_charge::selected $previous] > [pc_charge::selected $current]}]
    }
    list [expr {$last - $first + 1}] [dict size $seen] [lsort -unique [dict values $seen]] $rises $falls
} -result {65 64 1 16 16}

test cvt_chain-1.3 {the deck holds the converter on the receiver and no kit cell} -body {
    set text [pc_charge::chain]
    list [regexp -line -inline {^XZ .*} $text] [regexp -all -nocase {sg13g2_|VDDM|VPCM} $text]
} -result {{{XZ      a a_n VDD z VDD VSS el_cvt_tbuf_x1}} 0}

# STUDY COPIES AT TT
test cvt_chain-2.1 {the study cells give every bit of Z at tt} -body {
    set chain [figures $deck tt]
    list [dict exists $chain error] [dict get $chain z_checked_bits] [dict get $chain z_wrong_bits] \
        [expr {[dict get $chain z_hold_margin_ps] > 0}] [expr {[dict get $chain z_setup_margin_ps] > 0}]
} -result {0 65 0 1 1}

test cvt_chain-2.2 {an output from the wrong latch node is wrong on every check} -body {
    set cvt [variant inverted {{XZN       Z     QB} {XZN       Z     Q } {XZP       Z     QB} {XZP       Z     Q }}]
    set chain [figures $deck tt $cvt]
    list [dict get $chain z_checked_bits] [dict get $chain z_wrong_bits]
} -result {65 65}

test cvt_chain-2.3 {a pipeline depth a period short or long is wrong on about half the checks} -body {
    set wrong {}
    foreach depth {1 3} {
        set saved $pc_charge::depth
        set pc_charge::depth $depth
        set text [pc_charge::chain]
        set pc_charge::depth $saved
        set chain [figures [write depth$depth.sp $text] tt]
        set bits [dict get $chain z_wrong_bits]
        lappend wrong [expr {$bits > 20 && $bits < 45}]
    }
    set wrong
} -result {1 1}

test cvt_chain-2.4 {a converter without the latch nodes that the deck probes is an ngspice error} -body {
    set cvt [variant renamed {{ Q } { QQ } { QB } { QQB }}]
    set chain [figures $deck tt $cvt]
    list [dict exists $chain error] [dict exists $chain z_wrong_bits]
} -result {1 0}

removeDirectory cvt_chain
cleanupTests
