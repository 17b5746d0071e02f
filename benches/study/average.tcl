source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools symmetry.tcl]

namespace eval average {
    variable limit 1024    ;# group elements
}

proc average::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "average: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# EXTRACTED NETLIST
# Nets are keyed in lower case and keep the spelling they are first seen
# with. Every line but a capacitor is kept as written, continuation lines
# included, so the devices come out unchanged.
proc average::read_netlist {path} {
    set text [slurp $path]

    set statements {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                return -code error "average: $path:$number continues nothing"
            }
            lassign [lindex $statements end] first joined written
            lset statements end [list $first "$joined [string range $line 1 end]" "$written\n$raw"]
            continue
        }
        lappend statements [list $number $line $raw]
    }

    set cell ""
    set closed 0
    set spelling {}
    set kept {}
    set capacitors {}
    foreach statement $statements {
        lassign $statement number line raw
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        set where "$path:$number"

        if {$line eq "" || [string index $line 0] eq "*"} {
            lappend kept [list line $raw]
            continue
        }
        if {$head eq ".subckt"} {
            if {$cell ne ""} {
                return -code error "average: $where holds a second subcircuit"
            }
            if {[llength $words] < 2} {
                return -code error "average: $where has a .subckt without a name"
            }
            set cell [lindex $words 1]
            foreach port [lrange $words 2 end] {
                if {![dict exists $spelling [string tolower $port]]} {
                    dict set spelling [string tolower $port] $port
                }
            }
            lappend kept [list line $raw]
            continue
        }
        if {$head eq ".ends"} {
            if {$cell eq "" || $closed} {
                return -code error "average: $where closes no subcircuit"
            }
            set closed 1
            lappend kept [list ends $raw]
            continue
        }
        if {$head eq ".end"} {
            if {!$closed} {
                break
            }
            lappend kept [list line $raw]
            continue
        }
        if {$cell eq "" || $closed} {
            return -code error "average: $where lies outside the subcircuit: $line"
        }

        switch -glob -- $head {
            c* {
                if {[llength $words] != 4} {
                    return -code error "average: $where is not a capacitor of two nets and a value: $line"
                }
                lassign $words name first second text
                if {[catch {symmetry::value $text} farads]} {
                    return -code error "average: $where has a garbled value: $farads"
                }
                if {$farads < 0} {
                    return -code error "average: $where has a negative capacitance $text"
                }
                if {[string equal -nocase $first $second]} {
                    return -code error "average: $where has both ends on $first"
                }
                foreach net [list $first $second] {
                    if {![dict exists $spelling [string tolower $net]]} {
                        dict set spelling [string tolower $net] $net
                    }
                }
                lappend capacitors [list [string tolower $first] [string tolower $second] $farads]
            }
            x* {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend nodes $word
                }
                if {[llength $nodes] < 2} {
                    return -code error "average: $where has no nets: $line"
                }
                foreach net [lrange $nodes 0 end-1] {
                    if {![dict exists $spelling [string tolower $net]]} {
                        dict set spelling [string tolower $net] $net
                    }
                }
                lappend kept [list line $raw]
            }
            default {
                return -code error "average: $where is neither a subcircuit instance nor a capacitor: $line"
            }
        }
    }
    if {$cell eq ""} {
        return -code error "average: $path has no .subckt"
    }
    if {!$closed} {
        return -code error "average: $path has no .ends"
    }

    # Nets are numbered in the ASCII order of their spelling, the order in
    # which Magic writes its capacitors.
    set names [lsort [dict values $spelling]]
    set index {}
    set position 0
    foreach name $names {
        dict set index [string tolower $name] $position
        incr position
    }

    # Lines between the same two nets are summed here.
    set sums {}
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        set pair [lsort -integer [list [dict get $index $first] [dict get $index $second]]]
        if {![dict exists $sums $pair]} {
            dict set sums $pair 0.0
        }
        dict set sums $pair [expr {[dict get $sums $pair] + $farads}]
    }

    dict create cell $cell names $names index $index kept $kept sums $sums
}

# GENERATORS
# A swap list exchanges each pair of nets it names and fixes every other net.
# The result lists the image of every net by number.
proc average::permutation {netlist swaps} {
    if {[catch {llength $swaps} count]} {
        return -code error "average: swap list {$swaps} is not a list"
    }
    if {$count == 0} {
        return -code error "average: a swap list is empty"
    }
    if {$count % 2} {
        return -code error "average: swap list {$swaps} has an odd number of nets, so it is not a set of pairs"
    }
    set index [dict get $netlist index]
    set images {}
    foreach {first second} $swaps {
        foreach net [list $first $second] {
            if {![dict exists $index [string tolower $net]]} {
                return -code error "average: swap list {$swaps} names $net, which [dict get $netlist cell] does not have"
            }
            if {[dict exists $images [string tolower $net]]} {
                return -code error "average: swap list {$swaps} names $net twice"
            }
            dict set images [string tolower $net] {}
        }
        dict set images [string tolower $first] [string tolower $second]
        dict set images [string tolower $second] [string tolower $first]
    }
    set permutation {}
    foreach name [dict get $netlist names] {
        set key [string tolower $name]
        if {[dict exists $images $key]} {
            set key [dict get $images $key]
        }
        lappend permutation [dict get $index $key]
    }
    return $permutation
}

# GROUP CLOSURE
# Products of the generators are taken breadth first from the identity.
# In a finite group every inverse is a power, so this reaches every element.
proc average::group {generators} {
    variable limit
    set identity {}
    for {set position 0} {$position < [llength [lindex $generators 0]]} {incr position} {
        lappend identity $position
    }
    set elements [list $identity]
    set known [dict create $identity 1]
    for {set next 0} {$next < [llength $elements]} {incr next} {
        set element [lindex $elements $next]
        foreach generator $generators {
            set product {}
            foreach image $element {
                lappend product [lindex $generator $image]
            }
            if {[dict exists $known $product]} {
                continue
            }
            if {[llength $elements] >= $limit} {
                return -code error "average: the swap lists generate more than $limit permutations"
            }
            dict set known $product 1
            lappend elements $product
        }
    }
    return $elements
}

# GROUP MEAN
# Each pair's capacitance is spread evenly over the images of the pair, which
# gives every pair the mean of C(g a, g b) over the group. A pair without a
# line counts as zero.
proc average::mean {sums elements} {
    set totals {}
    dict for {pair farads} $sums {
        lassign $pair first second
        foreach element $elements {
            set image [lsort -integer [list [lindex $element $first] [lindex $element $second]]]
            if {![dict exists $totals $image]} {
                dict set totals $image 0.0
            }
            dict set totals $image [expr {[dict get $totals $image] + $farads}]
        }
    }
    set averaged {}
    foreach pair [ordered [dict keys $totals]] {
        set farads [expr {[dict get $totals $pair] / [llength $elements]}]
        if {$farads != 0} {
            dict set averaged $pair $farads
        }
    }
    return $averaged
}

proc average::ordered {pairs} {
    lsort -integer -index 0 [lsort -integer -index 1 $pairs]
}

# PER-PAIR TABLE
# For every pair with a line or an averaged value: the capacitance as
# extracted and averaged, and the image pair furthest from the extracted value.
# Rows come largest change first. Changes within a part in 1e9 count as
# equal and keep pair order, because the two pairs of an exchange move by
# the same amount give or take the last bit.
proc average::table {sums averaged elements} {
    set rows {}
    foreach pair [ordered [lsort -unique [concat [dict keys $sums] [dict keys $averaged]]]] {
        lassign $pair first second
        set extracted [expr {[dict exists $sums $pair] ? [dict get $sums $pair] : 0.0}]
        set mean [expr {[dict exists $averaged $pair] ? [dict get $averaged $pair] : 0.0}]
        set difference 0.0
        set against $pair
        foreach element $elements {
            set image [lsort -integer [list [lindex $element $first] [lindex $element $second]]]
            set other [expr {[dict exists $sums $image] ? [dict get $sums $image] : 0.0}]
            if {abs($extracted - $other) > abs($difference)} {
                set difference [expr {$extracted - $other}]
                set against $image
            }
        }
        lappend rows [list $pair $extracted $mean [expr {$mean - $extracted}] $difference $against]
    }
    lsort -command {apply {{left right} {
        set left [expr {abs([lindex $left 3])}]
        set right [expr {abs([lindex $right 3])}]
        if {abs($left - $right) <= 1e-9 * max($left, $right)} {
            return 0
        }
        expr {$left > $right ? -1 : 1}
    }}} $rows
}

# AVERAGED NETLIST
# Every capacitor is replaced, so the Cavg names cannot clash with a line
# that is kept.
proc average::run {path swap_lists} {
    set netlist [read_netlist $path]
    set generators {}
    foreach swaps $swap_lists {
        lappend generators [permutation $netlist $swaps]
    }
    set elements [group $generators]
    set names [dict get $netlist names]
    set averaged [mean [dict get $netlist sums] $elements]

    set capacitors [list "* capacitances averaged over the [llength $elements] net permutations generated by {[join $swap_lists "} {"]}"]
    set number 0
    dict for {pair farads} $averaged {
        lassign $pair first second
        lappend capacitors [format "Cavg%d %s %s %.9g" $number [lindex $names $first] [lindex $names $second] $farads]
        incr number
    }

    set out {}
    foreach entry [dict get $netlist kept] {
        lassign $entry kind raw
        if {$kind eq "ends"} {
            lappend out {*}$capacitors
        }
        lappend out $raw
    }

    # Magic ends its file with a newline, which split leaves as an empty line.
    if {[lindex $out end] eq ""} {
        set out [lrange $out 0 end-1]
    }

    set table [table [dict get $netlist sums] $averaged $elements]
    dict create text [join $out \n] elements $elements names $names \
        sums [dict get $netlist sums] averaged $averaged table $table
}

proc average::pair_name {names pair} {
    lassign $pair first second
    return "[lindex $names $first] [lindex $names $second]"
}

proc average::largest {result} {
    set row [lindex [dict get $result table] 0]
    if {$row eq ""} {
        return "no capacitors"
    }
    lassign $row pair extracted mean change
    if {$change == 0} {
        return "no capacitance changed"
    }
    format "largest change %s from %.6g fF to %.6g fF" \
        [pair_name [dict get $result names] $pair] [expr {$extracted * 1e15}] [expr {$mean * 1e15}]
}

proc average::report {result} {
    set names [dict get $result names]
    set lines [list [format "%-12s %-12s %12s %12s %12s %14s  %s" net net extracted_fF averaged_fF change_fF difference_fF against]]
    foreach row [dict get $result table] {
        lassign $row pair extracted mean change difference against
        lassign [split [pair_name $names $pair]] first second
        lappend lines [format "%-12s %-12s %12.4f %12.4f %12.4f %14.4f  %s" $first $second \
            [expr {$extracted * 1e15}] [expr {$mean * 1e15}] [expr {$change * 1e15}] \
            [expr {$difference * 1e15}] [pair_name $names $against]]
    }
    join $lines \n
}

proc average::main {arguments} {
    set mode netlist
    if {[lindex $arguments 0] eq "-table"} {
        set mode table
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 2} {
        puts stderr "usage: tclsh average.tcl ?-table? NETLIST SWAPS ?SWAPS ...?"
        return 2
    }
    if {[catch {run [lindex $arguments 0] [lrange $arguments 1 end]} result]} {
        puts stderr $result
        return 1
    }
    if {$mode eq "table"} {
        puts [report $result]
    } else {
        puts [dict get $result text]
        puts stderr [largest $result]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [average::main $argv]
}
