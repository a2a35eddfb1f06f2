# The corner order rule of the validation method (JEDEX 2004 IBIS Workshop, "Typ, Min, Max"):
# Min holds the weakest current and the slowest edges, Max the strongest and the fastest. It
# compares the driver current at Vcc/2, the edge time of every V-t table and the [Ramp] slew,
# pair by pair, Min against Typ and Typ against Max.

namespace eval ::anvil::qa::rule {}

# The validation method does not say which measure of an edge it orders. We take the time from
# 20 to 80 percent of each column's own swing, from its first to its last value, the span on
# which [Ramp] is defined, and the first crossing of each level, so that a ring-back across a
# level does not stretch the edge.
proc ::anvil::qa::rule::corner_order {model context} {
    set tables {}
    if {[dict exists $model iv]} {
        foreach table [dict get $model iv] {
            if {[dict get $table keyword] in {Pullup Pulldown}} {
                lappend tables $table
            }
        }
    }
    set waveforms [expr {[dict exists $model waveforms] ? [dict get $model waveforms] : {}}]
    set has_ramp [dict exists $model ramp]
    if {[llength $tables] == 0 && [llength $waveforms] == 0 && !$has_ramp} {
        return {}
    }
    set findings {}

    # driver current at Vcc/2
    foreach table $tables {
        set keyword [dict get $table keyword]
        set measures {}
        foreach corner {typ min max} {
            set vcc [::anvil::qa::table_vcc $context $keyword $corner]
            set result [::anvil::qa::current_at_half_vcc $table $corner $vcc]
            lappend findings {*}[::anvil::qa::order_measure $context [dict get $table line] "\[$keyword\]" \
                $corner $result "a current at Vcc/2 in every column" measures]
        }
        lappend findings {*}[::anvil::qa::order_findings $context [dict get $table line] "\[$keyword\]" \
            "|I| at Vcc/2" $measures ::anvil::qa::amps 1]
    }

    # edge time of each V-t table
    foreach waveform $waveforms {
        set keyword "\[[dict get $waveform edge] Waveform\]"
        set measures {}
        foreach corner {typ min max} {
            set result [::anvil::qa::edge_time $waveform $corner]
            lappend findings {*}[::anvil::qa::order_measure $context [dict get $waveform line] $keyword \
                $corner $result "a 20 to 80 percent edge in every column" measures]
        }
        lappend findings {*}[::anvil::qa::order_findings $context [dict get $waveform line] $keyword \
            "edge time" $measures ::anvil::qa::nanoseconds 0]
    }

    # [Ramp] slew of each edge
    if {!$has_ramp} {
        lappend findings [::anvil::qa::model_finding $context [dict get $model line] corner_order \
            {[Ramp]} "no \[Ramp\] in a model with driver or V-t tables" "dV/dt_r and dV/dt_f in every column"]
        return $findings
    }
    set ramp [dict get $model ramp]
    foreach edge {r f} {
        set name dV/dt_$edge
        set key dv/dt_$edge
        if {![dict exists $ramp dv_$edge] || ![dict exists $ramp dt_$edge]} {

            # the reader keeps no part of a ratio that it could not read
            lappend findings [::anvil::qa::model_finding $context [dict get $ramp line] corner_order $name \
                "no $name that could be read" "a positive dV over dt in every column"]
            continue
        }
        set line [dict get $ramp lines $key]
        set measures {}
        foreach corner {typ min max} {
            set result [::anvil::qa::ramp_slew $ramp $edge $corner]
            lappend findings {*}[::anvil::qa::order_measure $context $line $name \
                $corner $result "a positive dV over dt in every column" measures]
        }
        lappend findings {*}[::anvil::qa::order_findings $context $line $name \
            dV/dt $measures ::anvil::qa::slew 1]
    }
    return $findings
}

# Keeps a column's measure, or gives the finding that it could not be measured
proc ::anvil::qa::order_measure {context line keyword corner result limit measures_name} {
    variable corner_titles
    upvar 1 $measures_name measures
    lassign $result status value
    if {$status eq "ok"} {
        dict set measures $corner $value
        return {}
    }
    list [model_finding $context $line corner_order $keyword \
        "[dict get $corner_titles $corner] not judged, $value" $limit $corner]
}

# Findings of the pairs Min against Typ and Typ against Max. A rising measure (current, slew)
# grows from Min to Max, a falling one (edge time) shrinks. An equal pair passes, and a pair
# within 1e-9 of each other counts as equal, because the same edge measured on columns that start
# from different values differs in its last digits.
proc ::anvil::qa::order_findings {context line keyword quantity measures format rising} {
    set findings {}
    if {![dict exists $measures typ]} {
        return $findings
    }
    set typ [dict get $measures typ]
    foreach corner {min max} title {Min Max} {
        if {![dict exists $measures $corner]} {
            continue
        }
        set value [dict get $measures $corner]
        set apart [expr {abs($value - $typ) > 1e-9 * max(abs($value), abs($typ))}]
        set above [expr {$apart && $value > $typ}]
        set below [expr {$apart && $value < $typ}]
        set capped [expr {($corner eq "min") == ($rising == 1)}]
        if {$capped ? $above : $below} {
            set relation [expr {$above ? "above" : "below"}]
            set limit [expr {$above ? "$title at most Typ" : "$title at least Typ"}]
            lappend findings [model_finding $context $line corner_order $keyword \
                "$title $quantity [{*}$format $value] $relation Typ [{*}$format $typ]" $limit $corner]
        }
    }
    return $findings
}

# |I| of a driver table at half the column's Vcc on the table's own axis. NA rows are passed
# over, as a simulator interpolates over them, so a table written on the union of the columns'
# voltage grids is read column by column.
proc ::anvil::qa::current_at_half_vcc {table corner vcc} {
    variable corner_titles
    set points [table_points $table $corner]
    if {[lindex $points 0] eq "error"} {
        return $points
    }
    lassign $points status xs ys
    set half [expr {$vcc / 2.0}]
    set rows [dict get $table rows]
    if {$half < [lindex $rows 0 0] || $half > [lindex $rows end 0]} {
        return [list error "the table does not reach Vcc/2 = [volts $half]"]
    }
    foreach side {below above} outside [list [expr {$half < [lindex $xs 0]}] [expr {$half > [lindex $xs end]}]] {
        if {$outside} {
            return [list error "NA in every row of the [dict get $corner_titles $corner] column $side Vcc/2 = [volts $half]"]
        }
    }
    list ok [expr {abs([value_inside $xs $ys $half])}]
}

# Time from 20 to 80 percent of one column's swing, at the first crossing of each level. NA rows
# inside the table are passed over; the first and last rows give the swing and must hold numbers.
proc ::anvil::qa::edge_time {waveform corner} {
    lassign [wave_points $waveform $corner] status times numbers
    if {$status ne "ok"} {
        return [list error $times]
    }
    set start [lindex $numbers 0]
    set swing [expr {[lindex $numbers end] - $start}]
    if {$swing == 0} {
        return [list error "no swing in the [column_title $corner]"]
    }

    set levels [list [expr {$start + 0.2 * $swing}] [expr {$start + 0.8 * $swing}]]
    set crossings {}
    for {set index 1} {[llength $crossings] < 2} {incr index} {
        set value [lindex $numbers $index]
        set previous [lindex $numbers $index-1]
        while {[llength $crossings] < 2} {
            set level [lindex $levels [llength $crossings]]
            if {($value - $level) * $swing < 0} {
                break
            }
            set before [lindex $times $index-1]
            lappend crossings [expr {$before + ([lindex $times $index] - $before)
                * ($level - $previous) / double($value - $previous)}]
        }
    }
    list ok [expr {[lindex $crossings 1] - [lindex $crossings 0]}]
}

# dV over dt of one [Ramp] edge in one column
proc ::anvil::qa::ramp_slew {ramp edge corner} {
    variable corner_columns
    variable corner_titles
    set index [expr {[dict get $corner_columns $corner] - 1}]
    set rise [lindex [dict get $ramp dv_$edge] $index]
    set time [lindex [dict get $ramp dt_$edge] $index]
    if {[string equal -nocase $rise NA] || [string equal -nocase $time NA]} {
        return [list error "NA in the [dict get $corner_titles $corner] column"]
    }
    if {![string is double -strict $rise] || ![string is double -strict $time] || $rise <= 0 || $time <= 0} {
        return [list error "$rise/$time is not a positive dV over a positive dt"]
    }
    list ok [expr {$rise / $time}]
}

proc ::anvil::qa::nanoseconds {value} {
    return [format %.4g [expr {$value * 1e9}]]ns
}

proc ::anvil::qa::slew {value} {
    return [format %.4g [expr {$value * 1e-9}]]V/ns
}
