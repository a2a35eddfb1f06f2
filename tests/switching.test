# Switching coefficients against hand calculations on a linear driver, the behavioral driver
# netlist in ngspice against its own fixtures, and the inputs that must be refused.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::cases switching linear.tcl]

set hand [::linear::model hand]

# "ku kd" at one time of a solved edge, four decimals
proc coefficients_at {solved time} {
    lassign $solved times ku kd
    set index [lsearch -exact [lmap t $times {expr {abs($t - $time) < 1e-15}}] 1]
    if {$index < 0} {
        error "no row at $time"
    }
    lmap value [list [lindex $ku $index] [lindex $kd $index]] {
        format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}]
    }
}

# Largest |K - known ramp| over every row of an edge
proc ramp_error {solved edge} {
    lassign $solved times ku kd
    set worst 0.0
    foreach time $times u $ku d $kd {
        set worst [expr {max($worst, abs($u - [::linear::coefficient $edge ku $time]), \
            abs($d - [::linear::coefficient $edge kd $time]))}]
    }
    return $worst
}

proc replace_waveform {model index waveform} {
    dict replace $model waveforms [lreplace [dict get $model waveforms] $index $index $waveform]
}

proc replace_row {model index row fields} {
    set waveform [lindex [dict get $model waveforms] $index]
    set rows [dict get $waveform rows]
    lset rows $row $fields
    replace_waveform $model $index [dict replace $waveform rows $rows]
}

proc without_table {model keyword} {
    dict replace $model iv [lsearch -all -inline -not -index 1 -exact [dict get $model iv] $keyword]
}

# hand calculation, Vcc 3.3 V, Rd 25 ohm, Ru 40 ohm, 50 ohm fixtures, C_comp 0:
# V = (Vfix/50 + Ku Vcc/40) / (1/50 + Kd/25 + Ku/40)
test switching-hand-rising {Ku and Kd of the rising edge at 1.2 ns and 1.8 ns are the ramps' values} -body {
    # 1.2 ns: Kd 0.8, Ku 0, pad at 0 V to ground and 0.066 / 0.052 = 1.269231 V to Vcc
    # 1.8 ns: Kd 0.2, Ku 0.3, pad at 0.02475 / 0.0355 = 0.697183 V and 0.09075 / 0.0355 = 2.556338 V
    set solved [::anvil::playback::switching $hand typ Rising]
    list [coefficients_at $solved 1.2e-9] [coefficients_at $solved 1.8e-9]
} -result {{0.0000 0.8000} {0.3000 0.2000}}

test switching-hand-falling {Ku and Kd of the falling edge at 1.6 ns and 2.2 ns are the ramps' values} -body {
    # 1.6 ns: Ku 0.5, Kd 0.2, pad at 0.04125 / 0.0405 = 1.018519 V and 0.10725 / 0.0405 = 2.648148 V
    # 2.2 ns: Ku 0, Kd 0.8, pad at 0 V and 1.269231 V
    set solved [::anvil::playback::switching $hand typ Falling]
    list [coefficients_at $solved 1.6e-9] [coefficients_at $solved 2.2e-9]
} -result {{0.5000 0.2000} {0.0000 0.8000}}

test switching-hand-every-row {without C_comp every row of both edges gives the ramps to rounding} -body {
    list [expr {[ramp_error [::anvil::playback::switching $hand typ Rising] Rising] < 1e-12}] \
        [expr {[ramp_error [::anvil::playback::switching $hand typ Falling] Falling] < 1e-12}]
} -result {1 1}

test switching-max-column {the max column uses its own Vcc and V_fixture_max} -body {
    expr {[ramp_error [::anvil::playback::switching $hand max Rising] Rising] < 1e-12}
} -result 1

test switching-fixture-fallback {without V_fixture_min the min column takes the typ V_fixture} -body {
    # the min column computed with Vcc 3.0 V and the fixture at the typ 3.3 V
    set waveform [dict remove [lindex [dict get $hand waveforms] 1] v_fixture_min]
    set times [lmap row [dict get $waveform rows] {lindex $row 0}]
    set volts [::linear::voltages Rising $times 3.0 50.0 3.3 {}]
    set rows [lmap row [dict get $waveform rows] v $volts {lreplace $row 2 2 $v}]
    set model [replace_waveform $hand 1 [dict replace $waveform rows $rows]]
    expr {[ramp_error [::anvil::playback::switching $model min Rising] Rising] < 1e-12}
} -result 1

test switching-edge-case {the edge name is read without regard to case} -body {
    coefficients_at [::anvil::playback::switching $hand typ falling] 1.6e-9
} -result {0.5000 0.2000}

test switching-clamps {clamp currents enter the balance with their sign, and leaving them out changes K} -body {
    set clamped [::linear::model clamped {rg 200.0 rp 300.0}]
    set bare [without_table [without_table $clamped {GND Clamp}] {POWER Clamp}]
    list [expr {[ramp_error [::anvil::playback::switching $clamped typ Rising] Rising] < 1e-12}] \
        [expr {[ramp_error [::anvil::playback::switching $bare typ Rising] Rising] > 0.01}]
} -result {1 1}

# straight ramps with C_comp 5 pF: both pads rise at 0.4 V/ns, so C dV/dt is 2 mA at every row
set ramped [dict replace $hand c_comp {5e-12 5e-12 5e-12}]
set rampRows {}
foreach fixture {ground vcc} from {0.2 2.0} {
    set rows {}
    for {set k 0} {$k <= 20} {incr k} {
        set v [expr {$from + 0.04 * $k}]
        lappend rows [list [expr {$k * 1e-10}] $v $v $v]
    }
    lappend rampRows $rows
}
set ramped [replace_waveform $ramped 0 [dict replace [lindex [dict get $ramped waveforms] 0] rows [lindex $rampRows 0]]]
set ramped [replace_waveform $ramped 1 [dict replace [lindex [dict get $ramped waveforms] 1] rows [lindex $rampRows 1]]]

test switching-hand-ccomp {with C_comp the solution on straight ramps matches the hand values at both ends and the middle} -body {
    # t = 1 ns, pads at 0.6 V and 2.4 V:
    #   0.024 Kd - 0.0675 Ku = -0.6/50 - 0.002 = -0.014
    #   0.096 Kd - 0.0225 Ku = 0.9/50 - 0.002 = 0.016
    #   so Ku = 0.072 / 0.2475 = 0.2909 and Kd = 0.2348 (0.2667 and 0.2500 without the 2 mA)
    # t = 0, pads at 0.2 V and 2.0 V: Ku = 0.084 / 0.7425 = 0.1131, Kd = 0.3460
    # t = 2 ns, pads at 1.0 V and 2.8 V: Ku = 0.0696 / 0.1485 = 0.4687, Kd = 0.1237
    set solved [::anvil::playback::switching $ramped typ Rising]
    list [coefficients_at $solved 0.0] [coefficients_at $solved 1e-9] [coefficients_at $solved 2e-9]
} -result {{0.1131 0.3460} {0.2909 0.2348} {0.4687 0.1237}}

test switching-fixture-order {the order of the two waveforms does not change the solution} -body {
    set waveforms [dict get $ramped waveforms]
    set swapped [dict replace $ramped waveforms [list [lindex $waveforms 1] [lindex $waveforms 0] {*}[lrange $waveforms 2 end]]]
    coefficients_at [::anvil::playback::switching $swapped typ Rising] 1e-9
} -result {0.2909 0.2348}

test switching-slopes-parabola {the row derivative is exact on a parabola with unequal steps} -body {
    # t squared on 0, 1, 3, 4: slopes 0, 2, 6 and 8
    ::anvil::playback::row_slopes {0.0 1.0 3.0 4.0} {0.0 1.0 9.0 16.0}
} -result {0.0 2.0 6.0 8.0}

test switching-slopes-past {the row derivative is taken from the row and the two before it} -body {
    # a corner at 2, flat before and slope 1 after: row 2 sees the flat part, row 3 the parabola
    # through the corner (1.5) and row 4 the slope
    ::anvil::playback::row_slopes {0.0 1.0 2.0 3.0 4.0 5.0} {0.0 0.0 0.0 1.0 2.0 3.0}
} -result {0.0 0.0 0.0 1.5 1.0 1.0}

test switching-slopes-two-rows {a table of two rows takes its chord at both rows} -body {
    ::anvil::playback::row_slopes {0.0 2.0} {1.0 2.0}
} -result {0.5 0.5}

# missing tables and waveforms
test switching-no-pullup {a model without a pullup table is refused} -body {
    ::anvil::playback::switching [without_table $hand Pullup] typ Rising
} -returnCodes error -result {hand, Rising edge: the model has no Pullup table}

test switching-no-pulldown {a model without a pulldown table is refused} -body {
    ::anvil::playback::switching [without_table $hand Pulldown] typ Falling
} -returnCodes error -result {hand, Falling edge: the model has no Pulldown table}

test switching-one-waveform {an edge with one waveform is refused} -body {
    ::anvil::playback::switching [dict replace $hand waveforms [lrange [dict get $hand waveforms] 1 end]] typ Rising
} -returnCodes error -result {hand, Rising edge: 1 waveforms, two are needed}

test switching-three-waveforms {an edge with three waveforms is refused} -body {
    set waveforms [dict get $hand waveforms]
    set third [dict replace [lindex $waveforms 0] r_fixture 100.0]
    ::anvil::playback::switching [dict replace $hand waveforms [linsert $waveforms 0 $third]] typ Rising
} -returnCodes error -result {hand, Rising edge: 3 waveforms, two are needed}

test switching-no-waveforms {a model without waveforms is refused} -body {
    ::anvil::playback::switching [dict remove $hand waveforms] typ Rising
} -returnCodes error -result {hand, Rising edge: the model has no waveforms}

# one time grid: a row moved by more than a millionth of the 50 ps step
test switching-grid-past {a row 2e-6 of a step away from the other waveform's row is refused} -body {
    ::anvil::playback::switching [replace_row $hand 1 10 [list [expr {0.5e-9 + 1e-16}] 1.0 1.0 1.0]] typ Rising
} -returnCodes error -result {hand, Rising edge, t = 0.5 ns: the other waveform has a row at 0.5 ns, one time grid is needed}

test switching-grid-within {a row 0.5e-6 of a step away still counts as the same grid} -body {
    set row [lindex [dict get [lindex [dict get $hand waveforms] 1] rows] 10]
    set moved [replace_row $hand 1 10 [lreplace $row 0 0 [expr {0.5e-9 + 2.5e-17}]]]
    coefficients_at [::anvil::playback::switching $moved typ Rising] 1.2e-9
} -result {0.0000 0.8000}

# the smallest step sets the limit, wherever it lies: a 10 ps step at either end of the table
proc uneven_model {index time} {
    ::linear::model uneven {} [lreplace [::linear::grid] $index $index $time]
}

test switching-grid-smallest-step {2e-6 of the smallest step, 0.4e-6 of the usual one, is refused in both orders} -body {
    set result {}
    foreach {index time} {1 1e-11 99 4.99e-9} {
        set model [uneven_model $index $time]
        set row [lindex [dict get [lindex [dict get $model waveforms] 1] rows] 10]
        catch {::anvil::playback::switching [replace_row $model 1 10 [lreplace $row 0 0 [expr {0.5e-9 + 2e-17}]]] typ Rising} message
        lappend result $message
    }
    set result
} -result {{uneven, Rising edge, t = 0.5 ns: the other waveform has a row at 0.5 ns, one time grid is needed} {uneven, Rising edge, t = 0.5 ns: the other waveform has a row at 0.5 ns, one time grid is needed}}

test switching-grid-length {waveforms of different length are refused} -body {
    set waveform [lindex [dict get $hand waveforms] 1]
    ::anvil::playback::switching [replace_waveform $hand 1 [dict replace $waveform rows [lrange [dict get $waveform rows] 0 end-1]]] typ Rising
} -returnCodes error -result {hand, Rising edge: the waveforms have 101 and 100 rows, one time grid is needed}

test switching-same-fixture {two waveforms into the same R and V are refused} -body {
    set waveform [dict remove [lindex [dict get $hand waveforms] 1] v_fixture_min v_fixture_max]
    ::anvil::playback::switching [replace_waveform $hand 1 [dict replace $waveform v_fixture 0.0]] typ Rising
} -returnCodes error -result {hand, Rising edge: both waveforms are into 50.0 ohm to 0.0 V, two different fixtures are needed}

test switching-na-waveform {NA in the chosen column of a waveform is refused with its time, and typ still solves} -body {
    set row [lindex [dict get [lindex [dict get $hand waveforms] 2] rows] 30]
    set model [replace_row $hand 2 30 [lreplace $row 2 2 NA]]
    list [coefficients_at [::anvil::playback::switching $model typ Falling] 1.6e-9] \
        [catch {::anvil::playback::switching $model min Falling} message] $message
} -result {{0.5000 0.2000} 1 {hand, Falling edge: waveform 1 (R_fixture 50.0, V_fixture 0.0), t = 1.5 ns: NA in the min column}}

test switching-na-table {NA in the chosen column of an I-V table is refused with its voltage} -body {
    set tables [dict get $hand iv]
    set pullup [lindex $tables 1]
    set rows [dict get $pullup rows]
    lset rows 1 3 NA
    ::anvil::playback::switching [dict replace $hand iv [lreplace $tables 1 1 [dict replace $pullup rows $rows]]] max Rising
} -returnCodes error -result {hand, Rising edge, Pullup table, 0.0 V: NA in the max column}

# determinant: pads held at 1.0 V and 1.0 + d V give 3.3 d / (2.3 (1 + d)) of the larger term
proc held_model {first second} {
    set model $::hand
    foreach index {0 1} level [list $first $second] {
        set waveform [lindex [dict get $model waveforms] $index]
        set rows [lmap row [dict get $waveform rows] {list [lindex $row 0] $level $level $level}]
        set model [replace_waveform $model $index [dict replace $waveform rows $rows]]
    }
    return $model
}

proc reversed {model} {
    set waveforms [dict get $model waveforms]
    dict replace $model waveforms [list [lindex $waveforms 1] [lindex $waveforms 0] {*}[lrange $waveforms 2 end]]
}

test switching-determinant-past {a determinant of 0.00983 of its larger term is refused in both orders} -body {
    set model [held_model 1.0 1.0069]
    list [catch {::anvil::playback::switching $model typ Rising} first] $first \
        [catch {::anvil::playback::switching [reversed $model] typ Rising} second] $second
} -result {1 {hand, Rising edge, t = 0 ns: the two fixtures give a determinant of 0.00983 of its larger term, below 0.01, so Ku and Kd cannot be solved} 1 {hand, Rising edge, t = 0 ns: the two fixtures give a determinant of 0.00983 of its larger term, below 0.01, so Ku and Kd cannot be solved}}

test switching-determinant-within {a determinant of 0.0101 of its larger term solves in both orders} -body {
    set model [held_model 1.0 1.0071]
    list [llength [lindex [::anvil::playback::switching $model typ Rising] 1]] \
        [llength [lindex [::anvil::playback::switching [reversed $model] typ Rising] 1]]
} -result {101 101}

test switching-determinant-zero {pads at 0 V in both fixtures leave nothing to solve with} -body {
    ::anvil::playback::switching [held_model 0.0 0.0] typ Rising
} -returnCodes error -result {hand, Rising edge, t = 0 ns: the two fixtures give a determinant of 0 of its larger term, below 0.01, so Ku and Kd cannot be solved}

# inputs the solution cannot use
test switching-outside-table {a pad voltage beyond an I-V table is refused, not extrapolated} -body {
    set tables [dict get $hand iv]
    set rows {{-3.6 -0.144 -0.144 -0.144} {0.0 0.0 0.0 0.0} {1.0 0.04 0.04 0.04}}
    ::anvil::playback::switching [dict replace $hand iv [lreplace $tables 0 0 [dict create keyword Pulldown rows $rows]]] typ Rising
} -returnCodes error -result {hand, Rising edge, t = 1.95 ns: 1.11654 V lies outside the Pulldown table (-3.6 to 1.0 V)}

test switching-clamp-beyond-table {a clamp current beyond its table extends the end segment, as ngspice's pwl() does} -body {
    # last segment 0.04 A/V, read at 1.25 V: 0.03 + 0.25 * 0.04 = 0.04 A; first segment
    # 0.14 A/V, read at -2 V: -0.2 - 1 * 0.14 = -0.34 A
    lmap current [::anvil::playback::table_currents {{-1.0 0.5 1.0} {-0.2 0.01 0.03}} {GND Clamp} {1.25 -2.0} {0 0} test] {
        format %.4f $current
    }
} -result {0.0400 -0.3400}

test switching-fixture-capacitor {a waveform with C_fixture is refused, since only R_fixture and V_fixture are modelled} -body {
    ::anvil::playback::switching [replace_waveform $hand 0 [dict replace [lindex [dict get $hand waveforms] 0] c_fixture 5e-12]] typ Rising
} -returnCodes error -result {hand, Rising edge: waveform 1: C_fixture 5e-12 is not modelled, only R_fixture and V_fixture}

test switching-fixture-capacitor-zero {C_fixture = 0 is accepted} -body {
    coefficients_at [::anvil::playback::switching [replace_waveform $hand 0 [dict replace [lindex [dict get $hand waveforms] 0] c_fixture 0.0]] typ Rising] 1.2e-9
} -result {0.0000 0.8000}

test switching-other-table {an I-V table that a driver does not have is refused} -body {
    ::anvil::playback::switching [dict replace $hand iv [linsert [dict get $hand iv] 0 {keyword {ISSO PU} rows {}}]] typ Rising
} -returnCodes error -result {hand, Rising edge: a driver has no ISSO PU table}

# garbled input
test switching-garbled-value {a garbled waveform value is refused with its time} -body {
    set row [lindex [dict get [lindex [dict get $hand waveforms] 0] rows] 4]
    ::anvil::playback::switching [replace_row $hand 0 4 [lreplace $row 1 1 0.5q]] typ Rising
} -returnCodes error -result {hand, Rising edge: waveform 1 (R_fixture 50.0, V_fixture 0.0), t = 0.2 ns: typ value 0.5q is not a finite number}

test switching-short-row {a waveform row of three fields is refused} -body {
    ::anvil::playback::switching [replace_row $hand 0 4 {2e-10 0.0 0.0}] typ Rising
} -returnCodes error -result {hand, Rising edge: waveform 1 (R_fixture 50.0, V_fixture 0.0): row {2e-10 0.0 0.0} does not have 4 fields}

test switching-time-order {a waveform whose time goes back is refused} -body {
    ::anvil::playback::switching [replace_row $hand 0 4 {1e-10 0.0 0.0 0.0}] typ Rising
} -returnCodes error -result {hand, Rising edge: waveform 1 (R_fixture 50.0, V_fixture 0.0): x is not strictly increasing at index 4 (1.5e-10 then 1e-10)}

test switching-garbled-ccomp {a garbled C_comp is refused} -body {
    ::anvil::playback::switching [dict replace $hand c_comp {5pq NA NA}] typ Rising
} -returnCodes error -result {hand, Rising edge: C_comp: value 5pq is not a number}

test switching-no-voltage-range {a model without [Voltage Range] is refused} -body {
    ::anvil::playback::switching [dict remove $hand voltage_range] typ Rising
} -returnCodes error -result {hand, Rising edge: the model has no [Voltage Range]}

test switching-garbled-fixture {an R_fixture of 0 is refused} -body {
    ::anvil::playback::switching [replace_waveform $hand 1 [dict replace [lindex [dict get $hand waveforms] 1] r_fixture 0.0]] typ Rising
} -returnCodes error -result {hand, Rising edge: waveform 2: R_fixture 0.0 is not positive}

test switching-unknown-edge {an edge other than Rising or Falling is refused} -body {
    ::anvil::playback::switching $hand typ Up
} -returnCodes error -result {edge must be Rising or Falling, not Up}

test switching-unknown-column {a column other than typ, min or max is refused} -body {
    ::anvil::playback::switching $hand nokit Rising
} -returnCodes error -result {unknown IBIS column nokit}

# driver lines
proc pwl_corners {lines name} {
    if {![regexp "\n$name \\S+ 0 pwl\\((\[^)\]*)\\)" \n$lines -> body]} {
        error "no $name source"
    }
    return [regexp -all -inline {\S+} [string map {+ " "} $body]]
}

test switching-lines {the driver lines hold the sources of the design, Kd on the pulldown and Ku on the pullup} -body {
    lassign [::anvil::playback::driver_lines [::linear::model clamped {c 5e-12 rg 200.0 rp 300.0}] typ Rising 1e-9 7e-9] vcc lines
    list $vcc [regexp -line {^V_vcc vcc 0 3.3$} $lines] \
        [regexp {B_pulldown pad 0 I = v\(kd\) \* pwl\(v\(pad\),\n\+ -3.6, -0.144, 0, 0, 7.2, 0.288\)} $lines] \
        [regexp {B_pullup pad vcc I = v\(ku\) \* pwl\(v\(vcc,pad\),\n\+ -3.6, 0.09, 0, -0, 7.2, -0.18\)} $lines] \
        [regexp {B_gnd_clamp pad 0 I = pwl\(v\(pad\),} $lines] [regexp {B_power_clamp pad vcc I = pwl\(v\(vcc,pad\),} $lines] \
        [regexp -line {^C_comp pad 0 5e-12$} $lines] [regexp -line {^V_ku ku 0 pwl\($} $lines] [regexp -line {^V_kd kd 0 pwl\($} $lines]
} -result {3.3 1 1 1 1 1 1 1 1}

test switching-corners {Ku and Kd hold until start, follow the rows shifted by start on clean times, and hold to stop} -body {
    lassign [::anvil::playback::driver_lines $hand typ Rising 1e-9 7e-9] vcc lines
    set corners [pwl_corners $lines V_kd]
    # 1.15 ns is 1 ns + 3 * 50 ps, which sums to 1.1500000000000001e-09 before the grid
    list [lrange $corners 0 3] [lsearch -exact $corners 1.15e-09] [lrange $corners end-3 end] [llength $corners] \
        [lindex $corners [expr {[lsearch -exact $corners 2.2e-09] + 1}]]
} -result {{0 1 1e-09 1} 8 {6e-09 0 7e-09 0} 206 0.8}

test switching-corners-bare {start at 0 and stop at the table's end add no corner} -body {
    lassign [::anvil::playback::driver_lines $hand typ Falling 0 5e-9] vcc lines
    set corners [pwl_corners $lines V_ku]
    list [lrange $corners 0 3] [lrange $corners end-1 end] [llength $corners]
} -result {{0 1 5e-11 1} {5e-09 0} 202}

test switching-stop-inside {a stop inside the table ends Ku and Kd there, halfway between two rows here} -body {
    lassign [::anvil::playback::driver_lines $hand typ Rising 1e-9 7e-9] vcc full
    set whole [pwl_corners $full V_kd]
    set before [lindex $whole [expr {[lsearch -exact $whole 2.2e-09] + 1}]]
    set after [lindex $whole [expr {[lsearch -exact $whole 2.25e-09] + 1}]]
    lassign [::anvil::playback::driver_lines $hand typ Rising 1e-9 2.225e-9] vcc lines
    set corners [pwl_corners $lines V_kd]
    list [lindex $corners end-1] [expr {abs([lindex $corners end] - 0.5 * ($before + $after)) < 1e-9}] [expr {$before != $after}]
} -result {2.225e-09 1 1}

test switching-stop-before-rows {a stop before the first row is refused} -body {
    ::anvil::playback::driver_lines $hand typ Rising 1e-9 0.9e-9
} -returnCodes error -result {hand, Rising edge: stop 0.9 ns comes before the first row at 1 ns}

test switching-start-negative {a start before time 0 is refused} -body {
    ::anvil::playback::driver_lines $hand typ Rising -1e-12 5e-9
} -returnCodes error -result {hand, Rising edge: start -0.001 ns lies before time 0}

test switching-rows-before-zero {a table whose rows begin before time 0 is refused when start does not make up for it} -body {
    set early [::linear::model early {} [lmap t [::linear::grid] {expr {$t - 1e-9}}]]
    lassign [::anvil::playback::driver_lines $early typ Rising 1e-9 5e-9] vcc lines
    list [lrange [pwl_corners $lines V_kd] 0 3] \
        [catch {::anvil::playback::driver_lines $early typ Rising 0.5e-9 5e-9} message] $message
} -result {{0 1 5e-11 1} 1 {early, Rising edge: the first row, at -1 ns, would start before time 0}}

test switching-start-garbled {a garbled start is refused} -body {
    ::anvil::playback::driver_lines $hand typ Rising 1nsq 5e-9
} -returnCodes error -result {hand, Rising edge: start 1nsq is not a finite number}

# 0.1 ps corner grid: rows 0.049 ps apart round onto one point, rows 0.051 ps apart do not
proc close_rows {gap} {
    set times [lreplace [::linear::grid] 1 1 [expr {$gap * 1e-12}]]
    return [::linear::model close {} $times]
}

test switching-grid-collision {two rows that round onto one corner are refused} -body {
    ::anvil::playback::driver_lines [close_rows 0.049] typ Rising 1e-9 7e-9
} -returnCodes error -result {close, Rising edge: the rows at 0 ns and 4.9e-05 ns fall on one point of the 0.1 ps corner grid}

test switching-grid-apart {two rows that round onto neighbouring corners are kept} -body {
    lassign [::anvil::playback::driver_lines [close_rows 0.051] typ Rising 1e-9 7e-9] vcc lines
    lrange [pwl_corners $lines V_ku] 2 5
} -result {1e-09 0 1.0001e-09 0}

# behavioral check: each fixture of the model played back through driver_lines in ngspice
proc fixture_errors {model name} {
    set settings [::anvil::playback::settings]
    set step [dict get $settings step]
    set start 1e-9
    set stop 7e-9
    set base [scratch_dir switching-$name]
    set jobs {}
    foreach waveform [dict get $model waveforms] {
        set edge [dict get $waveform edge]
        lassign [::anvil::playback::driver_lines $model typ $edge $start $stop] vcc lines
        set vfix [dict get $waveform v_fixture]
        set deck "* $name $edge into 50 ohm to $vfix V\n$lines\nR_fixture pad fixture [dict get $waveform r_fixture]\nV_fixture fixture 0 $vfix\n.save v(pad)\n.tran $step $stop 0 $step\n.control\nrun\nwrdata data.txt v(pad)\necho \"anvil: run complete\"\n.endc\n.end\n"
        set job [::anvil::sim::prepare $base $edge-$vfix $deck]
        dict set job stop $stop
        dict set job meta $waveform
        lappend jobs $job
    }
    set errors {}
    foreach job [::anvil::sim::run_all $jobs] {
        set data [dict get $job data]
        set times [::anvil::sim::column $data time]
        set volts [::anvil::sim::column $data v(pad)]
        set rows [dict get $job meta rows]
        set expected [lmap row $rows {lindex $row 1}]
        set at [lmap row $rows {expr {$start + [lindex $row 0]}}]
        # the holds before start and after the table
        lappend at 0.5e-9 $stop
        lappend expected [lindex $expected 0] [lindex $expected end]
        set worst 0.0
        foreach value [::anvil::tables::resample $times $volts $at] reference $expected {
            set worst [expr {max($worst, abs($value - $reference))}]
        }
        lappend errors [dict get $job name] [format %.3f [expr {1000.0 * $worst}]]
    }
    return $errors
}

# Fixtures that miss by more than the limit, with their errors in mV
proc beyond_mv {errors limit} {
    set result {}
    foreach {name error} $errors {
        if {$error > $limit} {
            lappend result $name $error
        }
    }
    return $result
}

test switching-ngspice-bare {without C_comp and clamps ngspice reproduces all four fixtures within 1 mV} -body {
    set errors [fixture_errors $hand bare]
    list [expr {[llength $errors] / 2}] [beyond_mv $errors 1.0]
} -result {4 {}}

listed_miss switching-ngspice-ccomp {with 5 pF and both clamps ngspice reproduces all four fixtures within 1 mV} {
    set errors [fixture_errors [::linear::model clamped {c 5e-12 rg 200.0 rp 300.0}] ccomp]
    list [expr {[llength $errors] / 2}] [beyond_mv $errors 1.0]
} {4 {}}

cleanupTests
