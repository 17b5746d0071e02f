package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/shapes.tcl synth/paint.tcl synth/cmos.tcl
              synth/route.tcl synth/plan_route.tcl synth/mirror.tcl synth/bbl.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases netlist]
set pending [file join $root signoff pending]
set rules [rules::load]
set frame [template::derive $rules]
set limit $route::budget

# LISTED MISSES
# A routing case that fails stays in as a row of signoff/pending. Drawn and
# unlisted passes as "drawn", refused and listed as "listed miss".
proc listed {key path} {
    if {![file isfile $path]} {
        return -code error "route test: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[lindex [regexp -inline {^\S+} $line] 0] eq $key} {
            return 1
        }
    }
    return 0
}

proc attempt {name} {
    set netlist [netlist::read [file join $::cases $name.spice]]
    netlist::check $netlist {VDD VSS}
    if {[catch {bbl::layout $::frame $::rules $netlist} message]} {
        return [list refused $message]
    }
    return [list drawn ""]
}

# Nets named by a refusal, which must be as many as it counts.
proc routed_nets {message} {
    if {![regexp {with (\d+) of \d+ nets routed( \(([^)]*)\))?} $message -> count - names]} {
        return -code error "the refusal does not count the nets routed: $message"
    }
    set nets [expr {$names eq "" ? {} : [split [string map {", " ,} $names] ,]}]
    if {[llength $nets] != $count} {
        return -code error "the refusal names [llength $nets] of its $count nets routed: $message"
    }
    return $nets
}

proc verdict {key outcome pending} {
    lassign $outcome result message
    set listed [listed $key $pending]
    if {$result eq "drawn"} {
        return [expr {$listed ? "stale row $key: the router draws the cell" : "drawn"}]
    }
    if {[catch {routed_nets $message} fault]} {
        return $fault
    }
    return [expr {$listed ? "listed miss" : "refused, and $key is not listed: $message"}]
}

set refusal "route: no routing found within the limit of 300 tries, at best stuck at Y with 2 of 5 nets routed (VE, VF)"

test route-1.1 {a refusal with a listed row is a listed miss} -body {
    verdict synth:miss:case [list refused $refusal] [makeFile "synth:miss:case  does not route\n" listed.pending]
} -result {listed miss}

test route-1.2 {a refusal without its row fails} -body {
    verdict synth:miss:case [list refused $refusal] [makeFile "synth:miss:other  does not route\n" unlisted.pending]
} -match glob -result {refused, and synth:miss:case is not listed: *}

test route-1.3 {a drawn cell whose row is still listed fails as a stale row} -body {
    verdict synth:miss:case {drawn ""} [makeFile "synth:miss:case  does not route\n" stale.pending]
} -result {stale row synth:miss:case: the router draws the cell}

test route-1.4 {a drawn cell without a row passes} -body {
    verdict synth:miss:case {drawn ""} [makeFile "synth:miss:other  does not route\n" drawn.pending]
} -result drawn

test route-1.5 {a row key that only begins the same way is not the row} -body {
    verdict synth:miss:case [list refused $refusal] [makeFile "synth:miss:case_two  does not route\n" prefix.pending]
} -match glob -result {refused, and synth:miss:case is not listed: *}

test route-1.6 {a missing pending list fails} -body {
    verdict synth:miss:case [list refused $refusal] [file join [temporaryDirectory] no_such.pending]
} -returnCodes error -match glob -result {*cannot read*no_such.pending}

test route-1.7 {a refusal that names fewer nets than it counts fails} -body {
    verdict synth:miss:case {refused {route: no routing found after 9 tries, at best stuck at Y with 2 of 5 nets routed (VE)}} \
        [makeFile "synth:miss:case  does not route\n" short.pending]
} -match glob -result {the refusal names 1 of its 2 nets routed*}

test route-1.8 {a refusal that gives no count fails} -body {
    verdict synth:miss:case {refused {route: no routing found}} [makeFile "synth:miss:case  does not route\n" garbled.pending]
} -match glob -result {the refusal does not count the nets routed*}

# SEARCH LIMIT
# The eleven-device buffer routes its eight nets in eight tries, one each.
test route-2.1 {a limit of exactly the tries needed routes the buffer} -body {
    set route::budget 8
    bbl::layout $frame $rules [netlist::read [file join $cases el_bbl_buf_x1.spice]]
    set route::tries
} -cleanup {
    set route::budget $limit
} -result 8

test route-2.2 {a limit one try short refuses the buffer and names the nets routed} -body {
    set route::budget 7
    set outcome [attempt el_bbl_buf_x1]
    list [lindex $outcome 0] [string match {route: no routing found within the limit of 7 tries, at best stuck at * with 7 of 8 nets routed (*)} [lindex $outcome 1]] \
        [llength [routed_nets [lindex $outcome 1]]]
} -cleanup {
    set route::budget $limit
} -result {refused 1 7}

test route-2.3 {the count of tries stops at the limit} -body {
    set route::budget 5
    attempt el_bbl_buf_x1
    set route::tries
} -cleanup {
    set route::budget $limit
} -result 5

# ROUTING CASES
# Each refusal runs to the limit or to the end of the search, which is
# about a minute on one core for the xor2.
test route-3.1 {the fourteen-device buffer is drawn or a listed miss} -body {
    verdict synth:miss:buf_gated [attempt bbl_buf_gated] $pending
} -match regexp -result {^(listed miss|drawn)$}

test route-3.2 {a BBL xor2 with fully connected networks is drawn or a listed miss} -body {
    verdict synth:miss:xor2_full [attempt bbl_xor2] $pending
} -match regexp -result {^(listed miss|drawn)$}

# RATE MEASUREMENT
proc rate {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root tools route_rate.tcl] {*}$args 2>@1} output]
    list $status $output
}

test route-4.1 {the rate of a refused buffer counts its tries and names the nets routed} -body {
    lassign [rate [file join $cases el_bbl_buf_x1.spice] "" 7] status output
    list $status [regexp -line {^tries +7$} $output] \
        [regexp -line {^refused +route: .* with 7 of 8 nets routed \(.*\)$} $output]
} -result {0 1 1}

test route-4.2 {a missing netlist fails} -body {
    rate [file join $cases no_such.spice]
} -match glob -result {1 *cannot read*no_such.spice*}

test route-4.3 {a garbled netlist fails} -body {
    rate [file join $cases bad_number.spice]
} -match glob -result {1 *is not a number*}

test route-4.4 {a limit that is no count of tries fails} -body {
    rate [file join $cases el_bbl_buf_x1.spice] "" 1.5
} -match glob -result {1 *the limit 1.5 is not a count of tries*}

cleanupTests
