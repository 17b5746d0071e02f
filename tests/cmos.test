package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/paint.tcl synth/shapes.tcl
              synth/frame.tcl synth/cmos.tcl synth/route.tcl synth/plan_route.tcl synth/bbl.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases netlist]
set rules [rules::load]
set frame [template::derive $rules]

# MAGIC STAND-INS
set painted {}
set labels {}
proc box {args} {set ::box [string map {um {}} $args]}
proc paint {layer} {lappend ::painted [list $layer {*}$::box]}
proc label {name args} {lappend ::labels $name}
proc port {args} {}
proc property {args} {}

proc load_case {name} {
    set netlist [netlist::read [file join $::cases $name.spice]]
    netlist::check $netlist {VDD VSS}
    return $netlist
}

proc order_of {name} {
    set fingers [cmos::fingers [load_case $name]]
    cmos::order [cmos::columns $fingers]
}

# Smallest distance between Metal1 boxes of different nets in a drawn layout.
proc closest {layout layer} {
    set best 1e9
    foreach a $layout {
        if {[lindex $a 0] ne $layer} continue
        foreach b $layout {
            if {[lindex $b 0] ne $layer || [lindex $a 1] eq [lindex $b 1]} continue
            set best [expr {min($best, [shapes::distance [lrange $a 2 5] [lrange $b 2 5]])}]
        }
    }
    return $best
}

# NETLIST CHECKS
foreach {name file message} {
    1.1 unknown_model.spice  {*/unknown_model.spice:3: el_inv_x1 XMN uses the unknown model sg13_hv_nmos (known: sg13_lv_nmos, sg13_lv_pmos, ntap1 and ptap1)}
    1.2 floating_gate.spice  {*gate net B of XMP floats*}
    1.3 missing_port.spice   {*has no port VSS*}
    1.4 unused_port.spice    {*port Z reaches no device*}
    1.5 node_count.spice     {*/node_count.spice:2: el_inv_x1 XMP has 3 nodes, sg13_lv_pmos takes 4}
    1.6 bad_number.spice     {*/bad_number.spice:2: el_inv_x1 XMP: w=1.1x is not a number}
} {
    test check-$name "netlist check refuses $file" -body {
        netlist::check [netlist::read [file join $cases $file]] {VDD VSS}
    } -returnCodes error -match glob -result $message
}

test check-1.7 {numbers with and without suffix} -body {
    lmap value {0.74u 740n 0.74e-6 1meg} {netlist::number [dict create w $value] w}
} -result {7.4e-7 7.4e-7 7.4e-7 1000000.0}

# PORT DIRECTIONS
test direction-1.1 {xschem's pin directions are read} -body {
    dict get [netlist::read [file join $cases pininfo.spice]] directions
} -result {A input Y output VDD inout VSS inout}

test direction-1.2 {a netlist without them has none} -body {
    dict exists [load_case el_inv_x1] directions
} -result 0

foreach {name file message} {
    1.3 pininfo_letter.spice {*/pininfo_letter.spice:2 has the pin direction Y:Q (known: I, O and B)}
    1.4 pininfo_port.spice   {*/pininfo_port.spice:2 gives a direction to Z, which is no port}
} {
    test direction-$name "netlist reader refuses $file" -body {
        netlist::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# FINGERS AND ORDER
test order-1.1 {ng=2 splits a device into two fingers of half width} -body {
    set fingers [cmos::fingers [load_case buf_two_fingers]]
    lmap finger $fingers {format "%s %.2f" [dict get $finger name] [dict get $finger width]}
} -result {{XP1.0 1.00} {XN1.0 0.74} {XP2.0 0.50} {XP2.1 0.50} {XN2.0 0.37} {XN2.1 0.37}}

test order-1.2 {nand2 shares every diffusion} -body {
    set order [order_of nand2]
    list [cmos::breaks $order] [llength $order]
} -result {0 2}

test order-1.3 {two-stage buffer with a two-finger output shares every diffusion} -body {
    cmos::breaks [order_of buf_two_fingers]
} -result 0

test order-1.4 {breaks are counted in both rows} -body {
    set n1 [dict create left a right b]
    set n2 [dict create left c right d]
    set p1 [dict create left x right y]
    set p2 [dict create left y right z]
    list [cmos::breaks [list [dict create n $n1 p $p1] [dict create n $n2 p $p2]]] \
         [cmos::breaks [list [dict create n $n1 p $p2] [dict create n $n2 p $p1]]]
} -result {1 2}

# PITCH
test place-1.1 {a contacted shared diffusion sets the pitch, an uncontacted one does not} -body {
    set netlist [load_case nand2]
    set fingers [cmos::fingers $netlist]
    set order [cmos::order [cmos::columns $fingers]]
    set xs [cmos::place $order $rules $netlist $fingers]
    format %.3f [expr {[lindex $xs 1] - [lindex $xs 0]}]
} -result 0.510

test place-1.2 {a column with no N finger leaves Act.b between the N fingers on either side} -body {
    set netlist [dict create cell x ports {A B C Y Z VDD VSS} devices {}]
    set n1 [dict create name N1 type n gate A left VSS right Y width 0.5 length 0.13]
    set p1 [dict create name P1 type p gate B left VDD right Y width 0.5 length 0.13]
    set n2 [dict create name N2 type n gate C left Z right VSS width 0.5 length 0.13]
    set order [list [dict create gate A n $n1 p ""] [dict create gate B n "" p $p1] [dict create gate C n $n2 p ""]]
    set xs [cmos::place $order $rules $netlist [list $n1 $p1 $n2]]
    set need [expr {0.13 + 2 * [cmos::end_extension $rules 0.5] + [rules::get $rules Act_b]}]
    list [format %.3f [expr {[lindex $xs 2] - [lindex $xs 0]}]] [format %.3f $need]
} -result {1.020 1.020}

# DRAWN INVERTER
test draw-1.1 {el_inv_x1 is three sites wide with its pins} -setup {
    set painted {}
    set labels {}
} -body {
    list [cmos::draw $frame $rules [load_case el_inv_x1]] [lsort $labels]
} -result {1.44 {A VDD VSS Y}}

test draw-1.2 {el_inv_x1 keeps M1.b and Gat.b between nets} -body {
    set layout [dict get [cmos::layout $frame $rules [load_case el_inv_x1]] layout]
    list [expr {[closest $layout metal1] >= [rules::get $rules M1_b] - 1e-6}] \
         [expr {[closest $layout poly] >= [rules::get $rules Gat_b] - 1e-6}]
} -result {1 1}

test draw-1.3 {the router keeps M1.b and Gat.b in a two-stage buffer} -body {
    set netlist [load_case buf_two_fingers]
    set layout [dict get [cmos::layout $frame $rules $netlist] layout]
    list [expr {[closest $layout metal1] >= [rules::get $rules M1_b] - 1e-6}] \
         [expr {[closest $layout poly] >= [rules::get $rules Gat_b] - 1e-6}]
} -result {1 1}

test draw-1.4 {a source tied to the wrong rail is refused} -setup {
    set channel [open [file join $cases el_inv_x1.spice] r]
    set text [string map {{XMN Y A VSS VSS} {XMN Y A VDD VSS}} [read $channel]]
    close $channel
    set path [makeFile $text wrong_rail.spice]
} -body {
    cmos::draw $frame $rules [netlist::read $path]
} -cleanup {
    removeFile wrong_rail.spice
} -returnCodes error -match glob -result {*VDD reaches a NMOS source or drain*}

test draw-2.1 {two-layer mode straps nand2 on Metal2 and keeps M1.b, Mn.b and Gat.b} -body {
    set built [cmos::layout $frame $rules [load_case nand2] [dict create metal2_straps 1 metal2_first 1 track_rows 1]]
    set layout [dict get $built layout]
    list [expr {[llength [lsearch -all -index 0 $layout metal2]] > 0}] \
         [expr {[closest $layout metal1] >= [rules::get $rules M1_b] - 1e-6}] \
         [expr {[closest $layout metal2] >= [rules::get $rules Mn_b] - 1e-6}] \
         [expr {[closest $layout poly] >= [rules::get $rules Gat_b] - 1e-6}]
} -result {1 1 1 1}

test draw-2.2 {a finger narrower than a contact gets a wider diffusion round it} -body {
    set narrow [dict create cell x ports {A Y VDD VSS} devices [list \
        [dict create name XN model sg13_lv_nmos nodes {Y A VSS VSS} params {w 0.2u l 0.13u ng 1 m 1}] \
        [dict create name XP model sg13_lv_pmos nodes {Y A VDD VDD} params {w 0.4u l 0.13u ng 1 m 1}]]]
    set layout [dict get [cmos::layout $frame $rules $narrow] layout]
    set tall 0
    foreach shape [lsearch -all -inline -index 0 $layout ndiff] {
        if {abs([lindex $shape 5] - [lindex $shape 3] - 0.30) < 1e-6} {incr tall}
    }
    set tall
} -result 2

test draw-2.3 {a layout option under an old or unknown name is refused} -body {
    cmos::layout $frame $rules [load_case el_inv_x1] [dict create odd 1]
} -returnCodes error -result {cmos: unknown layout option odd (known: fingers, order, pins, odd_sites, cross_rails, metal2_straps, metal2_first, track_rows, metal3, pad_floor, fine_rows, rows, axis_pins)}

test draw-2.4 {in two-layer mode an output that drives no gate keeps its Metal1 pin} -body {
    set built [cmos::layout $frame $rules [load_case nand2] [dict create metal2_straps 1 metal2_first 1 track_rows 1]]
    lsort [lmap pin [dict get $built pins] {lindex $pin 0}]
} -result {A B Y}

# PLANNED CELLS
set nand2_plan {columns {{B XN2.0 {VSS n1} XP2.0 {VDD Y}} {A XN1.0 {n1 Y} XP1.0 {Y VDD}}}}

test plan-1.1 {a plan sets the column order of a CMOS cell, which is routed in two layers} -body {
    set netlist [load_case nand2]
    set built [cmos::layout $frame $rules $netlist [cmos::planned_options $netlist $nand2_plan]]
    set gates [lmap shape [lsearch -all -inline -index 0 [dict get $built layout] poly] {lindex $shape 1}]
    list [dict get $built sites] [lindex $gates 0] [expr {[llength [lsearch -all -index 0 [dict get $built layout] metal2]] > 0}]
} -result {4 B 1}

test plan-1.2 {no plan leaves the column search and the plain router} -body {
    cmos::planned_options [load_case nand2] {}
} -result {}

test plan-1.3 {a plan that puts a PMOS finger in the N row is refused} -body {
    set plan {columns {{B XP2.0 {VDD Y} XN2.0 {VSS n1}} {A XN1.0 {n1 Y} XP1.0 {Y VDD}}}}
    cmos::planned_options [load_case nand2] $plan
} -returnCodes error -match glob -result {*plan places XP2.0 in the N row}

test plan-1.4 {a plan that leaves out a finger is refused with its name} -body {
    cmos::planned_options [load_case nand2] {columns {{A XN1.0 {n1 Y} XP1.0 {Y VDD}}}}
} -returnCodes error -match glob -result {*plan leaves out XN2.0, XP2.0}

test plan-2.1 {el_cvt_tbuf_x1 is routed from its plan in fifteen sites with its pins} -body {
    set netlist [load_case el_cvt_tbuf_x1]
    set plan [bbl::read_plan [file join $root cells el_cvt_tbuf_x1.plan]]
    set built [cmos::layout $frame $rules $netlist [cmos::planned_options $netlist $plan]]
    set layout [dict get $built layout]
    list [dict get $built sites] [lsort [lmap pin [dict get $built pins] {lindex $pin 0}]] \
         [expr {[closest $layout metal1] >= [rules::get $rules M1_b] - 1e-6}] \
         [expr {[closest $layout metal2] >= [rules::get $rules Mn_b] - 1e-6}] \
         [expr {[closest $layout poly] >= [rules::get $rules Gat_b] - 1e-6}]
} -result {15 {A A_N EN Z} 1 1 1}

cleanupTests
