package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A patch applies to the project as it is, so signoff plants what it names.
proc applies {patch} {
    if {[catch {exec git -C $::root apply --check $patch 2>@1} message]} {
        return -code error "$patch does not apply: $message"
    }
    return 1
}

proc first_line {path} {
    set channel [open $path r]
    set line [gets $channel]
    close $channel
    return $line
}

# PLANTED FAULTS
set index 0
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    incr index
    test faults-1.$index "[file tail $patch] applies and says that it is a deliberate test bug" -body {
        list [applies $patch] [string match "Deliberate test bug:*" [first_line $patch]]
    } -result {1 1}
}

test faults-2.1 {a patch that names lines the project does not hold is refused} -body {
    applies [file join $root tests cases faults stale.patch]
} -returnCodes error -match glob -result {*stale.patch does not apply*}

test faults-2.2 {a missing patch is refused} -body {
    applies [file join $root tests cases faults no_such.patch]
} -returnCodes error -match glob -result {*no_such.patch does not apply*}

test faults-3.1 {every fault of signoff/el_cells.toml names a patch in tests/faults} -body {
    set channel [open [file join $root signoff el_cells.toml] r]
    set text [read $channel]
    close $channel
    set missing {}
    foreach {all path} [regexp -all -inline {patch = "([^"]+)"} $text] {
        if {![file isfile [file join $root $path]]} {
            lappend missing $path
        }
    }
    set missing
} -result {}

cleanupTests
