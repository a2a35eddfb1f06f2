source [file join [file dirname [info script]] common.tcl]

set scratch [scratch_dir qa]

proc write_case {name text} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rule_findings {path rule} {
    set result {}
    foreach finding [dict get [::anvil::qa::check_file $path] findings] {
        if {[dict get $finding rule] eq $rule} {
            lappend result [list [dict get $finding line] [dict get $finding severity] $rule \
                [dict get $finding keyword] [dict get $finding measured]]
        }
    }
    return $result
}

proc input_model {name references} {
    return "\[IBIS Ver\] 4.2\n\[File Name\] $name\n\[File Rev\] 1\n\[Component\] part\n\[Manufacturer\] us\n\[Package\]\n| variable typ min max\nR_pkg 0 NA NA\nL_pkg 0 NA NA\nC_pkg 0 NA NA\n\[Pin\] signal_name model_name\n1 pad receiver\n2 gnd GND\n\[Model\] receiver\nModel_type Input\nVinl = 0.8\nVinh = 2.0\nC_comp 1p NA NA\n$references\[GND Clamp\]\n-3.3 -1.0 NA NA\n0.0 0.0 NA NA\n3.3 0.0 NA NA\n\[End\]\n"
}

# framework

test qa-vcc-unknown {a receiver with a Pulldown Reference alone has no Vcc for its POWER clamp, and gets one finding} -body {
    set path [write_case novcc.ibs [input_model novcc.ibs "\[Pulldown Reference\] 0 0 0\n"]]
    rule_findings $path vcc_unknown
} -result {{14 ERROR vcc_unknown {[Model] receiver} {no Vcc for [POWER Clamp] at typ, [POWER Clamp] at min, [POWER Clamp] at max}}}

test qa-vcc-na-takes-typ {NA in the Min and Max columns of Voltage Range takes the Typ value} -body {
    set path [write_case typonly.ibs [input_model typonly.ibs "\[Voltage Range\] 3.3 NA NA\n"]]
    set model [lindex [dict get [::anvil::ibis::parse $path] data models] 0]
    set context [::anvil::qa::model_context $model typonly.ibs]
    list [dict get $context vcc_finding] [::anvil::qa::table_vcc $context {GND Clamp} max]
} -result {{} 3.3}

test qa-vcc-per-column {each column takes its own Vcc, and a reference keyword wins over Voltage Range} -body {
    set path [write_case columns.ibs [input_model columns.ibs "\[Voltage Range\] 3.3 3.0 3.6\n\[POWER Clamp Reference\] 5.0 4.5 5.5\n"]]
    set model [lindex [dict get [::anvil::ibis::parse $path] data models] 0]
    set context [::anvil::qa::model_context $model columns.ibs]
    lmap corner {typ min max} {list [::anvil::qa::table_vcc $context Pullup $corner] [::anvil::qa::table_vcc $context {POWER Clamp} $corner]}
} -result {{3.3 5.0} {3.0 4.5} {3.6 5.5}}

test qa-rule-error-is-a-finding {a rule that stops on a table gives a finding of its own, not a pass} -setup {
    if {[info commands ::anvil::qa::rule::absurd_clamp] ne ""} {
        rename ::anvil::qa::rule::absurd_clamp saved_absurd_clamp
    }
    proc ::anvil::qa::rule::absurd_clamp {model context} {error "no rows"}
} -body {
    set path [write_case stops.ibs [input_model stops.ibs "\[Voltage Range\] 3.3 3.0 3.6\n"]]
    rule_findings $path absurd_clamp
} -cleanup {
    rename ::anvil::qa::rule::absurd_clamp {}
    if {[info commands saved_absurd_clamp] ne ""} {
        rename saved_absurd_clamp ::anvil::qa::rule::absurd_clamp
    }
} -result {{14 ERROR absurd_clamp {[Model] receiver} {not judged: no rows}}}

test qa-value-inside {interpolation inside a column, in the last interval, and nothing outside} -body {
    set xs {-1.0 0.0 2.0 3.0}
    set ys {-4.0 0.0 1.0 7.0}
    list [::anvil::qa::value_inside $xs $ys -0.5] [::anvil::qa::value_inside $xs $ys 2.5] \
        [::anvil::qa::value_inside $xs $ys 3.0] [::anvil::qa::value_inside $xs $ys 3.01]
} -result {-2.0 4.0 7.0 {}}

test qa-table-points-na {rows with NA in a column are left out of it, and too few numbers is a reason} -body {
    set table [dict create rows {{0 1 NA 2} {1 2 NA 3} {2 3 4 NA}} row_lines {10 11 12}]
    list [::anvil::qa::table_points $table typ] [::anvil::qa::table_points $table min] \
        [::anvil::qa::table_points $table max]
} -result {{ok {0 1 2} {1 2 3} {10 11 12}} {error {fewer than two numbers in the Min column}} {ok {0 1} {2 3} {10 11}}}

test qa-table-points-falling-voltage {a column whose voltage does not rise cannot be judged} -body {
    ::anvil::qa::table_points [dict create rows {{0 1 1 1} {2 2 2 2} {1 3 3 3}} row_lines {5 6 7}] typ
} -result {error {the voltage does not rise at line 7}}

# findings of listed models

proc listed_finding {model corner rule keyword} {
    set finding [::anvil::qa::finding work.ibs 100 "" $rule $keyword measured limit]
    dict set finding model $model
    dict set finding corner $corner
    return $finding
}

test qa-listed-split {a row names a finding by model, corner, rule and keyword; the rest is unlisted or stale} -body {
    set rows {
        {ibis:gpiov2_output/max {misses the voltage bound; corner_order on [Ramp] dV/dt_r Max 0.23 V/ns below Typ 0.47 V/ns} 5}
        {ibis:gpiov2_output/min {misses; monotonic on [Pulldown] a fall of 3 uA; nosuchrule on [Ramp]} 6}
        {test:other {corner_order on [Ramp] in a row that names no model} 7}
    }
    set findings [list \
        [listed_finding gpiov2_output max corner_order {[Ramp]}] \
        [listed_finding gpiov2_output typ corner_order {[Ramp]}] \
        [listed_finding gpiov2_output max corner_order {[Pulldown]}] \
        [listed_finding gpiov2_io max corner_order {[Ramp]}]]
    lassign [::anvil::qa::listed_split $findings $rows] listed unlisted stale
    list [lmap f $listed {list [dict get $f model] [dict get $f corner] [dict get $f keyword]}] \
        [lmap f $unlisted {list [dict get $f model] [dict get $f corner] [dict get $f keyword]}] $stale
} -result {{{gpiov2_output max {[Ramp]}}} {{gpiov2_output typ {[Ramp]}} {gpiov2_output max {[Pulldown]}} {gpiov2_io max {[Ramp]}}} {{ibis:gpiov2_output/min names monotonic on [Pulldown], which the rule no longer raises on gpiov2_output at min}}}

test qa-listed-syntax-findings {a reader finding, which has no model, is never listed} -body {
    set finding [::anvil::qa::finding work.ibs 3 "" number {[Ramp]} x y]
    lassign [::anvil::qa::listed_split [list $finding] {{ibis:m/typ {number on [Ramp]} 1}}] listed unlisted stale
    list [llength $listed] [llength $unlisted] $stale
} -result {0 1 {}}

cleanupTests
