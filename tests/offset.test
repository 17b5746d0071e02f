package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root benches study offset_summary.tcl]
set cases [file join $root tests cases offset]

# exit code and output of the command line
proc summarise {name expected} {
    set status 0
    set input [file join $::cases $name]
    if {[catch {exec [info nameofexecutable] $::tool $expected < $input 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# HAND CALCULATION
# offset_mV -3 -1 0 2 7: mean 1, squares 16 4 1 1 36, sigma sqrt(58/4) = 3.808
test offset-1.1 {mean, sigma and six sigma of a known list} -body {
    summarise known.txt 5
} -result {0 {summary flip_mV samples=5 mean=2.000 sigma=7.616 six_sigma=45.695
summary offset_mV samples=5 mean=1.000 sigma=3.808 six_sigma=22.847}}

test offset-1.2 {the same list in the other order} -body {
    summarise reversed.txt 5
} -result {0 {summary flip_mV samples=5 mean=2.000 sigma=7.616 six_sigma=45.695
summary offset_mV samples=5 mean=1.000 sigma=3.808 six_sigma=22.847}}

# MISSING AND GARBLED LINES
test offset-2.1 {one sample line fewer than were run} -body {
    summarise missing.txt 5
} -result {1 {offset summary: 4 sample lines where 5 were run}}

test offset-2.2 {a value that is not a number} -body {
    summarise garbled.txt 5
} -result {1 {offset summary: seed 4: offset_mV is not a number: 2.0.1}}

test offset-2.3 {a sample whose run failed} -body {
    summarise failed.txt 5
} -result {1 {offset summary: not a sample line: sample 3 failed in run/seed_3/run.log}}

test offset-2.4 {a sample without one of the figures} -body {
    summarise short.txt 5
} -result {1 {offset summary: seed 4 carries flip_mV, not flip_mV offset_mV}}

test offset-2.5 {a seed given twice} -body {
    summarise repeated.txt 5
} -result {1 {offset summary: seed 3 appears twice}}

test offset-2.6 {nan is not a value} -body {
    summarise nan.txt 5
} -result {1 {offset summary: seed 5: offset_mV is not a number: nan}}

test offset-2.7 {a line that is not a sample} -body {
    summarise stray.txt 5
} -result {1 {offset summary: not a sample line: nominal tt gain=0.5 flip_mV=0 offset_mV=0}}

# SAMPLES THAT DO NOT DIFFER
test offset-3.1 {equal samples mean that no mismatch was drawn} -body {
    summarise equal.txt 3
} -result {1 {offset summary: every sample is the same, so the mismatch was not drawn}}

test offset-3.2 {one sample gives no sigma} -body {
    summarise single.txt 1
} -result {1 {offset summary: a sigma needs two samples or more, got 1}}

cleanupTests
