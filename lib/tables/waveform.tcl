# Waveforms and tables as pairs of lists, x strictly increasing, with linear interpolation.
# Nothing is extrapolated. A point beyond either end is an error, except within a relative
# 1e-12 of the end, which absorbs the rounding of an end time or voltage computed elsewhere.

namespace eval ::anvil::tables {
    variable end_tolerance 1e-12
}

proc ::anvil::tables::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN makes expr raise an error, Inf compares false
    if {[catch {expr {abs(double($value)) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc ::anvil::tables::check_values {values name} {
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
            ::anvil::fail "$name value [list $value] at index $index is not a finite number"
        }
        incr index
    }
}

proc ::anvil::tables::check_waveform {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        ::anvil::fail "waveform has [llength $xs] x values but [llength $ys] y values"
    }
    if {[llength $xs] < 2} {
        ::anvil::fail "waveform has [llength $xs] points, at least 2 are needed"
    }
    check_values $xs x
    check_values $ys y
    check_increasing $xs
}

proc ::anvil::tables::check_increasing {xs} {
    set previous [lindex $xs 0]
    set index 1
    foreach x [lrange $xs 1 end] {
        if {$x <= $previous} {
            ::anvil::fail "x is not strictly increasing at index $index ($previous then $x)"
        }
        set previous $x
        incr index
    }
}

# Returns x, moved onto an end when it lies within the tolerance of it
proc ::anvil::tables::clamp {xs x} {
    variable end_tolerance
    if {![finite $x]} {
        ::anvil::fail "point [list $x] is not a finite number"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set tolerance [expr {$end_tolerance * max(abs($first), abs($last))}]
    if {$x < $first} {
        if {$first - $x > $tolerance} {
            ::anvil::fail "point $x lies before the first x, $first, and is not extrapolated"
        }
        return $first
    }
    if {$x > $last} {
        if {$x - $last > $tolerance} {
            ::anvil::fail "point $x lies after the last x, $last, and is not extrapolated"
        }
        return $last
    }
    return $x
}

# Index i with xs(i) <= x <= xs(i+1) for an x inside the range
proc ::anvil::tables::interval {xs x {hint 0}} {
    set last [expr {[llength $xs] - 2}]

    # the hinted interval and the next one serve a rising sequence of points
    if {$hint >= 0 && $hint <= $last && [lindex $xs $hint] <= $x} {
        if {$x <= [lindex $xs $hint+1]} {
            return $hint
        }
        if {$hint < $last && $x <= [lindex $xs $hint+2]} {
            return [expr {$hint + 1}]
        }
    }

    set low 0
    set high $last
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc ::anvil::tables::value_at {xs ys index x} {
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    if {$x == $x1} {
        return [expr {double($y1)}]
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Checks the whole waveform on every call, so many points go through resample
proc ::anvil::tables::interpolate {xs ys x} {
    check_waveform $xs $ys
    set x [clamp $xs $x]
    return [value_at $xs $ys [interval $xs $x] $x]
}

# Rows {x typ min max}, column 1 to 3
proc ::anvil::tables::table_column {rows column} {
    if {$column ni {1 2 3}} {
        ::anvil::fail "table column must be 1, 2 or 3, not [list $column]"
    }
    set xs {}
    set ys {}
    set index 0
    foreach row $rows {
        if {[llength $row] != 4} {
            ::anvil::fail "table row $index has [llength $row] fields, 4 are needed: [list $row]"
        }
        set value [lindex $row $column]
        if {[string equal -nocase $value NA]} {
            ::anvil::fail "table column $column is NA at row $index (x = [lindex $row 0])"
        }
        lappend xs [lindex $row 0]
        lappend ys $value
        incr index
    }
    check_waveform $xs $ys
    return [list $xs $ys]
}

proc ::anvil::tables::interpolate_table {rows column x} {
    lassign [table_column $rows $column] xs ys
    return [interpolate $xs $ys $x]
}

proc ::anvil::tables::resample {xs ys grid} {
    check_waveform $xs $ys
    check_values $grid grid
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set values {}
    set index 0
    foreach x $grid {
        if {!($x >= $first && $x <= $last)} {
            set x [clamp $xs $x]
        }
        set index [interval $xs $x $index]
        set x0 [lindex $xs $index]
        set x1 [lindex $xs $index+1]
        set y0 [lindex $ys $index]
        set y1 [lindex $ys $index+1]
        if {$x == $x1} {
            lappend values [expr {double($y1)}]
        } else {
            lappend values [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return $values
}

# Largest |a - b| at from, from + step, ... up to to, as {value time}; the earliest wins a tie
proc ::anvil::tables::max_abs_difference {xa ya xb yb from to step} {
    foreach {name value} [list from $from to $to step $step] {
        if {![finite $value]} {
            ::anvil::fail "$name [list $value] is not a finite number"
        }
    }
    if {$step <= 0} {
        ::anvil::fail "step must be positive, not $step"
    }
    if {$to < $from} {
        ::anvil::fail "sample window ends at $to before it starts at $from"
    }

    # a window that is a whole number of steps must not lose its last sample to rounding
    set count [expr {int(floor(($to - $from) / $step * (1.0 + 1e-12))) + 1}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {min($from + $k * $step, double($to))}]
    }

    set largest -1.0
    set when $from
    foreach time $times a [resample $xa $ya $times] b [resample $xb $yb $times] {
        set difference [expr {abs($a - $b)}]
        if {$difference > $largest} {
            set largest $difference
            set when $time
        }
    }
    return [list $largest $when]
}

# Mean of the up and down ramp, which cancels the C dV/dt current
proc ::anvil::tables::average_two {xs ya yb} {
    check_waveform $xs $ya
    check_waveform $xs $yb
    return [lmap a $ya b $yb {expr {0.5 * ($a + $b)}}]
}

# A down ramp, x strictly decreasing, as {xs ys} in increasing x
proc ::anvil::tables::reverse_to_increasing {xs ys} {
    set xs [lreverse $xs]
    set ys [lreverse $ys]
    if {[catch {check_waveform $xs $ys} message]} {
        ::anvil::fail "down ramp: $message after reversal"
    }
    return [list $xs $ys]
}

# Value at x with the end segments extended beyond the table, as ngspice's pwl() reads a
# behavioral table; for the clamp tables of a model, which cover only their own half
proc ::anvil::tables::pwl_value {xs ys x} {
    if {![finite $x]} {
        ::anvil::fail "point [list $x] is not a finite number"
    }
    if {$x >= [lindex $xs 0] && $x <= [lindex $xs end]} {
        return [value_at $xs $ys [interval $xs $x] $x]
    }
    set segment [expr {$x < [lindex $xs 0] ? 0 : [llength $xs] - 2}]
    set x0 [lindex $xs $segment]
    set x1 [lindex $xs $segment+1]
    set y0 [lindex $ys $segment]
    set y1 [lindex $ys $segment+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}
