package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]
source [file join $root tech template.tcl]

set rules [rules::load]
set frame [template::derive $rules]

proc near {a b} {
    expr {abs($a - $b) < 1e-6}
}

# FRAME AGAINST THE RULES
test template-1.1 {first inner track clears the rail by M1.b} -body {
    set gap [expr {[dict get $frame m1_pitch] - [rules::get $rules M1_a] / 2 - [dict get $frame rail_half]}]
    expr {$gap >= [rules::get $rules M1_b] - 1e-9}
} -result 1

test template-1.2 {rail is not wide metal} -body {
    expr {[dict get $frame rail_width] <= [rules::get $rules M1_e_w] + 1e-9}
} -result 1

test template-1.3 {frame numbers as worked in the Cell template note} -body {
    lmap name {height site_width rail_width nwell_bottom nwell_side pdiff_bottom pdiff_top
               psd_bottom psd_top psd_side ndiff_bottom ngate_bottom ndiff_top diff_side
               tap_width tap_reach} {
        format %.3f [dict get $frame $name]
    }
} -result {4.620 0.480 0.300 2.730 0.240 3.040 4.140 2.740 4.440 0.075 0.360 0.480 2.420 0.105 0.960 20.000}

test template-1.4 {every frame value lies on the grid} -body {
    set off {}
    dict for {name value} $frame {
        foreach number $value {
            if {$name ni {tracks tap_reach} && abs(round($number / 0.005) * 0.005 - $number) > 1e-6} {
                lappend off $name
            }
        }
    }
    set off
} -result {}

# A RULE MOVES THE FRAME
test template-2.1 {a larger M1.b narrows the rail} -body {
    set wider [dict replace $rules M1_b 0.2]
    dict get [template::derive $wider] rail_width
} -result 0.28

test template-2.2 {a one-site tap fails pSD.k} -setup {
    set saved $template::tap_sites
    set template::tap_sites 1
} -body {
    template::derive $rules
} -cleanup {
    set template::tap_sites $saved
} -returnCodes error -match glob -result {*pSD.k*}

test template-2.3 {a Metal2 pitch just under Mn.a + Mn.b fails} -setup {
    set saved $template::m2_pitch
    set template::m2_pitch 0.405
} -body {
    template::derive $rules
} -cleanup {
    set template::m2_pitch $saved
} -returnCodes error -match glob -result {*Mn.a + Mn.b*}

test template-2.4 {a Metal1 pitch just under a Via1 landing beside a wire fails} -setup {
    set saved $template::m1_pitch
    set template::m1_pitch 0.36
} -body {
    template::derive $rules
} -cleanup {
    set template::m1_pitch $saved
} -returnCodes error -match glob -result {*Via1 landing*}

test template-2.5 {a missing rule fails} -body {
    template::derive [dict remove $rules NW_e]
} -returnCodes error -match glob -result {*NW_e is missing*}

cleanupTests
