package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set study [file join $root benches study]
source [file join $root benches pc_charge.tcl]
source [file join $study charge.tcl]
source [file join $study levels.tcl]
source [file join $study mux_variant.tcl]
source [file join $study ring.tcl]
set cases [file join $root tests cases study]
configure -tmpdir [exec mktemp -d]

proc case {name} {
    file join $::cases $name
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# exit code, standard output and standard error of a study script
proc run {script args} {
    set errors [makeFile {} study.err]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::study $script] {*}$args 2>$errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set message [string trimright [slurp $errors]]
    removeFile study.err
    list $status $output $message
}

# CORNER DECK
# Lines of the corner deck that differ from the tt deck, the probes taken out
proc corner_changes {corner} {
    set before [split [slurp [case run.sp]] \n]
    set after [split [charge::corner_deck [slurp [case run.sp]] $corner] \n]
    set first [lsearch -glob $after {let t_peak = *}]
    set last [lsearch -glob $after {echo LEVELS *}]
    set after [lreplace $after $first $last]
    if {[llength $after] != [llength $before]} {
        error "[llength $after] lines left of [llength $before]"
    }
    set changes {}
    foreach old $before new $after number [lsearch -all $before *] {
        if {$old ne $new} {
            lappend changes [expr {$number + 1}] [regsub {^\.lib \S*/} $new ""]
        }
    }
    return $changes
}

test study-1.1 {tt leaves every line as it is} -body {
    corner_changes tt
} -result {}

test study-1.2 {ss rewrites the six corner lines} -body {
    corner_changes ss
} -result {2 {cornerMOSlv.lib mos_ss} 3 {cornerMOShv.lib mos_ss} 5 {cornerDIO.lib dio_ss} 6 {.temp 125} 7 {.param vdd=1.08} 25 {.param vdd=1.08}}

test study-1.3 {ss_cold rewrites the six corner lines} -body {
    corner_changes ss_cold
} -result {2 {cornerMOSlv.lib mos_ss} 3 {cornerMOShv.lib mos_ss} 5 {cornerDIO.lib dio_ss} 6 {.temp -40} 7 {.param vdd=1.08} 25 {.param vdd=1.08}}

test study-1.4 {ff_hot rewrites the six corner lines} -body {
    corner_changes ff_hot
} -result {2 {cornerMOSlv.lib mos_ff} 3 {cornerMOShv.lib mos_ff} 5 {cornerDIO.lib dio_ff} 6 {.temp 125} 7 {.param vdd=1.32} 25 {.param vdd=1.32}}

test study-1.5 {an unknown corner fails} -body {
    charge::corner_deck [slurp [case run.sp]] fs
} -returnCodes error -result {unknown corner fs, expected one of tt ss ss_cold ff_hot}

test study-1.6 {a deck already at ss fails} -body {
    charge::corner_deck [charge::corner_deck [slurp [case run.sp]] ss] ff_hot
} -returnCodes error -match glob -result {the deck is not a tt run of pc_charge *}

test study-1.7 {one supply line short fails} -body {
    set deck [slurp [case run.sp]]
    charge::corner_deck [string replace $deck [string last .param $deck] end] ss
} -returnCodes error -match glob -result {the deck is not a tt run of pc_charge *}

test study-1.8 {one supply line over fails} -body {
    charge::corner_deck "[slurp [case run.sp]].param vdd=1.2\n" ss
} -returnCodes error -match glob -result {the deck is not a tt run of pc_charge *}

# Six corner lines in all, but the temperature would be left at the default
test study-1.9 {a supply line in place of the temperature line fails} -body {
    set deck [string map {".temp 25" ".param vdd=1.2"} [slurp [case run.sp]]]
    charge::corner_deck $deck ss
} -returnCodes error -match glob -result {the deck is not a tt run of pc_charge *}

test study-1.10 {a deck without CHARGE lines fails} -body {
    set deck [string map {"echo CHARGE" "echo charge"} [slurp [case run.sp]]]
    charge::corner_deck $deck ss
} -returnCodes error -result {the deck prints no CHARGE lines}

test study-1.11 {the LEVELS probes sit just before echo CHARGE, in the loop} -body {
    set lines [split [charge::corner_deck [slurp [case run.sp]] ss] \n]
    set at [lsearch -glob $lines {echo CHARGE *}]
    set first [lsearch -glob $lines {let t_peak = *}]
    join [lrange $lines [expr {$first - 1}] [expr {$at + 1}]] \n
} -result {let row = vector(2)
let t_peak = (c - 1)*per + per/2
let t_late = c*per + per/4
let header_wave = v(xdut.hg) - v(xdut.ve)
let t_on = 0
meas tran t_on when header_wave=0.3 rise=1 from=$&t_peak to=$&t_late
meas tran l_y find v(y) at=$&t_on
meas tran l_y_n find v(y_n) at=$&t_on
meas tran l_ve find v(xdut.ve) at=$&t_on
meas tran l_vf find v(xdut.vf) at=$&t_on
meas tran l_ve0 find v(xdut.ve0) at=$&t_on
meas tran l_ve1 find v(xdut.ve1) at=$&t_on
meas tran l_vf0 find v(xdut.vf0) at=$&t_on
meas tran l_vf1 find v(xdut.vf1) at=$&t_on
meas tran l_hg find v(xdut.hg) at=$&t_on
let levels = vector(9 + 1)
let levels[0] = (t_on - t_peak)*1e12
let levels[1] = l_y
let levels[2] = l_y_n
let levels[3] = l_ve
let levels[4] = l_vf
let levels[5] = l_ve0
let levels[6] = l_ve1
let levels[7] = l_vf0
let levels[8] = l_vf1
let levels[9] = l_hg
echo LEVELS $&c $&previous $&current $&levels
echo CHARGE $&c $&previous $&current $&row
let c = c + 1}

test study-1.12 {the LEVELS vector holds the columns levels.tcl reads, in its order} -body {
    set deck [charge::corner_deck [slurp [case run.sp]] tt]
    set names {delay}
    foreach {line name} [regexp -all -inline -line {^let levels\[[1-9]\] = l_(\w+)$} $deck] {
        lappend names $name
    }
    expr {$names eq $levels::columns}
} -result 1

# MUX SUBCIRCUIT
test study-2.1 {the mux alone, the extra lines before .ends} -body {
    charge::mux_subckt [slurp [case mux.spice]] "Cextra HG VSS 1f\nCextra_1 VE VSS 1f\n"
} -result {.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
X0 hg PC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 ve hg VDD VSS sg13_lv_nmos w=0.7u l=0.13u
X2 Y D0 ve0 VSS sg13_lv_nmos w=1u l=0.13u
X3 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u
X4 Y_N PC Y VDD sg13_lv_pmos w=1u l=0.13u
X5 Y PC_b Y_N VSS sg13_lv_nmos w=0.15u l=1u
X6 Y_N PC Y VSS sg13_lv_nmos w=0.3u l=0.13u
X7 Y PC_b Y_N VDD sg13_lv_pmos w=0.3u l=0.13u
X8 Y PC ve VDD sg13_lv_pmos w=0.3u l=0.13u
X9 PC Y Y_N VDD sg13_lv_pmos w=0.8u l=0.13u
Cw0 Y Y_N 1e-15
Cextra HG VSS 1f
Cextra_1 VE VSS 1f
.ends el_bbl_mux2_x1}

test study-2.2 {no extra lines} -body {
    set lines [split [charge::mux_subckt [slurp [case mux.spice]] ""] \n]
    list [llength $lines] [lindex $lines end-1] [lindex $lines end]
} -result {13 {Cw0 Y Y_N 1e-15} {.ends el_bbl_mux2_x1}}

test study-2.3 {a netlist without the mux fails} -body {
    charge::mux_subckt [slurp [case buf.spice]] ""
} -returnCodes error -result {the netlist holds 0 whole subcircuits el_bbl_mux2_x1, expected 1}

test study-2.4 {two muxes fail} -body {
    set text [slurp [case mux.spice]]
    charge::mux_subckt $text$text ""
} -returnCodes error -result {the netlist holds 2 whole subcircuits el_bbl_mux2_x1, expected 1}

test study-2.5 {a mux without .ends fails} -body {
    charge::mux_subckt [string map {.ends *.ends} [slurp [case mux.spice]]] ""
} -returnCodes error -result {the netlist holds 1 whole subcircuits el_bbl_mux2_x1, expected 1}

# CELLS FILE

test study-3.1 {the mux is replaced and the other subcircuits kept} -body {
    charge::replace_mux [slurp [case cells.spice]] \
        ".subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS\nX9 PC Y Y_N VDD sg13_lv_pmos w=0.8u l=0.13u\n.ends el_bbl_mux2_x1"
} -result {* hand-written cells file in the form of a sign-off run

* el_bbl_buf_x1, extracted by Magic
.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
X0 VDD PC_b ve VSS sg13_lv_nmos w=1.4u l=0.13u
X1 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u
.ends el_bbl_buf_x1

* el_bbl_mux2_x1, extracted by Magic
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
X9 PC Y Y_N VDD sg13_lv_pmos w=0.8u l=0.13u
.ends el_bbl_mux2_x1

* sg13g2_mux2_1, extracted by Magic
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
X0 X S A0 VSS sg13_lv_nmos w=0.42u l=0.13u
.ends sg13g2_mux2_1
}

test study-3.2 {a cells file without the mux fails} -body {
    charge::replace_mux [string map {el_bbl_mux2_x1 el_bbl_mux2_x2} [slurp [case cells.spice]]] ".subckt el_bbl_mux2_x1\n.ends"
} -returnCodes error -result {cells.spice holds no el_bbl_mux2_x1}

test study-3.3 {a mux without .ends in the cells file fails} -body {
    set cells [slurp [case cells.spice]]
    set cells [string range $cells 0 [string first "\n.subckt el_bbl_mux2_x1" $cells]]
    charge::replace_mux "$cells.subckt el_bbl_mux2_x1 D0\nX0 a b c d sg13_lv_nmos\n" ".subckt el_bbl_mux2_x1\n.ends"
} -returnCodes error -result {el_bbl_mux2_x1 in cells.spice has no .ends}

test study-3.4 {a mux on the first line is found} -body {
    charge::replace_mux ".subckt el_bbl_mux2_x1 D0\nX0 a b c d sg13_lv_nmos\n.ends\n* next\n" ".subckt el_bbl_mux2_x1 D0\n.ends"
} -result ".subckt el_bbl_mux2_x1 D0\n.ends\n* next\n"

# LEVELS
# Every column is a base, a term for an output change, a term for a previous
# state with D0 = D1, and terms of +-t and +-u by the S bit of the current
# and the previous state. Each class holds four previous states and four
# current states a previous state, two of each with S set, so the S terms
# cancel and the class mean is the base plus the terms of its class.
# The difference column gives the new high output over the new low one.
set terms {
    delay      {120   30     6      5     2}
    difference {0.030 -0.080 0.004  0.003 0.001}
    ve         {0.700 -0.040 0.010  0.003 0.001}
    vf         {0.100 0.020  -0.008 0.003 0.001}
    ve0        {0.600 -0.030 0.012  0.003 0.001}
    ve1        {0.650 -0.020 -0.014 0.003 0.001}
    vf0        {0.200 0.016  0.006  0.003 0.001}
    vf1        {0.250 0.012  -0.004 0.003 0.001}
    hg         {1.000 0.050  0.002  0.003 0.001}
}

proc made {name previous current} {
    lassign [dict get $::terms $name] base change orbit select select_previous
    set output [expr {[pc_charge_post::output el_bbl_mux2_x1 $previous]
        != [pc_charge_post::output el_bbl_mux2_x1 $current]}]
    expr {$base + $change * $output
        + $orbit * [pc_charge_post::orbit el_bbl_mux2_x1 $previous]
        + $select * (2 * ($current >> 2) - 1)
        + $select_previous * (2 * ($previous >> 2) - 1)}
}

# The 64 transitions in the order of a pc_charge run, cycles 5 to 68
proc levels_lines {} {
    set order [pc_charge::debruijn 8 2]
    set lines {}
    foreach previous $order current [concat [lrange $order 1 end] [lindex $order 0]] cycle [lsearch -all $order *] {
        set low [expr {0.400 + 0.002 * (2 * ($current >> 2) - 1)}]
        set high [expr {$low + [made difference $previous $current]}]
        if {[pc_charge_post::output el_bbl_mux2_x1 $current]} {
            set levels [list $high $low]
        } else {
            set levels [list $low $high]
        }
        set values [list [made delay $previous $current] {*}$levels]
        foreach name {ve vf ve0 ve1 vf0 vf1 hg} {
            lappend values [made $name $previous $current]
        }
        lappend lines "LEVELS [expr {$cycle + 5}] $previous $current [lmap value $values {format %g $value}]"
    }
    return $lines
}

proc levels_text {lines} {
    return "Circuit: hand-written set\n[join $lines \n]\nCHARGE 5 0 0 1 2 3\n"
}

proc class_means {lines} {
    set out {}
    dict for {class values} [levels::classes [levels::parse [levels_text $lines]]] {
        lappend out $class [dict map {name value} $values {format %.4f $value}]
    }
    return $out
}

test study-4.1 {hand-worked class means} -body {
    join [class_means [levels_lines]] \n
} -result {change, previous D0 = D1
delay 156.0000 difference -0.0460 ve 0.6700 vf 0.1120 ve0 0.5820 ve1 0.6160 vf0 0.2220 vf1 0.2580 hg 1.0520
change, previous D0 != D1
delay 150.0000 difference -0.0500 ve 0.6600 vf 0.1200 ve0 0.5700 ve1 0.6300 vf0 0.2160 vf1 0.2620 hg 1.0500
repeat, previous D0 = D1
delay 126.0000 difference 0.0340 ve 0.7100 vf 0.0920 ve0 0.6120 ve1 0.6360 vf0 0.2060 vf1 0.2460 hg 1.0020
repeat, previous D0 != D1
delay 120.0000 difference 0.0300 ve 0.7000 vf 0.1000 ve0 0.6000 ve1 0.6500 vf0 0.2000 vf1 0.2500 hg 1.0000}

test study-4.2 {each class holds 16 cycles} -body {
    set counts {}
    foreach row [levels::parse [levels_text [levels_lines]]] {
        set previous [dict get $row previous]
        set current [dict get $row current]
        dict incr counts [list [expr {[pc_charge_post::output el_bbl_mux2_x1 $previous]
            != [pc_charge_post::output el_bbl_mux2_x1 $current]}] [pc_charge_post::orbit el_bbl_mux2_x1 $previous]]
    }
    lsort -stride 2 $counts
} -result {{0 0} 16 {0 1} 16 {1 0} 16 {1 1} 16}

# Cycle 5 goes from 0 to 0 (Y_N high) and cycle 6 from 0 to 1 (Y high).
test study-4.3 {the difference is the new high output minus the new low, both orders} -body {
    set lines [levels_lines]
    foreach index {0 1} {
        lset lines $index [lreplace [lindex $lines $index] 5 6 0.41 0.45]
    }
    set rows [levels::parse [levels_text $lines]]
    lmap row [lrange $rows 0 1] {
        list [dict get $row current] [format %.3f [dict get $row difference]]
    }
} -result {{0 0.040} {1 -0.040}}

test study-4.4 {the made difference comes back in every cycle} -body {
    set wrong 0
    foreach row [levels::parse [levels_text [levels_lines]]] {
        set made [made difference [dict get $row previous] [dict get $row current]]
        if {abs([dict get $row difference] - $made) > 1e-9} {
            incr wrong
        }
    }
    return $wrong
} -result 0

test study-4.5 {the printed table} -body {
    set log [makeFile [levels_text [levels_lines]] levels.log]
    run levels.tcl $log
} -result {0 {class                            delay difference         ve         vf        ve0        ve1        vf0        vf1         hg
change, previous D0 = D1         156.0      -46.0      670.0      112.0      582.0      616.0      222.0      258.0     1052.0
change, previous D0 != D1        150.0      -50.0      660.0      120.0      570.0      630.0      216.0      262.0     1050.0
repeat, previous D0 = D1         126.0       34.0      710.0       92.0      612.0      636.0      206.0      246.0     1002.0
repeat, previous D0 != D1        120.0       30.0      700.0      100.0      600.0      650.0      200.0      250.0     1000.0
delay in ps after the PC peak, levels in mV} {}}

# A header that never opened leaves t_on at 0, so the delay is at or below 0.
test study-4.6 {a delay of 0 fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 4 4 0]
    levels::parse [levels_text $lines]
} -returnCodes error -result {cycle 15: the header never opened between the PC peak and a quarter period after the trough}

test study-4.7 {a negative delay fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 4 4 -7000]
    levels::parse [levels_text $lines]
} -returnCodes error -result {cycle 15: the header never opened between the PC peak and a quarter period after the trough}

test study-4.8 {a smallest positive delay is kept} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 4 4 0.001]
    dict get [lindex [levels::parse [levels_text $lines]] 10] delay
} -result 0.001

test study-4.9 {a line one value short fails} -body {
    set lines [levels_lines]
    lset lines 10 [lrange [lindex $lines 10] 0 end-1]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {garbled line: LEVELS 15 *}

test study-4.10 {a line one value over fails} -body {
    set lines [levels_lines]
    lset lines 10 "[lindex $lines 10] 1.0"
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {garbled line: LEVELS 15 *}

test study-4.11 {a word in place of a level fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 7 7 failed]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {garbled line: LEVELS 15 *}

test study-4.12 {nan in place of a level fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 7 7 nan]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {garbled line: LEVELS 15 *}

test study-4.13 {a negative state fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 2 2 -1]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {garbled line: LEVELS 15 *}

test study-4.14 {63 lines fail} -body {
    levels::parse [levels_text [lrange [levels_lines] 0 end-1]]
} -returnCodes error -result {63 LEVELS lines, expected 64}

test study-4.15 {65 lines fail} -body {
    set lines [levels_lines]
    levels::parse [levels_text [linsert $lines 0 [lindex $lines 0]]]
} -returnCodes error -result {65 LEVELS lines, expected 64}

test study-4.16 {a log without LEVELS lines fails} -body {
    levels::parse [levels_text {}]
} -returnCodes error -result {0 LEVELS lines, expected 64}

test study-4.17 {a repeated transition in place of another fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 2 3 {*}[lrange [lindex $lines 11] 2 3]]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {transition * printed twice *}

test study-4.18 {previous state 8 fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 2 2 8]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {state out of range: LEVELS 15 8 *}

test study-4.19 {current state 8 fails} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 3 3 8]
    levels::parse [levels_text $lines]
} -returnCodes error -match glob -result {state out of range: LEVELS 15 *}

test study-4.20 {state 7 is kept} -body {
    set rows [levels::parse [levels_text [levels_lines]]]
    lsort -unique -integer [lmap row $rows {dict get $row current}]
} -result {0 1 2 3 4 5 6 7}

test study-4.21 {the command line fails on a garbled log and on a missing one} -body {
    set lines [levels_lines]
    lset lines 10 [lreplace [lindex $lines 10] 4 4 0]
    set log [makeFile [levels_text $lines] levels.log]
    list [run levels.tcl $log] [lindex [run levels.tcl [file join [temporaryDirectory] none.log]] 0]
} -result {{1 {} {levels: cycle 15: the header never opened between the PC peak and a quarter period after the trough}} 1}

# MUX VARIANTS
proc mux_lines {text} {
    set lines [split $text \n]
    set first [lsearch -glob $lines {.subckt el_bbl_mux2_x1 *}]
    set last [lsearch -start $first -glob $lines {.ends*}]
    lrange $lines $first $last
}

# Names of the devices added and removed, the line after .subckt, and 1 if
# the added devices sit together just before .ends
proc changes {text} {
    set before [mux_lines [slurp [case mux.spice]]]
    set after [mux_lines $text]
    set added [lmap line $after {expr {$line in $before || [string match .param* $line] ? [continue] : $line}}]
    set removed [lmap line $before {expr {$line in $after ? [continue] : [lindex $line 0]}}]
    set together [expr {[lrange $after end-[llength $added] end-1] eq $added}]
    list [lmap line $added {lindex $line 0}] $removed [lrange [lindex $after 1] 0 1] $together
}

proc vary {request args} {
    mux_variant::apply [slurp [case mux.spice]] $request $args
}

test study-5.1 {reset: the .param line after .subckt, the devices before .ends} -body {
    vary reset
} -result {* hand-written el_bbl_mux2_x1 in the form of a Magic extraction
.param outside=1
.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
.param w_rgp=0.5u l_rgp=0.13u w_rgn=0.3u w_reset=0.5u w_link=0.5u w_internal=0.3u w_nequaliser=1.0u l_nequaliser=0.13u w_gatep=0.5u l_gatep=0.13u w_data_down=1.0u w_select_down=1.2u w_hgep=0.3u w_hgen=0.3u w_ve=0.5u w_gates=2.0u
X0 hg PC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 ve hg VDD VSS sg13_lv_nmos w=0.7u l=0.13u
X2 Y D0 ve0 VSS sg13_lv_nmos w=1u l=0.13u
X3 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u
X4 Y_N PC Y VDD sg13_lv_pmos w=1u l=0.13u
X5 Y PC_b Y_N VSS sg13_lv_nmos w=0.15u l=1u
X6 Y_N PC Y VSS sg13_lv_nmos w=0.3u l=0.13u
X7 Y PC_b Y_N VDD sg13_lv_pmos w=0.3u l=0.13u
X8 Y PC ve VDD sg13_lv_pmos w=0.3u l=0.13u
X9 PC Y Y_N VDD sg13_lv_pmos w=0.8u l=0.13u
Cw0 Y Y_N 1e-15
XRGP RG HG PC_b VDD sg13_lv_pmos w={w_rgp} l={l_rgp}
XRGN RG HG VSS VSS sg13_lv_nmos w={w_rgn} l=0.13u
XRESET Y RG VSS VSS sg13_lv_nmos w={w_reset} l=0.13u
XRESET_N Y_N RG VSS VSS sg13_lv_nmos w={w_reset} l=0.13u
.ends el_bbl_mux2_x1
}

test study-5.2 {link} -body {
    changes [vary link]
} -result {{XLINK XLINK_1} {} {.param w_rgp=0.5u} 1}

test study-5.3 {internal} -body {
    changes [vary internal]
} -result {{XRGP XRGN XRESET_VE0 XRESET_VE1 XRESET_VF0 XRESET_VF1} {} {.param w_rgp=0.5u} 1}

test study-5.4 {nequaliser} -body {
    changes [vary nequaliser]
} -result {{XRGP XRGN XNEQUALISER XNEQUALISER_N} {} {.param w_rgp=0.5u} 1}

test study-5.5 {noequaliser removes the two PMOS between Y and Y_N on PC and nothing else} -body {
    changes [vary noequaliser]
} -result {{} {X3 X4} {.param w_rgp=0.5u} 1}

test study-5.6 {the shared driver is added once} -body {
    changes [vary reset+internal+nequaliser]
} -result {{XRGP XRGN XRESET XRESET_N XRESET_VE0 XRESET_VE1 XRESET_VF0 XRESET_VF1 XNEQUALISER XNEQUALISER_N} {} {.param w_rgp=0.5u} 1}

test study-5.7 {modes combine with noequaliser} -body {
    changes [vary reset+link+noequaliser]
} -result {{XRGP XRGN XRESET XRESET_N XLINK XLINK_1} {X3 X4} {.param w_rgp=0.5u} 1}

test study-5.8 {a mode given twice adds its devices once} -body {
    changes [vary link+link]
} -result {{XLINK XLINK_1} {} {.param w_rgp=0.5u} 1}

test study-5.9 {noequaliser without an equaliser fails} -body {
    mux_variant::apply [vary noequaliser] noequaliser {}
} -returnCodes error -result {noequaliser: no PMOS between Y and Y_N with its gate on PC}

test study-5.10 {noequaliser keeps the equaliser of another cell} -body {
    set buffer ".subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS\nX1 Y PC Y_N VDD sg13_lv_pmos w=1u l=0.13u\n.ends el_bbl_buf_x1"
    set out [mux_variant::apply "$buffer\n[slurp [case mux.spice]]" noequaliser {}]
    list [string first $buffer $out] [changes $out]
} -result {0 {{} {X3 X4} {.param w_rgp=0.5u} 1}}

test study-5.11 {an unknown mode fails} -body {
    vary reset+resets
} -returnCodes error -result {unknown mode resets, expected modes from: reset link internal nequaliser noequaliser gatep equal early vdd ve seq}

test study-5.12 {a trailing + fails} -body {
    vary reset+
} -returnCodes error -match glob -result {unknown mode , expected modes from: *}

test study-5.13 {no mode fails} -body {
    vary ""
} -returnCodes error -result {no mode given, expected modes from: reset link internal nequaliser noequaliser gatep equal early vdd ve seq}

test study-5.14 {variant.tcl without a mode fails} -body {
    run variant.tcl [case mux.spice]
} -result {1 {} {variant: no mode given, expected modes from: reset link internal nequaliser noequaliser gatep equal early vdd ve seq}}

test study-5.15 {an unknown setting fails} -body {
    vary reset w_rgp=1u w_reset_n=1u
} -returnCodes error -match glob -result {unknown setting w_reset_n=1u, expected NAME=VALUE with a name from: w_rgp *}

test study-5.16 {a setting without a value fails} -body {
    vary reset w_rgp=
} -returnCodes error -match glob -result {unknown setting w_rgp=, expected *}

test study-5.17 {a setting without = fails} -body {
    vary reset w_rgp
} -returnCodes error -match glob -result {unknown setting w_rgp, expected *}

test study-5.18 {a netlist that already holds XRGP fails} -body {
    mux_variant::apply [vary reset] internal {}
} -returnCodes error -result {the netlist already holds XRGP}

test study-5.19 {a netlist that already holds XLINK fails} -body {
    mux_variant::apply [vary link] link {}
} -returnCodes error -result {the netlist already holds XLINK}

test study-5.20 {settings change the .param line} -body {
    lindex [mux_lines [vary reset w_rgp=1u w_reset=0.8u l_nequaliser=0.2u]] 1
} -result {.param w_rgp=1u l_rgp=0.13u w_rgn=0.3u w_reset=0.8u w_link=0.5u w_internal=0.3u w_nequaliser=1.0u l_nequaliser=0.2u w_gatep=0.5u l_gatep=0.13u w_data_down=1.0u w_select_down=1.2u w_hgep=0.3u w_hgen=0.3u w_ve=0.5u w_gates=2.0u}

test study-5.21 {variant.tcl hands a mux netlist to the mux modes} -body {
    set out [run variant.tcl [case mux.spice] reset+noequaliser w_reset=0.8u]
    list [lindex $out 0] [expr {[lindex $out 1] eq [vary reset+noequaliser w_reset=0.8u]}] [lindex $out 2]
} -result {0 1 {}}

test study-5.22 {variant.tcl fails on an unknown mux mode} -body {
    run variant.tcl [case mux.spice] delay
} -result {1 {} {variant: unknown mode delay, expected modes from: reset link internal nequaliser noequaliser gatep equal early vdd ve seq}}

# GATE DRIVER AND PULL-DOWN SIZES
set driver_cell {.subckt el_bbl_mux2_x1 D0 D0_N D1 D1_N S S_N PC PC_b Y Y_N VDD VSS
X6 PC_b PC hg VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X18 hg PC PC_b VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X20 Y_N Y PC VDD sg13_lv_pmos w=0.8u l=0.13u
X9 Y_N D1 vf1 VSS sg13_lv_nmos ad=0.272p pd=2.28u as=0.2p ps=1.3u w=0.8u l=0.13u
X23 vf S_N vf0 VSS sg13_lv_nmos ad=0.323p pd=2.58u as=0.2p ps=1.33u w=0.95u l=0.13u
X19 ve1 D1 Y VSS sg13_lv_nmos ad=0.221p pd=1.58u as=0.34p ps=2.68u w=1u l=0.13u
.ends}

test study-5.23 {gatep gives both driver fingers the settings, and nothing else} -body {
    lmap line [lrange [split [mux_variant::apply $driver_cell gatep {l_gatep=0.4u}] \n] 2 end-1] {
        regexp -inline {^\S+|w=\S+ l=\S+} $line
    }
} -result {X6 X18 X20 X9 X23 X19}

test study-5.24 {gatep writes the parameters into the driver fingers only} -body {
    set lines [split [mux_variant::apply $driver_cell gatep {l_gatep=0.4u}] \n]
    lmap line [lrange $lines 2 4] {lindex [regexp -inline {w=\S+ l=\S+} $line] 0}
} -result {{w={w_gatep} l={l_gatep}} {w={w_gatep} l={l_gatep}} {w=0.8u l=0.13u}}

test study-5.25 {equal: pull-down fingers take the pull-up widths, areas scaled, perimeters grown} -body {
    set lines [split [mux_variant::apply $driver_cell equal {}] \n]
    list [lindex $lines 5] [lindex $lines 6] [lindex $lines 7]
} -result {{X9 Y_N D1 vf1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.25p ps=1.7u w=1.0u l=0.13u} {X23 vf S_N vf0 VSS sg13_lv_nmos ad=0.408p pd=3.08u as=0.252632p ps=1.83u w=1.2u l=0.13u} {X19 ve1 D1 Y VSS sg13_lv_nmos ad=0.221p pd=1.58u as=0.34p ps=2.68u w=1u l=0.13u}}

test study-5.26 {gatep without a driver finger fails} -body {
    vary gatep
} -returnCodes error -result {gatep: no PMOS between PC_b and HG with its gate on PC}

test study-5.27 {equal without a pull-down finger fails} -body {
    vary equal
} -returnCodes error -result {equal: no pull-down fingers found}

# RING FIGURES
proc ring_result {bits diff swing mux_bits mux_diff mux_swing} {
    dict create wrong_bits $bits min_eval_diff_mV $diff min_swing_V $swing \
        mux_wrong_bits $mux_bits mux_eval_diff_mV $mux_diff mux_swing_V $mux_swing
}

test study-7.1 {the worst is the least or greatest, first sample worse} -body {
    set worst [ring::worst [dict create run/tt_sample_1 [ring_result 2 250 0.9 1 280 1.0] \
        run/tt_sample_2 [ring_result 0 300 1.1 0 300 1.1]]]
    lmap name {wrong_bits min_eval_diff_mV min_swing_V mux_wrong_bits mux_eval_diff_mV mux_swing_V} {
        dict get $worst [list tt $name]
    }
} -result {{2 1} {250 1} {0.9 1} {1 1} {280 1} {1.0 1}}

test study-7.2 {the worst is the least or greatest, second sample worse} -body {
    set worst [ring::worst [dict create run/tt_sample_1 [ring_result 0 300 1.1 0 300 1.1] \
        run/tt_sample_2 [ring_result 2 250 0.9 1 280 1.0]]]
    lmap name {wrong_bits min_eval_diff_mV min_swing_V mux_wrong_bits mux_eval_diff_mV mux_swing_V} {
        dict get $worst [list tt $name]
    }
} -result {{2 2} {250 2} {0.9 2} {1 2} {280 2} {1.0 2}}

test study-7.3 {corners are kept apart} -body {
    set worst [ring::worst [dict create run/tt_sample_3 [ring_result 0 300 1.1 0 300 1.1] \
        run/ss_sample_3 [ring_result 0 260 0.95 0 270 0.98]]]
    list [dict get $worst {tt min_eval_diff_mV}] [dict get $worst {ss min_eval_diff_mV}]
} -result {{300 3} {260 3}}

test study-7.4 {a log without a figure fails} -body {
    set log [makeFile "wrong_bits = 0\nmin_eval_diff_mV = 300\nmin_swing_V = 1.1\nmux_wrong_bits = 0\nmux_eval_diff_mV = 300\n" ring.log]
    ring::figures $log
} -returnCodes error -match glob -result {*has no figure mux_swing_V}

test study-7.5 {a garbled figure fails} -body {
    set log [makeFile "wrong_bits = 0\nmin_eval_diff_mV = nan\nmin_swing_V = 1.1\nmux_wrong_bits = 0\nmux_eval_diff_mV = 300\nmux_swing_V = 1\n" ring.log]
    ring::figures $log
} -returnCodes error -match glob -result {*has no figure min_eval_diff_mV}

test study-7.6 {a folder without ring samples fails} -body {
    ring::prepare [temporaryDirectory] [case mux.spice] [file join [temporaryDirectory] out]
} -returnCodes error -match glob -result {no bbl_ring sample folders in *}

test study-5.28 {early moves RGN's gate to HGE and adds HGE's driver} -body {
    set lines [split [mux_variant::apply $driver_cell reset+early {}] \n]
    lmap line $lines {expr {[regexp {^X(RG|HGE)} $line] ? [lrange $line 0 3] : [continue]}}
} -result {{XRGP RG HG PC_b} {XRGN RG HGE VSS} {XHGEP HGE PC PC_b} {XHGEN HGE PC VSS}}

test study-5.29 {vdd pulls RG up from VDD through PMOS devices gated by PC and HG} -body {
    set lines [split [mux_variant::apply $driver_cell reset+vdd {}] \n]
    lmap line $lines {expr {[regexp {^XRG} $line] ? [lrange $line 0 3] : [continue]}}
} -result {{XRGN RG HG VSS} {XRGP1 RGX PC VDD} {XRGP2 RG HG RGX}}

test study-5.30 {seq feeds the gate driver's PMOS from GS, behind a PMOS gated by RG} -body {
    set lines [split [mux_variant::apply $driver_cell reset+seq {}] \n]
    lmap line $lines {expr {[regexp {^X(6|18|GATES|RESET_VE) } $line] ? [lrange $line 0 3] : [continue]}}
} -result {{X6 GS PC hg} {X18 hg PC GS} {XGATES GS RG PC_b}}

test study-5.31 {ve resets VE through a device gated by RG} -body {
    set lines [split [mux_variant::apply $driver_cell reset+ve {}] \n]
    lmap line $lines {expr {[regexp {^XRESET_VE } $line] ? [lrange $line 0 3] : [continue]}}
} -result {{XRESET_VE VE RG VSS}}

test study-5.32 {the modes that work on RG fail without reset, in the order given} -body {
    lmap mode {early vdd ve seq} {
        catch {mux_variant::apply $driver_cell $mode {}} message
        set message
    }
} -result {{early needs reset} {vdd needs reset} {ve needs reset} {seq needs reset}}

# BUFFER VARIANTS
test study-6.1 {buffer modes: the header and footer gates move to HG, the devices added} -body {
    set delay [run variant.tcl [case buf.spice] delay]
    set names {}
    foreach mode {equaliser driver} {
        lassign [run variant.tcl [case buf.spice] $mode] status output
        lappend names $mode $status [lmap line [split $output \n] {
            expr {[regexp {^X(EQUALISER|GATE)} $line] || [regexp {^X.* HG } $line] ? [lindex $line 0] : [continue]}
        }]
    }
    list $delay $names
} -result {{0 {.param w_equaliser=2.0u w_delay=0.15u l_delay=1.5u w_gatep=0.3u l_gatep=0.4u w_gaten=1.0u
* hand-written el_bbl_buf_x1 in the form of a Magic extraction
.subckt el_bbl_buf_x1 A A_N PC PC_b Y Y_N VDD VSS
X0 VDD HG ve VSS sg13_lv_nmos w=1.4u l=0.13u
X1 ve HG VDD VSS sg13_lv_nmos w=1.4u l=0.13u
X2 vf HG VSS VSS sg13_lv_nmos w=1.1u l=0.13u
X3 ve A Y VSS sg13_lv_nmos w=1.2u l=0.13u
X4 Y PC_b Y_N VSS sg13_lv_nmos w=0.3u l=1u
XEQUALISER Y PC Y_N VDD sg13_lv_pmos w={w_equaliser/2} l=0.13u
XEQUALISER_N Y_N PC Y VDD sg13_lv_pmos w={w_equaliser/2} l=0.13u
XDELAYN PC_b VDD HG VSS sg13_lv_nmos w={w_delay} l={l_delay}
XDELAYP PC_b VSS HG VDD sg13_lv_pmos w={w_delay} l={l_delay}
.ends el_bbl_buf_x1
} {}} {equaliser 0 {XEQUALISER XEQUALISER_N} driver 0 {X0 X1 X2 XEQUALISER XEQUALISER_N XGATEP XGATEN}}}

cleanupTests
