package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools verdict.sh]
set cases [file join $root tests cases ci]

# exit code and output of the verdict step on one log
proc judge {name} {
    set status 0
    if {[catch {exec bash $::tool [file join $::cases $name] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [string map [list $::cases CASES] $output]
}

# PASSING VERDICTS
test ci-1.1 {PASS passes} -body {
    judge pass.out
} -result {0 {412 passed, 0 failed
SIGNOFF PASS el_cells: 9 passed}}

test ci-1.2 {OPEN passes} -body {
    judge open.out
} -result {0 {412 passed, 0 failed
SIGNOFF OPEN el_cells (not signed off): 8 passed; open: spec}}

# FAILING VERDICTS
test ci-2.1 {PARTIAL fails} -body {
    judge partial.out
} -result {1 {412 passed, 0 failed
SIGNOFF PARTIAL el_cells (not signed off): 2 passed; not run: abutment, faults, logic, original, pex, spec}}

test ci-2.2 {FAIL fails} -body {
    lindex [judge fail.out] 0
} -result 1

test ci-2.3 {ERROR fails} -body {
    lindex [judge error.out] 0
} -result 1

test ci-2.4 {a verdict word that is not signoff's fails} -body {
    judge garbled.out
} -result {1 {412 passed, 0 failed
SIGNOFF PASSED el_cells}}

# Two verdicts do not occur in one check, so either order fails.
test ci-2.5 {PARTIAL before PASS fails} -body {
    lindex [judge partial_then_pass.out] 0
} -result 1

test ci-2.6 {PARTIAL after PASS fails} -body {
    lindex [judge pass_then_partial.out] 0
} -result 1

# MISSING PARTS
test ci-3.1 {a log without a verdict fails} -body {
    judge no_verdict.out
} -result {1 {412 passed, 0 failed
no SIGNOFF verdict in CASES/no_verdict.out}}

test ci-3.2 {a log without the test count fails} -body {
    judge no_count.out
} -result {1 {no test count in CASES/no_count.out
SIGNOFF PASS el_cells: 9 passed}}

test ci-3.3 {a failed test fails a passing verdict} -body {
    lindex [judge failed_test.out] 0
} -result 1

test ci-3.4 {an empty log fails} -body {
    judge empty.out
} -result {1 {no test count in CASES/empty.out
no SIGNOFF verdict in CASES/empty.out}}

test ci-3.5 {a missing log fails} -body {
    judge no_such.out
} -result {1 {no check log CASES/no_such.out}}

test ci-3.6 {no log given fails} -body {
    set status [catch {exec bash $tool 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {no check log given}}

cleanupTests
