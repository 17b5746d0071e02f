# usage: tclsh benches/study/ring.tcl SIGNOFF_SPEC MUX OUT ?JOBS?
# SIGNOFF_SPEC is the spec folder of `signoff sim signoff/el_cells.toml bbl_ring
# --samples N`, whose every sample runs again with MUX in place of the mux.

source [file join [file dirname [file normalize [info script]]] charge.tcl]

namespace eval ring {
    # figure, and whether its worst is the least or the greatest
    variable figures {
        wrong_bits greatest min_eval_diff_mV least min_swing_V least
        mux_wrong_bits greatest mux_eval_diff_mV least mux_swing_V least
    }
}

proc ring::prepare {source mux out} {
    set folders [lsort -dictionary [glob -nocomplain -directory [file join $source bbl_ring] -type d *_sample_*]]
    if {![llength $folders]} {
        error "no bbl_ring sample folders in $source"
    }
    set subckt [charge::mux_subckt [charge::read_file $mux] ""]
    set runs {}
    foreach folder $folders {
        set run [file join $out [file tail $folder]]
        file mkdir $run
        charge::write_file [file join $run run.sp] [charge::read_file [file join $folder run.sp]]
        charge::write_file [file join $run cells.spice] \
            [charge::replace_mux [charge::read_file [file join $folder cells.spice]] $subckt]
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
        lappend runs $run
    }
    return $runs
}

proc ring::figures {log} {
    variable figures
    set text [charge::read_file $log]
    set values {}
    foreach name [dict keys $figures] {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]
                || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$log has no figure $name"
        }
        dict set values $name $value
    }
    return $values
}

# Worst of each figure per corner, with the sample that gave it
proc ring::worst {results} {
    variable figures
    set worst {}
    dict for {run values} $results {
        regexp {^(\w+?)_sample_(\d+)$} [file tail $run] -> corner sample
        dict for {name sense} $figures {
            set value [dict get $values $name]
            set key [list $corner $name]
            if {![dict exists $worst $key]} {
                dict set worst $key [list $value $sample]
                continue
            }
            set old [lindex [dict get $worst $key] 0]
            if {($sense eq "least" && $value < $old) || ($sense eq "greatest" && $value > $old)} {
                dict set worst $key [list $value $sample]
            }
        }
    }
    return $worst
}

proc ring::main {arguments} {
    if {[llength $arguments] ni {3 4}} {
        error "usage: tclsh benches/study/ring.tcl SIGNOFF_SPEC MUX OUT ?JOBS?"
    }
    lassign $arguments source mux out jobs
    if {$jobs eq ""} {
        set jobs 1
    }
    set runs [prepare $source $mux $out]
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set failed [exec xargs -P $jobs -I FOLDER sh -c {cd FOLDER && ngspice -b run.sp > run.log 2>&1 || echo failed in FOLDER} << [join $runs \n]]
    if {$failed ne ""} {
        error $failed
    }
    set results {}
    foreach run $runs {
        dict set results $run [figures [file join $run run.log]]
    }
    dict for {key entry} [worst $results] {
        lassign $key corner name
        lassign $entry value sample
        puts [format "%-4s %-18s %10.4g  sample %s" $corner $name $value $sample]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ring::main $argv} message]} {
        puts stderr "ring: $message"
        exit 1
    }
}
