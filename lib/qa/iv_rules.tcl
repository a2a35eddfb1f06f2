# The six I-V table rules of the validation method (JEDEX 2004 IBIS Workshop, "Common Problems",
# the pullup, pulldown and clamp tables). Each rule judges every column of a model against that
# column's own references. A column that a rule cannot read gives a finding that says why, and
# values outside a column's span are never extrapolated.

namespace eval ::anvil::qa {

    # the driver tables that each model type must carry
    variable needed_tables {
        output {Pulldown Pullup} i/o {Pulldown Pullup} 3-state {Pulldown Pullup}
        output_ecl {Pulldown Pullup} i/o_ecl {Pulldown Pullup} 3-state_ecl {Pulldown Pullup}
        output_diff {Pulldown Pullup} i/o_diff {Pulldown Pullup} 3-state_diff {Pulldown Pullup}
        open_drain Pulldown i/o_open_drain Pulldown open_sink Pulldown i/o_open_sink Pulldown
        open_source Pullup i/o_open_source Pullup
    }

    # model types that carry no I-V tables, and those that are never disabled
    variable tableless_types {series series_switch}
    variable driving_types {output output_ecl output_diff}

    variable clamp_keywords {{GND Clamp} {POWER Clamp}}
    variable corners {typ min max}

    # the span of each table's own axis in Vcc, and its name
    variable coverage_spans {
        Pulldown {-1 2 "-Vcc to 2Vcc"} Pullup {-1 2 "-Vcc to 2Vcc"}
        {GND Clamp} {-1 1 "-Vcc to Vcc"} {POWER Clamp} {-1 0 "-Vcc to 0V"}
    }

    # the limits of the architecture's QA rules table
    variable coverage_tolerance 1e-3
    variable zero_fraction 1e-3
    variable clamp_limit 100.0
    variable twice_ratio 0.5
}

namespace eval ::anvil::qa::rule {}

# Volts and amperes with the digits that a file usually gives
proc ::anvil::qa::file_volts {value} {
    return [format %.6g $value]V
}

proc ::anvil::qa::file_amps {value} {
    return [format %.6g $value]A
}

proc ::anvil::qa::bracketed {keyword} {
    return "\[$keyword\]"
}

proc ::anvil::qa::column_title {corner} {
    variable corner_titles
    return "[dict get $corner_titles $corner] column"
}

# A finding that a column could not be judged, on the table's keyword line
proc ::anvil::qa::not_judged {context rule table corner reason limit} {
    set keyword [dict get $table keyword]
    set subject "[bracketed $keyword] [column_title $corner],"
    if {[string first [column_title $corner] $reason] >= 0} {
        set subject "[bracketed $keyword],"
    }
    model_finding $context [dict get $table line] $rule [bracketed $keyword] \
        "not judged: $subject $reason" $limit $corner
}

# A column as {ok xs ys lines}, or {finding FINDING} when the rule cannot read it
proc ::anvil::qa::read_column {context rule table corner limit} {
    set points [table_points $table $corner]
    if {[lindex $points 0] eq "error"} {
        return [list finding [not_judged $context $rule $table $corner [lindex $points 1] $limit]]
    }
    return $points
}

# The supply span of a column, or a finding when it is not positive
proc ::anvil::qa::positive_vcc {context rule table corner limit} {
    set vcc [table_vcc $context [dict get $table keyword] $corner]
    if {$vcc <= 0} {
        return [list finding [not_judged $context $rule $table $corner \
            "its supply span is [file_volts $vcc]" $limit]]
    }
    return [list ok $vcc]
}

# A column on the pad voltage, rising. [Pullup] and [POWER Clamp] are written on their reference
# less the pad voltage, so their rows turn round.
proc ::anvil::qa::pad_column {context keyword corner xs ys lines} {
    set reference [dict get $context references $corner $keyword]
    if {$keyword in {Pulldown {GND Clamp}}} {
        return [list [lmap x $xs {expr {$reference + $x}}] $ys $lines]
    }
    list [lreverse [lmap x $xs {expr {$reference - $x}}]] [lreverse $ys] [lreverse $lines]
}

# A column's value at a voltage, or empty outside it. The row's own value is taken at a row voltage,
# since interpolation to the end of a segment loses the last digits to cancellation.
proc ::anvil::qa::value_at {xs ys x} {
    set row [lsearch -exact -real $xs $x]
    if {$row >= 0} {
        return [lindex $ys $row]
    }
    value_inside $xs $ys $x
}

# The line of the row nearest a voltage
proc ::anvil::qa::nearest_line {xs lines x} {
    set best 0
    for {set index 1} {$index < [llength $xs]} {incr index} {
        if {abs([lindex $xs $index] - $x) < abs([lindex $xs $best] - $x)} {
            set best $index
        }
    }
    return [lindex $lines $best]
}

proc ::anvil::qa::sign {value} {
    expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}
}

# Each driver table spans -Vcc to 2Vcc in its own axis, and each clamp only its half. We hold
# [GND Clamp] to -Vcc to Vcc and [POWER Clamp] to -Vcc to 0 of its own axis, which is Vcc to 2Vcc
# of the pad, because the validation method draws each clamp over the side where it conducts.
# An end may fall short by 1 mV, the rounding of a written sweep. A table that the model type
# needs and does not have is a finding on the model.
proc ::anvil::qa::rule::coverage {model context} {
    namespace upvar ::anvil::qa needed_tables needed tableless_types tableless \
        corners corners coverage_spans spans coverage_tolerance tolerance
    set type [string tolower [::anvil::ibis::get $model model_type]]
    set tables [::anvil::ibis::get $model iv]
    set findings {}

    # no tables at all
    if {[llength $tables] == 0} {
        if {$type in $tableless} {
            return {}
        }
        return [list [::anvil::qa::model_finding $context [dict get $model line] coverage \
            "\[Model\] [dict get $model name]" "no I-V tables" "the I-V tables of its model type"]]
    }

    # tables the model type needs
    foreach keyword [expr {[dict exists $needed $type] ? [dict get $needed $type] : {}}] {
        if {[::anvil::qa::iv_table $model $keyword] eq ""} {
            lappend findings [::anvil::qa::model_finding $context [dict get $model line] coverage \
                [::anvil::qa::bracketed $keyword] "no [::anvil::qa::bracketed $keyword]" \
                "a [::anvil::qa::bracketed $keyword] table for Model_type [dict get $model model_type]"]
        }
    }

    foreach table $tables {
        set keyword [dict get $table keyword]
        lassign [dict get $spans $keyword] low_factor high_factor span
        foreach corner $corners {
            lassign [::anvil::qa::positive_vcc $context coverage $table $corner $span] status vcc
            if {$status eq "finding"} {
                lappend findings $vcc
                continue
            }
            set low [expr {$low_factor * $vcc}]
            set high [expr {$high_factor * $vcc}]
            set limit "$span, [::anvil::qa::file_volts $low] to [::anvil::qa::file_volts $high] within 1mV"
            lassign [::anvil::qa::read_column $context coverage $table $corner $limit] status xs ys lines
            if {$status eq "finding"} {
                lappend findings $xs
                continue
            }

            # the row at the short end, or the keyword when both ends are short
            set short_low [expr {[lindex $xs 0] > $low + $tolerance}]
            set short_high [expr {[lindex $xs end] < $high - $tolerance}]
            if {!$short_low && !$short_high} {
                continue
            }
            if {$short_low && $short_high} {
                set line [dict get $table line]
            } elseif {$short_low} {
                set line [lindex $lines 0]
            } else {
                set line [lindex $lines end]
            }
            lappend findings [::anvil::qa::model_finding $context $line coverage \
                [::anvil::qa::bracketed $keyword] \
                "[::anvil::qa::file_volts [lindex $xs 0]] to [::anvil::qa::file_volts [lindex $xs end]]" \
                $limit $corner]
        }
    }
    return $findings
}

# The current of [Pullup] and [Pulldown] at 0 V of their own axis, held to the larger of the
# current floor and 0.1% of the column's largest current. Between rows the current is
# interpolated, and the nearest row is named.
proc ::anvil::qa::rule::zero_at_reference {model context} {
    namespace upvar ::anvil::qa corners corners zero_fraction fraction current_floor floor
    set findings {}
    foreach keyword {Pulldown Pullup} {
        set table [::anvil::qa::iv_table $model $keyword]
        if {$table eq ""} {
            continue
        }
        foreach corner $corners {
            set limit "the larger of 1uA and 0.1% of the column's largest current"
            lassign [::anvil::qa::read_column $context zero_at_reference $table $corner $limit] status xs ys lines
            if {$status eq "finding"} {
                lappend findings $xs
                continue
            }
            set current [::anvil::qa::value_at $xs $ys 0.0]
            if {$current eq ""} {
                lappend findings [::anvil::qa::not_judged $context zero_at_reference $table $corner \
                    "0V is outside its span of [::anvil::qa::file_volts [lindex $xs 0]] to [::anvil::qa::file_volts [lindex $xs end]]" \
                    $limit]
                continue
            }
            set largest [tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]
            set allowed [expr {max($floor, $fraction * $largest)}]
            if {abs($current) <= $allowed} {
                continue
            }
            lappend findings [::anvil::qa::model_finding $context [::anvil::qa::nearest_line $xs $lines 0.0] \
                zero_at_reference [::anvil::qa::bracketed $keyword] "[::anvil::qa::file_amps $current] at 0V" \
                "[::anvil::qa::file_amps $allowed] in size, the larger of 1uA and 0.1% of [::anvil::qa::file_amps $largest]" \
                $corner]
        }
    }
    return $findings
}

# The total current of each state as the pad voltage rises, as the validation method sums it:
# I_dn with the pulldown on, I_up with the pullup on, I_rcvr with both off. The sum is taken at
# every row voltage of the summed tables inside the range that all of them cover, since no table
# is extrapolated and no current is assumed where a table has none. A state whose tables share
# less than two voltages is not judged, and says so. The fall is named on the row of the table
# that falls most over that step.
proc ::anvil::qa::rule::monotonic {model context} {
    namespace upvar ::anvil::qa corners corners clamp_keywords clamp_keywords \
        driving_types driving current_floor floor
    set clamps {}
    foreach keyword $clamp_keywords {
        if {[::anvil::qa::iv_table $model $keyword] ne ""} {
            lappend clamps $keyword
        }
    }

    # the states the model has
    set states {}
    foreach {state driver} {I_dn Pulldown I_up Pullup} {
        if {[::anvil::qa::iv_table $model $driver] ne ""} {
            lappend states $state [linsert $clamps end $driver]
        }
    }
    set type [string tolower [::anvil::ibis::get $model model_type]]
    if {[llength $clamps] > 0 && $type ni $driving} {
        lappend states I_rcvr $clamps
    }

    set findings {}
    set limit "a fall of at most 1uA between neighbouring points"
    foreach {state keywords} $states {
        foreach corner $corners {

            # each table on the pad voltage
            set columns {}
            set unread {}
            foreach keyword $keywords {
                set table [::anvil::qa::iv_table $model $keyword]
                lassign [::anvil::qa::table_points $table $corner] status xs ys lines
                if {$status eq "error"} {
                    lappend unread [::anvil::qa::not_judged $context monotonic $table $corner \
                        "$xs, so $state is not summed" $limit]
                    continue
                }
                dict set columns $keyword [::anvil::qa::pad_column $context $keyword $corner $xs $ys $lines]
            }
            if {[llength $unread] > 0} {
                lappend findings {*}$unread
                continue
            }

            # the common range and its row voltages
            set low [tcl::mathfunc::max {*}[lmap {keyword column} $columns {lindex $column 0 0}]]
            set high [tcl::mathfunc::min {*}[lmap {keyword column} $columns {lindex $column 0 end}]]
            set voltages {}
            dict for {keyword column} $columns {
                foreach v [lindex $column 0] {
                    if {$v >= $low && $v <= $high} {
                        lappend voltages $v
                    }
                }
            }
            set voltages [lsort -real -unique $voltages]
            if {[llength $voltages] < 2} {
                set spans [lmap {keyword column} $columns {
                    string cat "[::anvil::qa::bracketed $keyword] [::anvil::qa::file_volts [lindex $column 0 0]] to [::anvil::qa::file_volts [lindex $column 0 end]]"
                }]
                lappend findings [::anvil::qa::model_finding $context [dict get $model line] monotonic \
                    "\[Model\] [dict get $model name]" \
                    "not judged: $state [::anvil::qa::column_title $corner], its tables share no range of the pad voltage ([join $spans {, }])" \
                    $limit $corner]
                continue
            }

            # the first fall
            set totals [lmap v $voltages {
                tcl::mathop::+ {*}[lmap {keyword column} $columns {
                    ::anvil::qa::value_at [lindex $column 0] [lindex $column 1] $v
                }]
            }]
            for {set index 0} {$index < [llength $voltages] - 1} {incr index} {
                set fall [expr {[lindex $totals $index] - [lindex $totals $index+1]}]
                if {$fall > $floor} {
                    break
                }
            }
            if {$index == [llength $voltages] - 1} {
                continue
            }

            # the table that falls most there, and its row that starts the fall
            set start [lindex $voltages $index]
            set end [lindex $voltages $index+1]
            set culprit ""
            dict for {keyword column} $columns {
                lassign $column pads ys lines
                set drop [expr {[::anvil::qa::value_at $pads $ys $start] - [::anvil::qa::value_at $pads $ys $end]}]
                if {$culprit eq "" || $drop > $largest_drop} {
                    set culprit $keyword
                    set largest_drop $drop
                    set row [lsearch -real -sorted -bisect $pads $start]
                    set line [lindex $lines $row]
                }
            }
            lappend findings [::anvil::qa::model_finding $context $line monotonic \
                [::anvil::qa::bracketed $culprit] \
                "$state falls [::anvil::qa::file_amps $fall] from [::anvil::qa::file_volts $start] to [::anvil::qa::file_volts $end] of the pad" \
                $limit $corner]
        }
    }
    return $findings
}

# The largest current of each clamp column, at the first row that carries it
proc ::anvil::qa::rule::absurd_clamp {model context} {
    namespace upvar ::anvil::qa corners corners clamp_keywords clamp_keywords clamp_limit clamp_limit
    set findings {}
    set limit "[::anvil::qa::file_amps $clamp_limit] in size"
    foreach keyword $clamp_keywords {
        set table [::anvil::qa::iv_table $model $keyword]
        if {$table eq ""} {
            continue
        }
        foreach corner $corners {
            lassign [::anvil::qa::read_column $context absurd_clamp $table $corner $limit] status xs ys lines
            if {$status eq "finding"} {
                lappend findings $xs
                continue
            }
            set worst 0
            for {set index 1} {$index < [llength $ys]} {incr index} {
                if {abs([lindex $ys $index]) > abs([lindex $ys $worst])} {
                    set worst $index
                }
            }
            set current [lindex $ys $worst]
            if {abs($current) <= $clamp_limit} {
                continue
            }
            lappend findings [::anvil::qa::model_finding $context [lindex $lines $worst] absurd_clamp \
                [::anvil::qa::bracketed $keyword] \
                "[::anvil::qa::file_amps $current] at [::anvil::qa::file_volts [lindex $xs $worst]]" $limit $corner]
        }
    }
    return $findings
}

# A driver table that still holds the clamp current: at -Vcc of its own axis, where the clamp on
# its side conducts hard, the driver's current must be below half the clamp's. Each table is read
# at -Vcc of its own axis with its own supply span, which is pad voltage -Vcc for [Pulldown] and
# 2Vcc for [Pullup] with the usual references. A clamp that carries no more than the current floor
# there holds nothing to count twice, and is passed.
proc ::anvil::qa::rule::clamp_counted_twice {model context} {
    namespace upvar ::anvil::qa corners corners twice_ratio twice_ratio current_floor floor
    set findings {}
    foreach {driver clamp} {Pulldown {GND Clamp} Pullup {POWER Clamp}} {
        set tables [list [::anvil::qa::iv_table $model $driver] [::anvil::qa::iv_table $model $clamp]]
        if {"" in $tables} {
            continue
        }
        set limit "below [format %g $twice_ratio], the driver's current over the clamp's at -Vcc"
        foreach corner $corners {
            set currents {}
            set driver_points {}
            foreach table $tables {
                lassign [::anvil::qa::positive_vcc $context clamp_counted_twice $table $corner $limit] status vcc
                if {$status eq "finding"} {
                    lappend findings $vcc
                    break
                }
                lassign [::anvil::qa::read_column $context clamp_counted_twice $table $corner $limit] status xs ys lines
                if {$status eq "finding"} {
                    lappend findings $xs
                    break
                }
                set current [::anvil::qa::value_at $xs $ys -$vcc]
                if {$current eq ""} {
                    lappend findings [::anvil::qa::not_judged $context clamp_counted_twice $table $corner \
                        "-Vcc = [::anvil::qa::file_volts -$vcc] is outside its span of [::anvil::qa::file_volts [lindex $xs 0]] to [::anvil::qa::file_volts [lindex $xs end]]" \
                        $limit]
                    break
                }
                lappend currents $current
                if {$driver_points eq ""} {
                    set driver_points [list $xs $lines -$vcc]
                }
            }
            if {[llength $currents] < 2} {
                continue
            }
            lassign $currents driver_current clamp_current
            if {abs($clamp_current) <= $floor} {
                continue
            }
            set ratio [expr {abs($driver_current) / abs($clamp_current)}]
            if {$ratio < $twice_ratio} {
                continue
            }
            lassign $driver_points xs lines at
            lappend findings [::anvil::qa::model_finding $context [::anvil::qa::nearest_line $xs $lines $at] \
                clamp_counted_twice [::anvil::qa::bracketed $driver] \
                "[format %.4g $ratio], [::anvil::qa::file_amps $driver_current] against [::anvil::qa::bracketed $clamp] [::anvil::qa::file_amps $clamp_current] at [::anvil::qa::file_volts $at]" \
                $limit $corner]
        }
    }
    return $findings
}

# Beyond the rail of a driver (below its reference for [Pulldown], above it for [Pullup]), wherever
# the clamp of that rail carries more than the current floor, the driver's current must have the
# clamp's sign and be no larger in size than the total of driver and both clamps. The rows of the
# driver table are judged in order, and the first at fault is named. Rows outside the span of the
# rail's clamp are not judged. The other clamp is taken as carrying nothing outside its span, since
# beyond this rail it is on the side where it does not conduct, which coverage lets it leave out.
# A driver current of exactly zero has not the clamp's sign, since the driver conducts there.
proc ::anvil::qa::rule::clamp_subtracted_wrongly {model context} {
    namespace upvar ::anvil::qa corners corners clamp_keywords clamp_keywords current_floor floor
    set findings {}
    set limit "the clamp's sign, and no larger in size than the driver and both clamps together"
    foreach {driver rail_clamp} {Pulldown {GND Clamp} Pullup {POWER Clamp}} {
        set table [::anvil::qa::iv_table $model $driver]
        if {$table eq "" || [::anvil::qa::iv_table $model $rail_clamp] eq ""} {
            continue
        }
        foreach corner $corners {

            # the driver column, and each clamp on the pad voltage
            set unread {}
            lassign [::anvil::qa::read_column $context clamp_subtracted_wrongly $table $corner $limit] status xs ys lines
            if {$status eq "finding"} {
                lappend unread $xs
            }
            set clamps {}
            foreach keyword $clamp_keywords {
                set clamp_table [::anvil::qa::iv_table $model $keyword]
                if {$clamp_table eq ""} {
                    continue
                }
                lassign [::anvil::qa::read_column $context clamp_subtracted_wrongly $clamp_table $corner $limit] \
                    status clamp_xs clamp_ys clamp_lines
                if {$status eq "finding"} {
                    lappend unread $clamp_xs
                    continue
                }
                dict set clamps $keyword [lrange [::anvil::qa::pad_column $context $keyword $corner \
                    $clamp_xs $clamp_ys $clamp_lines] 0 1]
            }
            if {[llength $unread] > 0} {
                foreach finding $unread {
                    if {$finding ni $findings} {
                        lappend findings $finding
                    }
                }
                continue
            }

            # rows beyond the rail, in table order
            set reference [dict get $context references $corner $driver]
            set faults {}
            foreach x $xs current $ys line $lines {
                if {$x >= 0} {
                    continue
                }
                set pad [expr {$driver eq "Pulldown" ? $reference + $x : $reference - $x}]
                set rail_current [::anvil::qa::value_at {*}[dict get $clamps $rail_clamp] $pad]
                if {$rail_current eq "" || abs($rail_current) <= $floor} {
                    continue
                }
                set total [expr {$current + $rail_current}]
                dict for {keyword column} $clamps {
                    set value [::anvil::qa::value_at {*}$column $pad]
                    if {$keyword ne $rail_clamp && $value ne ""} {
                        set total [expr {$total + $value}]
                    }
                }
                if {[::anvil::qa::sign $current] != [::anvil::qa::sign $rail_current]} {
                    lappend faults $line "[::anvil::qa::file_amps $current] against [::anvil::qa::bracketed $rail_clamp] [::anvil::qa::file_amps $rail_current] at [::anvil::qa::file_volts $pad] of the pad"
                } elseif {abs($current) > abs($total)} {
                    lappend faults $line "[::anvil::qa::file_amps $current] beyond the total [::anvil::qa::file_amps $total] at [::anvil::qa::file_volts $pad] of the pad"
                }
            }
            if {[llength $faults] == 0} {
                continue
            }
            set count [expr {[llength $faults] / 2}]
            set measured [lindex $faults 1]
            if {$count > 1} {
                append measured ", first of $count rows"
            }
            lappend findings [::anvil::qa::model_finding $context [lindex $faults 0] clamp_subtracted_wrongly \
                [::anvil::qa::bracketed $driver] $measured $limit $corner]
        }
    }
    return $findings
}
