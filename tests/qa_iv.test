source [file join [file dirname [info script]] common.tcl]

set ::iv_cases [file join $::cases qa iv]
set ::iv_rules {coverage zero_at_reference monotonic absurd_clamp clamp_counted_twice clamp_subtracted_wrongly}

# A model of a case file, with its context
proc case_model {file name} {
    set data [dict get [::anvil::ibis::parse [file join $::iv_cases $file] $file] data]
    foreach model [dict get $data models] {
        if {[dict get $model name] eq $name} {
            return [list $model [::anvil::qa::model_context $model $file]]
        }
    }
    error "no model $name in $file"
}

# One rule's findings on a model, each as line, column, keyword and measured value
proc judge {file name rule} {
    lassign [case_model $file $name] model context
    lmap finding [::anvil::qa::rule::$rule $model $context] {
        list [dict get $finding line] [dict get $finding corner] [dict get $finding keyword] \
            [dict get $finding measured]
    }
}

# Every finding of the six rules and of vcc_unknown on one model of a case file, through the
# framework, as rule, line, column and keyword
proc framework_findings {file name} {
    set data [dict get [::anvil::ibis::parse [file join $::iv_cases $file] $file] data]
    set findings {}
    foreach finding [::anvil::qa::model_findings $data $file] {
        if {[dict get $finding model] eq $name && [dict get $finding rule] in [linsert $::iv_rules end vcc_unknown]} {
            lappend findings [list [dict get $finding rule] [dict get $finding line] \
                [dict get $finding corner] [dict get $finding keyword]]
        }
    }
    return $findings
}

# coverage

test qa-iv-coverage-inside {each end 0.9mV short of its range passes, and clamps need only their half} -body {
    judge coverage.ibs inside coverage
} -result {}

test qa-iv-coverage-past {each end 1.1mV short is a finding on the short end's row, or the keyword for both} -body {
    judge coverage.ibs past coverage
} -result {{29 max {[Pulldown]} {-3.5989V to 7.2V}} {33 max {[Pullup]} {-3.6V to 7.1989V}} {34 max {[GND Clamp]} {-3.5989V to 3.5989V}} {39 typ {[POWER Clamp]} {-3.6V to -0.0011V}} {39 min {[POWER Clamp]} {-3.6V to -0.0011V}} {39 max {[POWER Clamp]} {-3.6V to -0.0011V}}}

test qa-iv-coverage-limit {the limit names the range of the column's own supply} -body {
    lassign [case_model coverage.ibs past] model context
    lmap finding [::anvil::qa::rule::coverage $model $context] {dict get $finding limit}
} -result {{-Vcc to 2Vcc, -3.6V to 7.2V within 1mV} {-Vcc to 2Vcc, -3.6V to 7.2V within 1mV} {-Vcc to Vcc, -3.6V to 3.6V within 1mV} {-Vcc to 0V, -3.3V to 0V within 1mV} {-Vcc to 0V, -3V to 0V within 1mV} {-Vcc to 0V, -3.6V to 0V within 1mV}}

test qa-iv-coverage-missing-table {an Output model without a [Pulldown] is a finding on the model} -body {
    judge coverage.ibs no_pulldown coverage
} -result {{41 {} {[Pulldown]} {no [Pulldown]}}}

test qa-iv-coverage-no-tables {a model without I-V tables is one finding, a Series model none} -body {
    list [judge coverage.ibs no_tables coverage] [judge coverage.ibs series coverage]
} -result {{{49 {} {[Model] no_tables} {no I-V tables}}} {}}

listed_miss qa-iv-coverage-submodel {a Terminator whose [Pulldown] and [Pullup] are in its Bus_hold submodel has its I-V tables} {
    judge submodel.ibs terminator coverage
} {}

# zero_at_reference

test qa-iv-zero-inside {0.49mA at 0V passes against 0.1% of 0.5A, the largest first or last} -body {
    judge zero.ibs inside zero_at_reference
} -result {}

test qa-iv-zero-past {0.51mA at 0V is a finding against 0.5mA, the largest first or last} -body {
    lassign [case_model zero.ibs past] model context
    lmap finding [::anvil::qa::rule::zero_at_reference $model $context] {
        dict with finding {list $line $corner $keyword $measured $limit}
    }
} -result {{25 typ {[Pulldown]} {0.00051A at 0V} {0.0005A in size, the larger of 1uA and 0.1% of 0.5A}} {29 typ {[Pullup]} {-0.00051A at 0V} {0.0005A in size, the larger of 1uA and 0.1% of 0.5A}}}

test qa-iv-zero-floor {where 0.1% is below 1uA, 1.1uA is a finding and 0.9uA passes} -body {
    judge zero.ibs floor zero_at_reference
} -result {{38 typ {[Pulldown]} {1.1e-06A at 0V}}}

test qa-iv-zero-between {0V between rows is interpolated, and 0V outside the table is a finding} -body {
    # -2mA at -0.1V and 10mA at 0.3V give 1mA at 0V, the Min and Max columns 0A
    judge zero.ibs between zero_at_reference
} -result {{51 typ {[Pulldown]} {0.001A at 0V}} {54 typ {[Pullup]} {not judged: [Pullup] Typ column, 0V is outside its span of 0.5V to 6.6V}} {54 min {[Pullup]} {not judged: [Pullup] Min column, 0V is outside its span of 0.5V to 6.6V}} {54 max {[Pullup]} {not judged: [Pullup] Max column, 0V is outside its span of 0.5V to 6.6V}}}

# monotonic

test qa-iv-monotonic-first-row {a fall from the first row is named on that row} -body {
    judge monotonic.ibs first_row monotonic
} -result {{13 typ {[Pulldown]} {I_dn falls 1e-05A from -3.3V to -1V of the pad}}}

test qa-iv-monotonic-last-row {a fall into the last row is named on the row before it} -body {
    judge monotonic.ibs last_row monotonic
} -result {{25 typ {[Pulldown]} {I_dn falls 1e-05A from 3.3V to 6.6V of the pad}}}

test qa-iv-monotonic-inside {a fall inside the table} -body {
    judge monotonic.ibs inside monotonic
} -result {{35 typ {[Pulldown]} {I_dn falls 0.01A from 1V to 2V of the pad}}}

test qa-iv-monotonic-limit {a fall of exactly 1uA passes, and one of 1.01uA does not} -body {
    list [judge monotonic.ibs at_limit monotonic] [judge monotonic.ibs past_limit monotonic]
} -result {{} {{55 typ {[Pulldown]} {I_dn falls 1.01e-06A from 0V to 1V of the pad}}}}

test qa-iv-monotonic-first-fall {the first fall is named, whether it is the smaller or the larger} -body {
    list [judge monotonic.ibs small_first monotonic] [judge monotonic.ibs large_first monotonic]
} -result {{{65 typ {[Pulldown]} {I_dn falls 0.001A from 1V to 2V of the pad}}} {{77 typ {[Pulldown]} {I_dn falls 0.02A from 1V to 2V of the pad}}}}

test qa-iv-monotonic-summed {the clamps are summed on the pad voltage, [POWER Clamp] turned round} -body {
    # read on its own axis, the [POWER Clamp] would fall by 100uA to its last row
    judge monotonic.ibs summed monotonic
} -result {}

test qa-iv-monotonic-summed-fall {a fall of [POWER Clamp] is found on the pad voltage and named on its row} -body {
    # 0.25A at -0.6V and 0.2A at -1V of its axis are 3.9V and 4.3V of the pad
    judge monotonic.ibs summed_fall monotonic
} -result {{109 typ {[POWER Clamp]} {I_rcvr falls 0.05A from 3.9V to 4.3V of the pad}}}

listed_miss qa-iv-monotonic-half-clamps {clamps swept over the halves that coverage accepts are summed and judged} {
    judge half_clamps.ibs half_clamps monotonic
} {}

# absurd_clamp

test qa-iv-absurd-inside {99.9A passes} -body {
    judge absurd.ibs inside absurd_clamp
} -result {}

test qa-iv-absurd-past {100.1A of either sign is a finding} -body {
    judge absurd.ibs past absurd_clamp
} -result {{24 typ {[GND Clamp]} {-100.1A at -3.6V}} {28 typ {[POWER Clamp]} {100.1A at -3.6V}}}

test qa-iv-absurd-largest {the largest current is named, first or last} -body {
    list [judge absurd.ibs largest_last absurd_clamp] [judge absurd.ibs largest_first absurd_clamp]
} -result {{{38 typ {[GND Clamp]} {-200A at -3.3V}}} {{47 typ {[GND Clamp]} {-200A at -3.6V}}}}

# clamp_counted_twice

test qa-iv-twice-between-past {a ratio interpolated at -Vcc between two rows, past the limit} -body {
    # at -3.3V, 0.3 of the way from -3V to -4V: [Pulldown] -20mA - 0.3 * 30mA = -29mA and
    # [GND Clamp] -20mA - 0.3 * 80mA = -44mA, a ratio of 29/44 = 0.6591
    judge twice.ibs between_past clamp_counted_twice
} -result {{13 typ {[Pulldown]} {0.6591, -0.029A against [GND Clamp] -0.044A at -3.3V}}}

test qa-iv-twice-between-inside {a ratio interpolated at -Vcc between two rows, inside the limit} -body {
    # -10mA - 0.3 * 30mA = -19mA against -44mA, a ratio of 0.4318, which a ratio taken the other
    # way round or against the whole clamp current would not pass
    judge twice.ibs between_inside clamp_counted_twice
} -result {}

test qa-iv-twice-row {[Pullup] against [POWER Clamp] on a row at -Vcc: 0.51 is a finding, 0.49 passes} -body {
    list [judge twice.ibs row_past clamp_counted_twice] [judge twice.ibs row_inside clamp_counted_twice]
} -result {{{43 typ {[Pullup]} {0.51, 0.051A against [POWER Clamp] 0.1A at -3.3V}}} {}}

listed_miss qa-iv-twice-reverse-pullup {a [Pullup] that conducts above the supply, where the [POWER Clamp] carries only leakage, counts no clamp twice} {
    judge reverse_pullup.ibs reverse_pullup clamp_counted_twice
} {}

# clamp_subtracted_wrongly

test qa-iv-subtracted-right {drivers with the clamps' sign, below the totals, pass on both rails} -body {
    judge subtracted.ibs right clamp_subtracted_wrongly
} -result {}

test qa-iv-subtracted-sign {a [Pulldown] of the wrong sign below ground, and a [Pullup] above the supply} -body {
    list [judge subtracted.ibs wrong_sign clamp_subtracted_wrongly] \
        [judge subtracted.ibs pullup_sign clamp_subtracted_wrongly]
} -result {{{38 typ {[Pulldown]} {0.01A against [GND Clamp] -0.5A at -1V of the pad}}} {{151 typ {[Pullup]} {-0.01A against [POWER Clamp] 0.3A at 4.3V of the pad}}}}

test qa-iv-subtracted-size {-50mA against a total of 49mA is a finding, against 51mA it passes} -body {
    # -0.05A - 0.5A + 0.599A = 0.049A, and + 0.601A = 0.051A
    list [judge subtracted.ibs size_past clamp_subtracted_wrongly] \
        [judge subtracted.ibs size_inside clamp_subtracted_wrongly]
} -result {{{53 typ {[Pulldown]} {-0.05A beyond the total 0.049A at -1V of the pad}}} {}}

test qa-iv-subtracted-floor {a clamp of 1.1uA is judged, one of 0.9uA is not} -body {
    list [judge subtracted.ibs floor_past clamp_subtracted_wrongly] \
        [judge subtracted.ibs floor_inside clamp_subtracted_wrongly]
} -result {{{91 typ {[Pulldown]} {0.01A against [GND Clamp] -1.1e-06A at -1V of the pad}}} {}}

test qa-iv-subtracted-first {the first row at fault is named, whether its current is the smaller or the larger} -body {
    list [judge subtracted.ibs small_first clamp_subtracted_wrongly] \
        [judge subtracted.ibs large_first clamp_subtracted_wrongly]
} -result {{{120 typ {[Pulldown]} {0.01A against [GND Clamp] -1A at -2V of the pad, first of 2 rows}}} {{135 typ {[Pulldown]} {0.02A against [GND Clamp] -1A at -2V of the pad, first of 2 rows}}}}

# columns that cannot be judged

test qa-iv-missing-column {a Min or Max column of NA is a finding of every rule that needs it} -body {
    set results {}
    foreach rule $::iv_rules {
        foreach finding [judge columns.ibs missing_column $rule] {
            lassign $finding line corner keyword measured
            lappend results [list $rule $line $corner $keyword [string match "not judged: *" $measured]]
        }
    }
    set results
} -result {{coverage 10 min {[Pulldown]} 1} {coverage 18 max {[GND Clamp]} 1} {zero_at_reference 10 min {[Pulldown]} 1} {monotonic 10 min {[Pulldown]} 1} {monotonic 18 max {[GND Clamp]} 1} {monotonic 18 max {[GND Clamp]} 1} {monotonic 18 max {[GND Clamp]} 1} {absurd_clamp 18 max {[GND Clamp]} 1} {clamp_counted_twice 10 min {[Pulldown]} 1} {clamp_counted_twice 18 max {[GND Clamp]} 1} {clamp_subtracted_wrongly 10 min {[Pulldown]} 1} {clamp_subtracted_wrongly 18 max {[GND Clamp]} 1}}

test qa-iv-missing-column-reason {the finding says why the column was not judged} -body {
    judge columns.ibs missing_column zero_at_reference
} -result {{10 min {[Pulldown]} {not judged: [Pulldown], fewer than two numbers in the Min column}}}

test qa-iv-na-at-end {NA in the row at -Vcc shortens the column, for coverage and for the clamp ratio} -body {
    list [judge columns.ibs na_at_end coverage] [judge columns.ibs na_at_end clamp_counted_twice]
} -result {{{27 {} {[Pullup]} {no [Pullup]}} {33 max {[Pulldown]} {-3.3V to 7.2V}}} {{31 max {[Pulldown]} {not judged: [Pulldown] Max column, -Vcc = -3.6V is outside its span of -3.3V to 7.2V}}}}

test qa-iv-vcc-unknown {a model without a Vcc is one vcc_unknown finding, and no rule passes it} -body {
    framework_findings columns.ibs no_vcc
} -result {{vcc_unknown 41 {} {[Model] no_vcc}}}

test qa-iv-no-span {a supply span of 0V is a finding, not a pass} -body {
    judge columns.ibs no_span coverage
} -result {{53 typ {[Pulldown]} {not judged: [Pulldown] Typ column, its supply span is 0V}} {53 min {[Pulldown]} {not judged: [Pulldown] Min column, its supply span is 0V}} {53 max {[Pulldown]} {not judged: [Pulldown] Max column, its supply span is 0V}}}

listed_miss qa-iv-falling-voltages {a table written from high voltage to low is judged as if it rose} {
    framework_findings falling.ibs falling
} {}

# an input pad of our own shape

test qa-iv-input-pad {an input pad with diode clamps over -3.6V to 3.6V raises none of the rules} -body {
    framework_findings input.ibs input_pad
} -result {}

cleanupTests
