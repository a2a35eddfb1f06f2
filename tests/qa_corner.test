source [file join [file dirname [info script]] common.tcl]

set scratch [scratch_dir qa_corner]
set hand [file join $::cases qa corner hand.ibs]

# Findings of the corner order rule alone, as {line keyword corner measured}
proc corner_findings {path} {
    set result [::anvil::ibis::parse $path [file tail $path]]
    set described {}
    foreach finding [::anvil::qa::model_findings [dict get $result data] [file tail $path]] {
        if {[dict get $finding rule] eq "corner_order"} {
            lappend described [list [dict get $finding line] [dict get $finding keyword] \
                [dict get $finding corner] [dict get $finding measured]]
        }
    }
    return $described
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    ::anvil::write_text $path $text
    return $path
}

proc hand_model {path} {
    set model [lindex [dict get [::anvil::ibis::parse $path] data models] 0]
    list $model [::anvil::qa::model_context $model hand.ibs]
}

# The hand case with NA in one column of one table, in the rows whose first word is listed, or
# in every row when none is
proc hand_with_na {keyword corner {rows {}}} {
    set column [dict get {typ 1 min 2 max 3} $corner]
    set block ""
    set lines {}
    foreach line [split [::anvil::read_text $::hand] \n] {
        regexp {^\[([^\]]+)\]} $line -> block
        set words [regexp -all -inline {\S+} $line]
        if {$block eq $keyword && [regexp {^-?[0-9.]} $line]
                && ([llength $rows] == 0 || [lindex $words 0] in $rows)} {
            set line [join [lreplace $words $column $column NA] "    "]
        }
        lappend lines $line
    }
    join $lines \n
}

# A driver whose columns have strengths 1 (weakest current, slowest edges) to 3. The current at
# each column's own Vcc/2 is 10 mA times the strength, the rising edge is linear over 4 less the
# strength in ns, and [Ramp] is 1 V over that time.
proc order_case {typ min max} {
    set vccs {3.3 3.0 3.6}
    set strengths [list $typ $min $max]
    set pulldown {}
    set pullup {}
    foreach strength $strengths vcc $vccs {
        set current [expr {$strength * 0.01 * 4.0 / ($vcc / 2.0)}]
        lappend pulldown [format %.15g $current]
        lappend pullup [format %.15g [expr {-$current}]]
    }
    set text "\[IBIS Ver\] 4.2\n\[File Name\] order.ibs\n\[File Rev\] 1\n\[Component\] order\n"
    append text "\[Manufacturer\] corner order case\n\[Package\]\nR_pkg 0 NA NA\nL_pkg 0 NA NA\nC_pkg 0 NA NA\n"
    append text "\[Pin\] signal_name model_name\n1 out order\n"
    append text "\[Model\] order\nModel_type Output\nC_comp 1pF 1pF 1pF\n\[Voltage Range\] $vccs\n"
    append text "\[Pulldown\]\n0 0 0 0\n4 $pulldown\n\[Pullup\]\n0 0 0 0\n4 $pullup\n"
    append text "\[Ramp\]\n"
    foreach edge {r f} {
        append text "dV/dt_$edge [lmap strength $strengths {format 1.0/%dn [expr {4 - $strength}]}]\n"
    }
    append text "\[Rising Waveform\]\nR_fixture = 50\nV_fixture = 0\n"
    foreach time {0 1 2 3 5} {
        append text "${time}n [lmap strength $strengths {expr {min($time / double(4 - $strength), 1.0)}}]\n"
    }
    append text "\[End\]\n"
    write_case order.ibs $text
}

# The columns at fault of each measure
proc corners_by_measure {findings} {
    set names {{[Pullup]} pullup {[Pulldown]} pulldown {[Rising Waveform]} rising dV/dt_r ramp_r dV/dt_f ramp_f}
    set result {}
    foreach finding $findings {
        lassign $finding line keyword corner
        dict lappend result [dict get $names $keyword] $corner
    }
    return $result
}

# order

test qa-corner-six-orders {every order of unequal Min, Typ and Max is judged on its own columns in each measure} -body {
    set wrong {}
    foreach {typ min max expected} {
        2 1 3 {}
        3 1 2 max
        1 2 3 min
        3 2 1 max
        1 3 2 min
        2 3 1 {min max}
    } {
        set found [corners_by_measure [corner_findings [order_case $typ $min $max]]]
        foreach measure {pullup pulldown rising ramp_r ramp_f} {
            set corners [expr {[dict exists $found $measure] ? [dict get $found $measure] : {}}]
            if {$corners ne $expected} {
                lappend wrong "typ $typ min $min max $max, $measure: $corners"
            }
        }
    }
    set wrong
} -result {}

test qa-corner-equal {equal columns and equal pairs pass} -body {
    lmap strengths {{2 2 2} {2 2 3} {2 1 2}} {
        corner_findings [order_case {*}$strengths]
    }
} -result {{} {} {}}

test qa-corner-order-text {a finding names the pair out of order with both values} -body {
    lrange [corner_findings [order_case 2 3 1]] 0 1
} -result {{16 {[Pulldown]} min {Min |I| at Vcc/2 0.03A above Typ 0.02A}} {16 {[Pulldown]} max {Max |I| at Vcc/2 0.01A below Typ 0.02A}}}

# hand calculations

# Pullup at each column's own Vcc/2, between the two rows around it:
#   Typ at 1.65 V: 30 + (31 - 30) * 0.05 / 0.1 = 30.5 mA
#   Min at 1.5 V:  15 + (20 - 15) * 0.5 / 0.6 = 19.1667 mA
#   Max at 1.8 V:  27 + (29.5 - 27) * 0.1 / 0.3 = 27.8333 mA, below Typ
# Pulldown Min at 1.5 V: 20 + (30.2 - 20) * 0.5 / 0.6 = 28.5 mA, below Typ's 30.5 mA. At Typ's
# 1.65 V it would be 30.85 mA and out of order, and Max at 1.65 V would read 26.5 mA.
test qa-corner-current-hand {the current at Vcc/2 is interpolated at each column's own Vcc} -body {
    lassign [hand_model $hand] model context
    set values {}
    foreach keyword {Pullup Pulldown} {
        foreach corner {typ min max} expected [dict get {Pullup {0.0305 0.0191666667 0.0278333333}
                Pulldown {0.0305 0.0285 0.0333333333}} $keyword] {
            lassign [::anvil::qa::current_at_half_vcc [::anvil::qa::iv_table $model $keyword] $corner \
                [::anvil::qa::table_vcc $context $keyword $corner]] status value
            lappend values [expr {$status eq "ok" && [near $value $expected 1e-8]}]
        }
    }
    list $values [corner_findings $hand]
} -result {{1 1 1 1 1 1} {{30 {[Pullup]} max {Max |I| at Vcc/2 0.02783A below Typ 0.0305A}}}}

# Rising edge, 20 and 80 percent of each column's own swing at their first crossings:
#   Typ 0.2 to 1.2 V: 0.4 V at 1 + 0.1 / 0.4 = 1.25 ns, 1.0 V at 2 + 0.3 / 0.4 = 2.75 ns, 1.5 ns.
#     The ring-back to 0.9 V at 5 ns would give a last crossing at 5.333 ns.
#   Min 0.1 to 1.0 V: 0.28 V at 1 + 0.13 / 0.15 = 1.8667 ns, 0.82 V at 4 + 0.02 / 0.1 = 4.2 ns, 2.3333 ns
#   Max 0.3 to 1.4 V: 0.52 V at 0.22 / 0.6 = 0.3667 ns, 1.18 V at 1 + 0.28 / 0.4 = 1.7 ns, 1.3333 ns
test qa-corner-edge-hand {the edge time runs from 20 to 80 percent of the column's own swing, first crossings} -body {
    lassign [hand_model $hand] model
    set waveform [lindex [dict get $model waveforms] 0]
    lmap corner {typ min max} expected {1.5e-9 2.33333333e-9 1.33333333e-9} {
        lassign [::anvil::qa::edge_time $waveform $corner] status value
        expr {$status eq "ok" && [near $value $expected 1e-8]}
    }
} -result {1 1 1}

# NA, missing columns and unreadable values

test qa-corner-na-between {NA between numbers is passed over, as a simulator interpolates} -body {
    set path [write_case na_between.ibs [hand_with_na Pulldown min 1.0V]]
    lassign [hand_model $path] model context
    lassign [::anvil::qa::current_at_half_vcc [::anvil::qa::iv_table $model Pulldown] min \
        [::anvil::qa::table_vcc $context Pulldown min]] status value
    list $status [near $value [expr {0.0302 * 1.5 / 1.6}]] [llength [corner_findings $path]]
} -result {ok 1 1}

test qa-corner-na-current {NA in every row on one side of Vcc/2 is a finding} -body {
    corner_findings [write_case na_current.ibs [hand_with_na Pulldown min {1.6V 1.7V 2.0V 3.3V}]]
} -result {{21 {[Pulldown]} min {Min not judged, NA in every row of the Min column above Vcc/2 = 1.5V}} {30 {[Pullup]} max {Max |I| at Vcc/2 0.02783A below Typ 0.0305A}}}

test qa-corner-na-edge {NA in the first or last row of a V-t column is a finding} -body {
    list [lindex [corner_findings [write_case na_first.ibs [hand_with_na {Rising Waveform} max 0.0ns]]] 1] \
        [lindex [corner_findings [write_case na_last.ibs [hand_with_na {Rising Waveform} min 10.0ns]]] 1]
} -result {{46 {[Rising Waveform]} max {Max not judged, NA at line 50, the first row of the Max column}} {46 {[Rising Waveform]} min {Min not judged, NA at line 57, the last row of the Min column}}}

test qa-corner-na-ramp {NA in a [Ramp] column is a finding} -body {
    set text [string map {"0.54/2.3333n    0.66/1.3333n\ndV/dt_f" "NA              0.66/1.3333n\ndV/dt_f"} \
        [::anvil::read_text $hand]]
    lrange [corner_findings [write_case na_ramp.ibs $text]] 1 end
} -result {{41 dV/dt_r min {Min not judged, NA in the Min column}}}

test qa-corner-missing-column {a column with no number in it is a finding, and the other pair is still judged} -body {
    list [corner_findings [write_case missing_current.ibs [hand_with_na Pullup min]]] \
        [lrange [corner_findings [write_case missing_edge.ibs [hand_with_na {Rising Waveform} max]]] 1 end]
} -result {{{30 {[Pullup]} min {Min not judged, fewer than two numbers in the Min column}} {30 {[Pullup]} max {Max |I| at Vcc/2 0.02783A below Typ 0.0305A}}} {{46 {[Rising Waveform]} max {Max not judged, no number in the Max column}}}}

test qa-corner-garbled-ramp {a [Ramp] ratio that cannot be read, or is not positive, is a finding} -body {
    set text [::anvil::read_text $hand]
    list [lrange [corner_findings [write_case garbled.ibs [string map {0.54/2.3333n 0.54x2.3333n} $text]]] 1 end] \
        [lrange [corner_findings [write_case zero.ibs [string map {0.66/1.3333n 0.66/0n} $text]]] 1 end]
} -result {{{39 dV/dt_r {} {no dV/dt_r that could be read}} {39 dV/dt_f {} {no dV/dt_f that could be read}}} {{41 dV/dt_r max {Max not judged, 0.66/0.0 is not a positive dV over a positive dt}} {42 dV/dt_f max {Max not judged, 0.66/0.0 is not a positive dV over a positive dt}}}}

test qa-corner-no-ramp {a driver model without [Ramp] is a finding} -body {
    set text [regsub {\[Ramp\].*?R_load = 50\n} [::anvil::read_text $hand] ""]
    lrange [corner_findings [write_case no_ramp.ibs $text]] 1 end
} -result {{13 {[Ramp]} {} {no [Ramp] in a model with driver or V-t tables}}}

# models that the rule does not judge

test qa-corner-input-model {an Input model gives no finding} -body {
    set text "\[IBIS Ver\] 4.2\n\[File Name\] input.ibs\n\[File Rev\] 1\n\[Component\] input\n"
    append text "\[Manufacturer\] corner order case\n\[Package\]\nR_pkg 0 NA NA\nL_pkg 0 NA NA\nC_pkg 0 NA NA\n"
    append text "\[Pin\] signal_name model_name\n1 in input\n\[Model\] input\nModel_type Input\n"
    append text "Vinl = 0.8\nVinh = 2.0\nC_comp 1pF 1pF 1pF\n\[Voltage Range\] 3.3 3.0 3.6\n"
    append text "\[GND Clamp\]\n-3.3 -1 -0.8 -1.2\n0 0 0 0\n\[End\]\n"
    corner_findings [write_case input.ibs $text]
} -result {}

test qa-corner-release-file {our release file raises no corner order finding} -body {
    corner_findings [file join $::anvil::root ibis sky130_fd_io.ibs]
} -result {}

cleanupTests
