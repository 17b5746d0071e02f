namespace eval frame {}

# Outline, rails, NWell and pSD band of a cell that is SITES wide.
proc frame::draw {frame sites netlist} {
    set width [expr {$sites * [dict get $frame site_width]}]
    set height [dict get $frame height]
    set half [dict get $frame rail_half]
    set ports [dict get $netlist ports]

    # RAILS
    foreach {net use y} [list VDD power $height VSS ground 0] {
        set index [lsearch -exact $ports $net]
        if {$index < 0} {
            return -code error "frame: [dict get $netlist cell] has no $net port"
        }
        paint::pin $net [expr {$index + 1}] inout $use metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # NWELL
    # Every cell grows it past its sides and over the top rail as el_tap's
    # N-tap needs, so NWell of abutted cells and flipped rows always merges.
    set side [dict get $frame nwell_side]
    paint::rect nwell [expr {-$side}] [dict get $frame nwell_bottom] [expr {$width + $side}] [dict get $frame nwell_tap_top]

    # ABSTRACT
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    property LEFclass CORE
    property LEFsite el_site
    property LEFsymmetry "X Y"
    set side [dict get $frame psd_side]
    property el_psd_band [format "%.3f %.3f %.3f %.3f" [expr {-$side}] [dict get $frame psd_bottom] \
        [expr {$width + $side}] [dict get $frame psd_top]]
    return $width
}
