package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/shapes.tcl synth/paint.tcl synth/cmos.tcl
              synth/route.tcl synth/plan_route.tcl synth/mirror.tcl synth/bbl.tcl} {
    source [file join $root $file]
}
set buffer [netlist::read [file join $root tests cases netlist el_bbl_buf_x1.spice]]
set mux [netlist::read [file join $root tests cases netlist el_bbl_mux2_x1.spice]]
set mux_plan [file join $root cells el_bbl_mux2_x1.plan]

# A copy of the mux plan with one column replaced, in a temporary file.
proc plan_with {index column} {
    set plan [bbl::read_plan $::mux_plan]
    dict set plan columns [lreplace [dict get $plan columns] $index $index {*}$column]
    set path [makeFile $plan plan_case.plan]
    return $path
}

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

# The step bound holds for the whole search, over every last column that
# ends on a kept net. Bounded a last column at a time, the xor2 half cost
# 18622 orders with most_steps 1000.
test bbl-2.3 {the column search keeps one step bound for the whole half} -setup {
    set steps $cmos::most_steps
    set cmos::most_steps 1000
    set orders 0
    rename cmos::cost cmos::counted_cost
    proc cmos::cost {placed} {
        incr ::orders
        counted_cost $placed
    }
} -body {
    bbl::columns [netlist::read [file join $root tests cases netlist bbl_xor2.spice]]
    expr {$orders < 5000 ? "bounded" : "$orders orders"}
} -cleanup {
    rename cmos::cost {}
    rename cmos::counted_cost cmos::cost
    set cmos::most_steps $steps
} -result bounded

# PAIRS FOR THE SYMMETRY CHECK
test bbl-3.1 {the buffer's mirror pairs are its two port pairs} -body {
    exec [info nameofexecutable] [file join $root tools pairs.tcl] [file join $root tests cases netlist el_bbl_buf_x1.spice]
} -result "A A_N\nY Y_N"

test bbl-3.2 {a netlist with no mirror gives no pairs} -body {
    exec [info nameofexecutable] [file join $root tools pairs.tcl] [file join $root tests cases netlist el_inv_x1.spice]
} -returnCodes error -match glob -result {*has no*}

# PLANS
test bbl-4.1 {the mux plan places every finger of the half and mirrors it} -body {
    set order [bbl::columns $mux [bbl::read_plan $mux_plan]]
    set image [dict get [mirror::find $mux] nets]
    set count [llength $order]
    set wrong {}
    for {set index 0} {$index < $count / 2} {incr index} {
        set left [lindex $order $index]
        set right [lindex $order [expr {$count - 1 - $index}]]
        if {[dict get $image [dict get $left gate]] ne [dict get $right gate]} {
            lappend wrong $index
        }
    }
    list $count $wrong
} -result {32 {}}

test bbl-4.2 {the space before a column stands after its image} -body {
    set order [bbl::columns $mux [bbl::read_plan $mux_plan]]
    lmap column $order {expr {[dict exists $column space] ? [dict get $column space] : [continue]}}
} -result {0.5 0.3 0.3 0.5}

test bbl-4.3 {a missing plan is refused with its path} -body {
    bbl::read_plan [file join $root tests cases no_such.plan]
} -returnCodes error -match glob -result {*no_such.plan does not exist}

test bbl-4.4 {a plan with an unknown key is refused} -body {
    bbl::read_plan [makeFile {columns {} metal4 {}} plan_key.plan]
} -returnCodes error -match glob -result {*unknown key metal4*}

test bbl-4.5 {a plan that leaves out a finger is refused with its name} -body {
    bbl::columns $mux [bbl::read_plan [plan_with 0 {}]]
} -returnCodes error -match glob -result {*leaves out XGATEN.0, XGATEP.0}

test bbl-4.6 {a plan that places a finger twice is refused} -body {
    bbl::columns $mux [bbl::read_plan [plan_with 1 {{HG XFOOTER.0 {VSS VF} - -}}]]
} -returnCodes error -match glob -result {*names XFOOTER.0, which is no finger of the half or is placed twice}

test bbl-4.7 {a plan that gives a finger another gate is refused} -body {
    bbl::columns $mux [bbl::read_plan [plan_with 4 {{S_N XDOWN_S.0 {VF VF1} - -}}]]
} -returnCodes error -match glob -result {*gives XDOWN_S.0 the gate S_N, not S}

test bbl-4.8 {a plan that gives a finger other nets is refused} -body {
    bbl::columns $mux [bbl::read_plan [plan_with 4 {{S XDOWN_S.0 {VF VF0} - -}}]]
} -returnCodes error -match glob -result {*gives XDOWN_S.0 the nets VF VF0, not VF VF1}

test bbl-4.9 {a plan whose Metal3 rows name a net the cell lacks is refused} -body {
    set rules [rules::load]
    set frame [template::derive $rules]
    set plan [bbl::read_plan $mux_plan]
    dict set plan metal3 [dict merge [dict get $plan metal3] {VF2 3.135}]
    bbl::layout $frame $rules $mux $plan
} -returnCodes error -match glob -result {*metal3 names VF2, which is no signal net of el_bbl_mux2_x1}

test bbl-4.10 {a Metal3 row too near the cell edge stops the synthesis with its reason} -body {
    set rules [rules::load]
    set frame [template::derive $rules]
    set plan [bbl::read_plan $mux_plan]
    dict set plan metal3 [dict merge {VF 0.05} [dict remove [dict get $plan metal3] VF]]
    bbl::layout $frame $rules $mux $plan
} -returnCodes error -match glob -result {route: no routing found after 0 tries, at best stuck at VF with 0 of 17 nets routed, no clear Metal2 strap from N-diffusion at x = * to y = 0.05}

# VIA STACKS
test bbl-5.1 {a stack shorter than Mn.d grows away from its Via2 end} -body {
    set rules [rules::load]
    set result {}
    foreach {from to middle} {1.0 1.2 2.31 3.6 3.4 2.31 4.0 4.0 2.31} {
        lassign [lindex [lsearch -inline -all -index 0 [plan_route::stack $rules 1.0 $from $to $middle] metal2] end] layer x0 y0 x1 y1
        lappend result [format "%.3f %.3f %.3f" [expr {($x1 - $x0) * ($y1 - $y0)}] $y0 $y1]
    }
    set result
} -result {{0.144 0.625 1.345} {0.144 3.255 3.975} {0.144 3.425 4.145}}

test bbl-5.2 {a long stack keeps the Via2 cover past its far end} -body {
    set rules [rules::load]
    lassign [lindex [lsearch -inline -all -index 0 [plan_route::stack $rules 1.0 0.8 3.0] metal2] end] layer x0 y0 x1 y1
    format "%.3f %.3f" $y0 $y1
} -result {0.655 3.145}

test bbl-5.3 {gate contacts of a lone N column stay above the floor} -body {
    set rules [rules::load]
    set frame [template::derive $rules]
    set column [dict create gate S n [dict create width 0.8 length 0.13] p ""]
    set rows [plan_route::pad_rows $frame $rules $column 3.5 3.3]
    list [expr {[tcl::mathfunc::min {*}$rows] >= 3.3}] [lindex $rows 0]
} -result {1 3.5}

cleanupTests
