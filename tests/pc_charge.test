package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root benches pc_charge.tcl]
set post [file join $root benches pc_charge_post.tcl]
source $generator
source $post
set cases [file join $root tests cases pc_charge]

proc case {name} {
    file join $::cases $name
}

proc slurp {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# exit code and output of a script
proc run {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# figures of a case, rounded, in the order the post script prints them
proc figures {cell name} {
    lassign [pc_charge_post::figures [pc_charge_post::parse [slurp [case $name]] $cell]] figures
    set names {spread_ratio pcb_ratio vdd_ratio supply_spread_ratio}
    foreach supply {pc pcb vdd supply kit} {
        lappend names ${supply}_spread_fc
    }
    foreach supply {pc pcb vdd supply kit} {
        lappend names ${supply}_mean_fc
    }
    lmap name $names {format %.6g [dict get $figures $name]}
}

proc transitions {states first last} {
    set seen {}
    for {set c $first} {$c <= $last} {incr c} {
        dict incr seen "[lindex $states [expr {$c - 2}]] [lindex $states [expr {$c - 1}]]"
    }
    return $seen
}

# DE BRUIJN ORDER
test pc_charge-1.1 {two symbols, words of two} -body {
    pc_charge::debruijn 2 2
} -result {0 0 1 1}

test pc_charge-1.2 {every pair of eight states once around the cycle} -body {
    set order [pc_charge::debruijn 8 2]
    set seen {}
    foreach current $order next [concat [lrange $order 1 end] [lindex $order 0]] {
        dict incr seen "$current $next"
    }
    list [llength $order] [dict size $seen] [lsort -unique [dict values $seen]]
} -result {64 64 1}

test pc_charge-1.3 {the measured cycles hold every transition exactly once} -body {
    set states [pc_charge::states 3]
    lassign [pc_charge::cycles $states] first last
    set seen [transitions $states $first $last]
    list [llength $states] $first $last [dict size $seen] [lsort -unique [dict values $seen]]
} -result {68 5 68 64 1}

test pc_charge-1.4 {the first measured cycle follows three settling cycles} -body {
    set states [pc_charge::states 3]
    set order [pc_charge::debruijn 8 2]
    list [lrange $states 0 2] [lrange $order end-2 end] [lindex $states 3] [lindex $order 0] [lindex $states end]
} -result {{6 7 7} {6 7 7} 0 0 0}

test pc_charge-1.5 {buffer: four transitions} -body {
    set states [pc_charge::states 1]
    lassign [pc_charge::cycles $states] first last
    list $states [dict keys [transitions $states $first $last]]
} -result {{0 1 1 0 0 1 1 0} {{0 0} {0 1} {1 1} {1 0}}}

# DECKS
test pc_charge-2.1 {the committed decks are what the generator writes} -setup {
    set folder [makeDirectory decks]
} -body {
    pc_charge::write $folder
    lmap name {pc_charge.sp pc_charge_buf.sp charge_check.sp cvt_chain.sp} {
        expr {[slurp [file join $folder $name]] eq [slurp [file join $root benches $name]]}
    }
} -cleanup {
    removeDirectory decks
} -result {1 1 1 1}

test pc_charge-2.2 {the DUT's ports follow its schematic, and its supplies are metered} -body {
    regexp -line -inline {^XDUT .*} [pc_charge::mux2]
} -result {{XDUT    in_d0 in_d0_n in_d1 in_d1_n in_s in_s_n PCM PCBM y y_n VDDM VSS el_bbl_mux2_x1}}

test pc_charge-2.3 {the kit mux takes its inputs in the kit's port order} -body {
    regexp -line -inline {^XKIT .*} [pc_charge::mux2]
} -result {{XKIT    kout kin_d0 kin_d1 kin_s VDDK VSS sg13g2_mux2_1}}

test pc_charge-2.4 {a bit source rises and falls on the half periods} -body {
    pc_charge::bit {0 1 1 0} 0
} -result {V = 0 + 0.5*(
+   + (1+tanh((time-{0.5*per})/{edge/2.197}))
+   - (1+tanh((time-{2.5*per})/{edge/2.197})))}

# POST SCRIPT, FIGURES
# buf_plain: spreads pc 19.5 - 19.0, pcb 22 - 18, vdd 11.5 - 6.5,
# supply 49.1 - 46.0, kit 14 - 0.5. ascending and descending: supply
# 54 - 47 in both orders.
test pc_charge-3.1 {spreads, ratios and means by hand} -body {
    figures el_bbl_buf_x1 buf_plain.out
} -result {0.037037 0.296296 0.37037 0.22963 0.5 4 5 3.1 13.5 19.2 19.625 9 47.825 6.125}

test pc_charge-3.2 {extremes first and last} -body {
    figures el_bbl_buf_x1 descending.out
} -result {0.333333 1 1 2.33333 1 3 3 7 3 19.425 20.5 10.5 50.425 2.5}

test pc_charge-3.3 {extremes last and first} -body {
    figures el_bbl_buf_x1 ascending.out
} -result {0.333333 1 1 2.33333 1 3 3 7 3 19.425 20.5 10.5 50.425 2.5}

# mux: pc 22 at 3 -> 5 and 19 at 6 -> 1, pcb 18.7 at 4 -> 4, vdd 4.5 at
# 2 -> 2, kit 30 at 0 -> 7 and 2 at 7 -> 0, all else 20, 18, 5 and 10
test pc_charge-3.4 {all 64 transitions of the mux} -body {
    figures el_bbl_mux2_x1 mux.out
} -result {0.107143 0.025 0.0178571 0.107143 3 0.7 0.5 3 28 20.0156 18.0109 4.99219 43.0187 10.1875}

test pc_charge-3.5 {the script reads run.log in SIGNOFF_DIR and prints figures} -setup {
    set folder [makeDirectory signoff_dir]
    file copy -force [case buf_plain.out] [file join $folder run.log]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [run $post el_bbl_buf_x1] status output
    list $status [regexp -all -line -inline {^\w+ = \S+$} $output]
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeDirectory signoff_dir
} -result {0 {{spread_ratio = 0.037037} {pcb_ratio = 0.296296} {vdd_ratio = 0.37037} {supply_spread_ratio = 0.22963} {pc_spread_fc = 0.5} {pcb_spread_fc = 4} {vdd_spread_fc = 5} {supply_spread_fc = 3.1} {kit_spread_fc = 13.5} {pc_mean_fc = 19.2} {pcb_mean_fc = 19.625} {vdd_mean_fc = 9} {supply_mean_fc = 47.825} {kit_mean_fc = 6.125} {pc_change_minus_repeat_fc = 0.2} {pc_current_range_fc = 0.3} {pc_previous_range_fc = 0.1} {pcb_change_minus_repeat_fc = -2.75} {pcb_current_range_fc = 0.75} {pcb_previous_range_fc = 1.25} {vdd_change_minus_repeat_fc = 4.5} {vdd_current_range_fc = 0.5} {vdd_previous_range_fc = 0} {supply_change_minus_repeat_fc = 1.95} {supply_current_range_fc = 0.55} {supply_previous_range_fc = 1.15}}}

# POST SCRIPT, FAILURES
# Each case must make the script exit 1 with its message and print no figure.
proc refused {cell name} {
    lassign [run $::post $cell [case $name]] status output
    list $status [regexp -line {^\w+ = } $output] [string trim $output]
}

test pc_charge-4.1 {a short line} -body {
    refused el_bbl_buf_x1 short_line.out
} -result {1 0 {pc_charge_post: garbled line: CHARGE 6 0 1 19.5 18.0 11.0 14.0 0.99}}

test pc_charge-4.2 {a value that is not a number} -body {
    refused el_bbl_buf_x1 bad_value.out
} -result {1 0 {pc_charge_post: garbled line: CHARGE 6 0 1 19.5 nan 11.0 14.0 0.99 1.0}}

test pc_charge-4.3 {a missing transition} -body {
    refused el_bbl_buf_x1 missing.out
} -result {1 0 {pc_charge_post: 1 of 4 transitions missing: 1 -> 0}}

test pc_charge-4.4 {a repeated transition} -body {
    refused el_bbl_buf_x1 repeated.out
} -result {1 0 {pc_charge_post: transition 0 -> 1 printed twice (cycles 6 and 9)}}

test pc_charge-4.5 {no spread in the kit cell's charge} -body {
    refused el_bbl_buf_x1 kit_flat.out
} -result {1 0 {pc_charge_post: the kit cell's charge has no spread, so no ratio can be formed}}

test pc_charge-4.6 {an output of the wrong sense} -body {
    refused el_bbl_buf_x1 wrong_output.out
} -result {1 0 {pc_charge_post: cycle 6: the boosted output difference is -0.99 of the supply for state 1}}

test pc_charge-4.7 {an output below half the supply} -body {
    refused el_bbl_buf_x1 weak_output.out
} -result {1 0 {pc_charge_post: cycle 6: the boosted output difference is 0.45 of the supply for state 1}}

test pc_charge-4.8 {a kit output of the wrong level} -body {
    refused el_bbl_buf_x1 wrong_kit.out
} -result {1 0 {pc_charge_post: cycle 7: the kit cell's output is 0.0001 of the supply for state 1}}

test pc_charge-4.9 {cycles that do not chain} -body {
    refused el_bbl_buf_x1 broken_chain.out
} -result {1 0 {pc_charge_post: cycle 6 starts from state 1, but cycle 5 ended in 0}}

test pc_charge-4.10 {a negative charge} -body {
    refused el_bbl_buf_x1 negative.out
} -result {1 0 {pc_charge_post: negative charge, which a positive part cannot give: CHARGE 6 0 1 19.5 18.0 -11.0 14.0 0.99 1.0}}

test pc_charge-4.11 {a state the cell does not have} -body {
    refused el_bbl_buf_x1 state_range.out
} -result {1 0 {pc_charge_post: state 2 out of range for el_bbl_buf_x1: CHARGE 7 1 2 19.2 22.0 6.5 2.0 0.98 1.0}}

test pc_charge-4.12 {a buffer log read as the mux} -body {
    refused el_bbl_mux2_x1 buf_plain.out
} -result {1 0 {pc_charge_post: 60 of 64 transitions missing: 0 -> 2, 0 -> 3, 0 -> 4, 0 -> 5, 0 -> 6, 0 -> 7, 1 -> 2, 1 -> 3}}

test pc_charge-4.13 {an absent log} -body {
    lrange [refused el_bbl_buf_x1 absent.out] 0 1
} -result {1 0}

test pc_charge-4.14 {an unknown cell} -body {
    refused nokit_mux2 buf_plain.out
} -result {1 0 {pc_charge_post: no input count known for nokit_mux2}}

test pc_charge-4.15 {no log and no SIGNOFF_DIR} -body {
    run $post el_bbl_buf_x1
} -result {1 {pc_charge_post: SIGNOFF_DIR is not set and no log was given}}

test pc_charge-4.16 {a log without charge lines} -setup {
    set log [makeFile "Circuit: el_bbl_mux2_x1\ntran simulation(s) aborted\n" empty.out]
} -body {
    run $post el_bbl_mux2_x1 $log
} -cleanup {
    removeFile empty.out
} -result {1 {pc_charge_post: 64 of 64 transitions missing: 0 -> 0, 0 -> 1, 0 -> 2, 0 -> 3, 0 -> 4, 0 -> 5, 0 -> 6, 0 -> 7}}

# DECOMPOSITION
# A mux log made of known terms. Each supply has a base charge and the terms
# {a b c d}, added when the output changes (a), when the current state has S
# set (b), when the previous state has D0 = D1 (c), and when both the first
# and the third hold (d).
proc synthetic {terms} {
    set states [pc_charge::states 3]
    lassign [pc_charge::cycles $states] first last
    set lines {}
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set previous [lindex $states [expr {$cycle - 2}]]
        set current [lindex $states [expr {$cycle - 1}]]
        set outputs {}
        foreach state [list $previous $current] {
            lassign [list [expr {$state & 1}] [expr {$state >> 1 & 1}] [expr {$state >> 2}]] d0 d1 select
            lappend outputs [expr {$select ? $d1 : $d0}]
        }
        set change [expr {[lindex $outputs 0] != [lindex $outputs 1]}]
        set select [expr {$current >> 2}]
        set equal [expr {($previous & 1) == ($previous >> 1 & 1)}]
        set line "CHARGE $cycle $previous $current"
        foreach name {pc pcb vdd} {
            lassign [dict get $terms $name] base a b c d
            append line " [expr {$base + $a * $change + $b * $select + $c * $equal + $d * $change * $equal}]"
        }
        if {[lindex $outputs 1]} {
            append line " [expr {10 + $current}] 0.98 1.0"
        } else {
            append line " [expr {10 + $current}] -0.98 0.0001"
        }
        lappend lines $line
    }
    join $lines \n
}

# pc history terms, change then repeat, and the one picked, with no other
# term in any supply
proc history {c d} {
    set rows [pc_charge_post::parse [synthetic [list pc [list 40 0 0 $c $d] pcb {35 0 0 0 0} vdd {10 0 0 0 0}]] el_bbl_mux2_x1]
    set terms [pc_charge_post::terms $rows el_bbl_mux2_x1]
    lmap name {pc_history_change_fc pc_history_repeat_fc pc_history_fc} {
        format %.6g [dict get $terms $name]
    }
}

proc decomposition {output} {
    regexp -all -line -inline {^\w+_(?:change_minus_repeat|range|history\w*)_fc = \S+$} $output
}

# Over the 64 transitions every state is current 8 times and previous 8
# times. The output changes in 32 cycles. Among the change cycles and among
# the repeat cycles alike, half start from D0 = D1 and half end with S set,
# and every current state is reached from D0 = D1 with a change in 2 of its 8
# cycles. So
#   change minus repeat  a + d/2
#   current range        |b|
#   previous range       |c + d/2|
#   history, change      c + d
#   history, repeat      c
# pc     3     2     1     0.5   3.25  2     1.25  1.5   1     pick 1.5
# pcb    0.5  -1    -2     1.5   1.25  1     1.25 -0.5  -2     pick -2
# vdd    5     0.25  0.5  -2.5   3.75  0.25  0.75 -2     0.5   pick -2
# supply 8.5   1.25 -0.5  -0.5   8.25  1.25  0.75 -1    -0.5   pick -1
test pc_charge-7.1 {decomposition of a mux log made of known terms, by hand} -setup {
    set log [makeFile [synthetic {pc {40 3 2 1 0.5} pcb {35 0.5 -1 -2 1.5} vdd {10 5 0.25 0.5 -2.5}}] synthetic.out]
} -body {
    lassign [run $post el_bbl_mux2_x1 $log] status output
    list $status [decomposition $output]
} -cleanup {
    removeFile synthetic.out
} -result {0 {{pc_change_minus_repeat_fc = 3.25} {pc_current_range_fc = 2} {pc_previous_range_fc = 1.25} {pc_history_change_fc = 1.5} {pc_history_repeat_fc = 1} {pc_history_fc = 1.5} {pcb_change_minus_repeat_fc = 1.25} {pcb_current_range_fc = 1} {pcb_previous_range_fc = 1.25} {pcb_history_change_fc = -0.5} {pcb_history_repeat_fc = -2} {pcb_history_fc = -2} {vdd_change_minus_repeat_fc = 3.75} {vdd_current_range_fc = 0.25} {vdd_previous_range_fc = 0.75} {vdd_history_change_fc = -2} {vdd_history_repeat_fc = 0.5} {vdd_history_fc = -2} {supply_change_minus_repeat_fc = 8.25} {supply_current_range_fc = 1.25} {supply_previous_range_fc = 0.75} {supply_history_change_fc = -1} {supply_history_repeat_fc = -0.5} {supply_history_fc = -1}}}

test pc_charge-7.2 {history: the change term larger, positive then negative} -body {
    list [history 1 0.5] [history 0.5 -2]
} -result {{1.5 1 1.5} {-1.5 0.5 -1.5}}

test pc_charge-7.3 {history: the repeat term larger, negative then positive} -body {
    list [history -2 1.5] [history 2 -1.5]
} -result {{-0.5 -2 -2} {0.5 2 2}}

test pc_charge-7.4 {history: equal magnitudes of opposite sign keep the change term} -body {
    history 1 -2
} -result {-1 1 -1}

# buf_plain: pc changes 19.5 and 19.1, repeats 19.0 and 19.2, current 0 at
# 19.0 and 19.1, previous 0 at 19.0 and 19.5, and likewise for the others
test pc_charge-7.5 {a buffer log gives the general terms and no history} -body {
    decomposition [lindex [run $post el_bbl_buf_x1 [case buf_plain.out]] 1]
} -result {{pc_change_minus_repeat_fc = 0.2} {pc_current_range_fc = 0.3} {pc_previous_range_fc = 0.1} {pcb_change_minus_repeat_fc = -2.75} {pcb_current_range_fc = 0.75} {pcb_previous_range_fc = 1.25} {vdd_change_minus_repeat_fc = 4.5} {vdd_current_range_fc = 0.5} {vdd_previous_range_fc = 0} {supply_change_minus_repeat_fc = 1.95} {supply_current_range_fc = 0.55} {supply_previous_range_fc = 1.15}}

# rows of buf_plain for the given transitions
proc buffer_rows {args} {
    set rows [pc_charge_post::parse [slurp [case buf_plain.out]] el_bbl_buf_x1]
    lmap row $rows {
        if {"[dict get $row previous] [dict get $row current]" ni $args} {
            continue
        }
        set row
    }
}

test pc_charge-7.6 {no cycle in which the output changes} -body {
    pc_charge_post::terms [buffer_rows {0 0} {1 1}] el_bbl_buf_x1
} -returnCodes error -result {no cycles in class "output changes"}

test pc_charge-7.7 {no cycle that ends in a state} -body {
    pc_charge_post::terms [buffer_rows {0 1} {1 1}] el_bbl_buf_x1
} -returnCodes error -result {no cycles in class "current state 0"}

test pc_charge-7.8 {no change cycle that starts from D0 = D1} -body {
    set rows [pc_charge_post::parse [synthetic {pc {40 0 0 0 0} pcb {35 0 0 0 0} vdd {10 0 0 0 0}}] el_bbl_mux2_x1]
    set rows [lmap row $rows {
        set previous [dict get $row previous]
        set current [dict get $row current]
        if {$previous in {0 3 4 7} && [pc_charge_post::output el_bbl_mux2_x1 $previous] != [pc_charge_post::output el_bbl_mux2_x1 $current]} {
            continue
        }
        set row
    }]
    list [llength $rows] [catch {pc_charge_post::terms $rows el_bbl_mux2_x1} message] $message
} -result {48 1 {no cycles in class "output changes after D0 = D1"}}

test pc_charge-7.9 {a cell that is neither the mux nor the buffer} -body {
    list [catch {pc_charge_post::terms {} nokit_mux2} message] $message [catch {pc_charge_post::orbit nokit_mux2 0} message] $message
} -result {1 {no input count known for nokit_mux2} 1 {no input orbits known for nokit_mux2}}

# CHARGE CHECK, COMPARISON
test pc_charge-5.1 {just inside 1% either way} -body {
    list [pc_charge::within 12.119 12.0 0.01] [pc_charge::within 11.881 12.0 0.01]
} -result {1 1}

test pc_charge-5.2 {just past 1% either way} -body {
    list [pc_charge::within 12.121 12.0 0.01] [pc_charge::within 11.879 12.0 0.01]
} -result {0 0}

test pc_charge-5.3 {a garbled measurement} -body {
    pc_charge::within 12.0e 12.0 0.01
} -returnCodes error -result {cannot compare 12.0e with 12.0}

test pc_charge-5.4 {hand figures of the check's loads} -body {
    lmap {name value} [pc_charge::hand] {format "%s %.4f" $name $value}
} -result {{pc 12.0000} {pcb 24.0000} {vdd 6.0000} {kit 30.0000}}

# a check log with every charge scaled by the given factors
proc check_log {factors} {
    set hand [pc_charge::hand]
    set lines {}
    foreach {c previous current} {5 0 0 6 0 1 7 1 1 8 1 0} {
        set line "CHARGE $c $previous $current"
        foreach name {pc pcb vdd kit} factor $factors {
            append line " [expr {[dict get $hand $name] * $factor}]"
        }
        lappend lines $line
    }
    join $lines \n
}

test pc_charge-5.5 {a log just inside the tolerance passes} -body {
    lindex [pc_charge::judge [check_log {1.009 0.991 1.0 1.0}]] 0
} -result 1

test pc_charge-5.6 {a log just past the tolerance fails} -body {
    lindex [pc_charge::judge [check_log {1.0 1.0 1.011 1.0}]] 0
} -result 0

test pc_charge-5.7 {a check log without charge lines} -body {
    pc_charge::judge "no simulation\n"
} -returnCodes error -result {the charge check printed cycles {}, not 5 to 8}

test pc_charge-5.8 {a garbled check line} -body {
    pc_charge::judge "[check_log {1 1 1 1}]\nCHARGE 9 0 0 12.0"
} -returnCodes error -result {garbled charge line: CHARGE 9 0 0 12.0}

# CHARGE CHECK, NGSPICE
# The check deck is run as written, and with the metering broken on a copy
# in the ways it must catch.
proc check_with {from to} {
    set folder [makeDirectory check_copy]
    set deck [file join $folder charge_check.sp]
    set text [slurp [file join $::root benches charge_check.sp]]
    set count [regsub -all -line -- $from $text $to text]
    set stream [open $deck w]
    puts -nonewline $stream $text
    close $stream
    set result [pc_charge::judge [pc_charge::run_check $deck]]
    removeDirectory check_copy
    list $count {*}$result
}

test pc_charge-6.1 {the deck as written meets the hand figures} -body {
    lassign [pc_charge::judge [pc_charge::run_check [file join $root benches charge_check.sp]]] pass report
    list $pass [regexp -all {pass} $report]
} -result {1 4}

test pc_charge-6.2 {the current as ngspice signs it} -body {
    lrange [check_with {= -i\(} {= i(}] 0 1
} -result {4 0}

test pc_charge-6.3 {the negative part} -body {
    lrange [check_with {\+ abs\(} {- abs(}] 0 1
} -result {4 0}

test pc_charge-6.4 {the positive part not halved} -body {
    lrange [check_with {(_pos = \(.*\))/2$} {\1}] 0 1
} -result {4 0}

test pc_charge-6.5 {a capacitor alone cannot tell the sign} -body {
    set report [lindex [check_with {= -i\(VPCM\)} {= i(VPCM)}] 2]
    string match "pc *pass" [lindex $report 0]
} -result 1

cleanupTests
