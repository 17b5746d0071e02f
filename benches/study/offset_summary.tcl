# SAMPLE LINES
# Every line of the input must be a sample line, each seed once, and every
# sample must carry the same figures as the first.
proc read_samples {channel} {
    set samples [dict create]
    set names {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^sample (\d+)((?: \w+=\S+)+)\s*$} $line -> seed rest]} {
            error "not a sample line: $line"
        }
        if {[dict exists $samples $seed]} {
            error "seed $seed appears twice"
        }
        set figures [dict create]
        foreach pair [string trim $rest] {
            lassign [split $pair =] name value
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "seed $seed: $name is not a number: $value"
            }
            dict set figures $name $value
        }
        if {$names eq ""} {
            set names [dict keys $figures]
        } elseif {[dict keys $figures] ne $names} {
            error "seed $seed carries [dict keys $figures], not $names"
        }
        dict set samples $seed $figures
    }
    list $names $samples
}

# MEAN, SIGMA, SIX SIGMA
# sigma is the sample standard deviation, with n - 1 in the denominator.
proc statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two samples or more, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {$sigma == 0} {
        error "every sample is the same, so the mismatch was not drawn"
    }
    list $mean $sigma [expr {6 * $sigma}]
}

proc summary {channel expected} {
    lassign [read_samples $channel] names samples
    set count [dict size $samples]
    if {$count != $expected} {
        error "$count sample lines where $expected were run"
    }
    set lines {}
    foreach name $names {
        set values {}
        dict for {seed figures} $samples {
            lappend values [dict get $figures $name]
        }
        lassign [statistics $values] mean sigma six
        lappend lines [format "summary %s samples=%d mean=%.3f sigma=%.3f six_sigma=%.3f" $name $count $mean $sigma $six]
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]]} {
        puts stderr "usage: tclsh offset_summary.tcl EXPECTED_SAMPLES < sample lines"
        exit 2
    }
    if {[catch {summary stdin [lindex $argv 0]} result]} {
        puts stderr "offset summary: $result"
        exit 1
    }
    puts $result
}
