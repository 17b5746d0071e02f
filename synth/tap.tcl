namespace eval tap {}

# el_tap: an N-tap under VDD and a P-tap under VSS, each the whole cell wide.
proc tap::draw {frame rules netlist} {
    set models [lsort [lmap device [dict get $netlist devices] {dict get $device model}]]
    if {$models ne {ntap1 ptap1}} {
        return -code error "tap: [dict get $netlist cell] must hold one ntap1 and one ptap1, not $models"
    }
    foreach device [dict get $netlist devices] {
        set rail [expr {[dict get $device model] eq "ntap1" ? "VDD" : "VSS"}]
        if {[lsort -unique [dict get $device nodes]] ne $rail} {
            return -code error "tap: [dict get $device name] must tie both ends to $rail"
        }
    }

    set sites [expr {round([dict get $frame tap_width] / [dict get $frame site_width])}]
    set width [frame::draw $frame $sites $netlist]
    set height [dict get $frame height]
    set half [dict get $frame tap_half]
    set size [rules::get $rules Cnt_a]
    set space [rules::get $rules Cnt_b]
    set enclosure [rules::get $rules Cnt_c]

    # N-TAP
    paint::rect nsd 0 [expr {$height - $half}] $width [expr {$height + $half}]
    paint::cuts nsc $enclosure [expr {$width - $enclosure}] $height $size $space

    # P-TAP
    paint::rect psd 0 [expr {-$half}] $width $half
    paint::cuts psc $enclosure [expr {$width - $enclosure}] 0 $size $space
}
