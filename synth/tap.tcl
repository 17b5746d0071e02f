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

    # One cut on every site centre. The taps straddle the rails, so the tap
    # of a flipped row shifted by whole sites lands its cuts on these, where
    # cuts at any other pitch would merge into contact bars.
    set site [dict get $frame site_width]
    if {$site - $size < $space || $site / 2 - $size / 2 < $enclosure} {
        return -code error "tap: a cut on every site centre breaks Cnt.b or Cnt.c"
    }
    set centres {}
    for {set index 0} {$index < $sites} {incr index} {
        lappend centres [expr {($index + 0.5) * $site}]
    }

    # N-TAP
    paint::rect nsd 0 [expr {$height - $half}] $width [expr {$height + $half}]
    foreach x $centres {
        paint::rect nsc [expr {$x - $size / 2}] [expr {$height - $size / 2}] [expr {$x + $size / 2}] [expr {$height + $size / 2}]
    }

    # P-TAP
    paint::rect psd 0 [expr {-$half}] $width $half
    foreach x $centres {
        paint::rect psc [expr {$x - $size / 2}] [expr {-$size / 2}] [expr {$x + $size / 2}] [expr {$size / 2}]
    }
}
