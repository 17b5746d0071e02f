package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech rules.tcl]

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]
set kit_magic [file join $kit magic ihp-sg13g2-drc.tech]
set kit_deck [file join $kit klayout tech drc rule_decks sg13g2_tech_default.json]
set kit_exceptions [file join $root tech rule_exceptions.tcl]

# SCRATCH FOLDER
close [file tempfile scratch rules]
file delete $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# copy of a kit file with one regsub, which must hit
proc garble {source name pattern replacement} {
    set text [slurp $source]
    if {[regsub -- $pattern $text $replacement text] == 0} {
        error "pattern $pattern no longer matches $source"
    }
    return [spill $name $text]
}

proc line_of {path pattern} {
    expr {[lsearch -regexp [split [slurp $path] \n] $pattern] + 1}
}

set magic_text [slurp $kit_magic]
set deck_text [slurp $kit_deck]

# REAL KIT
test rules-1.1 {kit files load and every used rule has a value} -body {
    set rules [rules::load]
    set missing {}
    foreach name $rules::used {
        if {![string is double -strict [rules::get $rules $name]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test rules-1.2 {sample of values matches the raw deck text} -body {
    set rules [rules::load]
    set wrong {}
    foreach name {M1_a M1_b M1_c1 Cnt_a Cnt_c Act_a Act_d Gat_a Gat_b NW_a pSD_c Mn_a Mn_b V1_a V1_b V1_c1 LU_a M1_e_w} {
        regexp "\"$name\":\\s*(\[-0-9.eE\]+)" $deck_text -> text
        if {[rules::get $rules $name] != $text} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test rules-1.3 {every numeric deck entry matches the raw deck text} -body {
    set rules [rules::load]
    set count 0
    set wrong {}
    foreach {-> name text} [regexp -all -inline {"([A-Za-z0-9_]+)":\s*([-0-9.eE]+)} $deck_text] {
        incr count
        if {![dict exists $rules $name] || [dict get $rules $name] != $text} {
            lappend wrong $name
        }
    }
    list [expr {$count > 300}] $wrong
} -result {1 {}}

test rules-1.4 {values match the raw Magic text} -body {
    set rules [rules::load]
    regexp {\n\s*width \S+ (\d+) "[^"\n]*\(M1\.a\)"} $magic_text -> m1_width
    regexp {\n\s*spacing allpoly allpoly (\d+) [^\n]*\(Gat\.b\)"} $magic_text -> poly_space
    regexp {\n\s*width pc/m1\s+(\d+) [^\n]*\(Cnt\.a\)"} $magic_text -> contact_width
    regexp {\n\s*area\s+alldiff (\d+) [^\n]*\(Act\.d\)"} $magic_text -> diff_area
    list \
        [expr {$m1_width / 1000.0 == [rules::get $rules M1_a]}] \
        [expr {$poly_space / 1000.0 == [rules::get $rules Gat_b]}] \
        [expr {$contact_width / 1000.0 == [rules::get $rules Cnt_a]}] \
        [expr {$diff_area / 1e6 == [rules::get $rules Act_d]}]
} -result {1 1 1 1}

test rules-1.5 {values are plain doubles in micrometres} -body {
    set rules [rules::load]
    list [rules::get $rules Gat_b] [rules::get $rules NW_a] [rules::get $rules LU_a]
} -result {0.18 0.62 20.0}

test rules-1.6 {used list holds one rule a line} -body {
    regexp {variable used \{\n(.*?)\n\s*\}} [slurp [file join $root tech rules.tcl]] -> block
    set bad {}
    foreach line [split $block \n] {
        if {![regexp {^\s*[A-Za-z][A-Za-z0-9_]*$} $line]} {
            lappend bad $line
        }
    }
    list [expr {[llength [split $block \n]] == [llength $rules::used]}] $bad
} -match glob -result {1 {}}

# DECK FAULTS
test rules-2.1 {truncated deck} -body {
    set path [spill truncated.json [string range $deck_text 0 [expr {[string length $deck_text] / 2}]]]
    rules::load -deck $path
} -returnCodes error -match glob -result "*cannot parse deck $scratch/truncated.json*"

test rules-2.2 {deck value that is not a number} -body {
    set path [garble $kit_deck word.json {"M1_b":\s*0\.18} {"M1_b": "wide"}]
    rules::load -deck $path
} -returnCodes error -match glob -result {*gives M1_b the value "wide", which is not a number*}

test rules-2.3 {used rule absent from the deck} -body {
    set path [garble $kit_deck absent.json {\s*"Gat_b":\s*0\.18,} {}]
    rules::load -deck $path
} -returnCodes error -match glob -result {*used rule Gat_b is not in the deck*}

test rules-2.4 {deck without drc_rules} -body {
    set path [garble $kit_deck renamed.json {"drc_rules"} {"rules"}]
    rules::load -deck $path
} -returnCodes error -match glob -result {*holds no drc_rules*}

# MAGIC FAULTS
test rules-3.1 {unknown keyword} -body {
    set path [garble $kit_magic keyword.tech {\n width allpoly 130 } "\n girth allpoly 130 "]
    rules::load -magic $path
} -returnCodes error -match glob -result "*$scratch/keyword.tech:[line_of $kit_magic {^ width allpoly 130 }]: unknown keyword girth*"

test rules-3.2 {unclosed quote on an unlisted line} -body {
    set path [garble $kit_magic quote.tech {\(Gat\.b\)"} {(Gat.b)}]
    rules::load -magic $path
} -returnCodes error -match glob -result "*$scratch/quote.tech:[line_of $kit_magic {\(Gat\.b\)"}]: message has no closing quote*"

test rules-3.3 {message without a rule name} -body {
    set path [garble $kit_magic nameless.tech { \(Gat\.b\)"} {"}]
    rules::load -magic $path
} -returnCodes error -match glob -result "*$scratch/nameless.tech:[line_of $kit_magic {\(Gat\.b\)"}]: message names no rule*"

test rules-3.4 {truncated before end} -body {
    set path [garble $kit_magic truncated.tech {\nend\n.*$} "\n"]
    rules::load -magic $path
} -returnCodes error -match glob -result "*drc section of $scratch/truncated.tech is not closed by end*"

test rules-3.5 {used rule disagrees with the deck} -body {
    set path [garble $kit_magic narrow.tech {(allm1,diffprobe,\*obsm1,sealv1) 180 } {\1 170 }]
    rules::load -magic $path
} -returnCodes error -match glob -result "*used rule M1_b: $scratch/narrow.tech:[line_of $kit_magic {\(M1\.b\)}] gives 0.17 um where the deck gives 0.18 um*"

test rules-3.6 {expression in a message is checked} -body {
    set path [garble $kit_magic via.tech {width v1/m1 200 } {width v1/m1 190 }]
    rules::load -magic $path
} -returnCodes error -match glob -result {*used rule *: *gives 0.19 um where the deck gives 0.2 um*}

# TOLERANCE
test rules-4.1 {just past half a grid step fails} -body {
    set path [garble $kit_magic wide.tech {(allm1,diffprobe,\*obsm1,sealv1) 180 } {\1 183 }]
    rules::load -magic $path
} -returnCodes error -match glob -result {*used rule M1_b: *gives 0.183 um*}

test rules-4.2 {within half a grid step passes} -body {
    set path [garble $kit_magic close.tech {(allm1,diffprobe,\*obsm1,sealv1) 180 } {\1 182 }]
    rules::get [rules::load -magic $path] M1_b
} -result 0.18

test rules-4.3 {within half a grid step below passes} -body {
    set path [garble $kit_magic below.tech {(allm1,diffprobe,\*obsm1,sealv1) 180 } {\1 178 }]
    rules::get [rules::load -magic $path] M1_b
} -result 0.18

# EXCEPTIONS
test rules-5.1 {stale exception when the kit comes to agree} -body {
    set path [garble $kit_magic agreed.tech {difffill difffill 420 } {difffill difffill 1000 }]
    rules::load -magic $path
} -returnCodes error -match glob -result {*exception AFil_b (value) is stale*}

test rules-5.2 {stale exception listed for an agreeing rule} -body {
    set text [slurp $kit_exceptions]
    append text "dict set exceptions Gat_b {value klayout \"Planted.\"}\n"
    rules::load -exceptions [spill planted.tcl $text]
} -returnCodes error -match glob -result {*exception Gat_b (value) is stale*}

test rules-5.3 {stale quote exception once the quote is closed} -body {
    set path [garble $kit_magic closed.tech {\(pSD\.e/f\)\n} "(pSD.e/f)\"\n"]
    rules::load -magic $path
} -returnCodes error -match glob -result {*exception 176 (quote) is stale*}

test rules-5.4 {stale missing exception once Magic states the rule} -body {
    set path [garble $kit_magic named.tech {\(Cnd\.d\)} {(Cnt.d)}]
    rules::load -magic $path
} -returnCodes error -match glob -result {*exception Cnt_d (missing) is stale, Magic now states it*}

test rules-5.5 {used rule without statement needs an exception} -body {
    set text [slurp $kit_exceptions]
    append text "dict unset exceptions M1_e_w\n"
    rules::load -exceptions [spill unlisted.tcl $text]
} -returnCodes error -match glob -result {*used rule M1_e_w has no comparable statement*}

test rules-5.6 {disagreeing statement of a used rule needs its line listed} -body {
    set text [slurp $kit_exceptions]
    append text "dict unset exceptions 874\n"
    rules::load -exceptions [spill mim.tcl $text]
} -returnCodes error -match glob -result {*used rule Mn_b: *:874 gives 1.117 um where the deck gives 1.17 um*}

test rules-5.7 {magic source takes the Magic value} -body {
    set path [garble $kit_magic chosen.tech {(allm1,diffprobe,\*obsm1,sealv1) 180 } {\1 170 }]
    set text [slurp $kit_exceptions]
    append text "dict set exceptions M1_b {value magic \"Planted.\"}\n"
    rules::get [rules::load -magic $path -exceptions [spill chosen.tcl $text]] M1_b
} -result 0.17

test rules-5.8 {deck word that is not listed} -body {
    set text [slurp $kit_exceptions]
    append text "dict unset exceptions LBE_h\n"
    rules::load -exceptions [spill word.tcl $text]
} -returnCodes error -match glob -result {*gives LBE_h the value "No value", which is not a number*}

test rules-5.9 {exception with an unknown kind} -body {
    set text [slurp $kit_exceptions]
    append text "dict set exceptions Gat_b {odd klayout \"Planted.\"}\n"
    rules::load -exceptions [spill kind.tcl $text]
} -returnCodes error -match glob -result {*exception Gat_b * has kind odd*}

# FILES AND LOOKUP
test rules-6.1 {missing file} -body {
    rules::load -magic [file join $scratch absent.tech]
} -returnCodes error -match glob -result "*magic file $scratch/absent.tech does not exist*"

test rules-6.2 {PDK_ROOT unset} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    rules::load
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

test rules-6.3 {rule outside the used list} -body {
    rules::get [rules::load] AFil_b
} -returnCodes error -match glob -result {*AFil_b is not in rules::used*}

test rules-6.4 {used rule missing from the rule set} -body {
    rules::get {M1_a 0.16} Gat_b
} -returnCodes error -match glob -result {*Gat_b is missing*}

file delete -force $scratch
cleanupTests
