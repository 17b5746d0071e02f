namespace eval cells {
    variable name_pattern {^[A-Za-z0-9_][A-Za-z0-9_.-]*$}
    variable string_pattern {"(?:[^"\\\n]|\\.)*"|'[^'\n]*'}
}

proc cells::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "cells: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TOML TABLES
# Only what the cell list needs is read: table headers, and string or
# string-array values of named keys. Other keys are left as they are.
proc cells::tables {text} {
    set tables {}
    set header ""
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*(\]\]?)\s*(#.*)?$} $line -> open name close]} {
            if {[string length $open] != [string length $close]} {
                return -code error "cells: garbled table header: $line"
            }
            lappend tables $header [join $body \n]
            set header [expr {$open eq "\[\[" ? "\[\[$name\]\]" : "\[$name\]"}]
            set body {}
        } else {
            lappend body $line
        }
    }
    lappend tables $header [join $body \n]
    return $tables
}

proc cells::unquote {token} {
    if {[string index $token 0] eq "'"} {
        return [string range $token 1 end-1]
    }
    return [subst -nocommands -novariables [string range $token 1 end-1]]
}

proc cells::find {body key} {
    set starts [regexp -all -inline -indices -line "^\[ \t\]*$key\[ \t\]*=" $body]
    if {[llength $starts] > 1} {
        return -code error "cells: $key is given twice in one table"
    }
    return [lindex $starts 0 1]
}

proc cells::given {body key} {
    expr {[find $body $key] ne ""}
}

# Strings of KEY in a table body, one for a string and any number for an
# array, none for a key that is not there
proc cells::value {body key} {
    variable string_pattern
    set end [find $body $key]
    if {$end eq ""} {
        return {}
    }
    set rest [string range $body [expr {$end + 1}] end]
    set tail {[ \t]*(?:#[^\n]*)?(?:\n|$)}
    if {[regexp "^\[ \t\]*($string_pattern)$tail" $rest -> token]} {
        return [list [unquote $token]]
    }
    set item "\\s|#\[^\\n\]*\\n|,|$string_pattern"
    if {[regexp "^\[ \t\]*\\\[((?:$item)*)\\\]$tail" $rest -> inside]} {
        set strings {}
        foreach token [regexp -all -inline $item $inside] {
            if {[string index $token 0] in {\" '}} {
                lappend strings [unquote $token]
            }
        }
        return $strings
    }
    return -code error "cells: $key is neither a string nor an array of strings"
}

# CELL LIST
# As signoff takes it: the cells of [library], then those of other [[cell]]
# entries. A cell has a Verilog model unless its verilog setting is "".
proc cells::library {path} {
    variable name_pattern
    set defaults {}
    set entries {}
    foreach {header body} [tables [slurp $path]] {
        switch -- $header {
            {[library]} {
                set defaults $body
            }
            {[[cell]]} {
                lappend entries $body
            }
        }
    }

    set names [value $defaults cells]
    set verilog [join [value $defaults verilog]]
    set models [dict create]
    foreach name $names {
        dict set models $name [expr {$verilog ne ""}]
    }
    foreach body $entries {
        set name [value $body name]
        if {[llength $name] != 1 || [lindex $name 0] eq ""} {
            return -code error "cells: a \[\[cell\]\] entry in $path has no name"
        }
        set name [lindex $name 0]
        if {$name ni $names} {
            lappend names $name
            dict set models $name [expr {$verilog ne ""}]
        }
        if {[given $body verilog]} {
            dict set models $name [expr {[join [value $body verilog]] ne ""}]
        }
    }

    if {[llength $names] == 0} {
        return -code error "cells: $path names no cell"
    }
    foreach name $names {
        if {![regexp $name_pattern $name]} {
            return -code error "cells: the cell name \"$name\" in $path may hold only letters, digits and _ . -"
        }
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            return -code error "cells: $path lists $name twice"
        }
    }
    return [dict create cells $names models [dict keys [dict filter $models value 1]]]
}

# DUAL-RAIL CELLS
# A dual-rail cell is named el_bbl_*, which also selects its drawing in
# synth/synth.tcl. Its symbol must have the clock pins PC and PC_b, and no
# other cell's may have both.
proc cells::clocked {symbol} {
    set pins {}
    foreach line [split [slurp $symbol] \n] {
        if {[regexp {^B 5 .*\{(.*)\}\s*$} $line -> attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> pin]} {
            lappend pins $pin
        }
    }
    expr {"PC" in $pins && "PC_b" in $pins}
}

proc cells::dual_rail {names symbols} {
    set found {}
    foreach name $names {
        set named [string match el_bbl_* $name]
        set clocked [clocked [file join $symbols $name.sym]]
        if {$named && !$clocked} {
            return -code error "cells: $name is named as a dual-rail cell, but its symbol has no PC and PC_b pins"
        }
        if {$clocked && !$named} {
            return -code error "cells: $name has the pins PC and PC_b, but its name does not begin el_bbl_"
        }
        if {$named} {
            lappend found $name
        }
    }
    return $found
}

proc cells::main {arguments} {
    if {[llength $arguments] != 3 || [lindex $arguments 0] ni {all models dual_rail}} {
        puts stderr "usage: tclsh tools/cells.tcl all|models|dual_rail TABLE SYMBOLS"
        return 2
    }
    lassign $arguments kind table symbols
    if {[catch {
        set listed [library $table]
        set names [expr {$kind eq "dual_rail" ? [dual_rail [dict get $listed cells] $symbols]
                         : [dict get $listed [string map {all cells} $kind]]}]
    } message]} {
        puts stderr $message
        return 1
    }
    puts [join $names " "]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cells::main $argv]
}
