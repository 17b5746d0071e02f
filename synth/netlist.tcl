namespace eval netlist {}

# Reads the one subcircuit of an exported cell netlist.
proc netlist::read {path} {
    if {![file readable $path]} {
        return -code error "netlist: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [lines $path $text]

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
    set netlist [dict create cell $cell ports $ports devices $devices path $path]
    set directions [directions $path $text $ports]
    if {[dict size $directions]} {
        dict set netlist directions $directions
    }
    return $netlist
}

# PORT DIRECTIONS
# xschem writes them as a comment, *.PININFO A:I Y:O VDD:B, which the pins
# of the layout and the LEF take over.
proc netlist::directions {path text ports} {
    set classes {I input O output B inout}
    set directions {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\*\.PININFO\s(.*)$} $line -> list]} continue
        foreach word [regexp -all -inline {\S+} $list] {
            if {![regexp {^(\S+):(\S+)$} $word -> port letter] || ![dict exists $classes $letter]} {
                return -code error "netlist: $path:$number has the pin direction $word (known: I, O and B)"
            }
            if {$port ni $ports} {
                return -code error "netlist: $path:$number gives a direction to $port, which is no port"
            }
            dict set directions $port [dict get $classes $letter]
        }
    }
    return $directions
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
    return [dict create name [lindex $words 0] model $model nodes $nodes params $params line $number]
}

# Non-blank, non-comment lines of a SPICE text as {number line}, with
# continuation lines joined to the line before them.
proc netlist::lines {path text} {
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
    return $lines
}

# SPICE number with an optional scale suffix.
proc netlist::number {params key {default ""}} {
    if {![dict exists $params $key]} {
        if {$default eq ""} {
            return -code error "netlist: parameter $key is missing"
        }
        return $default
    }
    set text [string tolower [dict get $params $key]]
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        return -code error "netlist: $key=[dict get $params $key] is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return [expr {double($value)}]
}

# File and line of a device, where the netlist was read from a file.
proc netlist::where {netlist device} {
    if {![dict exists $netlist path] || ![dict exists $device line]} {
        return [dict get $netlist cell]
    }
    return "[dict get $netlist path]:[dict get $device line]"
}

# MODELS AND CONNECTIVITY
# Pins of each known model, in netlist order.
namespace eval netlist {
    variable models {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        ntap1 {p m}
        ptap1 {p m}
    }
}

proc netlist::check {netlist required} {
    variable models
    set cell [dict get $netlist cell]
    set ports [dict get $netlist ports]
    foreach port $required {
        if {$port ni $ports} {
            return -code error "netlist: $cell has no port $port"
        }
    }

    set uses {}
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        set model [dict get $device model]
        set where [where $netlist $device]
        if {![dict exists $models $model]} {
            set known [dict keys $models]
            return -code error "netlist: $where: $cell $name uses the unknown model $model\
                (known: [join [lrange $known 0 end-1] {, }] and [lindex $known end])"
        }
        set pins [dict get $models $model]
        if {[llength [dict get $device nodes]] != [llength $pins]} {
            return -code error "netlist: $where: $cell $name has [llength [dict get $device nodes]] nodes, $model takes [llength $pins]"
        }
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            foreach key {w l} {
                if {[catch {number [dict get $device params] $key} value]} {
                    return -code error "netlist: $where: $cell $name: [string map {{netlist: } {}} $value]"
                }
                if {$value <= 0} {
                    return -code error "netlist: $where: $cell $name has no positive $key"
                }
            }
        }
        foreach pin $pins node [dict get $device nodes] {
            dict lappend uses $node [list $name $pin]
        }
    }

    # a gate must be driven by a port or by a source or drain
    dict for {node list} $uses {
        set driven [expr {$node in $ports}]
        foreach use $list {
            if {[lindex $use 1] in {d s p m}} {
                set driven 1
            }
        }
        if {!$driven} {
            return -code error "netlist: $cell gate net $node of [lindex $list 0 0] floats"
        }
    }
    foreach port $ports {
        if {![dict exists $uses $port]} {
            return -code error "netlist: $cell port $port reaches no device"
        }
    }
}
