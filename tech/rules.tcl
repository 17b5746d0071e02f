package require json

namespace eval rules {
    # rules drawn by the template and the synthesiser
    variable used {
        M1_a
        M1_b
        M1_c
        M1_c1
        M1_d
        Cnt_a
        Cnt_b
        Cnt_c
        Cnt_d
        Cnt_e
        Cnt_f
        Act_a
        Act_b
        Act_d
        Gat_a
        Gat_b
        Gat_c
        Gat_d
        Gat_e
        NW_a
        NW_b
        NW_c
        NW_d
        NW_e
        NW_f
        pSD_a
        pSD_b
        pSD_c
        pSD_d
        pSD_e
        pSD_f
        pSD_g
        pSD_c1
        pSD_d1
        pSD_j
        pSD_k
        pSD_i
        Act_c
        Mn_a
        Mn_b
        Mn_c
        Mn_d
        V1_a
        V1_b
        V1_c
        V1_c1
        Vn_a
        Vn_b
        Vn_c
        Vn_c1
        LU_a
        LU_b
        M1_e
        M1_e_w
    }

    variable home [file dirname [file normalize [info script]]]

    # Magic lambda is 10 nm (cifoutput "scalefactor 10 nanometers"). The drc
    # section divides lambda again by its own scalefactor, so a drc value is
    # in units of lambda / scalefactor, which is 1 nm for this kit.
    variable lambda_nm 10.0

    # value position and unit of comparable statements
    variable keywords {
        width       {2 length}
        spacing     {3 length}
        surround    {3 length}
        overhang    {3 length}
        extend      {3 length}
        maxwidth    {2 length}
        area        {2 area}
        widespacing message
        edge        message
        edge4way    message
        angles      message
        rect_only   message
        off_grid    message
        cifwidth    message
        cifspacing  message
        cifarea     message
        cifmaxwidth message
        exact_overlap plain
        no_overlap  plain
        stepsize    plain
        variants    plain
        style       plain
        cifstyle    plain
        scalefactor plain
    }

    # exception kinds
    variable kinds {
        rule {value twice missing text}
        line {value quote noname}
    }
}

# FILES

proc rules::read_text {path what} {
    if {![file isfile $path]} {
        return -code error "rules: $what file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc rules::default_path {relative} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "rules: PDK_ROOT is not set, so the kit files cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech {*}$relative]
}

# EXCEPTIONS

proc rules::read_exceptions {path} {
    variable kinds
    set text [read_text $path exceptions]

    set child [interp create -safe]
    set status [catch {
        $child eval $text
        $child eval {set exceptions}
    } exceptions]
    interp delete $child
    if {$status} {
        return -code error "rules: exceptions file $path: $exceptions"
    }

    if {[catch {dict size $exceptions}]} {
        return -code error "rules: exceptions file $path does not set a dict"
    }
    dict for {name entry} $exceptions {
        set class [expr {[string is digit -strict $name] ? "line" : "rule"}]
        if {[llength $entry] != 3} {
            return -code error "rules: exception $name in $path needs kind, source and reason"
        }
        lassign $entry kind source reason
        if {$kind ni [dict get $kinds $class]} {
            return -code error "rules: exception $name in $path has kind $kind, expected one of [dict get $kinds $class]"
        }
        if {$source ni {klayout magic}} {
            return -code error "rules: exception $name in $path has source $source, expected klayout or magic"
        }
        if {$source eq "magic" && !($class eq "rule" && $kind eq "value")} {
            return -code error "rules: exception $name in $path can take only the klayout value"
        }
        if {[string trim $reason] eq ""} {
            return -code error "rules: exception $name in $path gives no reason"
        }
    }
    return $exceptions
}

proc rules::listed {exceptions name kind} {
    expr {[dict exists $exceptions $name] && [lindex [dict get $exceptions $name] 0] eq $kind}
}

# KLAYOUT DECK

proc rules::read_deck {path exceptions} {
    set text [read_text $path deck]
    if {[catch {json::json2dict $text} top]} {
        return -code error "rules: cannot parse deck $path: $top"
    }
    if {[catch {dict exists $top drc_rules} found] || !$found} {
        return -code error "rules: deck $path holds no drc_rules"
    }
    set deck [dict get $top drc_rules]
    if {[catch {dict size $deck}] || [dict size $deck] == 0} {
        return -code error "rules: drc_rules in deck $path is not a table of rules"
    }

    # words such as "No value" stand in for a few numbers
    dict for {name value} $deck {
        set number [string is double -strict $value]
        if {[listed $exceptions $name text]} {
            if {$number} {
                return -code error "rules: exception $name is stale, deck $path now gives it the number $value"
            }
            dict unset deck $name
        } elseif {!$number} {
            return -code error "rules: deck $path gives $name the value \"$value\", which is not a number"
        }
    }
    dict for {name entry} $exceptions {
        if {[lindex $entry 0] eq "text" && ![dict exists [dict get $top drc_rules] $name]} {
            return -code error "rules: exception $name is stale, deck $path no longer has it"
        }
    }
    if {![dict exists $deck grid]} {
        return -code error "rules: deck $path has no grid"
    }
    return $deck
}

# MAGIC DRC SECTION

proc rules::read_magic {path exceptions} {
    variable keywords
    variable lambda_nm
    set text [read_text $path magic]
    set lines [split $text \n]

    set first [lsearch -regexp $lines {^\s*drc\s*$}]
    if {$first < 0} {
        return -code error "rules: $path has no drc section"
    }
    set last [lsearch -regexp -start $first $lines {^\s*end\s*$}]
    if {$last < 0} {
        return -code error "rules: drc section of $path is not closed by end"
    }

    # join continuation lines
    set statements {}
    set unclosed {}
    set pending ""
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            if {$pending ne ""} {
                return -code error "rules: $path:$number: continuation runs into a blank or comment line"
            }
            continue
        }
        set more [expr {[string index $line end] eq "\\"}]
        if {$more} {
            set line [string trimright [string range $line 0 end-1]]
        }

        # Magic reads an open quote to the end of the line
        if {[regexp -all {"} $line] % 2} {
            if {![listed $exceptions $number quote]} {
                return -code error "rules: $path:$number: message has no closing quote"
            }
            lappend unclosed $number
            append line "\""
        }

        if {$pending eq ""} {
            set pending [list $number ""]
        }
        lset pending 1 "[lindex $pending 1] $line"
        if {!$more} {
            lappend statements [list [lindex $pending 0] $number [lindex $pending 1]]
            set pending ""
        }
    }
    if {$pending ne ""} {
        return -code error "rules: $path:[lindex $pending 0]: continuation runs into end"
    }

    # classify statements
    set scale 1.0
    set parsed {}
    set nameless {}
    foreach statement $statements {
        lassign $statement start number body
        set tokens [regexp -all -inline {"[^"]*"|[^\s"]+} $body]
        set keyword [lindex $tokens 0]
        if {![dict exists $keywords $keyword]} {
            return -code error "rules: $path:$start: unknown keyword $keyword"
        }
        set class [dict get $keywords $keyword]

        if {$keyword eq "scalefactor"} {
            set scale [lindex $tokens 1]
            if {![string is double -strict $scale] || $scale <= 0} {
                return -code error "rules: $path:$start: bad scalefactor $scale"
            }
        }
        if {$class eq "plain"} {
            continue
        }

        set message [lindex $tokens end]
        if {[string index $message 0] ne "\""} {
            return -code error "rules: $path:$start: $keyword statement has no message"
        }
        set message [string range $message 1 end-1]
        if {![regexp {\(([^()]*)\)\s*$} $message -> name] || [string trim $name] eq ""} {
            if {![listed $exceptions $number noname]} {
                return -code error "rules: $path:$number: message names no rule in parentheses"
            }
            lappend nameless $number
            continue
        }
        if {$class eq "message"} {
            continue
        }

        lassign $class position unit
        set raw [lindex $tokens $position]
        if {![string is double -strict $raw]} {
            return -code error "rules: $path:$start: $keyword value $raw is not a number"
        }
        set per_um [expr {1000.0 * $scale / $lambda_nm}]
        if {$unit eq "area"} {
            set value [expr {$raw / ($per_um * $per_um)}]
        } else {
            set value [expr {$raw / $per_um}]
        }
        lappend parsed [list $number $keyword $value [string trim $name]]
    }

    return [dict create path $path statements $parsed unclosed $unclosed nameless $nameless]
}

# NAMES AND EXPRESSIONS

proc rules::deck_name {magic} {
    set name $magic
    regsub {^M[2-5]\.} $name {Mn.} name
    regsub {^V[2-4]\.} $name {Vn.} name
    regsub {^MIM\.} $name {Mim.} name
    return [string map {. _} $name]
}

# deck value of a rule text, or nothing when it uses a word the deck lacks
proc rules::evaluate {text deck} {
    set formula ""
    set names {}
    foreach token [regexp -all -inline {[A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9]+|[0-9.]+|\S} $text] {
        if {[string first . $token] > 0 && ![string is double $token]} {
            set name [deck_name $token]
            if {![dict exists $deck $name]} {
                return {}
            }
            append formula " double([dict get $deck $name])"
            lappend names $name
        } elseif {[string is double -strict $token] || $token in {+ - * / ( )}} {
            append formula " $token"
        } else {
            return {}
        }
    }
    if {$names eq "" || [catch {expr $formula} value]} {
        return {}
    }
    return [list $value [lsort -unique $names]]
}

# CROSS CHECK

proc rules::cross_check {deck magic exceptions} {
    variable used
    set path [dict get $magic path]
    set tolerance [expr {[dict get $deck grid] / 2.0 + 1e-9}]

    # comparable statements by rule
    set stated {}
    set disagreeing {}
    foreach statement [dict get $magic statements] {
        lassign $statement line keyword value text
        set result [evaluate $text $deck]
        if {$result eq ""} {
            continue
        }
        lassign $result expected names
        set agrees [expr {abs($value - $expected) <= $tolerance}]
        if {!$agrees} {
            lappend disagreeing $line
        }
        set alone [expr {[deck_name $text] in $names}]
        foreach name $names {
            dict lappend stated $name [list $line $value $expected $agrees $alone]
        }
    }

    # stale exceptions
    dict for {name entry} $exceptions {
        set kind [lindex $entry 0]
        set class [expr {[string is digit -strict $name] ? "line" : "rule"}]
        set statements [expr {[dict exists $stated $name] ? [dict get $stated $name] : {}}]
        set stale ""
        switch -- "$class $kind" {
            "rule value" {
                if {[lsearch -exact -index 3 $statements 0] < 0} {
                    set stale "Magic and the deck now agree on it"
                }
            }
            "rule twice" {
                set values {}
                foreach statement $statements {
                    if {[lindex $statement 4]} {
                        lappend values [lindex $statement 1]
                    }
                }
                if {[llength [lsort -unique -real $values]] < 2} {
                    set stale "Magic no longer gives it two values"
                }
            }
            "rule missing" {
                if {[llength $statements]} {
                    set stale "Magic now states it at line [lindex $statements 0 0]"
                }
            }
            "line value" {
                if {$name ni $disagreeing} {
                    set stale "no disagreeing statement ends on that line of $path"
                }
            }
            "line quote" {
                if {$name ni [dict get $magic unclosed]} {
                    set stale "that line of $path has no open quote"
                }
            }
            "line noname" {
                if {$name ni [dict get $magic nameless]} {
                    set stale "that line of $path has no nameless message"
                }
            }
        }
        if {$stale ne ""} {
            return -code error "rules: exception $name ($kind) is stale, $stale"
        }
    }

    # used rules
    set merged {}
    dict for {name value} $deck {
        dict set merged $name [expr {double($value)}]
    }
    foreach name $used {
        if {![dict exists $deck $name]} {
            return -code error "rules: used rule $name is not in the deck"
        }
        set statements [expr {[dict exists $stated $name] ? [dict get $stated $name] : {}}]
        set excused [expr {[dict exists $exceptions $name] && ![string is digit -strict $name]}]
        if {![llength $statements] && !$excused} {
            return -code error "rules: used rule $name has no comparable statement in $path, list it as missing"
        }
        if {$excused} {
            lassign [dict get $exceptions $name] kind source
            if {$source eq "magic"} {
                set values {}
                foreach statement $statements {
                    if {[lindex $statement 4]} {
                        lappend values [lindex $statement 1]
                    }
                }
                set values [lsort -unique -real $values]
                if {[llength $values] != 1} {
                    return -code error "rules: used rule $name takes the Magic value, but $path gives [llength $values] values"
                }
                dict set merged $name [lindex $values 0]
            }
            continue
        }
        foreach statement $statements {
            lassign $statement line value expected agrees
            if {!$agrees && ![listed $exceptions $line value]} {
                return -code error "rules: used rule $name: $path:$line gives $value um where the deck gives $expected um, the two disagree"
            }
        }
    }
    return $merged
}

# API

proc rules::load {args} {
    variable home
    set options [dict create -magic "" -deck "" -exceptions ""]
    if {[llength $args] % 2} {
        return -code error "rules: usage rules::load ?-magic FILE? ?-deck FILE? ?-exceptions FILE?"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            return -code error "rules: unknown option $option, expected -magic, -deck or -exceptions"
        }
        dict set options $option $value
    }

    set magic_path [dict get $options -magic]
    if {$magic_path eq ""} {
        set magic_path [default_path {magic ihp-sg13g2-drc.tech}]
    }
    set deck_path [dict get $options -deck]
    if {$deck_path eq ""} {
        set deck_path [default_path {klayout tech drc rule_decks sg13g2_tech_default.json}]
    }
    set exceptions_path [dict get $options -exceptions]
    if {$exceptions_path eq ""} {
        set exceptions_path [file join $home rule_exceptions.tcl]
    }

    set exceptions [read_exceptions $exceptions_path]
    set deck [read_deck $deck_path $exceptions]
    set magic [read_magic $magic_path $exceptions]
    set merged [cross_check $deck $magic $exceptions]
    return $merged
}

proc rules::get {rules name} {
    variable used
    if {$name ni $used} {
        return -code error "rules: $name is not in rules::used, so it is not cross-checked"
    }
    if {![dict exists $rules $name]} {
        return -code error "rules: $name is missing from the rule set"
    }
    return [dict get $rules $name]
}
