source [file join [file dirname [info script]] common.tcl]

set ::vt_cases [file join $::cases qa vt]
set ::vt_rules {transition_points load_line_end_point flat_end_slope direction settling common_start ramp_consistency}

proc case_model {file name} {
    set data [dict get [::anvil::ibis::parse [file join $::vt_cases $file] $file] data]
    foreach model [dict get $data models] {
        if {[dict get $model name] eq $name} {
            return [list $model [::anvil::qa::model_context $model $file]]
        }
    }
    error "no model $name in $file"
}

# One rule's findings on a model, each as line, column and measured value
proc judge {file name rule} {
    lassign [case_model $file $name] model context
    lmap finding [::anvil::qa::rule::$rule $model $context] {
        list [dict get $finding line] [dict get $finding corner] [dict get $finding measured]
    }
}

# The same with the severity first
proc judge_severity {file name rule} {
    lassign [case_model $file $name] model context
    lmap finding [::anvil::qa::rule::$rule $model $context] {
        list [dict get $finding severity] [dict get $finding line] [dict get $finding corner] \
            [dict get $finding measured]
    }
}

# The rules that gave a finding through the framework, with line and column, vmeas_crossing
# left out
proc framework_findings {path name} {
    set data [dict get [::anvil::ibis::parse $path [file tail $path]] data]
    set findings {}
    foreach finding [::anvil::qa::model_findings $data [file tail $path]] {
        if {($name eq "" || [dict get $finding model] eq $name) && [dict get $finding rule] in $::vt_rules} {
            lappend findings [list [dict get $finding rule] [dict get $finding line] [dict get $finding corner]]
        }
    }
    return $findings
}

# transition_points

test qa-vt-transition-inside {ten rows between 20 and 80 percent pass} -body {
    judge transition.ibs inside transition_points
} -result {}

test qa-vt-transition-past {nine rows in the Typ column are a finding on that column alone} -body {
    judge transition.ibs past transition_points
} -result {{42 typ {9 rows between 0.2V and 0.8V}}}

# load_line_end_point

# A 20 ohm pulldown into 50 ohm to 3.3 V meets the load line at 3.3 * 20 / 70 = 0.9428571 V,
# Min with 25 ohm to 3.0 V at 1.0 V and Max with 15 ohm to 3.6 V at 0.8307692 V. The rising
# tables end at 3.3 * 50 / 70 = 2.357143 V, 2.0 V and 2.769231 V.
test qa-vt-load-line-hand {the hand calculation, each column with its own V_fixture and Vcc} -body {
    lassign [case_model load_line.ibs hand] model context
    set points {}
    foreach edge {Falling Rising} driver {Pulldown Pullup} expected {{0.9428571429 1.0 0.8307692308} {2.357142857 2.0 2.769230769}} {
        foreach waveform [dict get $model waveforms] {
            if {[dict get $waveform edge] eq $edge} {
                break
            }
        }
        foreach corner {typ min max} value $expected {
            lassign [::anvil::qa::table_points [::anvil::qa::iv_table $model $driver] $corner] status xs ys lines
            set column [lrange [::anvil::qa::pad_column $context $driver $corner $xs $ys $lines] 0 1]
            lassign [::anvil::qa::load_line_point [list $column] [::anvil::qa::fixture_volts $waveform $corner] 50.0] \
                status point
            lappend points [expr {$status eq "ok" && [near $point $value 1e-9]}]
        }
    }
    list $points [judge load_line.ibs hand load_line_end_point]
} -result {{1 1 1 1 1 1} {}}

test qa-vt-load-line-wrong-rail {a table ending at 3.3 * 50 / 70, the fixture read to the wrong rail, is an ERROR} -body {
    judge_severity load_line.ibs wrong_rail load_line_end_point
} -result {{ERROR 79 typ {ends at 2.35714V, the enabled-low state meets the load line at 0.942857V, 150% of the swing}}}

test qa-vt-load-line-limits {1.9967% passes, 2.0187% and 9.9927% are WARNINGs, 10.044% is an ERROR} -body {
    judge_severity load_line.ibs limits load_line_end_point
} -result {{WARNING 110 typ {ends at 0.9895V, the enabled-low state meets the load line at 0.942857V, 2.019% of the swing}} {WARNING 120 typ {ends at 1.157V, the enabled-low state meets the load line at 0.942857V, 9.993% of the swing}} {ERROR 130 typ {ends at 1.158V, the enabled-low state meets the load line at 0.942857V, 10.04% of the swing}}}

test qa-vt-load-line-clamps {both clamps add to the pulldown, 1.1, 1.125 and 1.0125V} -body {
    judge load_line.ibs clamps load_line_end_point
} -result {}

test qa-vt-load-line-not-judged {R_dut in series, and an open drain without a pullup, are not judged} -body {
    list [judge load_line.ibs r_dut load_line_end_point] [judge load_line.ibs open_drain load_line_end_point]
} -result {{{179 {} {not judged: [Falling Waveform], R_dut = 5.0 ohm in series moves the DC point by its drop}}} {{201 {} {not judged: [Rising Waveform], the model has no [Pullup] for its enabled-high state}}}}

# flat_end_slope

test qa-vt-flat-end-limit {0.49 percent over the last tenth passes, 0.51 percent does not} -body {
    list [judge flat_end.ibs inside flat_end_slope] [judge flat_end.ibs past flat_end_slope]
} -result {{} {{44 typ {0.0051V from 9ns to the end, 0.51% of the swing}} {44 min {0.0051V from 9ns to the end, 0.51% of the swing}} {44 max {0.0051V from 9ns to the end, 0.51% of the swing}}}}

test qa-vt-flat-end-between {the value at the start of the last tenth is interpolated between rows} -body {
    list [judge flat_end.ibs between_inside flat_end_slope] [lindex [judge flat_end.ibs between_past flat_end_slope] 0]
} -result {{} {72 typ {0.006V from 9ns to the end, 0.6% of the swing}}}

test qa-vt-flat-end-falling {a fall of 0.51 percent in one column} -body {
    judge flat_end.ibs falling_past flat_end_slope
} -result {{86 typ {-0.0051V from 9ns to the end, 0.51% of the swing}}}

# direction

test qa-vt-direction {tables under their own edges pass, swapped ones are findings in every column} -body {
    list [judge direction.ibs right direction] [judge direction.ibs swapped direction]
} -result {{} {{41 typ {falls from 1V to 0V}} {41 min {falls from 1V to 0V}} {41 max {falls from 1V to 0V}} {48 typ {rises from 0V to 1V}} {48 min {rises from 0V to 1V}} {48 max {rises from 0V to 1V}}}}

test qa-vt-direction-no-swing {a column without a swing is a finding} -body {
    judge direction.ibs no_swing direction
} -result {{61 min {no swing, it starts and ends at 0.5V}}}

# settling

test qa-vt-settling-limit {settled 1.02ns before the end of 10ns passes, 0.98ns does not} -body {
    list [judge settling.ibs inside settling] [lindex [judge settling.ibs past settling] 0]
} -result {{} {42 typ {settles at 9.02ns, 9.8% of the time before the end}}}

test qa-vt-settling-ring-back {a ring-back out of the band enters it again for good at 9.75ns} -body {
    lindex [judge settling.ibs ring_back settling] 0
} -result {57 typ {settles at 9.75ns, 2.5% of the time before the end}}

test qa-vt-settling-zero-end {a fall to 30nV that settled early passes, the band being 1% of the swing} -body {
    judge settling.ibs zero_end settling
} -result {}

# common_start

test qa-vt-common-start-majority {the shifted table is named whether it comes first or last} -body {
    list [judge common_start.ibs first_shifted common_start] [judge common_start.ibs last_shifted common_start]
} -result {{{23 {} {starts at 0.1ns, 2 tables at 0ns}}} {{64 {} {starts at 0.1ns, 2 tables at 0ns}}}}

test qa-vt-common-start-two {of two tables apart, the second is named against the first} -body {
    judge common_start.ibs two_tables common_start
} -result {{84 {} {starts at 0ns, the first table at 0.1ns}}}

test qa-vt-common-start-limit {0.5fs apart passes, 2fs apart does not} -body {
    list [judge common_start.ibs within common_start] [judge common_start.ibs past common_start]
} -result {{} {{124 {} {starts at 2e-06ns, the first table at 0ns}}}}

# ramp_consistency

# The tables slew at 1 V/ns. [Ramp] 0.6/0.6594n = 0.9099 V/ns and 0.6/0.5406n = 1.1099 V/ns are
# 9.9 percent from it, 0.6/0.6606n and 0.6/0.5394n are 10.1 percent.
test qa-vt-ramp-limit {9.9 percent passes on both edges, 10.1 percent in the Typ column does not} -body {
    list [judge ramp.ibs inside ramp_consistency] [judge ramp.ibs past ramp_consistency]
} -result {{} {{56 typ {0.9083V/ns against 1V/ns of the table at line 59, 10.1% apart}} {57 typ {1.112V/ns against 1V/ns of the table at line 66, 10.1% apart}}}}

test qa-vt-ramp-default-load {without R_load the table into 50 ohm is taken} -body {
    judge ramp.ibs default ramp_consistency
} -result {}

test qa-vt-ramp-no-table {no table into R_load is one finding for each edge} -body {
    judge ramp.ibs r_load ramp_consistency
} -result {{109 {} {not judged: no [Rising Waveform] into R_load = 100 ohm with V_fixture at Typ 0V, Min 0V, Max 0V}} {110 {} {not judged: no [Falling Waveform] into R_load = 100 ohm with V_fixture at Typ 3.3V, Min 3V, Max 3.6V}}}

test qa-vt-ramp-choose {the table into R_load to the rail of our extraction is chosen from several} -body {
    judge ramp.ibs choose ramp_consistency
} -result {}

test qa-vt-ramp-garbled {a garbled ratio, NA in a column and a missing [Ramp] are findings} -body {
    list [judge ramp.ibs garbled ramp_consistency] [judge ramp.ibs na ramp_consistency] \
        [judge ramp.ibs no_ramp ramp_consistency]
} -result {{{193 {} {not judged: no dV/dt_r that could be read}}} {{222 min {not judged: NA in the Min column}}} {{243 {} {not judged: no [Ramp] in a model with V-t tables}}}}

# tables that cannot be read

test qa-vt-one-row {a table of one row is a finding of every rule that reads its columns} -body {
    set path [file join $::vt_cases unreadable.ibs]
    lsort -unique [lmap finding [framework_findings $path one_row] {lindex $finding 0}]
} -result {direction flat_end_slope load_line_end_point ramp_consistency settling transition_points}

test qa-vt-one-row-reason {the finding says why} -body {
    judge unreadable.ibs one_row direction
} -result {{21 typ {not judged: [Rising Waveform] Typ column, the table has one row, and a swing needs two}} {21 min {not judged: [Rising Waveform] Min column, the table has one row, and a swing needs two}} {21 max {not judged: [Rising Waveform] Max column, the table has one row, and a swing needs two}}}

test qa-vt-na {NA in the last row of a column is a finding, NA between numbers is passed over} -body {
    list [judge unreadable.ibs na_last direction] [judge unreadable.ibs na_between direction]
} -result {{{32 min {not judged: [Rising Waveform], NA at line 38, the last row of the Min column}}} {}}

# files

listed_miss qa-vt-ramp-open-drain {an open drain whose tables are both taken into 50 ohm to Vcc has its [Ramp] compared with them} {
    judge open_drain.ibs drain ramp_consistency
} {}

test qa-vt-release-file {our release file raises none of the seven rules} -body {
    framework_findings [file join $::anvil::root ibis sky130_fd_io.ibs] ""
} -result {}

cleanupTests
