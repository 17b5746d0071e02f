namespace eval pc_charge {
    variable here [file dirname [file normalize [info script]]]

    # Settling states ahead of the de Bruijn order. The DUT's first cycle
    # evaluates whatever the operating point left in its drivers, so three
    # cycles pass before the first one whose previous state was real data.
    variable settle 3

    # Loads of the charge check, and the tolerance of its comparison
    variable check {c_pc 10f r_pcb 50k r_vdd 400k r_kit 80k}
    variable tolerance 0.01

    # Supplies in the order of the charge columns
    variable supplies {pc VPCM pcb VPCBM vdd VDDM kit VDDK}

    # Periods from a source's top to the top of the converter chain's receiver
    variable depth 2
}

# DE BRUIJN ORDER
# Cyclic order of symbols 0 .. k-1 in which every word of length n occurs
# exactly once, built from Lyndon words in lexicographic order.
proc pc_charge::debruijn {k n} {
    variable word [lrepeat [expr {$n + 1}] 0]
    variable order {}
    lyndon 1 1 $k $n
    return $order
}

proc pc_charge::lyndon {t p k n} {
    variable word
    variable order
    if {$t > $n} {
        if {$n % $p == 0} {
            lappend order {*}[lrange $word 1 $p]
        }
        return
    }
    lset word $t [lindex $word [expr {$t - $p}]]
    lyndon [expr {$t + 1}] $p $k $n
    for {set j [expr {[lindex $word [expr {$t - $p}]] + 1}]} {$j < $k} {incr j} {
        lset word $t $j
        lyndon [expr {$t + 1}] $t $k $n
    }
}

# States in the order applied: the last settling states of the cyclic order,
# the whole order, and its first state again to close the last transition.
proc pc_charge::states {inputs} {
    variable settle
    set order [debruijn [expr {1 << $inputs}] 2]
    concat [lrange $order end-[expr {$settle - 1}] end] $order [lindex $order 0]
}

# DUT cycle c evaluates states(c-1), so the first measured cycle is the one
# after the first state of the order.
proc pc_charge::cycles {states} {
    variable settle
    list [expr {$settle + 2}] [llength $states]
}

# One input bit, 0 or 1, as a behavioural source. Every state is held from
# k - 1/2 to k + 1/2 periods, with tanh edges centred on the half periods
# that rise from 10% to 90% in {edge}. A PWL source stopped the transient at
# its corners with a time step too small, and tanh edges have no corners.
proc pc_charge::bit {states bit} {
    set first [expr {[lindex $states 0] >> $bit & 1}]
    set value $first
    set terms {}
    for {set k 1} {$k < [llength $states]} {incr k} {
        set next [expr {[lindex $states $k] >> $bit & 1}]
        if {$next != $value} {
            set sign [expr {$next > $value ? "+" : "-"}]
            lappend terms "$sign (1+tanh((time-{[expr {$k - 0.5}]*per})/{edge/2.197}))"
            set value $next
        }
    }
    return "V = $first + 0.5*(\n+   [join $terms "\n+   "])"
}

# METERED SUPPLIES
proc pc_charge::metered_sources {} {
    return [join {
        "VDDM    VDDM  0  {vdd}"
        "VPCM    PCM   0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)"
        "VPCBM   PCBM  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)"
        "VDDK    VDDK  0  {vdd}"
    } "\n"]
}

# CHARGE PER CYCLE
# The .control block that runs the transient and prints one line per
# measured cycle: CHARGE cycle previous next q_pc q_pcb q_vdd q_kit (fC),
# followed by the values of the extra measures. Each extra is
# {name expression at}, where at is in periods from the cycle number.
proc pc_charge::meter {states extras} {
    variable supplies
    lassign [cycles $states] first last
    set lines {}

    # A step of a 250th of a period keeps every spread of the extracted mux2
    # and buffer within 0.013 fC of a 1000th at tt and ss, in half the time of
    # a 500th (CI budget, section Time step). The run ends a step after the last
    # cycle.
    lappend lines ".control" "set noaskquit" \
        "let t_step = per/250" "let t_stop = ($last + 3/4)*per + t_step" \
        "tran \$&t_step \$&t_stop" ""

    lappend lines "* POSITIVE PART OF WHAT EACH SUPPLY DELIVERS"
    foreach {name source} $supplies {
        lappend lines "let i_$name = -i($source)" "let i_${name}_pos = (i_$name + abs(i_$name))/2"
    }
    lappend lines ""

    lappend lines "* STATES, BIT k OF STATE s ON INPUT k" "compose states values $states" ""

    if {[llength $extras]} {
        lappend lines "* CHECKED LEVELS"
        foreach extra $extras {
            lassign $extra name expression
            lappend lines "let ${name}_wave = $expression"
        }
        lappend lines ""
    }

    lappend lines "* ONE ROW PER CYCLE OF THE CELL UNDER TEST" \
        "* Cycle c evaluates state c - 1 around c periods and boosts it at c + 1/2. It is" \
        "* counted from the falling PC crossing before the evaluation to the one after" \
        "* the boost. The kit cell's cycle is the period around its input edge at c - 3/2." \
        "let c = $first" "while c <= $last" \
        "  let t_from = (c - 1)*per + 3*per/4" "  let t_to = c*per + 3*per/4" \
        "  let k_from = (c - 2)*per" "  let k_to = (c - 1)*per"
    foreach {name source} $supplies {
        set window [expr {$name eq "kit" ? "k" : "t"}]
        lappend lines "  meas tran q_$name integ i_${name}_pos from=\$&${window}_from to=\$&${window}_to"
    }
    foreach extra $extras {
        lassign $extra name expression at
        set offset [expr {$at < 0 ? "- [expr {-$at}]" : "+ $at"}]
        lappend lines "  let t_$name = (c $offset)*per" "  meas tran $name find ${name}_wave at=\$&t_$name"
    }
    set count [expr {[llength $supplies] / 2 + [llength $extras]}]
    lappend lines "  let previous = states\[c - 2\]" "  let current = states\[c - 1\]" \
        "  let row = vector($count)"
    set index 0
    foreach {name source} $supplies {
        lappend lines "  let row\[$index\] = q_$name*1e15"
        incr index
    }
    foreach extra $extras {
        lappend lines "  let row\[$index\] = [lindex $extra 0]"
        incr index
    }
    lappend lines "  echo CHARGE \$&c \$&previous \$&current \$&row" "  let c = c + 1" "end" ".endc"
    join $lines "\n"
}

# CLOCKS
proc pc_charge::clocks {} {
    list "* CLOCKS" \
        "* PC starts at its trough, so P gates evaluate around every multiple of the period." \
        "VSS     VSS   0  0" "VDD     VDD   0  {vdd}" \
        "VPC     PC    0  SIN({vdd/2} {vdd/2} {freq} 0 0 -90)" \
        "VPCB    PC_b  0  SIN({vdd/2} {vdd/2} {freq} 0 0 90)" ""
}

# DATA
# Bit source, XPRE and XDRV of each input, with their loads. Input k carries
# bit k of the state.
proc pc_charge::data {states inputs} {
    set text {}
    set bit 0
    foreach pair $inputs {
        set name [string tolower [lindex $pair 0]]
        set upper [string toupper $name]
        lappend text "" "BBIT_$upper bit_$name 0 [bit $states $bit]" \
            "BSRC_$upper src_$name 0 V = v(PC_b)*v(bit_$name)" \
            "BSRC_${upper}N src_${name}_n 0 V = v(PC_b)*(1 - v(bit_$name))" \
            "XPRE_$upper src_$name src_${name}_n PC PC_b pre_$name pre_${name}_n VDD VSS el_bbl_buf_x1" \
            "XDRV_$upper pre_$name pre_${name}_n PC_b PC in_$name in_${name}_n VDD VSS el_bbl_buf_x1" \
            "CPRE_$upper pre_$name 0 {load}" "CPRE_${upper}N pre_${name}_n 0 {load}" \
            "CIN_$upper in_$name 0 {load}" "CIN_${upper}N in_${name}_n 0 {load}"
        incr bit
    }
    return $text
}

proc pc_charge::data_ports {inputs} {
    set ports {}
    foreach pair $inputs {
        set name [string tolower [lindex $pair 0]]
        lappend ports in_$name in_${name}_n
    }
    return $ports
}

# BENCH DECKS
# inputs holds {pin kit_pin} for each true input of the cell under test, in
# its port order. Input k carries bit k of the state.
proc pc_charge::bench {cell inputs kit kit_ports} {
    set states [states [llength $inputs]]
    set text {}
    lappend text "$cell charge per cycle for every input transition, beside $kit" \
        "* Written by benches/pc_charge.tcl, so edit that and run it again." "" \
        ".param vdd=1.2 freq=500e6 load=4.5f edge=50p" ".param per={1/freq}" \
        ".csparam per={per}" ".csparam supply={vdd}" ""

    lappend text {*}[clocks]

    lappend text "* METERED SUPPLIES OF THE CELL UNDER TEST AND THE KIT CELL" [metered_sources] ""

    lappend text "* DATA" \
        "* Each input is an ideal N-phase output that follows PC_b, a P-phase BBL stage and" \
        "* the N-phase BBL driver of the cell under test. The bits change at the PC_b trough."
    lappend text {*}[data $states $inputs] ""

    set ports [data_ports $inputs]
    lappend text "* CELL UNDER TEST AND ITS RECEIVER" \
        "XDUT    $ports PCM PCBM y y_n VDDM VSS $cell" \
        "XRCV    y y_n PC_b PC z z_n VDD VSS el_bbl_buf_x1" \
        "CY      y     0  {load}" "CYN     y_n   0  {load}" \
        "CZ      z     0  {load}" "CZN     z_n   0  {load}" ""

    lappend text "* KIT CELL ON THE SAME DATA" \
        "* Full-swing inputs with edges of {edge}. Its receiver's false input is an ideal" \
        "* complement, so the kit output carries the same load as Y."
    set kit_nodes {}
    foreach port $kit_ports {
        switch -- $port {
            X {lappend kit_nodes kout}
            VDD {lappend kit_nodes VDDK}
            VSS {lappend kit_nodes VSS}
            default {
                set name [string tolower [lindex [lsearch -inline -index 1 $inputs $port] 0]]
                lappend kit_nodes kin_$name
            }
        }
    }
    foreach pair $inputs {
        set name [string tolower [lindex $pair 0]]
        lappend text "BKIT_[string toupper $name] kin_$name 0 V = {vdd}*v(bit_$name)"
    }
    lappend text "XKIT    $kit_nodes $kit" \
        "BKOUTN  kout_n 0 V = {vdd} - v(kout)" \
        "XKRCV   kout kout_n PC_b PC kz kz_n VDD VSS el_bbl_buf_x1" \
        "CK      kout  0  {load}" \
        "CKZ     kz    0  {load}" "CKZN    kz_n  0  {load}" ""

    lappend text "* The kit cell's sharp input edges make trapezoidal integration ring, and the" \
        "* positive part of the ringing adds up to several fC." ".option method=gear" ""

    # The boosted output and the kit output as fractions of the supply, so the
    # post script can check that each row belongs to its state.
    set extras {{y_level (v(y)-v(y_n))/supply 0.5} {kit_level v(kout)/supply -1}}
    lappend text [meter $states $extras] "" ".end"
    return "[join $text \n]\n"
}

proc pc_charge::mux2 {} {
    bench el_bbl_mux2_x1 {{D0 A0} {D1 A1} {S S}} sg13g2_mux2_1 {X A0 A1 S VDD VSS}
}

proc pc_charge::buffer {} {
    bench el_bbl_buf_x1 {{A A}} sg13g2_buf_1 {X A VDD VSS}
}

# CONVERTER CHAIN DECK
# The mux's data and select arrive as in pc_charge.sp, and an N-phase receiver
# drives el_cvt_tbuf_x1, whose Z is checked as in benches/bbl_ring.sp.

# Data value that the mux selects in a state: S is bit 2, D1 bit 1, D0 bit 0.
proc pc_charge::selected {state} {
    expr {$state >> 2 & 1 ? $state >> 1 & 1 : $state & 1}
}

# States whose Z is checked, as indices into the states: the first state of
# the order to the end. The receiver boosts state j at j + depth periods.
proc pc_charge::z_states {states} {
    variable settle
    list $settle [expr {[llength $states] - 1}]
}

proc pc_charge::chain {} {
    variable depth
    set inputs {D0 D1 S}
    set states [states [llength $inputs]]
    set text {}
    lappend text "el_cvt_tbuf_x1 behind el_bbl_mux2_x1 and an N-phase el_bbl_buf_x1, for every input transition of the mux" \
        "* Written by benches/pc_charge.tcl, so edit that and run it again." "" \
        "* signoff drops these copies of the cells and simulates the library's extracted ones." \
        ".include study/el_bbl_buf_x1.sp" ".include study/el_bbl_mux2_x1.sp" ".include study/el_cvt_tbuf_x1.sp" \
        ".param vdd=1.2 freq=500e6 load=4.5f zload=5f edge=50p" ".param per={1/freq}" \
        ".csparam per={per}" ".csparam supply={vdd}" ""

    lappend text {*}[clocks]

    lappend text "* DATA" \
        "* Each input is an ideal N-phase output that follows PC_b, a P-phase BBL stage and" \
        "* the N-phase BBL driver of the mux. The bits change at the PC_b trough."
    lappend text {*}[data $states [lmap name $inputs {list $name}]] ""

    lappend text "* MUX, RECEIVER AND CONVERTER" \
        "* The converter reads the receiver, an N stage, and drives Z with the output enabled." \
        "XMUX    [data_ports $inputs] PC PC_b y y_n VDD VSS el_bbl_mux2_x1" \
        "XRCV    y y_n PC_b PC a a_n VDD VSS el_bbl_buf_x1" \
        "XZ      a a_n VDD z VDD VSS el_cvt_tbuf_x1" \
        "CY      y     0  {load}" "CYN     y_n   0  {load}" \
        "CA      a     0  {load}" "CAN     a_n   0  {load}" \
        "CZ      z     0  {zload}" ""

    lassign [z_states $states] first last
    set values [lmap state $states {selected $state}]
    set searches [string trimright [join [list [search t_flip latch <] [search t_mid z_mid <] [search t_settle z_far >]] ""] \n]
    set map [list @FIRST@ $first @LAST@ $last @END@ [expr {$last + $depth}] @DEPTH@ $depth @VALUES@ $values \
        @SEARCHES@ $searches]
    lappend text [string map $map [z_control]] "" ".end"
    return "[join $text \n]\n"
}

# Crossing search of the Z checks: the time at which a vector first leaves
# the sense of its comparison, from half a period before the receiver's PC
# crossing to half a period after it.
proc pc_charge::search {time vector sense} {
    string map [list @TIME@ $time @VECTOR@ $vector @SENSE@ $sense] {      let i = at_cross - half
      while @VECTOR@[i] @SENSE@ 0 and i < last
        let i = i + 1
      end
      let @TIME@ = half*step
      if i < last
        let @TIME@ = (i - 1 - at_cross + @VECTOR@[i - 1]/(@VECTOR@[i - 1] - @VECTOR@[i]))*step
      end
      if i = at_cross - half
        let @TIME@ = -half*step
      end
}
}

# The Z checks of benches/bbl_ring.sp, one for each top of the receiver.
proc pc_charge::z_control {} {
    return {.control
set noaskquit

* This ngspice evaluates devices on several threads even with OMP_NUM_THREADS=1.
set num_threads=1

* Samples fall on a grid of 1/64 period, so every check time is an index. The
* run ends one sample after the last Z window, three quarters of a period after
* the receiver's last top.
let step = per/64
let t_stop = (@END@ + 3/4)*per + step
tran $&step $&t_stop 0 $&step
linearize
let half = 32

* SELECTED DATA VALUE OF EACH STATE
compose selected values @VALUES@

* A run that stopped short, or lacks a node that the checks probe, prints no
* figure.
let reached = 0
let reached = vecmax(time)
let points = 0
let points = length(time)
let probed = 0
let probed = length(v(z)) + length(v(xz.q)) + length(v(xz.qb))
let complete = 0
if reached > t_stop - step and points > 0 and probed = 3*points
  let complete = 1
end

let z_checked = 0
let z_wrong = 0
let z_worst = 0
let z_hold = per
let z_setup = per
let z_delay = 0
let z_last = -1

* ONE CHECK PER TOP OF THE RECEIVER
* The source boosts state j at j periods, and XPRE, XDRV, the mux and the
* receiver each add half a period, so the receiver boosts it at j + @DEPTH@.
let j = @FIRST@
while j <= @LAST@ and complete = 1
  let z_expect = selected[j]*supply
  let sense = 2*selected[j] - 1
  let at_top = (j + @DEPTH@)*2*half
  let at_cross = at_top - half/2

  * Z from the falling PC pin of the receiver to its next rising one
  let z_error = vecmax(abs(v(z)[at_top + half/2, at_top + 3*half/2] - z_expect))
  if z_error > z_worst
    let z_worst = z_error
  end
  if z_error > supply/10
    let z_wrong = z_wrong + 1
  end
  let z_checked = z_checked + 1

  * TIMING OF A CHANGE
  * Times are from the rising PC pin of the receiver crossing half the supply and
  * are interpolated between samples. The latch must not flip before it (hold),
  * and Z must be within a tenth of the supply of its rail before the falling PC
  * pin takes the inputs away (setup).
  if z_last ge 0
    if selected[j] ne z_last
      let latch = sense*(v(xz.q) - v(xz.qb))
      let z_far = abs(v(z) - z_expect) - supply/10
      let z_mid = sense*(v(z) - supply/2)

      * A search that reaches the falling PC pin stops there and takes that
      * time, which leaves the setup margin at zero. A value that has already
      * changed at the start of the search, a half period early, takes minus a
      * half period.
      let last = at_cross + half
@SEARCHES@
      if t_flip < z_hold
        let z_hold = t_flip
      end
      if per/2 - t_settle < z_setup
        let z_setup = per/2 - t_settle
      end
      if t_mid > z_delay
        let z_delay = t_mid
      end
    end
  end
  let z_last = selected[j]
  let j = j + 1
end

* FIGURES
if complete = 1
  let z_hold_ps = z_hold*1e12
  let z_setup_ps = z_setup*1e12
  let z_delay_ps = z_delay*1e12
  echo "z_checked_bits = $&z_checked"
  echo "z_wrong_bits = $&z_wrong"
  echo "z_worst_error_V = $&z_worst"
  echo "z_hold_margin_ps = $&z_hold_ps"
  echo "z_setup_margin_ps = $&z_setup_ps"
  echo "z_delay_ps = $&z_delay_ps"
end
.endc}
}

# CHARGE CHECK DECK
# The bench's supplies and metering on passive loads: a capacitor on PC, a
# resistor on PC_b, whose current never reverses, and resistors on the DC
# supplies.
proc pc_charge::check_deck {} {
    variable check
    set states [states 1]
    set text {}
    lappend text "pc_charge metering on a capacitor and resistors" \
        "* Written by benches/pc_charge.tcl, so edit that and run it again." "" \
        ".param vdd=1.2 freq=500e6" ".param per={1/freq}" ".csparam per={per}"
    set line ".param"
    dict for {name value} $check {
        append line " $name=$value"
    }
    lappend text $line "" "* METERED SUPPLIES" [metered_sources] "" "* LOADS" \
        "CPC     PCM   0  {c_pc}" "RPCB    PCBM  0  {r_pcb}" \
        "RDD     VDDM  0  {r_vdd}" "RKIT    VDDK  0  {r_kit}" "" \
        ".option method=gear" "" [meter $states {}] "" ".end"
    return "[join $text \n]\n"
}

# Charges in fC that the check's loads must draw in one period
proc pc_charge::hand {{vdd 1.2} {freq 500e6}} {
    variable check
    set period [expr {1.0 / $freq}]
    foreach {name value} $check {
        set $name [value $value]
    }
    dict create \
        pc [expr {$c_pc * $vdd * 1e15}] \
        pcb [expr {$vdd / 2 / $r_pcb * $period * 1e15}] \
        vdd [expr {$vdd / $r_vdd * $period * 1e15}] \
        kit [expr {$vdd / $r_kit * $period * 1e15}]
}

proc pc_charge::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix] || ![string is double -strict $number]} {
        error "cannot read the value $text"
    }
    expr {$number * ($suffix eq "" ? 1 : [dict get $scale $suffix])}
}

# CHARGE CHECK
proc pc_charge::within {measured expected tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $expected] || $expected <= 0} {
        error "cannot compare $measured with $expected"
    }
    expr {abs($measured - $expected) <= $tolerance * $expected}
}

# Rows of the CHARGE lines in a log: {cycle previous current charges ...}
proc pc_charge::rows {text columns} {
    set rows {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "CHARGE"} {
            continue
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != $columns} {
            error "garbled charge line: $line"
        }
        foreach field $fields {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $field]} {
                error "garbled charge line: $line"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# Compares every measured cycle of the check's log with the hand figures.
# Returns {pass report}, where report holds one line per supply.
proc pc_charge::judge {text} {
    variable supplies
    variable tolerance
    lassign [cycles [states 1]] first last
    set rows [rows $text [expr {3 + [llength $supplies] / 2}]]
    set cycles [lmap row $rows {lindex $row 0}]
    if {$cycles ne [range $first $last]} {
        error "the charge check printed cycles {$cycles}, not $first to $last"
    }
    set hand [hand]
    set pass 1
    set report {}
    set column 3
    foreach {name source} $supplies {
        set expected [dict get $hand $name]
        set worst 0.0
        set good 1
        foreach row $rows {
            set measured [lindex $row $column]
            if {![within $measured $expected $tolerance]} {
                set good 0
            }
            set error [expr {abs($measured - $expected)}]
            if {$error >= $worst} {
                set worst $error
                set farthest $measured
            }
        }
        lappend report [format "%-4s hand %8.4f fC, measured %8.4f fC at worst, %.3f%% off, %s" \
            $name $expected $farthest [expr {100.0 * $worst / $expected}] [expr {$good ? "pass" : "FAIL"}]]
        set pass [expr {$pass && $good}]
        incr column
    }
    list $pass $report
}

proc pc_charge::range {first last} {
    set numbers {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend numbers $n
    }
    return $numbers
}

# Runs the check deck in a folder of its own with plain ngspice.
proc pc_charge::run_check {deck} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        charge_check.[pid].[clock microseconds]]
    file mkdir $folder
    file copy $deck [file join $folder charge_check.sp]
    set saved [pwd]
    cd $folder
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b charge_check.sp 2>@1} text]
    } finally {
        cd $saved
        file delete -force $folder
    }
    if {$status} {
        error "ngspice failed on the charge check:\n$text"
    }
    return $text
}

# WRITE OR CHECK
proc pc_charge::write {folder} {
    foreach {name text} [list pc_charge.sp [mux2] pc_charge_buf.sp [buffer] charge_check.sp [check_deck] \
        cvt_chain.sp [chain]] {
        set stream [open [file join $folder $name] w]
        puts -nonewline $stream $text
        close $stream
    }
}

proc pc_charge::main {arguments} {
    variable here
    switch -- [lindex $arguments 0] {
        "" {
            write $here
        }
        check {
            lassign [judge [run_check [file join $here charge_check.sp]]] pass report
            puts [join $report \n]
            exit [expr {!$pass}]
        }
        default {
            puts stderr "usage: tclsh benches/pc_charge.tcl \[check\]"
            exit 2
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pc_charge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
