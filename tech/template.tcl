namespace eval template {
    variable home [file dirname [file normalize [info script]]]

    # CHOSEN NUMBERS
    # Everything else in the frame is derived from these and the rules.
    variable m1_pitch 0.42      ;# horizontal Metal1 tracks
    variable m2_pitch 0.48      ;# vertical Metal2 tracks, also the site width
    variable tracks 11          ;# Metal1 pitches in the cell height, from Cell template
    variable nwell_tracks 6.5   ;# NWell edge, in Metal1 pitches from the bottom
    variable tap_sites 2        ;# el_tap width
    variable pc_tracks {8 10}   ;# PC pin span on the axis, Metal1 track numbers
    variable pcb_tracks {1 3}   ;# PC_b pin span on the axis
}

proc template::floor {value grid} {
    return [expr {floor($value / $grid + 1e-6) * $grid}]
}

proc template::ceil {value grid} {
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

proc template::require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        return -code error "template: $message"
    }
}

proc template::derive {rules} {
    variable m1_pitch
    variable m2_pitch
    variable tracks
    variable nwell_tracks
    variable tap_sites
    variable pc_tracks
    variable pcb_tracks

    foreach name {M1_a M1_b M1_e_w Mn_a Mn_b V1_a V1_b V1_c Cnt_a Cnt_b Cnt_c
                  Act_a Act_b Act_d NW_c NW_d NW_e pSD_a pSD_b pSD_c pSD_c1 pSD_d pSD_d1 pSD_i pSD_j pSD_k
                  LU_a LU_b} {
        set $name [rules::get $rules $name]
    }
    set grid [dict get $rules grid]

    # PITCHES
    # A Metal1 track must hold a Via1 landing next to a minimum wire.
    set v1_landing [expr {$V1_a + 2 * $V1_c}]
    require {$m1_pitch >= $v1_landing / 2 + $M1_a / 2 + $M1_b - 1e-9} \
        "Metal1 pitch $m1_pitch is below a Via1 landing beside a wire"
    require {$m2_pitch >= $Mn_a + $Mn_b - 1e-9} "Metal2 pitch $m2_pitch is below Mn.a + Mn.b"
    require {$m2_pitch >= $V1_a + $V1_b - 1e-9} "Metal2 pitch $m2_pitch is below V1.a + V1.b"
    set site_width $m2_pitch
    set height [expr {$tracks * $m1_pitch}]

    # RAILS
    # Rails are centred on the cell edge. The first inner track must clear
    # the rail by M1.b, and the rail stays at or under the M1.e width.
    set rail_width [expr {2 * ($m1_pitch - $M1_a / 2 - $M1_b)}]
    if {$rail_width > $M1_e_w} {
        set rail_width $M1_e_w
    }
    set rail_width [floor $rail_width [expr {2 * $grid}]]
    set rail_half [expr {$rail_width / 2}]
    require {$rail_width >= $M1_a} "rail width $rail_width is below M1.a"

    # TAP DIFFUSION
    # Taps are centred on the rails, one contact high, across the whole tap.
    set tap_height [expr {$Cnt_a + 2 * $Cnt_c}]
    set tap_half [expr {$tap_height / 2}]
    set tap_width [expr {$tap_sites * $site_width}]
    require {$tap_height * $tap_width >= $Act_d} "tap diffusion is below Act.d"
    set tap_psd_area [expr {($tap_height + 2 * $pSD_c1) * ($tap_width + 2 * $pSD_c1)}]
    require {$tap_psd_area >= $pSD_k} "tap pSD area $tap_psd_area is below pSD.k"
    set tap_reach [expr {min($LU_a, $LU_b)}]

    # WELLS
    # Every cell draws the NWell from the same edge, grown past the sides and
    # the top rail by what el_tap's N-tap and a P-diffusion at the side need.
    set nwell_bottom [expr {$nwell_tracks * $m1_pitch}]
    set nwell_top $height
    set nwell_tap_top [expr {$height + $tap_half + $NW_e}]
    set nwell_side [expr {max($NW_e, $NW_c - [ceil [expr {$Act_b / 2}] $grid])}]

    # DIFFUSION BANDS AND PSD
    # Magic makes pSD round each P-diffusion, which leaves notches and gaps
    # between abutted cells. Every cell therefore also carries one pSD band
    # across its whole width, added to its GDS after Magic, and all its
    # P-diffusion lies far enough inside the band that Magic's pSD does too.
    # The band clears the N-taps of this row and of the flipped row that
    # shares the rail by pSD.d1.
    set psd_top [expr {$height - $tap_half - $pSD_d1}]
    set pdiff_bottom [expr {$nwell_bottom + $NW_c}]
    set psd_bottom [expr {$pdiff_bottom - $pSD_i}]
    set pdiff_top [expr {$psd_top - $pSD_i}]
    set diff_side [ceil [expr {$Act_b / 2}] $grid]
    set psd_side [expr {$pSD_c - $diff_side}]
    set ndiff_bottom [expr {$tap_half + $pSD_c1 + $pSD_d}]
    set ngate_bottom [expr {$tap_half + $pSD_c1 + $pSD_j}]
    set ndiff_top [expr {$nwell_bottom - $NW_d}]
    require {$pdiff_top - $pdiff_bottom >= $Act_a} "no room for P-diffusion"
    require {$ndiff_top - $ngate_bottom >= $Act_a} "no room for N-diffusion"
    require {$psd_top - $psd_bottom >= $pSD_a} "pSD band is below pSD.a"
    require {$psd_bottom - $ndiff_top >= $pSD_j} "pSD band is closer than pSD.j to the N band"

    # AXIS PINS
    # PC and PC_b are Metal2 on the axis track of a BBL cell, which is an
    # odd number of sites wide, so the axis is a site centre.
    set pc_span [list [expr {[lindex $pc_tracks 0] * $m1_pitch}] [expr {[lindex $pc_tracks 1] * $m1_pitch}]]
    set pcb_span [list [expr {[lindex $pcb_tracks 0] * $m1_pitch}] [expr {[lindex $pcb_tracks 1] * $m1_pitch}]]
    require {[lindex $pc_span 0] >= $pdiff_bottom - $m1_pitch} "PC pin is not over the P band"
    require {[lindex $pcb_span 1] <= $ndiff_top} "PC_b pin is not over the N band"

    set frame [dict create]
    foreach name {grid m1_pitch m2_pitch tracks site_width height rail_width rail_half
                  tap_height tap_half tap_width tap_reach nwell_bottom nwell_top nwell_tap_top
                  nwell_side pdiff_bottom pdiff_top psd_bottom psd_top psd_side
                  ndiff_bottom ngate_bottom ndiff_top diff_side pc_span pcb_span} {
        dict set frame $name [set $name]
    }
    return $frame
}
