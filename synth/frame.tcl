namespace eval frame {}

# Outline, rails and NWell of a cell that is SITES wide.
proc frame::draw {frame sites} {
    set width [expr {$sites * [dict get $frame site_width]}]
    set height [dict get $frame height]
    set half [dict get $frame rail_half]

    # RAILS
    paint::pin VDD 1 inout power metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    paint::pin VSS 2 inout ground metal1 0 [expr {-$half}] $width $half

    # NWELL
    paint::rect nwell 0 [dict get $frame nwell_bottom] $width [dict get $frame nwell_top]

    # ABSTRACT
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $height]
    property LEFclass CORE
    property LEFsite el_site
    property LEFsymmetry Y
    return $width
}
