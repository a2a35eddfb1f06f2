# The comparison of two builds that decides whether a cut of the CI's work is kept
# (studies/ci_cuts/compare.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::anvil::root studies ci_cuts compare.tcl]

set compareCases [file join $::cases compare]

# A copy of a case project whose typ report has its text changed as given
proc compare_project {name case changes} {
    set folder [scratch_dir compare-$name]
    set path [file join $folder reports playback cell typ.md]
    file mkdir [file dirname $path]
    set text [::anvil::read_text [file join $::compareCases $case reports playback cell typ.md]]
    ::anvil::write_text $path [string map $changes $text]
    return $folder
}

proc rounded {changes} {
    set result {}
    dict for {model figures} $changes {
        lassign $figures ratio error ratioWhere errorWhere
        lappend result $model [format %.3f $ratio] [format %.2f $error] $ratioWhere $errorWhere
    }
    return $result
}

# model_a: ratios 0.200 to 0.205 and 0.100 to 0.112, errors 40.00 to 40.30, 30.00 to 29.60 and
# 20.00 to 20.45 mV; model_b: 0.000 to 0.001 and 5.00 to 5.49 mV
test compare-playback-known {the largest change of each model's ratio and voltage error, with where it is} -body {
    rounded [::compare::playback_changes [file join $compareCases before] [file join $compareCases after]]
} -result {model_a 0.012 0.45 {cell/typ/model_a/Driver, on the driver loads/r33/falling/pad} {cell/typ/model_a/Driver, on the driver loads/line/rising/far} model_b 0.001 0.49 cell/typ/model_b/whole/r33/rising/pad cell/typ/model_b/whole/r33/rising/pad}

test compare-playback-either-order {the largest change is found whichever row holds it} -body {
    set swap {{| 0.200 | 40.00 |} {| 0.100 | 30.00 |} {| 0.100 | 30.00 |} {| 0.200 | 40.00 |}}
    set swapAfter {{| 0.205 | 40.30 |} {| 0.112 | 29.60 |} {| 0.112 | 29.60 |} {| 0.205 | 40.30 |}}
    set before [compare_project swapped-before before $swap]
    set after [compare_project swapped-after after $swapAfter]
    lrange [rounded [::compare::playback_changes $before $after]] 0 2
} -result {model_a 0.012 0.45}

test compare-playback-limits {a ratio change of 0.012 is past the limit of 0.01 and one of 0.49 mV is within 0.5 mV} -body {
    lassign [::compare::report_playback [file join $compareCases before] [file join $compareCases after]] within
    set within
} -result 0

test compare-playback-garbled {a figure row whose voltage error is not a number fails} -body {
    set after [compare_project garbled after {{| 20.45 | 8.000 |} {| 2O.45 | 8.000 |}}]
    ::compare::playback_changes [file join $compareCases before] $after
} -returnCodes error -match glob -result {*typ.md line 13: not a figure row}

test compare-playback-row-missing {builds whose reports hold different rows fail} -body {
    set after [compare_project missing after {{| line | rising | far |} {| line | falling | far |}}]
    ::compare::playback_changes [file join $compareCases before] $after
} -returnCodes error -result {the two builds' playback reports hold different rows}

test compare-playback-no-reports {a project without playback reports fails} -body {
    ::compare::playback_changes [scratch_dir compare-empty] [file join $compareCases after]
} -returnCodes error -match glob -result {*has no playback reports}

# Table b on other rows than a, read at a's rows: at x = 1.0, between b's rows 0 and 2, and at
# x = 3.0, in b's last interval, 2 to 4, with every corner of both tables different. Changes by
# column typ, min, max: at 0.0 0.1, 0.2, 0.1; at 1.0 (1.1 + 0.5 * 1.0 = 1.6, 2.2 + 0.5 * 0.8 =
# 2.6, 2.9 + 0.5 * 1.2 = 3.5) 0.0, 0.1, 0.3; at 3.0 (2.1 + 0.5 * 0.8 = 2.5, 3.0 + 0.5 * 1.0 =
# 3.5, 4.1 + 0.5 * 0.8 = 4.5) 0.0, 0.0 and 0.5 against a max of 4.0
set tableB {{0.0 1.1 2.2 2.9} {2.0 2.1 3.0 4.1} {4.0 2.9 4.0 4.9}}

test compare-table-change-last-interval {the largest change of a table, in the second table's last interval} -body {
    format %.4f [::compare::largest_change {{0.0 1.0 2.0 3.0} {1.0 1.6 2.7 3.8} {3.0 2.5 3.5 4.0}} $tableB]
} -result 0.5000

test compare-table-change-between-rows {the largest change of a table, between the second table's rows} -body {
    # a max of 4.4 at 3.0 leaves 0.1 there, so the 0.3 at 1.0 is the largest
    format %.4f [::compare::largest_change {{0.0 1.0 2.0 3.0} {1.0 1.6 2.7 3.8} {3.0 2.5 3.5 4.4}} $tableB]
} -result 0.3000

cleanupTests
