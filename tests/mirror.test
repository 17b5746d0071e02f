package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {synth/netlist.tcl synth/mirror.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases mirror]
set cells {el_bbl_buf_x1 el_bbl_mux2_x1 el_bbl_mux4_x1 buf_exchanged el_bbl_xor2_x1}

proc load_case {name} {
    netlist::read [file join $::cases $name.spice]
}

# Writes a changed copy of a case and reads it back.
proc edited {name map} {
    set channel [open [file join $::cases $name.spice] r]
    set text [string map $map [read $channel]]
    close $channel
    set path [makeFile $text edited.spice]
    set netlist [netlist::read $path]
    removeFile edited.spice
    return $netlist
}

# Every device and every terminal against its image, as a list of faults.
proc inconsistencies {netlist mirror} {
    set nets [dict get $mirror nets]
    set images [dict get $mirror devices]
    set devices {}
    foreach device [dict get $netlist devices] {
        dict set devices [dict get $device name] $device
    }
    set faults {}
    dict for {name device} $devices {
        set image [dict get $devices [dict get $images $name]]
        lassign [dict get $device nodes] drain gate source bulk
        lassign [dict get $image nodes] image_drain image_gate image_source image_bulk
        if {[dict get $nets $gate] ne $image_gate || [dict get $nets $bulk] ne $image_bulk
                || [lsort [list [dict get $nets $drain] [dict get $nets $source]]]
                   ne [lsort [list $image_drain $image_source]]
                || [mirror::size $device] ne [mirror::size $image]} {
            lappend faults $name
        }
    }
    return $faults
}

# SWAPPED PORTS
test find-1.1 {el_bbl_buf_x1 swaps A and Y} -body {
    set mirror [mirror::find [load_case el_bbl_buf_x1]]
    list [dict get $mirror swapped] [dict get $mirror nets VE] [dict get $mirror devices XUP] \
        [dict get $mirror devices XBRIDGE]
} -result {{A Y} VE XUP_N XBRIDGE}

test find-1.2 {el_bbl_mux2_x1 swaps the data and Y and keeps the select} -body {
    set mirror [mirror::find [load_case el_bbl_mux2_x1]]
    list [dict get $mirror swapped] [dict get $mirror nets S] [dict get $mirror nets S_N] \
        [dict get $mirror nets a] [dict get $mirror devices XUPS1]
} -result {{D0 D1 Y} S S_N a XUPS1}

test find-1.3 {swapping S with S_N as well is no automorphism of the mux2} -body {
    set netlist [load_case el_bbl_mux2_x1]
    list [mirror::automorphism $netlist {D0 D1 S Y}] \
        [expr {[mirror::automorphism $netlist {D0 D1 Y}] ne ""}]
} -result {{} 1}

test find-1.4 {el_bbl_mux4_x1 swaps the four data pairs and Y} -body {
    set mirror [mirror::find [load_case el_bbl_mux4_x1]]
    list [dict get $mirror swapped] [lmap net {S0 S0_N S1 S1_N e k} {dict get $mirror nets $net}]
} -result {{D0 D1 D2 D3 Y} {S0 S0_N S1 S1_N e k}}

# MAP PROPERTIES
test map-1.1 {the device map is an involution} -body {
    lmap cell $cells {
        set images [dict get [mirror::find [load_case $cell]] devices]
        set wrong {}
        dict for {name image} $images {
            if {[dict get $images $image] ne $name} {
                lappend wrong $name
            }
        }
        llength $wrong
    }
} -result {0 0 0 0 0}

test map-1.2 {the net map takes every device onto its image} -body {
    lmap cell $cells {
        set netlist [load_case $cell]
        llength [inconsistencies $netlist [mirror::find $netlist]]
    }
} -result {0 0 0 0 0}

test map-1.3 {the net map covers every net once} -body {
    set mirror [mirror::find [load_case el_bbl_mux2_x1]]
    set nets [dict get $mirror nets]
    list [dict size $nets] [llength [lsort -unique [dict values $nets]]]
} -result {18 18}

test map-1.4 {drain and source may exchange under the map} -body {
    set mirror [mirror::find [load_case buf_exchanged]]
    list [dict get $mirror swapped] [dict get $mirror devices XUP] [dict get $mirror devices XBRIDGE]
} -result {{A Y} XUP_N XBRIDGE}

# REJECTED CELLS
test reject-1.1 {a cell without port pairs has no mirror} -body {
    mirror::find [load_case el_inv_x1]
} -returnCodes error -result {mirror: el_inv_x1 has no mirror: it has no true and false port pair}

test reject-1.2 {a wider false pull-down breaks the mirror} -body {
    mirror::find [load_case buf_uneven]
} -returnCodes error -result {mirror: el_bbl_buf_uneven has no mirror: no swap of port pairs that swaps the outputs (Y) maps the netlist onto itself}

foreach {name change} {
    2.1 {l=0.13u l=0.15u}
    2.2 {ng=1 ng=2}
    2.3 {m=1 m=2}
    2.4 {sg13_lv_nmos sg13_lv_pmos}
} {
    test reject-$name "a changed [lindex $change 0] on one pull-down breaks the mirror" -body {
        set device "XDOWN_N Y_N A VF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"
        mirror::find [edited el_bbl_buf_x1 [list $device [string map $change $device]]]
    } -returnCodes error -match glob -result {mirror: el_bbl_buf_x1 has no mirror: *}
}

test reject-2.5 {gate and bulk may not exchange under the map} -body {
    mirror::find [edited el_bbl_buf_x1 {{XUP_N VE A_N Y_N VSS} {XUP_N VE VSS Y_N A_N}}]
} -returnCodes error -match glob -result {mirror: el_bbl_buf_x1 has no mirror: *}


# The select devices map onto themselves with S and S_N fixed, so the mirror
# cannot see a select finger on the wrong rail. It keeps S fixed and accepts
# the cell, and LVS is what catches this fault.
test reject-2.7 {a mux2 with S_N on an S finger still mirrors with S fixed} -body {
    set mirror [mirror::find [load_case mux2_select_exchanged]]
    list [dict get $mirror swapped] [dict get $mirror nets S] [dict get $mirror devices XUPS1]
} -result {{D0 D1 Y} S XUPS1}

# SEVERAL MIRRORS
# The XOR gate is symmetric in A and B, so swapping A with Y and swapping
# B with Y both hold. Swapping A leaves B and B_N to cross the axis,
# swapping B leaves the four inner nodes to.
test choose-1.1 {of two mirrors the one with fewer axis crossings is taken} -body {
    set mirror [mirror::find [load_case el_bbl_xor2_x1]]
    list [dict get $mirror swapped] [dict get $mirror held]
} -result {{A Y} {{{A Y} 6} {{B Y} 8}}}

test choose-1.2 {fewer crossings come before port order} -body {
    set netlist [edited el_bbl_xor2_x1 {{el_bbl_xor2_x1 A A_N B B_N} {el_bbl_xor2_x1 B B_N A A_N}}]
    dict get [mirror::find $netlist] swapped
} -result {A Y}

test choose-1.3 {with equal crossings the swap whose ports come first is taken} -body {
    set first [mirror::find [load_case xnor_pullup]]
    set netlist [edited xnor_pullup {{el_xnor_pullup A A_N B B_N} {el_xnor_pullup B B_N A A_N}}]
    set second [mirror::find $netlist]
    list [dict get $first swapped] [dict get $first held] [dict get $second swapped]
} -result {{A Y} {{{A Y} 4} {{B Y} 4}} {B Y}}

test choose-1.4 {the choice does not depend on the order in which the swaps were found} -body {
    set netlist [load_case el_bbl_xor2_x1]
    set found [lmap swap {{A Y} {B Y}} {dict create swapped $swap {*}[mirror::automorphism $netlist $swap]}]
    list [dict get [mirror::rank $netlist $found] swapped] [dict get [mirror::rank $netlist [lreverse $found]] swapped]
} -result {{A Y} {A Y}}

test choose-1.5 {ranking compares crossings, then port positions, in both orders} -body {
    list [mirror::compare {6 {0 6}} {8 {2 6}}] [mirror::compare {8 {2 6}} {6 {0 6}}] \
        [mirror::compare {4 {2 6}} {4 {0 6}}] [mirror::compare {4 {0 6}} {4 {2 6}}] \
        [mirror::compare {4 {0 6}} {4 {0 6}}]
} -result {-1 1 1 -1 0}

test choose-1.6 {the synthesis log names the swap taken and the ones that held} -body {
    list [mirror::describe el_bbl_buf_x1 [mirror::find [load_case el_bbl_buf_x1]]] \
        [mirror::describe el_bbl_xor2_x1 [mirror::find [load_case el_bbl_xor2_x1]]]
} -result {{mirror: el_bbl_buf_x1 swaps A, Y} {mirror: el_bbl_xor2_x1 swaps A, Y, first of 2 that hold by fewest axis crossings, then port order ({A, Y} 6 crossings; {B, Y} 8 crossings)}}

# SIDES AND CROSSINGS
test sides-1.1 {el_bbl_buf_x1 sides} -body {
    set netlist [load_case el_bbl_buf_x1]
    mirror::sides $netlist [mirror::find $netlist]
} -result {pairs {{XBOOSTN_N XBOOSTN} {XBOOSTP_N XBOOSTP} {XDOWN_N XDOWN} {XUP XUP_N}} self {XBRIDGE XFOOTER XHEADER} crossing {VE VF Y Y_N} poly {}}

test sides-1.2 {el_bbl_mux2_x1 puts true data left and crosses the selects on poly} -body {
    set netlist [load_case el_bbl_mux2_x1]
    set sides [mirror::sides $netlist [mirror::find $netlist]]
    list [lmap pair [dict get $sides pairs] {lindex $pair 0}] [dict get $sides self] \
        [dict get $sides crossing] [dict get $sides poly]
} -result {{XBOOSTN_N XBOOSTP_N XDOWN0_N XDOWN1_N XUP0 XUP1} {XBRIDGE XDOWNS0 XDOWNS1 XFOOTER XHEADER XUPS0 XUPS1} {a b c d VE VF Y Y_N} {S S_N}}

test sides-1.3 {el_bbl_mux4_x1 crossings} -body {
    set netlist [load_case el_bbl_mux4_x1]
    set sides [mirror::sides $netlist [mirror::find $netlist]]
    list [dict get $sides crossing] [dict get $sides poly] [llength [dict get $sides pairs]]
} -result {{a b c d e f g h i j k l VE VF Y Y_N} {S0 S0_N S1 S1_N} 10}

test sides-1.4 {crossing counts of the template table} -body {
    lmap cell {el_bbl_buf_x1 el_bbl_mux2_x1 el_bbl_mux4_x1} {mirror::crossings [load_case $cell]}
} -result {4 8 16}

cleanupTests
