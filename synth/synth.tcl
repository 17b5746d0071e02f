# Run inside magic -dnull -noconsole with the PDK's magicrc; EL_CELL names the cell.
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {tech/rules.tcl tech/template.tcl synth/netlist.tcl synth/paint.tcl synth/frame.tcl synth/tap.tcl} {
    source [file join $root $file]
}

proc synthesise {root cell} {
    set netlist [netlist::read [file join $root build netlist $cell.spice]]
    if {[dict get $netlist cell] ne $cell} {
        return -code error "synth: build/netlist/$cell.spice holds [dict get $netlist cell]"
    }
    set rules [rules::load]
    set frame [template::derive $rules]

    # DRAW
    cellname rename (UNNAMED) $cell
    switch -glob -- $cell {
        el_tap {
            tap::draw $frame $rules $netlist
        }
        default {
            return -code error "synth: no generator for $cell yet"
        }
    }

    # WRITE
    file mkdir [file join $root build mag] [file join $root build lef]
    # Magic names a cell after the path it is saved to, so save from its folder.
    cd [file join $root build mag]
    save $cell
    lef write [file join $root build lef $cell.lef]
}

if {![info exists env(EL_CELL)]} {
    puts stderr "synth: set EL_CELL to the cell name"
    exit 1
}
if {[catch {synthesise $root $env(EL_CELL)} message]} {
    puts stderr "synth: $env(EL_CELL) failed: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
