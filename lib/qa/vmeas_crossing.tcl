# The Vmeas crossing rule of the validation method (JEDEX 2004 IBIS Workshop, "Common Problems",
# the V-t tables). A V-t table whose edge takes the pad across Vmeas must pass it once, in the
# edge's direction. The passages are the band passages that the playback's crossing error uses,
# so a ring-back across Vmeas is a finding and a dwell inside the band is not.

namespace eval ::anvil::qa {
    variable end_point_steps 80
}

namespace eval ::anvil::qa::rule {}

# Each column is judged only where its first value and its load-line end point lie on opposite
# sides of Vmeas, and only where it reaches the far side of the band. Vmeas is [Model Spec] Vmeas
# of the column where the model has it, NA taking the Typ value as simulators read it, and half
# the column's Vcc otherwise. [Model] Vmeas, Vmeas_rising and Vmeas_falling are not read. Where
# the load line meets no I-V table, the column's last value stands for the end point.
proc ::anvil::qa::rule::vmeas_crossing {model context} {
    set findings {}
    foreach waveform [::anvil::ibis::get $model waveforms] {
        set direction [string tolower [dict get $waveform edge]]
        set keyword "\[[dict get $waveform edge] Waveform\]"
        set limit "one $direction passage through the band of\
            [format %g [expr {$::anvil::tables::band_half * 1e3}]]mV on either side of Vmeas and none against it"
        foreach corner {typ min max} {

            # column
            lassign [::anvil::qa::vt_column $waveform $corner] status times values
            if {$status ne "ok"} {
                lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] vmeas_crossing \
                    $keyword "not judged: $times" $limit $corner]
                continue
            }

            # Vmeas and the end point
            lassign [::anvil::qa::vmeas_of $model $context $corner] vmeas source
            set fixture [::anvil::qa::fixture_voltage $waveform $corner]
            lassign [::anvil::qa::vmeas_end_point $model $context $direction $corner \
                [dict get $waveform r_fixture] $fixture] status end
            set stand_in ""
            if {$status ne "ok"} {
                set stand_in ", and the last value [::anvil::qa::volts [lindex $values end]] stands for the\
                    load-line end point, because $end"
                set end [lindex $values end]
            }
            set first [lindex $values 0]
            if {($first - $vmeas) * ($end - $vmeas) >= 0} {
                continue
            }

            # far side of the band
            set far [expr {$end > $vmeas ? 1 : -1}]
            set reached 0
            foreach value $values {
                if {$far * ($value - $vmeas) > $::anvil::tables::band_half} {
                    set reached 1
                    break
                }
            }
            if {!$reached} {
                continue
            }

            # passages
            set passages [::anvil::tables::band_passages $times $values $vmeas]
            set along [llength [lsearch -all -index 1 -exact $passages $direction]]
            if {$along == 1 && [llength $passages] == 1} {
                continue
            }
            set listed [lmap passage $passages {
                string cat "[lindex $passage 1] at [::anvil::qa::nanoseconds [lindex $passage 0]]"
            }]
            set counted [expr {[llength $passages] == 0 ? "no passage" : "[llength $passages]\
                [expr {[llength $passages] == 1 ? "passage" : "passages"}], [join $listed {, }]"}]
            lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] vmeas_crossing $keyword \
                "$counted, of Vmeas [::anvil::qa::volts $vmeas] $source$stand_in" $limit $corner]
        }
    }
    return $findings
}

# One column of a V-t table as {ok times values}, NA rows left out, or {error reason}
proc ::anvil::qa::vt_column {waveform corner} {
    variable corner_columns
    variable corner_titles
    set column [dict get $corner_columns $corner]
    set times {}
    set values {}
    foreach row [dict get $waveform rows] line [dict get $waveform row_lines] {
        set value [lindex $row $column]
        if {$value eq "" || [string equal -nocase $value NA]} {
            continue
        }
        if {[llength $times] > 0 && [lindex $row 0] <= [lindex $times end]} {
            return [list error "the time does not rise at line $line"]
        }
        lappend times [lindex $row 0]
        lappend values $value
    }
    if {[llength $times] < 2} {
        return [list error "fewer than two numbers in the [dict get $corner_titles $corner] column"]
    }
    list ok $times $values
}

# Vmeas of a column and the words that say where it came from
proc ::anvil::qa::vmeas_of {model context corner} {
    variable corner_columns
    if {[dict exists $model model_spec]} {
        set value [corner_value [dict get $model model_spec] vmeas [dict get $corner_columns $corner]]
        if {$value ne ""} {
            return [list $value "of \[Model Spec\]"]
        }
    }
    list [expr {0.5 * [table_vcc $context Pullup $corner]}] "(half of Vcc)"
}

# V_fixture of a column, V_fixture_min and V_fixture_max where they are given
proc ::anvil::qa::fixture_voltage {waveform corner} {
    if {$corner ne "typ" && [dict exists $waveform v_fixture_$corner]} {
        set value [dict get $waveform v_fixture_$corner]
        if {![string equal -nocase $value NA]} {
            return $value
        }
    }
    dict get $waveform v_fixture
}

# The pad voltage where the enabled driver of an edge (the pullup for rising, the pulldown for
# falling) and the clamps carry the fixture's current (V_fixture - V)/R_fixture into the pin, as
# {ok voltage} or {error reason}. Each table is read on its own axis, current positive into the
# pin. The driver table sets the range, which is never extrapolated, and a clamp carries nothing
# outside its own span, since there it is on the side where it does not conduct. The sum falls
# nowhere in a table that the monotonic rule passes, so bisection finds the one root.
proc ::anvil::qa::vmeas_end_point {model context direction corner r_fixture v_fixture} {
    variable end_point_steps
    variable clamp_keywords
    set driver [expr {$direction eq "rising" ? "Pullup" : "Pulldown"}]
    if {[iv_table $model $driver] eq ""} {
        return [list error "the model has no \[$driver\]"]
    }
    if {$r_fixture <= 0} {
        return [list error "R_fixture is [format %g $r_fixture] ohm"]
    }

    # tables on the pad voltage
    set columns {}
    foreach keyword [linsert $clamp_keywords 0 $driver] {
        set table [iv_table $model $keyword]
        if {$table eq ""} {
            continue
        }
        lassign [table_points $table $corner] status xs ys lines
        if {$status eq "error"} {
            return [list error "\[$keyword\] cannot be read, $xs"]
        }
        lappend columns [lrange [pad_column $context $keyword $corner $xs $ys $lines] 0 1]
    }
    set low [lindex $columns 0 0 0]
    set high [lindex $columns 0 0 end]

    # bisection on the pad voltage
    set residual {{columns r_fixture v_fixture v} {
        set current [expr {($v - $v_fixture) / double($r_fixture)}]
        foreach column $columns {
            set value [::anvil::qa::value_at {*}$column $v]
            if {$value ne ""} {
                set current [expr {$current + $value}]
            }
        }
        return $current
    }}
    set at_low [apply $residual $columns $r_fixture $v_fixture $low]
    set at_high [apply $residual $columns $r_fixture $v_fixture $high]
    if {$at_low > 0 || $at_high < 0} {
        return [list error "the load line meets no \[$driver\] current between\
            [file_volts $low] and [file_volts $high] of the pad"]
    }
    for {set step 0} {$step < $end_point_steps} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[apply $residual $columns $r_fixture $v_fixture $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list ok [expr {0.5 * ($low + $high)}]
}
