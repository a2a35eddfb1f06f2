# The V-t table and [Ramp] rules of the validation method (JEDEX 2004 IBIS Workshop, "Common
# Problems", Rising and Falling V-t tables). Each rule judges every column of every V-t table
# against that column's own swing, from its first to its last value. A column that a rule cannot
# read gives a finding that says why, so that NA, a table of one row or a garbled [Ramp] never pass.

namespace eval ::anvil::qa {

    # the limits of the architecture's QA rules table
    variable transition_rows 10
    variable end_point_warning 0.02
    variable end_point_error 0.10
    variable flat_end_fraction 0.005
    variable settling_band 0.01
    variable settled_fraction 0.1
    variable start_tolerance 1e-15
    variable ramp_tolerance 0.10
    variable default_r_load 50.0
}

namespace eval ::anvil::qa::rule {}

proc ::anvil::qa::waveforms_of {model} {
    expr {[dict exists $model waveforms] ? [dict get $model waveforms] : {}}
}

proc ::anvil::qa::wave_keyword {waveform} {
    return "\[[dict get $waveform edge] Waveform\]"
}

proc ::anvil::qa::percent {fraction} {
    return [format %.4g [expr {100.0 * $fraction}]]%
}

# A finding that a column of a V-t table could not be judged, on the table's keyword line
proc ::anvil::qa::wave_not_judged {context rule waveform corner reason limit} {
    set subject "[wave_keyword $waveform]"
    if {$corner ne "" && [string first [column_title $corner] $reason] < 0} {
        append subject " [column_title $corner]"
    }
    model_finding $context [dict get $waveform line] $rule [wave_keyword $waveform] \
        "not judged: $subject, $reason" $limit $corner
}

# One column of a V-t table as {ok times values lines}, or {error reason}. NA between numbers is
# passed over, as a simulator interpolates over it, but the first and last rows give the swing and
# must hold numbers.
proc ::anvil::qa::wave_points {waveform corner} {
    variable corner_columns
    set column [dict get $corner_columns $corner]
    set title [column_title $corner]
    set rows [dict get $waveform rows]
    set row_lines [dict get $waveform row_lines]
    if {[llength $rows] < 2} {
        set count [expr {[llength $rows] == 1 ? "one row" : "no rows"}]
        return [list error "the table has $count, and a swing needs two"]
    }
    set values [lmap row $rows {lindex $row $column}]
    if {[llength [lsearch -all -exact -nocase -not $values NA]] == 0} {
        return [list error "no number in the $title"]
    }
    foreach index {0 end} place {first last} {
        if {[string equal -nocase [lindex $values $index] NA]} {
            return [list error "NA at line [lindex $row_lines $index], the $place row of the $title"]
        }
    }
    set times {}
    set numbers {}
    set lines {}
    foreach row $rows line $row_lines value $values {
        if {[string equal -nocase $value NA]} {
            continue
        }
        if {![string is double -strict $value]} {
            return [list error "$value at line $line is not a number"]
        }
        if {[llength $times] > 0 && [lindex $row 0] <= [lindex $times end]} {
            return [list error "the time does not rise at line $line"]
        }
        lappend times [lindex $row 0]
        lappend numbers $value
        lappend lines $line
    }
    return [list ok $times $numbers $lines]
}

# A column as {ok times values lines}, or {finding FINDING}. A rule that measures against the
# swing gets a finding for a column without one.
proc ::anvil::qa::read_wave {context rule waveform corner limit {needs_swing 1}} {
    set points [wave_points $waveform $corner]
    if {[lindex $points 0] eq "error"} {
        return [list finding [wave_not_judged $context $rule $waveform $corner [lindex $points 1] $limit]]
    }
    set values [lindex $points 2]
    if {$needs_swing && [lindex $values end] == [lindex $values 0]} {
        return [list finding [wave_not_judged $context $rule $waveform $corner \
            "no swing, it starts and ends at [file_volts [lindex $values 0]]" $limit]]
    }
    return $points
}

# The number of rows strictly between 20 and 80 percent of the swing, wherever they lie
proc ::anvil::qa::rule::transition_points {model context} {
    namespace upvar ::anvil::qa corners corners transition_rows needed
    set findings {}
    set limit "at least $needed rows between 20 and 80 percent of the swing"
    foreach waveform [::anvil::qa::waveforms_of $model] {
        foreach corner $corners {
            lassign [::anvil::qa::read_wave $context transition_points $waveform $corner $limit] \
                status times values lines
            if {$status eq "finding"} {
                lappend findings $times
                continue
            }
            set start [lindex $values 0]
            set swing [expr {[lindex $values end] - $start}]
            set levels [lsort -real [list [expr {$start + 0.2 * $swing}] [expr {$start + 0.8 * $swing}]]]
            lassign $levels low high
            set count 0
            foreach value $values {
                if {$value > $low && $value < $high} {
                    incr count
                }
            }
            if {$count >= $needed} {
                continue
            }
            lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] transition_points \
                [::anvil::qa::wave_keyword $waveform] \
                "$count rows between [::anvil::qa::file_volts $low] and [::anvil::qa::file_volts $high]" \
                $limit $corner]
        }
    }
    return $findings
}

# The final value of a V-t table against the DC point where the I-V tables of the state that the
# edge ends in meet the fixture's load line. The state's current into the pin is summed on the pad
# voltage, and the pad voltage at which it equals (V_fixture - V)/R_fixture is found by bisection
# over the span of the driver table. A clamp swept only over the side where it conducts is held at
# its end value beyond its span, where it carries its leakage.
#
# C_fixture, L_fixture, L_dut and C_dut carry no DC current and are left out. R_dut in series
# moves the DC point by its drop, and which side of it the table is taken on is not known to us,
# so a table with R_dut other than zero is reported as not judged.
proc ::anvil::qa::rule::load_line_end_point {model context} {
    namespace upvar ::anvil::qa corners corners end_point_warning warning end_point_error error
    set findings {}
    set limit "within [::anvil::qa::percent $warning] of the swing, ERROR past [::anvil::qa::percent $error]"
    foreach waveform [::anvil::qa::waveforms_of $model] {
        set keyword [::anvil::qa::wave_keyword $waveform]
        lassign [dict get {Rising {Pullup enabled-high} Falling {Pulldown enabled-low}} [dict get $waveform edge]] \
            driver state

        # tables and fixture the DC point needs
        if {[::anvil::qa::iv_table $model $driver] eq ""} {
            lappend findings [::anvil::qa::wave_not_judged $context load_line_end_point $waveform "" \
                "the model has no [::anvil::qa::bracketed $driver] for its $state state" $limit]
            continue
        }
        set r_dut [::anvil::ibis::get $waveform r_dut 0]
        if {![string is double -strict $r_dut] || $r_dut != 0} {
            lappend findings [::anvil::qa::wave_not_judged $context load_line_end_point $waveform "" \
                "R_dut = $r_dut ohm in series moves the DC point by its drop" $limit]
            continue
        }
        set r_fixture [::anvil::ibis::get $waveform r_fixture]
        if {![string is double -strict $r_fixture] || $r_fixture <= 0} {
            lappend findings [::anvil::qa::wave_not_judged $context load_line_end_point $waveform "" \
                "no positive R_fixture" $limit]
            continue
        }

        foreach corner $corners {
            lassign [::anvil::qa::read_wave $context load_line_end_point $waveform $corner $limit] \
                status times values lines
            if {$status eq "finding"} {
                lappend findings $times
                continue
            }
            lassign [::anvil::qa::state_end_point $model $context [dict get $waveform edge] $corner \
                $r_fixture [::anvil::qa::fixture_volts $waveform $corner]] solved point
            if {$solved ne "ok"} {
                lappend findings [::anvil::qa::wave_not_judged $context load_line_end_point $waveform $corner \
                    $point $limit]
                continue
            }
            set final [lindex $values end]
            set swing [expr {$final - [lindex $values 0]}]
            set apart [expr {abs($final - $point) / abs($swing)}]
            if {$apart <= $warning} {
                continue
            }
            set finding [::anvil::qa::model_finding $context [lindex $lines end] load_line_end_point $keyword \
                "ends at [::anvil::qa::file_volts $final], the $state state meets the load line at [::anvil::qa::file_volts $point], [::anvil::qa::percent $apart] of the swing" \
                $limit $corner]
            if {$apart <= $error} {
                dict set finding severity WARNING
            }
            lappend findings $finding
        }
    }
    return $findings
}

# The V_fixture of one column, V_fixture_min and V_fixture_max where they are given
proc ::anvil::qa::fixture_volts {waveform corner} {
    if {$corner ne "typ" && [dict exists $waveform v_fixture_$corner]} {
        set value [dict get $waveform v_fixture_$corner]
        if {![string equal -nocase $value NA]} {
            return $value
        }
    }
    dict get $waveform v_fixture
}

# Where the enabled driver of an edge (the pullup for Rising, the pulldown for Falling) and both
# clamps carry the fixture's current into the pin, as {ok VOLTS} or {error REASON}. The
# load-line rule and the Vmeas-crossing rule both take their end point from here.
proc ::anvil::qa::state_end_point {model context edge corner r_fixture v_fixture} {
    variable clamp_keywords
    lassign [dict get {Rising {Pullup enabled-high} Falling {Pulldown enabled-low}} $edge] driver state
    if {[iv_table $model $driver] eq ""} {
        return [list error "the model has no [bracketed $driver] for its $state state"]
    }
    if {![string is double -strict $r_fixture] || $r_fixture <= 0} {
        return [list error "no positive R_fixture"]
    }

    # each table of the state on the pad voltage
    set columns {}
    set unread {}
    foreach keyword [linsert $clamp_keywords 0 $driver] {
        set table [iv_table $model $keyword]
        if {$table eq ""} {
            continue
        }
        lassign [table_points $table $corner] status xs ys lines
        if {$status eq "error"} {
            lappend unread "[bracketed $keyword] $xs"
            continue
        }
        lappend columns [lrange [pad_column $context $keyword $corner $xs $ys $lines] 0 1]
    }
    if {[llength $unread] > 0} {
        return [list error "the $state state cannot be summed, [join $unread {, }]"]
    }

    lassign [load_line_point $columns $v_fixture $r_fixture] status point
    if {$status ne "ok"} {
        return [list error "the load line to [file_volts $v_fixture] through [format %g $r_fixture] ohm $point"]
    }
    list ok $point
}

# The pad voltage at which the summed current into the pin equals the fixture's current, as
# {ok VOLTS} or {error REASON}. The first column is the driver, whose span is searched.
proc ::anvil::qa::load_line_point {columns v_fixture r_fixture} {
    set low [lindex $columns 0 0 0]
    set high [lindex $columns 0 0 end]
    set f_low [load_line_excess $columns $v_fixture $r_fixture $low]
    set f_high [load_line_excess $columns $v_fixture $r_fixture $high]
    if {$f_low == 0} {
        return [list ok $low]
    }
    if {$f_high == 0} {
        return [list ok $high]
    }
    if {($f_low > 0) == ($f_high > 0)} {
        return [list error "does not meet the state's current between [file_volts $low] and [file_volts $high] of the pad"]
    }
    for {set step 0} {$step < 200 && $high - $low > 1e-12} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set f_middle [load_line_excess $columns $v_fixture $r_fixture $middle]
        if {($f_middle > 0) == ($f_low > 0)} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    list ok [expr {($low + $high) / 2.0}]
}

# The state's current into the pin less the fixture's current into it, at one pad voltage
proc ::anvil::qa::load_line_excess {columns v_fixture r_fixture pad} {
    set total [expr {-($v_fixture - $pad) / double($r_fixture)}]
    foreach column $columns {
        lassign $column pads currents
        if {$pad <= [lindex $pads 0]} {
            set current [lindex $currents 0]
        } elseif {$pad >= [lindex $pads end]} {
            set current [lindex $currents end]
        } else {
            set current [value_at $pads $currents $pad]
        }
        set total [expr {$total + $current}]
    }
    return $total
}

# The change of the value over the last tenth of the table's time span, the value at its start
# interpolated between rows
proc ::anvil::qa::rule::flat_end_slope {model context} {
    namespace upvar ::anvil::qa corners corners flat_end_fraction fraction
    set findings {}
    set limit "a change of at most [::anvil::qa::percent $fraction] of the swing over the last 10 percent of the time"
    foreach waveform [::anvil::qa::waveforms_of $model] {
        foreach corner $corners {
            lassign [::anvil::qa::read_wave $context flat_end_slope $waveform $corner $limit] \
                status times values lines
            if {$status eq "finding"} {
                lappend findings $times
                continue
            }
            set swing [expr {[lindex $values end] - [lindex $values 0]}]
            set from [expr {[lindex $times end] - 0.1 * ([lindex $times end] - [lindex $times 0])}]
            set change [expr {[lindex $values end] - [::anvil::qa::value_at $times $values $from]}]
            if {abs($change) <= $fraction * abs($swing)} {
                continue
            }
            lappend findings [::anvil::qa::model_finding $context [lindex $lines end] flat_end_slope \
                [::anvil::qa::wave_keyword $waveform] \
                "[::anvil::qa::file_volts $change] from [::anvil::qa::nanoseconds $from] to the end, [::anvil::qa::percent [expr {abs($change / $swing)}]] of the swing" \
                $limit $corner]
        }
    }
    return $findings
}

# The final value less the first must have the sign of the edge, and a column without a swing
# is a finding of its own
proc ::anvil::qa::rule::direction {model context} {
    namespace upvar ::anvil::qa corners corners
    set findings {}
    foreach waveform [::anvil::qa::waveforms_of $model] {
        set edge [dict get $waveform edge]
        set limit [expr {$edge eq "Rising" ? "a final value above the first" : "a final value below the first"}]
        foreach corner $corners {
            lassign [::anvil::qa::read_wave $context direction $waveform $corner $limit 0] \
                status times values lines
            if {$status eq "finding"} {
                lappend findings $times
                continue
            }
            set first [lindex $values 0]
            set final [lindex $values end]
            set wanted [expr {$edge eq "Rising" ? 1 : -1}]
            set sign [::anvil::qa::sign [expr {$final - $first}]]
            if {$sign == $wanted} {
                continue
            }
            if {$sign == 0} {
                set measured "no swing, it starts and ends at [::anvil::qa::file_volts $first]"
            } else {
                set measured "[expr {$sign > 0 ? "rises" : "falls"}] from [::anvil::qa::file_volts $first] to [::anvil::qa::file_volts $final]"
            }
            lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] direction \
                [::anvil::qa::wave_keyword $waveform] $measured $limit $corner]
        }
    }
    return $findings
}

# The time from entering a band around the final value for good to the end of the table. The
# band is 1 percent of the swing and not of the final value, since a table ending at 0 V would
# have no band at all. The entry is interpolated between the last row outside the band and the
# row after it, which is named.
proc ::anvil::qa::rule::settling {model context} {
    namespace upvar ::anvil::qa corners corners settling_band band_fraction settled_fraction settled_fraction
    set findings {}
    set limit "settled within [::anvil::qa::percent $band_fraction] of the swing for the last [::anvil::qa::percent $settled_fraction] of the time"
    foreach waveform [::anvil::qa::waveforms_of $model] {
        foreach corner $corners {
            lassign [::anvil::qa::read_wave $context settling $waveform $corner $limit] \
                status times values lines
            if {$status eq "finding"} {
                lappend findings $times
                continue
            }
            set final [lindex $values end]
            set band [expr {$band_fraction * abs($final - [lindex $values 0])}]

            # the last row outside the band, which the first row always is
            for {set index [expr {[llength $values] - 2}]} {$index > 0} {incr index -1} {
                if {abs([lindex $values $index] - $final) > $band} {
                    break
                }
            }
            set outside [lindex $values $index]
            set inside [lindex $values $index+1]
            set edge [expr {$final + ($outside > $final ? $band : -$band)}]
            set before [lindex $times $index]
            set entry [expr {$before + ([lindex $times $index+1] - $before) * ($edge - $outside) / double($inside - $outside)}]

            set span [expr {[lindex $times end] - [lindex $times 0]}]
            set settled [expr {[lindex $times end] - $entry}]
            if {$settled >= $settled_fraction * $span} {
                continue
            }
            lappend findings [::anvil::qa::model_finding $context [lindex $lines $index+1] settling \
                [::anvil::qa::wave_keyword $waveform] \
                "settles at [::anvil::qa::nanoseconds $entry], [::anvil::qa::percent [expr {$settled / $span}]] of the time before the end" \
                $limit $corner]
        }
    }
    return $findings
}

# Every V-t table of a model starts at the same time. The start that most tables share is taken
# as the model's, the first table's on a tie, and each table that differs from it is named.
proc ::anvil::qa::rule::common_start {model context} {
    namespace upvar ::anvil::qa start_tolerance tolerance
    set waveforms [::anvil::qa::waveforms_of $model]
    set starts {}
    foreach waveform $waveforms {
        set rows [dict get $waveform rows]
        lappend starts [expr {[llength $rows] > 0 ? [lindex $rows 0 0] : ""}]
    }

    # the start most tables share
    set best ""
    set best_count 0
    foreach start $starts {
        if {$start eq ""} {
            continue
        }
        set count 0
        foreach other $starts {
            if {$other ne "" && abs($other - $start) <= $tolerance} {
                incr count
            }
        }
        if {$count > $best_count} {
            set best $start
            set best_count $count
        }
    }

    set findings {}
    set limit "the start of the model's other V-t tables within 1e-15s"
    foreach waveform $waveforms start $starts {
        if {$start eq ""} {
            lappend findings [::anvil::qa::wave_not_judged $context common_start $waveform "" "the table has no rows" $limit]
        } elseif {abs($start - $best) > $tolerance} {
            lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] common_start \
                [::anvil::qa::wave_keyword $waveform] \
                "starts at [::anvil::qa::nanoseconds $start], [expr {$best_count == 1 ? "the first table" : "$best_count tables"}] at [::anvil::qa::nanoseconds $best]" \
                $limit]
        }
    }
    return $findings
}

# [Ramp] against the V-t table that it was measured on: R_fixture equal to R_load, V_fixture at
# 0 V for the rising edge and at the column's Vcc for the falling one, as our extraction takes it.
# The table's slew is 60 percent of its swing over its 20 to 80 percent edge time. A model without
# V-t tables has nothing to compare and is passed.
proc ::anvil::qa::rule::ramp_consistency {model context} {
    namespace upvar ::anvil::qa corners corners ramp_tolerance tolerance default_r_load default_r_load
    set waveforms [::anvil::qa::waveforms_of $model]
    if {[llength $waveforms] == 0} {
        return {}
    }
    set limit "within [::anvil::qa::percent $tolerance] of the \[Ramp\] slew"
    if {![dict exists $model ramp]} {
        return [list [::anvil::qa::model_finding $context [dict get $model line] ramp_consistency \
            {[Ramp]} "not judged: no \[Ramp\] in a model with V-t tables" $limit]]
    }
    set ramp [dict get $model ramp]

    # R_load, 50 ohm when not given
    set r_load $default_r_load
    if {[dict exists $ramp r_load]} {
        set r_load [dict get $ramp r_load]
    } elseif {[dict exists $ramp lines r_load]} {
        return [list [::anvil::qa::model_finding $context [dict get $ramp lines r_load] ramp_consistency \
            R_load "not judged: no R_load that could be read" $limit]]
    }

    set findings {}
    foreach edge {r f} table_edge {Rising Falling} {
        set name dV/dt_$edge
        if {![dict exists $ramp dv_$edge] || ![dict exists $ramp dt_$edge]} {
            lappend findings [::anvil::qa::model_finding $context [dict get $ramp line] ramp_consistency $name \
                "not judged: no $name that could be read" $limit]
            continue
        }
        set line [dict get $ramp lines dv/dt_$edge]
        set unmatched {}
        foreach corner $corners {
            set target [expr {$edge eq "r" ? 0.0 : [dict get $context references $corner Pullup]}]
            set waveform [::anvil::qa::ramp_waveform $waveforms $table_edge $r_load $corner $target]
            if {$waveform eq ""} {
                lappend unmatched "[dict get $::anvil::qa::corner_titles $corner] [::anvil::qa::file_volts $target]"
                continue
            }
            lassign [::anvil::qa::ramp_slew $ramp $edge $corner] status ramp_value
            if {$status ne "ok"} {
                if {[string first [::anvil::qa::column_title $corner] $ramp_value] < 0} {
                    set ramp_value "[::anvil::qa::column_title $corner], $ramp_value"
                }
                lappend findings [::anvil::qa::model_finding $context $line ramp_consistency $name \
                    "not judged: $ramp_value" $limit $corner]
                continue
            }
            lassign [::anvil::qa::read_wave $context ramp_consistency $waveform $corner $limit] \
                status times values lines
            if {$status eq "finding"} {
                lappend findings $times
                continue
            }
            lassign [::anvil::qa::edge_time $waveform $corner] status edge_time
            if {$status ne "ok" || $edge_time <= 0} {
                lappend findings [::anvil::qa::wave_not_judged $context ramp_consistency $waveform $corner \
                    "no 20 to 80 percent edge" $limit]
                continue
            }
            set table_value [expr {0.6 * abs([lindex $values end] - [lindex $values 0]) / $edge_time}]
            set apart [expr {abs($table_value - $ramp_value) / $ramp_value}]
            if {$apart <= $tolerance} {
                continue
            }
            lappend findings [::anvil::qa::model_finding $context $line ramp_consistency $name \
                "[::anvil::qa::slew $ramp_value] against [::anvil::qa::slew $table_value] of the table at line [dict get $waveform line], [::anvil::qa::percent $apart] apart" \
                $limit $corner]
        }
        if {[llength $unmatched] > 0} {
            lappend findings [::anvil::qa::model_finding $context $line ramp_consistency $name \
                "not judged: no \[$table_edge Waveform\] into R_load = [format %g $r_load] ohm with V_fixture at [join $unmatched {, }]" \
                "a V-t table of the \[Ramp\] fixture in every column"]
        }
    }
    return $findings
}

# The first table of an edge whose fixture is R_load to the given V_fixture in one column
proc ::anvil::qa::ramp_waveform {waveforms edge r_load corner target} {
    foreach waveform $waveforms {
        if {[dict get $waveform edge] ne $edge} {
            continue
        }
        set r_fixture [::anvil::ibis::get $waveform r_fixture]
        if {![string is double -strict $r_fixture] || abs($r_fixture - $r_load) > 1e-9 * $r_load} {
            continue
        }
        set v_fixture [fixture_volts $waveform $corner]
        if {[string is double -strict $v_fixture] && abs($v_fixture - $target) <= 1e-6} {
            return $waveform
        }
    }
    return ""
}
