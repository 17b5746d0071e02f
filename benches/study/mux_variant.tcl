source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tools symmetry.tcl]

namespace eval mux_variant {
    variable defaults {
        w_rgp 0.5u l_rgp 0.13u w_rgn 0.3u
        w_reset 0.5u w_link 0.5u w_internal 0.3u
        w_nequaliser 1.0u l_nequaliser 0.13u
        w_gatep 0.5u l_gatep 0.13u
        w_data_down 1.0u w_select_down 1.2u
        w_hgep 0.3u w_hgen 0.3u w_ve 0.5u w_gates 2.0u
    }
    variable modes {reset link internal nequaliser noequaliser gatep equal early vdd ve seq}
}

# Devices for each mode. RG follows PC_b from about a threshold up while HG is
# low, and falls once HG rises, so whatever it gates acts late in the recover.
proc mux_variant::devices {mode} {
    set driver {
        "XRGP RG HG PC_b VDD sg13_lv_pmos w={w_rgp} l={l_rgp}"
        "XRGN RG HG VSS VSS sg13_lv_nmos w={w_rgn} l=0.13u"
    }
    switch -- $mode {
        reset {
            return [list {*}$driver \
                "XRESET Y RG VSS VSS sg13_lv_nmos w={w_reset} l=0.13u" \
                "XRESET_N Y_N RG VSS VSS sg13_lv_nmos w={w_reset} l=0.13u"]
        }
        link {
            # Two fingers, one a side, as a self-mirrored device is drawn
            return {
                "XLINK VE PC VF VSS sg13_lv_nmos w={w_link/2} l=0.13u"
                "XLINK_1 VF PC VE VSS sg13_lv_nmos w={w_link/2} l=0.13u"
            }
        }
        internal {
            set lines $driver
            foreach node {VE0 VE1 VF0 VF1} {
                lappend lines "XRESET_$node $node RG VSS VSS sg13_lv_nmos w={w_internal} l=0.13u"
            }
            return $lines
        }
        nequaliser {
            return [list {*}$driver \
                "XNEQUALISER Y RG Y_N VSS sg13_lv_nmos w={w_nequaliser/2} l={l_nequaliser}" \
                "XNEQUALISER_N Y_N RG Y VSS sg13_lv_nmos w={w_nequaliser/2} l={l_nequaliser}"]
        }
        early {
            # HGE switches with HG's clock levels but carries only RGN's gate,
            # so it rises before HG and ends the reset before the header opens.
            return {
                "XHGEP HGE PC PC_b VDD sg13_lv_pmos w={w_hgep} l=0.13u"
                "XHGEN HGE PC VSS VSS sg13_lv_nmos w={w_hgen} l=0.13u"
            }
        }
        vdd {
            # RG pulled up from VDD through PMOS devices gated by PC and by HG in
            # series, so the reset starts once PC is a threshold below VDD.
            return {
                "XRGP1 RGX PC VDD VDD sg13_lv_pmos w={w_rgp} l=0.13u"
                "XRGP2 RG HG RGX VDD sg13_lv_pmos w={w_rgp} l=0.13u"
            }
        }
        seq {
            # HG's driver takes PC_b through a PMOS gated by RG, so the header
            # cannot open before the reset has ended.
            return {"XGATES GS RG PC_b VDD sg13_lv_pmos w={w_gates} l=0.13u"}
        }
        ve {
            return {"XRESET_VE VE RG VSS VSS sg13_lv_nmos w={w_ve} l=0.13u"}
        }
        noequaliser - gatep - equal {
            return {}
        }
    }
}

# The extracted gate driver's PMOS is every PMOS between PC_b and HG with its
# gate on PC. The gatep mode gives each finger w_gatep and l_gatep.
proc mux_variant::is_gatep {words} {
    lassign $words name drain gate source bulk model
    set ends [lsort [list [string toupper $drain] [string toupper $source]]]
    expr {[regexp -nocase {^x} $name] && [string match -nocase *pmos $model]
        && [string toupper $gate] eq "PC" && $ends eq {HG PC_B}}
}

# A pull-down finger of the extracted cell: a data device between an output and
# VF0 or VF1, or a select device between VF and VF0 or VF1. Returns its width
# setting, or nothing.
proc mux_variant::pull_down {words} {
    lassign $words name drain gate source
    set ends [lsort [list [string toupper $drain] [string toupper $source]]]
    set gate [string toupper $gate]
    if {$gate in {D0 D0_N D1 D1_N} && [lindex $ends 0] in {VF0 VF1} && [lindex $ends 1] in {Y Y_N}} {
        return w_data_down
    }
    if {$gate in {S S_N} && [lindex $ends 0] eq "VF" && [lindex $ends 1] in {VF0 VF1}} {
        return w_select_down
    }
    return ""
}

# The equal mode gives every pull-down finger its setting's width and scales
# its junction areas and perimeters with it, so that the pull-down internal
# nodes carry the pull-up's devices.
proc mux_variant::resize {line width} {
    regexp {\mw=(\S+)} $line -> old
    set ratio [expr {[symmetry::value $width] / [symmetry::value $old]}]
    set grow [expr {2 * ([symmetry::value $width] - [symmetry::value $old]) * 1e6}]
    foreach key {ad as} {
        if {[regexp "\\m$key=(\\S+)" $line -> area]} {
            set area [expr {[symmetry::value $area] * $ratio * 1e12}]
            regsub "\\m$key=\\S+" $line [format "$key=%.6gp" $area] line
        }
    }
    foreach key {pd ps} {
        if {[regexp "\\m$key=(\\S+)" $line -> length]} {
            set length [expr {[symmetry::value $length] * 1e6 + $grow}]
            regsub "\\m$key=\\S+" $line [format "$key=%.6gu" $length] line
        }
    }
    regsub {\mw=\S+} $line "w=$width" line
    return $line
}

# The extracted equaliser is every PMOS between Y and Y_N with its gate on PC.
proc mux_variant::is_equaliser {words} {
    lassign $words name drain gate source bulk model
    set ends [lsort [list [string toupper $drain] [string toupper $source]]]
    expr {[regexp -nocase {^x} $name] && [string match -nocase *pmos $model]
        && [string toupper $gate] eq "PC" && $ends eq {Y Y_N}}
}

proc mux_variant::apply {text request settings} {
    variable defaults
    variable modes
    set chosen [split $request +]
    if {$chosen eq {}} {
        error "no mode given, expected modes from: $modes"
    }
    foreach mode $chosen {
        if {$mode ni $modes} {
            error "unknown mode $mode, expected modes from: $modes"
        }
    }
    set parameters $defaults
    foreach setting $settings {
        if {![regexp {^(\w+)=(\S+)$} $setting -> name value] || ![dict exists $defaults $name]} {
            error "unknown setting $setting, expected NAME=VALUE with a name from: [dict keys $defaults]"
        }
        dict set parameters $name $value
    }

    # DEVICES TO ADD
    set added {}
    foreach mode {early vdd ve seq} {
        if {$mode in $chosen && "reset" ni $chosen} {
            error "$mode needs reset"
        }
    }
    foreach mode $chosen {
        foreach line [devices $mode] {
            if {"vdd" in $chosen && [string match "XRGP *" $line]} {
                continue
            }
            if {"early" in $chosen && [string match "XRGN *" $line]} {
                set line [string map {" HG " " HGE "} $line]
            }
            if {[lindex $line 0] ni [lmap old $added {lindex $old 0}]} {
                lappend added $line
            }
        }
    }

    set out {}
    set inside 0
    set removed 0
    set resized 0
    set equalised 0
    set moved 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq "el_bbl_mux2_x1"} {
            set inside 1
            lappend out $line
            lappend out ".param [join [lmap {name value} $parameters {string cat $name = $value}]]"
            continue
        }
        if {$inside && [string match -nocase .ends* [lindex $words 0]]} {
            lappend out {*}$added
            set inside 0
        }
        if {$inside && [regexp -nocase {^x(rg|reset|link|nequaliser|hge)} [lindex $words 0]]} {
            error "the netlist already holds [lindex $words 0]"
        }
        if {$inside && "equal" in $chosen && [set setting [pull_down $words]] ne ""} {
            set line [resize $line [dict get $parameters $setting]]
            incr equalised
        }
        if {$inside && "seq" in $chosen && [is_gatep $words]} {
            set line [join [lmap word $words {expr {[string toupper $word] eq "PC_B" ? "GS" : $word}}] " "]
            incr moved
        }
        if {$inside && "gatep" in $chosen && [is_gatep $words]} {
            regsub {\mw=\S+} $line "w={w_gatep}" line
            regsub {\ml=\S+} $line "l={l_gatep}" line
            incr resized
        }
        if {$inside && "noequaliser" in $chosen && [is_equaliser $words]} {
            incr removed
            continue
        }
        lappend out $line
    }
    if {"seq" in $chosen && $moved == 0} {
        error "seq: no PMOS between PC_b and HG with its gate on PC"
    }
    if {"equal" in $chosen && $equalised == 0} {
        error "equal: no pull-down fingers found"
    }
    if {"gatep" in $chosen && $resized == 0} {
        error "gatep: no PMOS between PC_b and HG with its gate on PC"
    }
    if {"noequaliser" in $chosen && $removed == 0} {
        error "noequaliser: no PMOS between Y and Y_N with its gate on PC"
    }
    join $out \n
}
