# RUN EVERY TEST FILE IN ITS OWN TCLSH
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach file [lsort [glob -directory $here *.test]] {
    # tcltest exits 0 with failures too, so only the totals line is trusted
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $p
    incr failed $f
    if {$s > 0} {
        puts "[file tail $file]: $s skipped, counted as failed"
        incr failed $s
    }
}

# CRASHED FILES
foreach name $broken {
    puts "$name: crashed or printed no totals"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
