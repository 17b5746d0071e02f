# usage: tclsh benches/study/variant.tcl NETLIST equaliser|delay|driver > OUT
#        tclsh benches/study/variant.tcl NETLIST MODE+MODE... ?NAME=VALUE ...? > OUT
# The second form is for el_bbl_mux2_x1, with modes reset, link, internal,
# nequaliser and noequaliser.

set file [open [lindex $argv 0]]
set text [read $file]
close $file
if {[regexp -nocase {\n\.subckt el_bbl_mux2_x1 } "\n$text"]} {
    source [file join [file dirname [file normalize [info script]]] mux_variant.tcl]
    if {[catch {puts [mux_variant::apply $text [lindex $argv 1] [lrange $argv 2 end]]} message]} {
        puts stderr "variant: $message"
        exit 1
    }
    exit 0
}

lassign $argv path mode
if {[llength $argv] != 2 || $mode ni {equaliser delay driver}} {
    puts stderr "usage: tclsh variant.tcl NETLIST equaliser|delay|driver"
    exit 2
}

# HEADER AND FOOTER GATES
# In the extracted netlist each finger is a device of its own, so every
# device between VDD and VE or between VF and VSS with its gate on PC_b moves.
set header_ends {{VDD VE} {VF VSS}}
set out {}
set inside 0
set moved 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt [lindex $words 0]] && [lindex $words 1] eq "el_bbl_buf_x1"} {
        set inside 1
    } elseif {$inside && [string match -nocase .ends* [lindex $words 0]]} {
        # One finger a side with opposed drains, as drawn. A two-finger device
        # would give Y the inner diffusion and so a little more capacitance.
        lappend out "XEQUALISER Y PC Y_N VDD sg13_lv_pmos w={w_equaliser/2} l=0.13u"
        lappend out "XEQUALISER_N Y_N PC Y VDD sg13_lv_pmos w={w_equaliser/2} l=0.13u"
        switch $mode {
            delay {
                lappend out "XDELAYN PC_b VDD HG VSS sg13_lv_nmos w={w_delay} l={l_delay}"
                lappend out "XDELAYP PC_b VSS HG VDD sg13_lv_pmos w={w_delay} l={l_delay}"
            }
            driver {
                lappend out "XGATEP HG PC PC_b VDD sg13_lv_pmos w={w_gatep} l={l_gatep} ng=2"
                lappend out "XGATEN HG PC VSS VSS sg13_lv_nmos w={w_gaten} l=0.13u ng=2"
            }
        }
        set inside 0
    } elseif {$inside && $mode ne "equaliser" && [regexp -nocase {^x} [lindex $words 0]]} {
        lassign $words name drain gate source
        set ends [lsort [list [string toupper $drain] [string toupper $source]]]
        if {$gate eq "PC_b" && $ends in $header_ends} {
            set line [join [lreplace $words 2 2 HG] " "]
            incr moved
        }
    }
    if {$inside && [regexp -nocase {^xequaliser|^xgatep|^xgaten} [lindex $words 0]]} {
        puts stderr "$path already holds [lindex $words 0]"
        exit 1
    }
    lappend out $line
}
if {$mode ne "equaliser" && $moved < 2} {
    puts stderr "$path: found $moved header and footer devices on PC_b, expected 2 or more"
    exit 1
}

puts ".param w_equaliser=2.0u w_delay=0.15u l_delay=1.5u w_gatep=0.3u l_gatep=0.4u w_gaten=1.0u"
puts [join $out \n]
