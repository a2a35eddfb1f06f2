# A driver model from its runs: clamps from the disabled sweep, pulldown and pullup as the
# enabled sweeps less the disabled one, the identity check, four V-t tables on one time
# grid shared by Typ, Min and Max, [Ramp] and C_comp.

namespace eval ::anvil::extract {
    variable max_vt_rows 1000

    # pulldown plus both clamps must give the enabled sweep within 1 percent; the floor
    # holds rows where the enabled current itself is near zero
    variable identity_share 0.01
    variable identity_floor 1e-6

    # V-t times are rounded to 0.1 ps, so that the written table and every pwl made from
    # it lie on one clean grid
    variable time_quantum 1e-13
}

# Driver table of one state on a shared grid: enabled less disabled, Vcc-referred for the pullup
proc ::anvil::extract::driver_columns {enabled disabled vccs grid referred} {
    set columns [dict create]
    dict for {name curve} $enabled {
        lassign $curve curveGrid current
        lassign [dict get $disabled $name] disabledGrid disabledCurrent
        set vcc [dict get $vccs $name]
        set pads [expr {$referred ? [lmap x $grid {expr {$vcc - $x}}] : $grid}]
        set on [::anvil::tables::resample $curveGrid $current $pads]
        set off [::anvil::tables::resample $disabledGrid $disabledCurrent $pads]
        dict set columns $name [lmap a $on b $off {expr {$a - $b}}]
    }
    return $columns
}

proc ::anvil::extract::driver_tables {enabledHigh enabledLow disabled vccs corners} {
    set highest [::tcl::mathfunc::max {*}[dict values $vccs]]
    set grid [dense_grid -$highest [expr {2 * $highest}]]
    set keep [list 0.0]
    dict for {name vcc} $vccs {
        lappend keep $vcc [expr {-$vcc}] [expr {2 * $vcc}]
    }
    set keep [lsort -real -unique $keep]
    set tables {}
    foreach {keyword enabled referred} [list Pulldown $enabledLow 0 Pullup $enabledHigh 1] {
        set ordered [by_column [driver_columns $enabled $disabled $vccs $grid $referred] $corners]
        lappend tables [dict create keyword $keyword rows [shared_rows $grid $ordered $keep]]
    }
    return $tables
}

# Table value with the end segments extended, as the playback's pwl() reads it
proc ::anvil::extract::table_value {rows column x} {
    lassign [::anvil::tables::table_column $rows $column] xs ys
    return [::anvil::tables::pwl_value $xs $ys $x]
}

# Pulldown plus both clamps against the enabled-low sweep, and pullup plus both clamps
# against the enabled-high sweep, at every row inside each corner's -Vcc to 2Vcc
proc ::anvil::extract::identity_check {tables curves vccs corners} {
    variable identity_share
    variable identity_floor
    set byKeyword [dict create]
    foreach table $tables {
        dict set byKeyword [dict get $table keyword] [dict get $table rows]
    }
    set problems {}
    dict for {name corner} $corners {
        set column [column_index [dict get $corner column]]
        set vcc [dict get $vccs $name]
        foreach {keyword state referred} {Pulldown low 0 Pullup high 1} {
            lassign [dict get $curves $name $state] grid current
            foreach row [dict get $byKeyword $keyword] {
                set x [lindex $row 0]
                set pad [expr {$referred ? $vcc - $x : $x}]
                if {$pad < -$vcc - 1e-9 || $pad > 2 * $vcc + 1e-9} {
                    continue
                }
                set sum [expr {[lindex $row $column] \
                    + [table_value [dict get $byKeyword {GND Clamp}] $column $pad] \
                    + [table_value [dict get $byKeyword {POWER Clamp}] $column [expr {$vcc - $pad}]]}]
                set raw [::anvil::tables::interpolate $grid $current $pad]
                if {abs($sum - $raw) > max($identity_share * abs($raw), $identity_floor)} {
                    lappend problems [format "%s at %s, Vpad %.3f V: tables give %.6g A, the enabled-%s sweep %.6g A" \
                        $keyword $name $pad $sum $state $raw]
                }
            }
        }
    }
    if {[llength $problems] > 0} {
        ::anvil::fail "the driver and clamp tables do not reproduce the enabled sweeps within 1 percent:\n[join [lrange $problems 0 9] \n]"
    }
}

proc ::anvil::extract::column_index {column} {
    return [expr {[lsearch -exact {typ min max} $column] + 1}]
}

proc ::anvil::extract::quantize {time} {
    variable time_quantum
    return [expr {round($time / $time_quantum) * $time_quantum}]
}

# Rows that must be kept: no further apart than a 25th of each table's 20 to 80 percent edge
proc ::anvil::extract::edge_rows {intervals} {
    set rows {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval from to spacing
        set count [expr {max(1, int(ceil(($to - $from) / $spacing)))}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend rows [quantize [expr {$from + ($to - $from) * $k / $count}]]
        }
    }
    return [lsort -real -unique $rows]
}

# The four V-t tables on one grid of at most 1000 rows; waves: corner -> table -> {times volts}
proc ::anvil::extract::vt_tables {waves metas vccs corners} {
    variable max_vt_rows
    set edge_divisions $::anvil::sim::edge_divisions

    # dense grid: every sample of every run on the clean grid, up to the shortest run
    set end Inf
    set dense {}
    set intervals {}
    dict for {name tables} $waves {
        dict for {table wave} $tables {
            lassign $wave times volts
            set end [expr {min($end, [lindex $times end])}]
            lappend dense {*}[lmap t $times {quantize $t}]
            lassign [::anvil::tables::edge_times $times $volts "[dict get $metas $name $table folder]"] low high
            lappend intervals [list $low $high [expr {($high - $low) / $edge_divisions}]]
        }
    }
    set keep [edge_rows $intervals]
    set end [quantize $end]
    set grid {}
    foreach t [lsort -real -unique [concat $dense $keep]] {
        if {$t <= $end} {
            lappend grid $t
        }
    }
    if {[lindex $grid end] < $end} {
        lappend grid $end
    }
    if {[llength $keep] + 2 > $max_vt_rows} {
        ::anvil::fail "the edges need [llength $keep] rows, more than the $max_vt_rows of a V-t table"
    }

    # columns, then rows where any column bends most
    set columns {}
    set order {}
    foreach table [table_names] {
        set ordered [dict create]
        dict for {name corner} $corners {
            lassign [dict get $waves $name $table] times volts
            dict set ordered $name [::anvil::tables::resample $times $volts $grid]
        }
        foreach column [by_column $ordered $corners] {
            lappend columns $column
        }
        lappend order $table
    }
    set rowsT [::anvil::tables::bend_points $grid $columns $max_vt_rows $keep]

    set waveforms {}
    set index 0
    foreach table $order {
        lassign [split $table _] edge fixture
        set values [lmap column [lrange $columns $index [expr {$index + 2}]] {::anvil::tables::resample $grid $column $rowsT}]
        incr index 3
        set rows {}
        foreach t $rowsT typ [lindex $values 0] min [lindex $values 1] max [lindex $values 2] {
            lappend rows [list $t $typ $min $max]
        }
        set fixtureVolts [dict create]
        set resistance ""
        dict for {name corner} $corners {
            set meta [dict get $metas $name $table]
            dict set fixtureVolts $name [dict get $meta v_fixture]
            set resistance [dict get $meta r_fixture]
        }
        lassign [by_column $fixtureVolts $corners] vTyp vMin vMax
        set waveform [dict create edge [string totitle $edge] r_fixture $resistance v_fixture $vTyp rows $rows]
        if {$vMin != $vTyp || $vMax != $vTyp} {
            dict set waveform v_fixture_min $vMin
            dict set waveform v_fixture_max $vMax
        }
        lappend waveforms $waveform
    }
    return $waveforms
}

# [Ramp]: 20 to 80 percent of the swing into 50 ohm to the opposite rail
proc ::anvil::extract::ramp_of {waves metas corners} {
    set ramp [dict create]
    foreach {edge table key} {rising rising_gnd r falling falling_vcc f} {
        set dvs [dict create]
        set dts [dict create]
        set resistance ""
        dict for {name corner} $corners {
            lassign [dict get $waves $name $table] times volts
            lassign [::anvil::tables::edge_times $times $volts [dict get $metas $name $table folder]] low high
            dict set dvs $name [expr {0.6 * abs([lindex $volts end] - [lindex $volts 0])}]
            dict set dts $name [expr {$high - $low}]
            set resistance [dict get $metas $name $table r_fixture]
        }
        dict set ramp dv_$key [by_column $dvs $corners]
        dict set ramp dt_$key [by_column $dts $corners]
    }
    dict set ramp r_load $resistance
    return $ramp
}

# One driver model from its runs
proc ::anvil::extract::driver_model {model} {
    return [driver_model_from [model_config $model] [read_index $model]]
}

proc ::anvil::extract::driver_model_from {config index} {
    set model [dict get $config name]
    set corners [::anvil::config::corners]

    set curves [dict create]
    set vccs [dict create]
    set capacitances [dict create]
    set waves [dict create]
    set metas [dict create]
    set temperatures [dict create]
    dict for {name corner} $corners {
        set runs [runs_at $index $model $name]
        dict set vccs $name [vcc $config $corner]
        dict set temperatures $name [dict get $corner temp]
        foreach state {high low disabled} {
            if {![dict exists $runs iv_$state]} {
                ::anvil::fail "$model has no $state I-V run at $name"
            }
            dict set curves $name $state [iv_curve [dict get $runs iv_$state]]
        }
        dict set capacitances $name [ccomp [dict get $runs ccomp] {*}[dict get $curves $name disabled]]
        foreach table [table_names] {
            if {![dict exists $runs vt_$table]} {
                ::anvil::fail "$model has no V-t table $table at $name"
            }
            set meta [dict get $runs vt_$table]
            dict set metas $name $table $meta
            dict set waves $name $table [vt_wave $meta]
        }
    }

    set disabled [dict map {name states} $curves {dict get $states disabled}]
    set clamps [clamp_tables $disabled $vccs $corners]
    set drivers [driver_tables [dict map {name states} $curves {dict get $states high}] \
        [dict map {name states} $curves {dict get $states low}] $disabled $vccs $corners]
    set tables [concat $drivers $clamps]
    identity_check $tables $curves $vccs $corners

    set result [dict create name $model model_type [dict get $config model_type]]

    # thresholds of an I/O model from its receiver ramps
    if {[dict get $config model_type] eq "I/O"} {
        set trips [corner_trips $index $model $corners]
        lassign [input_thresholds $trips] vinl vinh
        dict set result vinl $vinl
        dict set result vinh $vinh
        dict set result trips $trips
    }

    return [dict merge $result [dict create \
        c_comp [by_column $capacitances $corners] \
        voltage_range [by_column $vccs $corners] \
        temperature_range [by_column $temperatures $corners] \
        iv $tables \
        ramp [ramp_of $waves $metas $corners] \
        waveforms [vt_tables $waves $metas $vccs $corners]]]
}
