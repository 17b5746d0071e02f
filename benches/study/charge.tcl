# usage: tclsh benches/study/charge.tcl SIGNOFF_RUN MUX CORNER OUT ?EXTRA?
# SIGNOFF_RUN is the tt folder of `signoff sim signoff/el_cells.toml pc_charge`,
# and EXTRA a file of lines added inside the mux, such as a capacitor on HG.

namespace eval charge {
    variable corners {
        tt      {mos_tt 25 1.2 tt}
        ss      {mos_ss 125 1.08 ss}
        ss_cold {mos_ss -40 1.08 ss}
        ff_hot  {mos_ff 125 1.32 ff}
    }

    # The header is taken to conduct once HG is this far above VE. The current
    # drawn from VDD cannot mark it, because the header's gate overlap and the
    # NWell junctions return up to 30 uA to VDD while HG rises and PC falls.
    variable header_on 0.3

    # Nodes read at that moment, the outputs by the bench's own net names
    variable nodes {y v(y) y_n v(y_n) ve v(xdut.ve) vf v(xdut.vf) ve0 v(xdut.ve0)
        ve1 v(xdut.ve1) vf0 v(xdut.vf0) vf1 v(xdut.vf1) hg v(xdut.hg)}
}

proc charge::read_file {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc charge::write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# The subcircuit el_bbl_mux2_x1 of a netlist, with EXTRA before its .ends
proc charge::mux_subckt {text extra} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq "el_bbl_mux2_x1"} {
            set inside 1
            incr found
        }
        if {$inside && [string match -nocase .ends* [lindex $words 0]]} {
            if {$extra ne ""} {
                lappend lines [string trimright $extra \n]
            }
            lappend lines $line
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {$found != 1 || $inside} {
        error "the netlist holds $found whole subcircuits el_bbl_mux2_x1, expected 1"
    }
    join $lines \n
}

proc charge::replace_mux {cells mux} {
    if {![regexp -nocase -line -indices {^\.subckt el_bbl_mux2_x1 .*$} $cells start]} {
        error "cells.spice holds no el_bbl_mux2_x1"
    }
    set from [lindex $start 0]
    if {![regexp -nocase -indices -start $from {\n\.ends[^\n]*} $cells end]} {
        error "el_bbl_mux2_x1 in cells.spice has no .ends"
    }
    string replace $cells $from [lindex $end 1] $mux
}

proc charge::corner_deck {deck corner} {
    variable corners
    variable header_on
    variable nodes
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner, expected one of [dict keys $corners]"
    }
    lassign [dict get $corners $corner] section temp vdd diode

    # CORNER LINES
    set counts {}
    lappend counts [regsub -all {(cornerMOS[lh]v\.lib) mos_tt\M} $deck "\\1 $section" deck]
    lappend counts [regsub -all {cornerDIO\.lib dio_tt\M} $deck "cornerDIO.lib dio_$diode" deck]
    lappend counts [regsub -all {(?n)^\.temp .*$} $deck ".temp $temp" deck]
    lappend counts [regsub -all {(?n)^\.param vdd=[0-9.]+$} $deck ".param vdd=$vdd" deck]
    if {$counts ne {2 1 1 2}} {
        error "the deck is not a tt run of pc_charge (found MOS, diode, .temp and vdd lines $counts, expected 2 1 1 2)"
    }

    # STATE WHEN THE HEADER OPENS
    # Cycle c evaluates around the PC trough at c*per. Its header opens between
    # the peak before it and a quarter period after the trough.
    set probes [list "let t_peak = (c - 1)*per + per/2" \
        "let t_late = c*per + per/4" \
        "let header_wave = v(xdut.hg) - v(xdut.ve)" \
        "let t_on = 0" \
        "meas tran t_on when header_wave=$header_on rise=1 from=\$&t_peak to=\$&t_late"]
    dict for {node wave} $nodes {
        lappend probes "meas tran l_$node find $wave at=\$&t_on"
    }
    lappend probes "let levels = vector([dict size $nodes] + 1)" \
        "let levels\[0\] = (t_on - t_peak)*1e12"
    set index 1
    foreach node [dict keys $nodes] {
        lappend probes "let levels\[$index\] = l_$node"
        incr index
    }
    lappend probes "echo LEVELS \$&c \$&previous \$&current \$&levels"
    set marker "echo CHARGE \$&c"
    set at [string first $marker $deck]
    if {$at < 0} {
        error "the deck prints no CHARGE lines"
    }
    return "[string range $deck 0 [expr {$at - 1}]][join $probes \n]\n[string range $deck $at end]"
}

proc charge::main {arguments} {
    if {[llength $arguments] ni {4 5}} {
        error "usage: tclsh benches/study/charge.tcl SIGNOFF_RUN MUX CORNER OUT ?EXTRA?"
    }
    lassign $arguments source mux corner out extra_path
    set extra ""
    if {$extra_path ne ""} {
        set extra [read_file $extra_path]
    }
    set deck [corner_deck [read_file [file join $source run.sp]] $corner]
    set cells [replace_mux [read_file [file join $source cells.spice]] \
        [mux_subckt [read_file $mux] $extra]]

    file mkdir $out
    write_file [file join $out run.sp] $deck
    write_file [file join $out cells.spice] $cells
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $out
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    cd $out
    if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
        error "ngspice failed in $out: $message"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {charge::main $argv} message]} {
        puts stderr "charge: $message"
        exit 1
    }
}
