source [file join [file dirname [info script]] common.tcl]

set config [::anvil::toml::read_config [file join $::anvil::root signoff anvil.toml]]
set corners [dict keys [::anvil::config::corners]]
set written {xres4v2_input sky130_fd_io__top_xres4v2}
set listed {gpiov2_output sky130_fd_io__top_gpiov2}

proc case_path {name} {
    file join $::cases signoff $name
}

# The project's configuration with a gpiov2 bench, and the given rows in place of its [[spec]] rows
proc config_with_rows {rows} {
    set changed $::config
    dict lappend changed bench {name playback_gpio cell sky130_fd_io__top_gpiov2 command {tclsh bin/anvil playback}}
    dict set changed spec $rows
    return $changed
}

# The project's configuration without the gpiov2 bench
proc config_without_gpio_bench {} {
    set changed $::config
    dict set changed bench [lmap bench [dict get $::config bench] {
        expr {[dict get $bench cell] eq "sky130_fd_io__top_gpiov2" ? [continue] : $bench}
    }]
    return $changed
}

proc binding_rows {crossing voltage} {
    list \
        [dict create name xres_crossing figure playback_xres.crossing_ratio max $crossing] \
        [dict create name xres_voltage figure playback_xres.voltage_error_mv max $voltage]
}

proc stretch_rows {model} {
    list \
        [dict create name ${model}_crossing figure playback_gpio.${model}_crossing_ratio max 1.0 stretch 1] \
        [dict create name ${model}_voltage figure playback_gpio.${model}_voltage_error_mv max 60 stretch 1]
}

proc run_case {name} {
    set pending [case_path $name/pending]
    set rows [expr {[file exists $pending] ? [::anvil::pending::read $pending] : {}}]
    ::anvil::signoff::run_problems $::config $rows [case_path $name] $::corners
}

# rows

test signoff-project-rows {the project's configuration with its written Input model and its listed Output model has no row problem} -body {
    ::anvil::signoff::row_problems $config $written $listed
} -result {}

test signoff-written-cell-without-binding-rows {a written model whose cell has no binding rows} -body {
    ::anvil::signoff::row_problems [config_with_rows {}] $written {}
} -result {{cell sky130_fd_io__top_xres4v2 has a written model but no binding row on playback_xres.crossing_ratio} {cell sky130_fd_io__top_xres4v2 has a written model but no binding row on playback_xres.voltage_error_mv}}

test signoff-written-cell-without-bench {a written model of a cell with no playback bench} -body {
    ::anvil::signoff::row_problems [config_without_gpio_bench] $listed {}
} -result {{cell sky130_fd_io__top_gpiov2 has a written model but no playback bench}}

test signoff-binding-rows-are-not-stretch {stretch rows on the cell figures do not stand for binding rows} -body {
    set rows [lmap row [binding_rows 1 60] {dict set row stretch 1}]
    llength [::anvil::signoff::row_problems [config_with_rows $rows] $written {}]
} -result 2

test signoff-listed-without-stretch-rows {a listed model with no stretch rows} -body {
    ::anvil::signoff::row_problems [config_with_rows [binding_rows 1 60]] $written $listed
} -result {{listed model gpiov2_output has no stretch row on gpiov2_output_crossing_ratio} {listed model gpiov2_output has no stretch row on gpiov2_output_voltage_error_mv}}

test signoff-listed-with-stretch-rows {a listed model with its two stretch rows} -body {
    set rows [concat [binding_rows 1 60] [stretch_rows gpiov2_output]]
    ::anvil::signoff::row_problems [config_with_rows $rows] $written $listed
} -result {}

test signoff-listed-with-binding-model-rows {rows on a listed model's figures without stretch = true do not count} -body {
    set rows [concat [binding_rows 1 60] [lmap row [stretch_rows gpiov2_output] {dict unset row stretch}]]
    llength [::anvil::signoff::row_problems [config_with_rows $rows] $written $listed]
} -result 2

test signoff-listed-without-bench {a listed model of a cell with no playback bench} -body {
    llength [::anvil::signoff::row_problems [config_without_gpio_bench] $written $listed]
} -result 2

test signoff-bounds-exact {bounds of exactly 1 and 60 mV} -body {
    ::anvil::signoff::row_problems [config_with_rows [binding_rows 1 60]] $written {}
} -result {}

test signoff-crossing-bound-above {a crossing bound of 1.01} -body {
    ::anvil::signoff::row_problems [config_with_rows [binding_rows 1.01 60]] $written {}
} -result {{row xres_crossing bounds playback_xres.crossing_ratio by 1.01, not 1.0}}

test signoff-crossing-bound-below {a crossing bound of 0.99} -body {
    ::anvil::signoff::row_problems [config_with_rows [binding_rows 0.99 60]] $written {}
} -result {{row xres_crossing bounds playback_xres.crossing_ratio by 0.99, not 1.0}}

test signoff-voltage-bound-below {a voltage bound of 59 mV} -body {
    ::anvil::signoff::row_problems [config_with_rows [binding_rows 1 59]] $written {}
} -result {{row xres_voltage bounds playback_xres.voltage_error_mv by 59, not 60.0}}

test signoff-voltage-bound-above {a voltage bound of 61 mV} -body {
    ::anvil::signoff::row_problems [config_with_rows [binding_rows 1 61]] $written {}
} -result {{row xres_voltage bounds playback_xres.voltage_error_mv by 61, not 60.0}}

test signoff-stretch-bound {a stretch row's bound is held to 60 mV too} -body {
    set rows [concat [binding_rows 1 60] [stretch_rows gpiov2_output]]
    lset rows end [dict replace [lindex $rows end] max 59.9]
    ::anvil::signoff::row_problems [config_with_rows $rows] $written $listed
} -result {{row gpiov2_output_voltage bounds playback_gpio.gpiov2_output_voltage_error_mv by 59.9, not 60.0}}

test signoff-row-without-bound {a row on a crossing figure without max} -body {
    set rows [binding_rows 1 60]
    lset rows 0 [dict remove [lindex $rows 0] max]
    ::anvil::signoff::row_problems [config_with_rows $rows] $written {}
} -result {{row xres_crossing bounds playback_xres.crossing_ratio by nothing, not 1.0}}

# run against the pending list

test signoff-consistent-run {a listed model missing exactly at its listed corners, just past and just inside each bound} -body {
    run_case consistent
} -result {}

test signoff-listed-model-passes-now {a listed model that passes at every corner} -body {
    run_case passes_now
} -result {{gpiov2_output passes now at every corner, remove its rows}}

test signoff-listed-corner-passes {a listed corner at which the model passes} -body {
    run_case listed_corner_passes
} -result {{gpiov2_output passes now at max, remove its row ibis:gpiov2_output/max}}

test signoff-unlisted-corner-misses {corners at which the model misses and the list does not name} -body {
    run_case unlisted_corner_misses
} -result {{gpiov2_output misses at min, which the pending list does not name} {gpiov2_output misses at max, which the pending list does not name}}

test signoff-spec-row-listed {an anvil:spec row on the pending list} -body {
    run_case spec_row_listed
} -result {{anvil:spec:xres_voltage stands on the pending list, but an accuracy check may not}}

test signoff-verdict-fail {a run whose verdict is FAIL} -body {
    run_case verdict_fail
} -result {{signoff's verdict is FAIL}}

test signoff-listed-model-without-values {a listed model that the run printed no values for} -body {
    set problems [::anvil::signoff::run_problems $config {{ibis:gpiov2_io/typ {61 mV} 1}} [case_path consistent] {typ}]
    lsearch -all -inline $problems "listed model gpiov2_io has no value of *"
} -result {{listed model gpiov2_io has no value of gpiov2_io_crossing at typ} {listed model gpiov2_io has no value of gpiov2_io_voltage at typ}}

test signoff-garbled-report {a report.json that is not JSON} -body {
    run_case garbled_report
} -returnCodes error -match glob -result {*garbled_report/report.json is not JSON*}

test signoff-missing-report {a run folder without report.json} -body {
    run_case missing_report
} -returnCodes error -match glob -result {*missing_report/report.json is missing}

test signoff-garbled-values {a values.csv row whose value is not a number} -body {
    run_case garbled_values
} -returnCodes error -match glob -result {*garbled_values/spec/values.csv line 6: not a value row}

# pending list

test signoff-pending-comments {comments, blank lines and leading blanks are skipped, and rows keep their line} -body {
    lmap row [::anvil::pending::read [case_path pending_mixed]] {list [lindex $row 0] [lindex $row 2]}
} -result {{ibis:gpiov2_output/typ 4} {ibis:gpiov2_output/min 5} {ibis:package 6} {qa:monotonic 8} {fault:min_max_exchanged 9} {anvil:spec:xres_voltage 10}}

test signoff-pending-reason {a row's reason is the rest of its line} -body {
    lindex [::anvil::pending::read [case_path pending_mixed]] 1 1
} -result {60.2 mV at the line's pad}

test signoff-pending-no-reason {a row without a reason is refused} -body {
    ::anvil::pending::read [case_path pending_no_reason]
} -returnCodes error -match glob -result {*pending_no_reason line 4: a row needs a key and a reason}

test signoff-pending-misses {only ibis:MODEL/CORNER keys are misses} -body {
    ::anvil::pending::misses [::anvil::pending::read [case_path pending_mixed]]
} -result {gpiov2_output {typ {crossing 1.002 of the bound on the line} min {60.2 mV at the line's pad}}}

cleanupTests
