source [file join [file dirname [file dirname [file normalize [info script]]]] synth netlist.tcl]

namespace eval symmetry {
    variable limit_pct 2.0
}

proc symmetry::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "symmetry: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE number with an optional scale suffix
proc symmetry::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp $pattern [string tolower $text] -> mantissa suffix]} {
        return -code error "$text is not a number"
    }
    set number [scan $mantissa %g]
    if {$suffix ne ""} {
        set number [expr {$number * [dict get $scales $suffix]}]
    }
    return [expr {double($number)}]
}

# A resistance extraction splits a net into NET__1, NET__2 and so on.
proc symmetry::fold {net} {
    regsub {__[0-9]+$} $net {} net
    return $net
}

# EXTRACTED NETLIST
# Returns the cell name, every net seen and the capacitance in farads of
# each net that has a capacitor.
proc symmetry::read_extracted {path} {
    set text [slurp $path]

    set lines [netlist::lines $path $text]

    set cell ""
    set closed 0
    set nets {}
    set capacitance {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        set where "$path:$number"

        if {$head eq ".subckt"} {
            if {$cell ne ""} {
                return -code error "symmetry: $where holds a second subcircuit"
            }
            if {[llength $words] < 2} {
                return -code error "symmetry: $where has a .subckt without a name"
            }
            set cell [lindex $words 1]
            foreach port [lrange $words 2 end] {
                dict set nets [fold $port] 1
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$cell eq ""} {
                return -code error "symmetry: $where closes no subcircuit"
            }
            set closed 1
            continue
        }
        if {$head eq ".end" && $closed} {
            continue
        }
        if {$cell eq "" || $closed} {
            return -code error "symmetry: $where lies outside the subcircuit: $line"
        }

        switch -glob -- $head {
            c* {
                if {[llength $words] != 4} {
                    return -code error "symmetry: $where cannot be parsed: $line"
                }
                lassign $words name first second text
                if {[catch {value $text} farads]} {
                    return -code error "symmetry: $where has a garbled value: $farads"
                }
                if {$farads < 0} {
                    return -code error "symmetry: $where has a negative capacitance $text"
                }
                set first [fold $first]
                set second [fold $second]
                dict set nets $first 1
                dict set nets $second 1

                # Both ends on one net hold no charge when the net swings,
                # so such a capacitor is left out.
                if {$first eq $second} {
                    continue
                }
                foreach net [list $first $second] {
                    if {![dict exists $capacitance $net]} {
                        dict set capacitance $net 0.0
                    }
                    dict set capacitance $net [expr {[dict get $capacitance $net] + $farads}]
                }
            }
            r* {
                if {[llength $words] != 4 || [catch {value [lindex $words 3]}]} {
                    return -code error "symmetry: $where cannot be parsed: $line"
                }
                dict set nets [fold [lindex $words 1]] 1
                dict set nets [fold [lindex $words 2]] 1
            }
            x* {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    return -code error "symmetry: $where cannot be parsed: $line"
                }
                foreach node [lrange $nodes 0 end-1] {
                    dict set nets [fold $node] 1
                }
            }
            default {
                return -code error "symmetry: $where cannot be parsed: $line"
            }
        }
    }
    if {$cell eq ""} {
        return -code error "symmetry: $path has no .subckt"
    }
    if {!$closed} {
        return -code error "symmetry: $path has no .ends"
    }
    return [dict create cell $cell nets [dict keys $nets] capacitance $capacitance]
}

# PAIRS FILE
proc symmetry::read_pairs {path} {
    set text [slurp $path]
    set pairs {}
    set named {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            return -code error "symmetry: $path:$number is not a pair of nets: $line"
        }
        lassign $words true false
        if {$true eq $false} {
            return -code error "symmetry: $path:$number pairs $true with itself"
        }
        foreach net $words {
            if {[dict exists $named $net]} {
                return -code error "symmetry: $path:$number names $net again, first named on line [dict get $named $net]"
            }
            dict set named $net $number
        }
        lappend pairs $words
    }
    if {![llength $pairs]} {
        return -code error "symmetry: $path lists no pairs"
    }
    return $pairs
}

# CHECK
proc symmetry::check {extracted pairs_path} {
    variable limit_pct
    set netlist [read_extracted $extracted]
    set pairs [read_pairs $pairs_path]
    set cell [dict get $netlist cell]
    set capacitance [dict get $netlist capacitance]

    set rows {}
    set worst ""
    set worst_pct -1.0
    foreach pair $pairs {
        set totals {}
        foreach net $pair {
            if {$net ni [dict get $netlist nets]} {
                return -code error "symmetry: net $net is not in $cell"
            }
            if {![dict exists $capacitance $net] || [dict get $capacitance $net] <= 0} {
                return -code error "symmetry: net $net of $cell has no capacitance"
            }
            lappend totals [expr {[dict get $capacitance $net] * 1e15}]
        }
        lassign $pair true false
        lassign $totals true_fF false_fF
        set pct [expr {100.0 * abs($true_fF - $false_fF) / max($true_fF, $false_fF)}]
        lappend rows [dict create true $true false $false \
            true_fF $true_fF false_fF $false_fF mismatch_pct $pct]
        if {$pct > $worst_pct} {
            set worst $true
            set worst_pct $pct
        }
    }
    return [dict create cell $cell limit_pct $limit_pct pairs $rows \
        worst $worst worst_pct $worst_pct pass [expr {$worst_pct <= $limit_pct}]]
}

proc symmetry::report {result} {
    set lines {}
    foreach row [dict get $result pairs] {
        set true [dict get $row true]
        lappend lines [format "symmetry.%s_fF = %.4f" $true [dict get $row true_fF]]
        lappend lines [format "symmetry.%s_fF = %.4f" [dict get $row false] [dict get $row false_fF]]
        lappend lines [format "symmetry.%s_mismatch_pct = %.3f" $true [dict get $row mismatch_pct]]
    }
    lappend lines "symmetry.worst_pair = [dict get $result worst]"
    lappend lines [format "symmetry.worst_pct = %.3f" [dict get $result worst_pct]]
    lappend lines [expr {[dict get $result pass] ? "SYMMETRY PASS" : "SYMMETRY FAIL"}]
    return [join $lines \n]
}

# COMMAND LINE
# A pair above the limit may stand on the pending list as
# symmetry:CELL:PAIR; a listed pair that meets the limit is stale.
proc symmetry::listed {result path} {
    set keys {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^symmetry:(\S+):(\S+)\s} "$line " -> cell pair] && $cell eq [dict get $result cell]} {
            lappend keys $pair
        }
    }
    set misses {}
    set unlisted {}
    set stale {}
    foreach row [dict get $result pairs] {
        set over [expr {[dict get $row mismatch_pct] > [dict get $result limit_pct]}]
        set name [dict get $row true]
        if {$over && $name in $keys} {
            lappend misses $name
        } elseif {$over} {
            lappend unlisted $name
        } elseif {$name in $keys} {
            lappend stale $name
        }
    }
    return [dict create misses $misses unlisted $unlisted stale $stale]
}

proc symmetry::main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: tclsh tools/symmetry.tcl EXTRACTED PAIRS ?PENDING?"
        puts "SYMMETRY FAIL"
        return 2
    }
    if {[catch {check {*}[lrange $arguments 0 1]} result]} {
        puts stderr $result
        puts "SYMMETRY FAIL"
        return 2
    }
    if {[llength $arguments] == 2} {
        puts [report $result]
        return [expr {[dict get $result pass] ? 0 : 1}]
    }
    if {[catch {listed $result [lindex $arguments 2]} verdict]} {
        puts stderr $verdict
        puts "SYMMETRY FAIL"
        return 2
    }
    set lines [lrange [split [report $result] \n] 0 end-1]
    foreach name [dict get $verdict misses] {
        lappend lines "symmetry.listed_miss = $name"
    }
    foreach name [dict get $verdict stale] {
        lappend lines "symmetry.stale_listing = $name"
    }
    puts [join $lines \n]
    if {[llength [dict get $verdict unlisted]] || [llength [dict get $verdict stale]]} {
        puts "SYMMETRY FAIL"
        return 1
    }
    puts [expr {[llength [dict get $verdict misses]] ? "SYMMETRY OPEN" : "SYMMETRY PASS"}]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [symmetry::main $argv]
}
