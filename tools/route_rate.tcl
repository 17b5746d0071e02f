set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/shapes.tcl synth/paint.tcl synth/cmos.tcl
              synth/route.tcl synth/plan_route.tcl synth/mirror.tcl synth/bbl.tcl} {
    source [file join $root $file]
}

if {[llength $argv] ni {1 2 3}} {
    puts stderr "usage: tclsh tools/route_rate.tcl NETLIST ?PLAN? ?LIMIT?"
    exit 2
}
lassign $argv netlist_path plan_path limit

# ROUTER CLOCK
# Wall time of the router alone, apart from the column search.
rename route::run route::untimed_run
proc route::run {args} {
    set start [clock microseconds]
    catch {uplevel 1 [list route::untimed_run {*}$args]} result options
    set ::route_seconds [expr {([clock microseconds] - $start) / 1e6}]
    return -options $options $result
}

if {[catch {
    set netlist [netlist::read $netlist_path]
    netlist::check $netlist {VDD VSS}
    set plan [expr {$plan_path eq "" ? {} : [bbl::read_plan $plan_path]}]
    if {$limit ne ""} {
        if {![string is integer -strict $limit] || $limit < 0} {
            error "the limit $limit is not a count of tries"
        }
        set route::budget $limit
    }
    set rules [rules::load]
    set frame [template::derive $rules]
} message]} {
    puts stderr "route_rate: $message"
    exit 2
}

set start [clock microseconds]
if {[string match el_bbl_* [dict get $netlist cell]]} {
    set status [catch {bbl::layout $frame $rules $netlist $plan} message]
} else {
    set status [catch {cmos::layout $frame $rules $netlist [cmos::planned_options $netlist $plan]} message]
}
set total [expr {([clock microseconds] - $start) / 1e6}]

if {![info exists ::route_seconds]} {
    puts stderr "route_rate: the router did not run: $message"
    exit 1
}
puts "cell            [dict get $netlist cell]"
puts "limit           $route::budget tries"
puts "tries           $route::tries"
puts [format "router          %.1f s" $::route_seconds]
puts [format "whole layout    %.1f s" $total]
puts [format "tries a second  %.2f" [expr {$route::tries / max($::route_seconds, 1e-6)}]]
puts [expr {$status ? "refused         $message" : "routed"}]
