package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/paint.tcl synth/frame.tcl synth/tap.tcl} {
    source [file join $root $file]
}
set cases [file join $root tests cases netlist]

# MAGIC STAND-INS
# Outside Magic the drawing commands only record what they were given.
set drawn {}
proc box {args} {set ::box $args}
proc paint {layer} {lappend ::drawn [list $layer {*}$::box]}
proc label {args} {}
proc port {args} {}
proc property {args} {}

proc cuts_of {layer} {
    lmap entry $::drawn {
        if {[lindex $entry 0] ne $layer} continue
        string map {um {}} [lrange $entry 1 end]
    }
}

# NETLIST READER
test netlist-1.1 {exported el_tap netlist} -body {
    set netlist [netlist::read [file join $cases el_tap.spice]]
    list [dict get $netlist cell] [dict get $netlist ports] \
        [lmap device [dict get $netlist devices] {dict get $device model}] \
        [dict get [lindex [dict get $netlist devices] 0] params w]
} -result {el_tap {VDD VSS} {ntap1 ptap1} 0.96e-6}

foreach {name file message} {
    1.2 no_ends.spice           {*has no .ends*}
    1.3 two_cells.spice         {*second subcircuit*}
    1.4 stray_line.spice        {*not a subcircuit instance*}
    1.5 lone_continuation.spice {*continues nothing*}
    1.6 node_after_param.spice  {*node after its parameters*}
    1.7 missing.spice           {*cannot read*}
} {
    test netlist-$name "bad netlist $file" -body {
        netlist::read [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

# PAINTING
test paint-1.1 {off-grid coordinate fails} -body {
    paint::um 0.402
} -returnCodes error -match glob -result {*off the 0.005 um grid*}

test paint-1.2 {cuts at minimum spacing} -setup {
    set drawn {}
} -body {
    paint::cuts ptapc 0.07 0.89 0 0.16 0.18
    cuts_of ptapc
} -result {{0.230 -0.080 0.390 0.080} {0.570 -0.080 0.730 0.080}}

test paint-1.3 {an off-grid spacing is rounded up to the grid} -setup {
    set drawn {}
} -body {
    paint::cuts ptapc 0.07 0.89 0 0.16 0.162
    cuts_of ptapc
} -result {{0.075 -0.080 0.235 0.080} {0.400 -0.080 0.560 0.080} {0.725 -0.080 0.885 0.080}}

test paint-1.4 {no room for a cut fails} -body {
    paint::cuts ptapc 0.07 0.20 0 0.16 0.18
} -returnCodes error -match glob -result {*no ptapc cut fits*}

# EL_TAP
set rules [rules::load]
set frame [template::derive $rules]

test tap-1.1 {el_tap draws two contacts a tap at Cnt.b} -setup {
    set drawn {}
} -body {
    tap::draw $frame $rules [netlist::read [file join $cases el_tap.spice]]
    list [llength [cuts_of nsc]] [llength [cuts_of psc]] [cuts_of nsd]
} -result {2 2 {{0.000 4.470 0.960 4.770}}}

test tap-1.2 {an N-tap tied to VSS is refused} -body {
    tap::draw $frame $rules [netlist::read [file join $cases tap_wrong_rail.spice]]
} -returnCodes error -match glob -result {*R1 must tie both ends to VDD*}

# STALE OUTPUTS
# Magic runs synth/synth.tcl on a scratch build folder, so the project's
# build/ is never touched.
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc scratch {} {
    exec mktemp -d
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc synthesis {build cell} {
    set status [catch {exec env EL_CELL=$cell EL_BUILD=$build magic -dnull -noconsole -rcfile $::magicrc \
        [file join $::root synth synth.tcl] </dev/null} output]
    list $status $output
}

proc present {build cell} {
    lmap path {mag/NAME.mag lef/NAME.lef gds/NAME.magic.gds gds/NAME.band gds/NAME.gds} {
        set path [string map [list NAME $cell] $path]
        if {![file exists [file join $build $path]]} continue
        set path
    }
}

test stale-1.1 {a failed synthesis leaves no output of the cell behind} -setup {
    set build [scratch]
    file mkdir [file join $build netlist]
    file copy [file join $cases unknown_model.spice] [file join $build netlist el_inv_x1.spice]
    foreach path {mag/el_inv_x1.mag lef/el_inv_x1.lef gds/el_inv_x1.magic.gds gds/el_inv_x1.band gds/el_inv_x1.gds} {
        write [file join $build $path] "an earlier run's output\n"
    }
} -body {
    lassign [synthesis $build el_inv_x1] status output
    list $status [string match {*uses the unknown model sg13_hv_nmos*} $output] [present $build el_inv_x1]
} -cleanup {
    file delete -force $build
} -result {1 1 {}}

test stale-1.2 {a synthesis that passes replaces Magic's outputs and drops the old signed-off GDS} -setup {
    set build [scratch]
    file mkdir [file join $build netlist]
    file copy [file join $cases el_inv_x1.spice] [file join $build netlist el_inv_x1.spice]
    write [file join $build gds el_inv_x1.gds] "an earlier run's output\n"
} -body {
    lassign [synthesis $build el_inv_x1] status output
    list $status [present $build el_inv_x1]
} -cleanup {
    file delete -force $build
} -result {0 {mag/el_inv_x1.mag lef/el_inv_x1.lef gds/el_inv_x1.magic.gds gds/el_inv_x1.band}}

test stale-1.3 {the pSD band step fails on a garbled band file and writes no GDS} -setup {
    set build [scratch]
    write [file join $build el_tap.band] "0.0 0.0 0.96\n"
} -body {
    set status [catch {exec klayout -b -r [file join $root synth psd_band.py] \
        -rd source=[file join $build el_tap.magic.gds] -rd band=[file join $build el_tap.band] \
        -rd target=[file join $build el_tap.gds] 2>@1} output]
    list $status [string match {*must hold four numbers*} $output] [file exists [file join $build el_tap.gds]]
} -cleanup {
    file delete -force $build
} -result {1 1 0}

# Make deletes an intermediate file that it made on the way to a target,
# and names it with rm in a dry run. A cell's .mag must never be one.
test stale-2.1 {building the GDS of a cell not in CELLS keeps its .mag} -setup {
    set work [scratch]
    foreach folder {tech synth} {
        file link -symbolic [file join $work $folder] [file join $root $folder]
    }
    write [file join $work cells el_probe.sch] ""
    write [file join $work cells el_probe.sym] ""
} -body {
    set plan [exec make --no-print-directory -n -C $work -f [file join $root Makefile] build/gds/el_probe.gds]
    list [string match {*synth/synth.tcl*} $plan] [regexp -line {^rm .*el_probe\.mag} $plan]
} -cleanup {
    file delete -force $work
} -result {1 0}

cleanupTests
