# The QA rules of the validation method (JEDEX 2004 IBIS Workshop, "A Validation Methodology" and
# "Common Problems"), run on every [Model] of a file that the reader could read. Each rule is
# judged per column against that column's Vcc, and a model whose Vcc cannot be found gets one
# finding that says so instead of a silent pass. [Submodel] blocks are not judged.

namespace eval ::anvil::qa {
    # each rule is the proc ::anvil::qa::rule::NAME {model context}, run in this order
    variable model_rules {
        coverage zero_at_reference monotonic absurd_clamp clamp_counted_twice
        clamp_subtracted_wrongly corner_order transition_points load_line_end_point
        flat_end_slope direction vmeas_crossing settling common_start ramp_consistency
    }
    variable corner_columns {typ 1 min 2 max 3}
    variable corner_titles {typ Typ min Min max Max}

    # the current floor of the architecture's QA rules table
    variable current_floor 1e-6
}

namespace eval ::anvil::qa::rule {}

# Findings of every rule on every model of a read file
proc ::anvil::qa::model_findings {data display} {
    variable model_rules
    set findings {}
    if {![dict exists $data models]} {
        return $findings
    }
    foreach model [dict get $data models] {
        set context [model_context $model $display]
        if {[dict get $context vcc_finding] ne ""} {
            lappend findings [dict get $context vcc_finding]
            continue
        }
        foreach rule $model_rules {

            # a rule that stops on a table it cannot read reports that as its finding
            if {[catch {rule::$rule $model $context} result]} {
                set result [list [model_finding $context [dict get $model line] $rule \
                    "\[Model\] [dict get $model name]" "not judged: $result" "a table that the rule can read"]]
            }
            lappend findings {*}$result
        }
    }
    return $findings
}

# A finding of a rule on one model, with the model and the column (typ, min, max or empty) kept
# for the pending list
proc ::anvil::qa::model_finding {context line rule keyword measured limit {corner ""} {fix ""}} {
    set result [finding [dict get $context file] $line "" $rule $keyword $measured $limit $fix]
    dict set result model [dict get $context model]
    dict set result corner $corner
    return $result
}

# Each column's reference voltages. NA in a Min or Max column takes the Typ value, as simulators
# read it; a missing reference keyword takes [Voltage Range] for the Vcc side and 0 V for the
# ground side.
proc ::anvil::qa::model_context {model display} {
    variable corner_columns
    set name [dict get $model name]
    set context [dict create file $display model $name line [dict get $model line] vcc_finding "" references {}]
    set lines [expr {[dict exists $model lines] ? [dict get $model lines] : {}}]
    # a driver table is judged against both driver references, a clamp against both clamp references
    set present {}
    if {[dict exists $model iv]} {
        foreach table [dict get $model iv] {
            switch -- [dict get $table keyword] {
                Pullup - Pulldown {lappend present Pullup Pulldown}
                {POWER Clamp} - {GND Clamp} {lappend present {POWER Clamp} {GND Clamp}}
            }
        }
    }
    set missing {}
    foreach {corner column} $corner_columns {
        set range [corner_value $model voltage_range $column]
        set references [dict create]
        foreach {key keyword side} {
            pullup_reference Pullup high pulldown_reference Pulldown low
            power_clamp_reference {POWER Clamp} high gnd_clamp_reference {GND Clamp} low
        } {
            set value [corner_value $model $key $column]
            if {$value eq ""} {
                set value [expr {$side eq "low" ? 0.0 : $range}]
            }
            if {$value eq "" && $keyword in $present} {
                lappend missing "\[$keyword\] at $corner"
            }
            dict set references $keyword $value
        }
        dict set context references $corner $references
    }
    if {[llength $missing] > 0} {
        dict set context vcc_finding [model_finding $context [dict get $model line] vcc_unknown \
            "\[Model\] $name" "no Vcc for [join $missing {, }]" \
            "\[Voltage Range\] or the reference keywords in every column"]
    }
    return $context
}

# The value of a Typ/Min/Max keyword in one column, the Typ value for NA, or empty
proc ::anvil::qa::corner_value {model key column} {
    if {![dict exists $model $key]} {
        return ""
    }
    set values [dict get $model $key]
    if {[llength $values] != 3} {
        return ""
    }
    set value [lindex $values $column-1]
    if {[string equal -nocase $value NA]} {
        set value [lindex $values 0]
    }
    if {![string is double -strict $value]} {
        return ""
    }
    return $value
}

# The supply span that a table is judged against in one column: its own reference less the
# reference of the opposite rail
proc ::anvil::qa::table_vcc {context keyword corner} {
    set references [dict get $context references $corner]
    switch -- $keyword {
        Pullup - Pulldown {
            return [expr {[dict get $references Pullup] - [dict get $references Pulldown]}]
        }
        {POWER Clamp} - {GND Clamp} {
            return [expr {[dict get $references {POWER Clamp}] - [dict get $references {GND Clamp}]}]
        }
    }
    error "no supply span for \[$keyword\]"
}

# The I-V table of a keyword, or empty
proc ::anvil::qa::iv_table {model keyword} {
    if {![dict exists $model iv]} {
        return ""
    }
    foreach table [dict get $model iv] {
        if {[dict get $table keyword] eq $keyword} {
            return $table
        }
    }
    return ""
}

# One column of a table as {xs ys lines}, rows with NA in that column left out, or a reason why the
# column cannot be judged: fewer than two numbers, or voltages that do not rise
proc ::anvil::qa::table_points {table corner} {
    variable corner_columns
    set column [dict get $corner_columns $corner]
    set xs {}
    set ys {}
    set lines {}
    foreach row [dict get $table rows] line [dict get $table row_lines] {
        set y [lindex $row $column]
        if {[string equal -nocase $y NA] || $y eq ""} {
            continue
        }
        if {[llength $xs] > 0 && [lindex $row 0] <= [lindex $xs end]} {
            return [list error "the voltage does not rise at line $line"]
        }
        lappend xs [lindex $row 0]
        lappend ys $y
        lappend lines $line
    }
    if {[llength $xs] < 2} {
        return [list error "fewer than two numbers in the [dict get $::anvil::qa::corner_titles $corner] column"]
    }
    return [list ok $xs $ys $lines]
}

# Linear interpolation inside a column, or empty outside it
proc ::anvil::qa::value_inside {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        return ""
    }
    set last [expr {[llength $xs] - 2}]
    for {set index 0} {$index < $last && [lindex $xs $index+1] < $x} {incr index} {}
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Current with its unit, as findings give it
proc ::anvil::qa::amps {value} {
    return [format %.4g $value]A
}

proc ::anvil::qa::volts {value} {
    return [format %.4g $value]V
}
