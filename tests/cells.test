package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools cells.tcl]
source $tool
set cases [file join $root tests cases cells]

proc case {name} {
    file join $::cases $name
}

proc listed {name} {
    set listed [cells::library [case $name]]
    list [dict get $listed cells] [dict get $listed models]
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message] [string map [list $::cases CASES] $message]
}

# exit code and output of the command line
proc run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [string map [list $::cases CASES] $output]
}

# CELL LIST
test cells-1.1 {library cells in their order, the tap without a model} -body {
    listed library.toml
} -result {{el_tap el_inv_x1 el_bbl_buf_x1} {el_inv_x1 el_bbl_buf_x1}}

test cells-1.2 {a cell with only a [[cell]] entry follows the library's} -body {
    listed entry_only.toml
} -result {{el_inv_x1 el_tap el_bbl_buf_x1} {el_inv_x1 el_bbl_buf_x1}}

test cells-1.3 {an array over several lines with comments} -body {
    listed multiline.toml
} -result {{el_tap el_inv_x1 el_bbl_buf_x1} {el_tap el_inv_x1 el_bbl_buf_x1}}

test cells-1.4 {a cell's own verilog setting overrides an empty default} -body {
    listed no_verilog.toml
} -result {{el_tap el_inv_x1} el_inv_x1}

# REFUSED TABLES
test cells-2.1 {a missing table} -body {
    refusal {cells::library [case no_such.toml]}
} -result {1 {cells: cannot read CASES/no_such.toml}}

test cells-2.2 {a table without cells} -body {
    refusal {cells::library [case no_cells.toml]}
} -result {1 {cells: CASES/no_cells.toml names no cell}}

test cells-2.3 {an unquoted name} -body {
    refusal {cells::library [case unquoted.toml]}
} -result {1 {cells: cells is neither a string nor an array of strings}}

test cells-2.4 {an array that is never closed} -body {
    refusal {cells::library [case unclosed.toml]}
} -result {1 {cells: cells is neither a string nor an array of strings}}

test cells-2.5 {a cell listed twice} -body {
    refusal {cells::library [case twice.toml]}
} -result {1 {cells: CASES/twice.toml lists el_tap twice}}

test cells-2.6 {the cells key given twice} -body {
    refusal {cells::library [case twice_key.toml]}
} -result {1 {cells: cells is given twice in one table}}

test cells-2.7 {a name with spaces} -body {
    refusal {cells::library [case bad_name.toml]}
} -result {1 {cells: the cell name "el inv x1" in CASES/bad_name.toml may hold only letters, digits and _ . -}}

test cells-2.8 {a [[cell]] entry without a name} -body {
    refusal {cells::library [case nameless.toml]}
} -result {1 {cells: a [[cell]] entry in CASES/nameless.toml has no name}}

test cells-2.9 {a garbled table header} -body {
    refusal {cells::library [case bad_header.toml]}
} -result {1 {cells: garbled table header: [[cell]}}

# DUAL-RAIL CELLS
# el_half_x1 has PC without PC_b, so it is not a dual-rail cell.
test cells-3.1 {el_bbl_ cells with both clock pins} -body {
    cells::dual_rail [dict get [cells::library [case dual.toml]] cells] $cases
} -result el_bbl_buf_x1

test cells-3.2 {an el_bbl_ cell without clock pins} -body {
    refusal {cells::dual_rail [dict get [cells::library [case bbl_unclocked.toml]] cells] $cases}
} -result {1 {cells: el_bbl_bare_x1 is named as a dual-rail cell, but its symbol has no PC and PC_b pins}}

test cells-3.3 {clock pins on a cell not named el_bbl_} -body {
    refusal {cells::dual_rail [dict get [cells::library [case clocked_misnamed.toml]] cells] $cases}
} -result {1 {cells: el_clocked_x1 has the pins PC and PC_b, but its name does not begin el_bbl_}}

test cells-3.4 {a cell without a symbol} -body {
    refusal {cells::dual_rail [dict get [cells::library [case no_symbol.toml]] cells] $cases}
} -result {1 {cells: cannot read CASES/el_bbl_none_x1.sym}}

# COMMAND LINE
test cells-4.1 {every list of a table} -body {
    lmap kind {all models dual_rail} {run $kind [case library.toml] $cases}
} -result {{0 {el_tap el_inv_x1 el_bbl_buf_x1}} {0 {el_inv_x1 el_bbl_buf_x1}} {0 el_bbl_buf_x1}}

test cells-4.2 {a refused table exits 1} -body {
    run all [case unquoted.toml] $cases
} -result {1 {cells: cells is neither a string nor an array of strings}}

test cells-4.3 {an unknown list exits 2} -body {
    lindex [run logic [case library.toml] $cases] 0
} -result 2

test cells-5.1 {the project's own table reads} -body {
    set table [file join $root signoff el_cells.toml]
    lmap kind {all models dual_rail} {lindex [run $kind $table [file join $root cells]] 0}
} -result {0 0 0}

cleanupTests
