# usage: tclsh benches/study/levels.tcl LOG
# The output difference is the new high output less the new low one, so a
# negative figure means the old high output is still ahead.

source [file join [file dirname [file normalize [info script]]] .. pc_charge_post.tcl]

namespace eval levels {
    variable columns {delay y y_n ve vf ve0 ve1 vf0 vf1 hg}
    variable shown {delay difference ve vf ve0 ve1 vf0 vf1 hg}
}

proc levels::parse {text} {
    variable columns
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^\s*LEVELS\M} $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != [llength $columns] + 3} {
            error "garbled line: $line"
        }
        lassign $fields cycle previous current
        foreach value [list $cycle $previous $current] {
            if {![string is integer -strict $value] || $value < 0} {
                error "garbled line: $line"
            }
        }
        if {$previous > 7 || $current > 7} {
            error "state out of range: $line"
        }
        set row [dict create cycle $cycle previous $previous current $current]
        foreach name $columns value [lrange $fields 3 end] {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "garbled line: $line"
            }
            dict set row $name $value
        }
        # A measurement that found no crossing leaves t_on at 0.
        if {[dict get $row delay] <= 0} {
            error "cycle $cycle: the header never opened between the PC peak and a quarter period after the trough"
        }
        set sense [expr {2 * [pc_charge_post::output el_bbl_mux2_x1 $current] - 1}]
        dict set row difference [expr {$sense * ([dict get $row y] - [dict get $row y_n])}]
        lappend rows $row
    }
    if {[llength $rows] != 64} {
        error "[llength $rows] LEVELS lines, expected 64"
    }
    set seen {}
    foreach row $rows {
        set key "[dict get $row previous] -> [dict get $row current]"
        if {[dict exists $seen $key]} {
            error "transition $key printed twice (cycles [dict get $seen $key] and [dict get $row cycle])"
        }
        dict set seen $key [dict get $row cycle]
    }
    return $rows
}

# Means of each shown column over the four classes, as a dict of dicts
proc levels::classes {rows} {
    variable shown
    set groups {}
    foreach row $rows {
        set previous [dict get $row previous]
        set step [expr {[pc_charge_post::output el_bbl_mux2_x1 $previous]
            != [pc_charge_post::output el_bbl_mux2_x1 [dict get $row current]] ? "change" : "repeat"}]
        set relation [expr {[pc_charge_post::orbit el_bbl_mux2_x1 $previous] ? "D0 = D1" : "D0 != D1"}]
        dict lappend groups "$step, previous $relation" $row
    }
    set means {}
    foreach class {{change, previous D0 = D1} {change, previous D0 != D1}
            {repeat, previous D0 = D1} {repeat, previous D0 != D1}} {
        if {![dict exists $groups $class]} {
            error "no cycles in class \"$class\""
        }
        set members [dict get $groups $class]
        foreach name $shown {
            set sum 0.0
            foreach row $members {
                set sum [expr {$sum + [dict get $row $name]}]
            }
            dict set means $class $name [expr {$sum / [llength $members]}]
        }
    }
    return $means
}

proc levels::main {arguments} {
    variable shown
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/study/levels.tcl LOG"
    }
    set stream [open [lindex $arguments 0]]
    set text [read $stream]
    close $stream
    set means [classes [parse $text]]
    puts [format "%-26s %s" class [join [lmap name $shown {format %11s $name}] ""]]
    dict for {class values} $means {
        set cells {}
        foreach name $shown {
            set scale [expr {$name eq "delay" ? 1.0 : 1000.0}]
            lappend cells [format %11.1f [expr {[dict get $values $name] * $scale}]]
        }
        puts [format "%-26s %s" $class [join $cells ""]]
    }
    puts "delay in ps after the PC peak, levels in mV"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {levels::main $argv} message]} {
        puts stderr "levels: $message"
        exit 1
    }
}
