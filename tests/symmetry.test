package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools symmetry.tcl]
source $tool
set cases [file join $root tests cases symmetry]

proc case {name} {
    file join $::cases $name
}

proc figures {spice pairs} {
    set result [symmetry::check [case $spice] [case $pairs]]
    set figures {}
    foreach row [dict get $result pairs] {
        lappend figures [dict get $row true] \
            [format %.4f [dict get $row true_fF]] [format %.4f [dict get $row false_fF]] \
            [format %.3f [dict get $row mismatch_pct]]
    }
    list $figures [dict get $result worst] [format %.3f [dict get $result worst_pct]] \
        [dict get $result pass]
}

# exit code and output of the command line
proc run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# PASS AND FAIL
test symmetry-1.1 {a symmetric cell passes at 0%} -body {
    figures symmetric.spice symmetric.pairs
} -result {{Y 1.0000 1.0000 0.000 A 0.5300 0.5300 0.000} Y 0.000 1}

test symmetry-1.2 {1.9% passes} -body {
    figures below.spice output.pairs
} -result {{Y 1.0000 0.9810 1.900} Y 1.900 1}

test symmetry-1.3 {2.1% fails with the false net the heavier} -body {
    figures above.spice output.pairs
} -result {{Y 0.9790 1.0000 2.100} Y 2.100 0}

# WORST PAIR
test symmetry-2.1 {worst pair listed first} -body {
    figures worst.spice worst_inputs_first.pairs
} -result {{A 1.0000 0.9700 3.000 Y 2.0000 1.9900 0.500} A 3.000 0}

test symmetry-2.2 {worst pair listed last} -body {
    figures worst.spice worst_inputs_last.pairs
} -result {{Y 2.0000 1.9900 0.500 A 1.0000 0.9700 3.000} A 3.000 0}

# SUMMING
test symmetry-3.1 {a capacitor between the two nets of a pair counts for both} -body {
    figures bridge.spice output.pairs
} -result {{Y 1.5000 1.5000 0.000} Y 0.000 1}

# Y is 0.2 + 0.3 + 0.5 fF over its three segments, and Cw5 from Y__1 to
# Y__2 is left out. Y_N__1 must fold into Y_N, not into Y.
test symmetry-3.2 {split nets fold into their net} -body {
    figures split.spice output.pairs
} -result {{Y 1.0000 1.0000 0.000} Y 0.000 1}

test symmetry-3.3 {values with f, p and e-notation} -body {
    figures suffix.spice output.pairs
} -result {{Y 1.2300 1.2300 0.000} Y 0.000 1}

test symmetry-3.4 {scale suffixes} -body {
    lmap text {1.2f 3e-17 0.5p 2E-16 0.1n 1.5MEG 1m .5f 7 500a} {
        format %.4g [symmetry::value $text]
    }
} -result {1.2e-15 3e-17 5e-13 2e-16 1e-10 1.5e+06 0.001 5e-16 7 5e-16}

# Y has Cw0 0.2 fF to VDD, Cw1 0.3 fF to VSS and Cw2 0.5 fF to Y_N, 1.00 fF
# in all. Y_N has Cw2 0.5 fF, Cw3 0.2 fF and Cw4 0.27 fF, 0.97 fF in all.
# The mismatch is 0.03 / 1.00 = 3.0%. Cw5 between the rails counts for
# neither net.
test symmetry-3.5 {hand calculation} -body {
    figures hand.spice output.pairs
} -result {{Y 1.0000 0.9700 3.000} Y 3.000 0}

# REFUSED INPUTS
foreach {name spice pairs message} {
    4.1  missing.spice         output.pairs      {symmetry: cannot read */missing.spice}
    4.2  symmetric.spice       missing.pairs     {symmetry: cannot read */missing.pairs}
    4.3  no_subckt.spice       output.pairs      {symmetry: */no_subckt.spice has no .subckt}
    4.4  no_ends.spice         output.pairs      {symmetry: */no_ends.spice has no .ends}
    4.5  garbled_value.spice   output.pairs      {symmetry: */garbled_value.spice:4 has a garbled value: 1.0x-15 is not a number}
    4.6  short_capacitor.spice output.pairs      {symmetry: */short_capacitor.spice:4 cannot be parsed: Cw1 Y_N 1.0f}
    4.7  stray_line.spice      output.pairs      {symmetry: */stray_line.spice:3 cannot be parsed: .param scale=1}
    4.8  negative.spice        output.pairs      {symmetry: */negative.spice:5 has a negative capacitance -0.1f}
    4.9  symmetric.spice       absent.pairs      {symmetry: net Z is not in el_bbl_buf_x1}
    4.10 uncoupled.spice       output.pairs      {symmetry: net Y_N of el_bbl_buf_x1 has no capacitance}
    4.11 symmetric.spice       empty.pairs       {symmetry: */empty.pairs lists no pairs}
    4.12 symmetric.spice       twice.pairs       {symmetry: */twice.pairs:1 pairs Y with itself}
    4.13 symmetric.spice       three_nets.pairs  {symmetry: */three_nets.pairs:1 is not a pair of nets: Y Y_N VSS}
    4.14 symmetric.spice       again.pairs       {symmetry: */again.pairs:2 names Y_N again, first named on line 1}
} {
    test symmetry-$name "refuses $spice with $pairs" -body {
        symmetry::check [case $spice] [case $pairs]
    } -returnCodes error -match glob -result $message
}

# COMMAND LINE
test symmetry-5.1 {a pass prints every figure and exits 0} -body {
    run [case symmetric.spice] [case symmetric.pairs]
} -result {0 {symmetry.Y_fF = 1.0000
symmetry.Y_N_fF = 1.0000
symmetry.Y_mismatch_pct = 0.000
symmetry.A_fF = 0.5300
symmetry.A_N_fF = 0.5300
symmetry.A_mismatch_pct = 0.000
symmetry.worst_pair = Y
symmetry.worst_pct = 0.000
SYMMETRY PASS}}

test symmetry-5.2 {a fail exits 1} -body {
    run [case above.spice] [case output.pairs]
} -result {1 {symmetry.Y_fF = 0.9790
symmetry.Y_N_fF = 1.0000
symmetry.Y_mismatch_pct = 2.100
symmetry.worst_pair = Y
symmetry.worst_pct = 2.100
SYMMETRY FAIL}}

test symmetry-5.3 {an input that cannot be read exits 2 and fails} -body {
    run [case missing.spice] [case output.pairs]
} -match glob -result {2 {symmetry: cannot read */missing.spice
SYMMETRY FAIL}}

test symmetry-5.4 {a wrong argument count exits 2 and fails} -body {
    run [case symmetric.spice]
} -result {2 {usage: tclsh tools/symmetry.tcl EXTRACTED PAIRS ?PENDING?
SYMMETRY FAIL}}

# PENDING LIST
test symmetry-9.1 {a pair over the limit on the pending list is a listed miss} -body {
    run [file join $cases above.spice] [file join $cases output.pairs] [file join $cases listed_y.pending]
} -match glob -result {0 {*symmetry.listed_miss = Y*SYMMETRY OPEN}}

test symmetry-9.2 {a pair over the limit that is not listed fails} -body {
    run [file join $cases above.spice] [file join $cases output.pairs] [file join $cases listed_none.pending]
} -match glob -result {1 {*SYMMETRY FAIL}}

test symmetry-9.3 {a listed pair that meets the limit is stale and fails} -body {
    run [file join $cases below.spice] [file join $cases output.pairs] [file join $cases listed_stale.pending]
} -match glob -result {1 {*symmetry.stale_listing = Y*SYMMETRY FAIL}}

test symmetry-9.4 {a missing pending list fails} -body {
    run [file join $cases above.spice] [file join $cases output.pairs] [file join $cases missing.pending]
} -match glob -result {2 {*SYMMETRY FAIL}}

cleanupTests
