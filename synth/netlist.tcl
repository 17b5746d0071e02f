namespace eval netlist {}

# Reads the one subcircuit of an exported cell netlist.
proc netlist::read {path} {
    if {![file readable $path]} {
        return -code error "netlist: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # JOIN CONTINUATIONS
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                return -code error "netlist: $path:$number continues nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # SUBCIRCUIT
    set cell ""
    set ports {}
    set devices {}
    set closed 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$cell ne ""} {
                return -code error "netlist: $path:$number holds a second subcircuit"
            }
            set cell [lindex $words 1]
            set ports [lrange $words 2 end]
            if {$cell eq "" || ![llength $ports]} {
                return -code error "netlist: $path:$number subcircuit without name or ports"
            }
        } elseif {$head eq ".ends"} {
            set closed 1
        } elseif {$head eq ".end"} {
            continue
        } elseif {$cell eq "" || $closed} {
            return -code error "netlist: $path:$number lies outside the subcircuit: $line"
        } elseif {[string match x* $head]} {
            lappend devices [device $path $number $words]
        } else {
            return -code error "netlist: $path:$number is not a subcircuit instance: $line"
        }
    }
    if {$cell eq ""} {
        return -code error "netlist: $path has no .subckt"
    }
    if {!$closed} {
        return -code error "netlist: $path has no .ends"
    }
    return [dict create cell $cell ports $ports devices $devices]
}

proc netlist::device {path number words} {
    set nodes {}
    set params {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params]} {
            return -code error "netlist: $path:$number has a node after its parameters"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        return -code error "netlist: $path:$number has no nodes and model"
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    return [dict create name [lindex $words 0] model $model nodes $nodes params $params]
}
