# Switching coefficients of a driver model and its behavioral netlist. Ku(t) and Kd(t) of an
# edge are solved at every row of the edge's two V-t tables from the current balance at the
# pad, C_comp included, and scale the pullup and pulldown B-sources as PWL voltages.

namespace eval ::anvil::playback {
    # Ku and Kd are differences of products of table currents over the determinant, so a
    # relative error e in the tables moves them by about 2e / r, r being the determinant over
    # its larger term. Below r = 0.01 the seventh digit that our writer prints (e = 5e-7) would
    # move K by more than 1e-4, about 0.15 mV on a 1.5 V swing. Fixtures to 0 and to Vcc keep
    # r above 0.8 on the linear test driver.
    variable least_determinant 0.01

    # Ku and Kd corners are written on a 0.1 ps grid, so that two distinct corners are never
    # within femtoseconds of each other. Rounding moves a row by at most 0.05 ps, against the
    # 2 ps floor of the crossing bound.
    variable corner_grid 1e-13
}

proc ::anvil::playback::nanoseconds {time} {
    return "[format %.6g [expr {$time * 1e9}]] ns"
}

proc ::anvil::playback::finite_number {value what} {
    if {![::anvil::tables::finite $value]} {
        ::anvil::fail "$what [list $value] is not a finite number"
    }
    return [expr {double($value)}]
}

# Corner value of a model's typ/min/max keyword
proc ::anvil::playback::model_number {model key column where label} {
    if {![dict exists $model $key]} {
        ::anvil::fail "$where: the model has no $label"
    }
    if {[catch {pick [dict get $model $key] $column} value]} {
        ::anvil::fail "$where: $label: $value"
    }
    return [finite_number $value "$where: $label"]
}

# One column of a table as {xs ys}, x in V or s; NA or a garbled value names the row
proc ::anvil::playback::table_values {rows column what unit} {
    set index [column_index $column]
    set xs {}
    set ys {}
    foreach row $rows {
        if {[llength $row] != 4} {
            ::anvil::fail "$what: row [list $row] does not have 4 fields"
        }
        set x [finite_number [lindex $row 0] "$what: row [list $row] has x"]
        set at [expr {$unit eq "s" ? "t = [nanoseconds $x]" : "$x V"}]
        set y [lindex $row $index]
        if {$y eq "NA"} {
            ::anvil::fail "$what, $at: NA in the $column column"
        }
        lappend xs $x
        lappend ys [finite_number $y "$what, $at: $column value"]
    }
    if {[catch {::anvil::tables::check_waveform $xs $ys} message]} {
        ::anvil::fail "$what: $message"
    }
    return [list $xs $ys]
}

# I-V tables by keyword as {xs ys}; a missing clamp is a zero current, a missing driver table an error
proc ::anvil::playback::driver_tables {model column where} {
    if {![dict exists $model iv]} {
        ::anvil::fail "$where: the model has no I-V tables"
    }
    set tables [dict create]
    foreach table [dict get $model iv] {
        set keyword [dict get $table keyword]
        if {$keyword ni {Pulldown Pullup {GND Clamp} {POWER Clamp}}} {
            ::anvil::fail "$where: a driver has no $keyword table"
        }
        if {[dict exists $tables $keyword]} {
            ::anvil::fail "$where: the model has two $keyword tables"
        }
        dict set tables $keyword [table_values [dict get $table rows] $column "$where, $keyword table" V]
    }
    foreach keyword {Pulldown Pullup} {
        if {![dict exists $tables $keyword]} {
            ::anvil::fail "$where: the model has no $keyword table"
        }
    }
    foreach keyword {{GND Clamp} {POWER Clamp}} {
        if {![dict exists $tables $keyword]} {
            dict set tables $keyword {}
        }
    }
    return $tables
}

# Currents of a table at each voltage, zero for a missing clamp. A voltage beyond a pullup or
# pulldown table is an error. A clamp table covers only its own half, so beyond it the end
# segment is extended, as ngspice's pwl() does in the behavioral netlist.
proc ::anvil::playback::table_currents {table keyword voltages times where} {
    if {[llength $table] == 0} {
        return [lrepeat [llength $voltages] 0.0]
    }
    lassign $table xs ys
    set low [lindex $xs 0]
    set high [lindex $xs end]
    set clamp [expr {$keyword in {{GND Clamp} {POWER Clamp}}}]
    set currents {}
    foreach voltage $voltages time $times {
        if {$voltage >= $low && $voltage <= $high} {
            lappend currents [::anvil::tables::value_at $xs $ys [::anvil::tables::interval $xs $voltage] $voltage]
            continue
        }
        if {!$clamp} {
            ::anvil::fail "$where, t = [nanoseconds $time]: [format %.6g $voltage] V lies outside the $keyword table ($low to $high V)"
        }
        lappend currents [::anvil::tables::pwl_value $xs $ys $voltage]
    }
    return $currents
}

# The edge's two waveforms as dicts of r, v, times and volts, on one time grid
proc ::anvil::playback::fixture_waveforms {model column edge where} {
    if {![dict exists $model waveforms]} {
        ::anvil::fail "$where: the model has no waveforms"
    }
    set fixtures {}
    foreach waveform [dict get $model waveforms] {
        if {![dict exists $waveform edge]} {
            ::anvil::fail "$where: a waveform has no edge"
        }
        if {[dict get $waveform edge] ne $edge} {
            continue
        }
        set what "$where: waveform [expr {[llength $fixtures] + 1}]"
        foreach {key label} {c_fixture C_fixture l_fixture L_fixture r_dut R_dut l_dut L_dut c_dut C_dut} {
            if {[dict exists $waveform $key] && [finite_number [dict get $waveform $key] "$what: $label"] != 0} {
                ::anvil::fail "$what: $label [dict get $waveform $key] is not modelled, only R_fixture and V_fixture"
            }
        }
        foreach key {r_fixture v_fixture} {
            if {![dict exists $waveform $key]} {
                ::anvil::fail "$what: no [dict get {r_fixture R_fixture v_fixture V_fixture} $key]"
            }
        }
        set r [finite_number [dict get $waveform r_fixture] "$what: R_fixture"]
        if {$r <= 0} {
            ::anvil::fail "$what: R_fixture $r is not positive"
        }
        set v [dict get $waveform v_fixture]
        if {$column ne "typ" && [dict exists $waveform v_fixture_$column]} {
            set v [dict get $waveform v_fixture_$column]
        }
        set v [finite_number $v "$what: V_fixture"]
        if {![dict exists $waveform rows]} {
            ::anvil::fail "$what: no rows"
        }
        lassign [table_values [dict get $waveform rows] $column "$what (R_fixture $r, V_fixture $v)" s] times volts
        lappend fixtures [dict create r $r v $v times $times volts $volts]
    }
    if {[llength $fixtures] != 2} {
        ::anvil::fail "$where: [llength $fixtures] waveforms, two are needed"
    }

    lassign $fixtures first second
    if {[dict get $first r] == [dict get $second r] && [dict get $first v] == [dict get $second v]} {
        ::anvil::fail "$where: both waveforms are into [dict get $first r] ohm to [dict get $first v] V, two different fixtures are needed"
    }

    # times from different texts of one value may differ in the last bit, so a grid is the same
    # when no time differs by more than a millionth of the smallest row step
    set times [dict get $first times]
    set other [dict get $second times]
    if {[llength $times] != [llength $other]} {
        ::anvil::fail "$where: the waveforms have [llength $times] and [llength $other] rows, one time grid is needed"
    }
    set step [tcl::mathfunc::min {*}[lmap a [lrange $times 0 end-1] b [lrange $times 1 end] {expr {$b - $a}}]]
    foreach a $times b $other {
        if {abs($a - $b) > 1e-6 * $step} {
            ::anvil::fail "$where, t = [nanoseconds $a]: the other waveform has a row at [nanoseconds $b], one time grid is needed"
        }
    }
    return $fixtures
}

# dV/dt at every row from the parabola through the row and the two before it, the first three
# rows for the first two. The pad lags the drive by C_comp's time constant, so the playback
# sees the slope just before a row. On the linear test driver, whose K ramps have corners,
# this stencil missed the fixtures by 4.8 mV at 5 pF and 5.3 mV at 1 pF where the centred
# one missed by 7.0 and 11.3 mV.
proc ::anvil::playback::row_slopes {times values} {
    set count [llength $times]
    if {$count == 2} {
        set slope [expr {([lindex $values 1] - [lindex $values 0]) / ([lindex $times 1] - [lindex $times 0])}]
        return [list $slope $slope]
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set first [expr {max(0, $i - 2)}]
        lassign [lrange $times $first $first+2] a b c
        lassign [lrange $values $first $first+2] va vb vc
        set ab [expr {($vb - $va) / ($b - $a)}]
        set bc [expr {($vc - $vb) / ($c - $b)}]
        set curvature [expr {($bc - $ab) / ($c - $a)}]
        set t [lindex $times $i]
        lappend result [expr {$ab + $curvature * (($t - $a) + ($t - $b))}]
    }
    return $result
}

proc ::anvil::playback::edge_name {edge} {
    foreach name {Rising Falling} {
        if {[string equal -nocase $edge $name]} {
            return $name
        }
    }
    ::anvil::fail "edge must be Rising or Falling, not [list $edge]"
}

# {times ku kd} of one edge, solved at every row of its two V-t tables
proc ::anvil::playback::switching {model column edge} {
    variable least_determinant
    column_index $column
    set edge [edge_name $edge]
    if {![dict exists $model name]} {
        ::anvil::fail "$edge edge: the model has no name"
    }
    set where "[dict get $model name], $edge edge"
    set vcc [model_number $model voltage_range $column $where {[Voltage Range]}]
    set ccomp [model_number $model c_comp $column $where C_comp]
    set tables [driver_tables $model $column $where]
    set fixtures [fixture_waveforms $model $column $edge $where]
    set times [dict get [lindex $fixtures 0] times]

    # terms of each fixture's balance
    set terms {}
    foreach fixture $fixtures {
        set volts [dict get $fixture volts]
        set reverse [lmap v $volts {expr {$vcc - $v}}]
        set pulldown [table_currents [dict get $tables Pulldown] Pulldown $volts $times $where]
        set pullup [table_currents [dict get $tables Pullup] Pullup $reverse $times $where]
        set ground [table_currents [dict get $tables {GND Clamp}] {GND Clamp} $volts $times $where]
        set power [table_currents [dict get $tables {POWER Clamp}] {POWER Clamp} $reverse $times $where]
        set slopes [row_slopes $times $volts]
        set r [dict get $fixture r]
        set v [dict get $fixture v]
        set rest [lmap pad $volts gc $ground pc $power slope $slopes {
            expr {($v - $pad) / $r - $gc - $pc - $ccomp * $slope}
        }]
        lappend terms [list $pulldown $pullup $rest]
    }
    lassign $terms first second
    lassign $first firstDowns firstUps firstRests
    lassign $second secondDowns secondUps secondRests

    # 2 by 2 solution per row
    set ku {}
    set kd {}
    foreach t $times down1 $firstDowns up1 $firstUps rest1 $firstRests \
            down2 $secondDowns up2 $secondUps rest2 $secondRests {
        set determinant [expr {$down1 * $up2 - $down2 * $up1}]
        set size [expr {max(abs($down1 * $up2), abs($down2 * $up1))}]
        if {$size == 0 || abs($determinant) < $least_determinant * $size} {
            set relative [expr {$size == 0 ? 0.0 : abs($determinant) / $size}]
            ::anvil::fail "$where, t = [nanoseconds $t]: the two fixtures give a determinant of [format %.3g $relative] of its larger term, below $least_determinant, so Ku and Kd cannot be solved"
        }
        lappend kd [expr {($rest1 * $up2 - $rest2 * $up1) / $determinant}]
        lappend ku [expr {($down1 * $rest2 - $down2 * $rest1) / $determinant}]
    }
    return [list $times $ku $kd]
}

# PWL source lines; the pairs are {time value} with the time already on the grid
proc ::anvil::playback::pwl_source_lines {name node pairs} {
    set lines [list "$name $node 0 pwl(" {*}[continuation_lines [lmap pair $pairs {join $pair}] {  } ""]]
    lset lines end "[lindex $lines end])"
    return $lines
}

# Behavioral lines of a driving model on the pad net for one edge, with its own Vcc source.
# Ku and Kd hold their first values until start, follow the edge from start and hold to stop,
# or end at stop where the run is shorter than the table.
proc ::anvil::playback::driver_lines {model column edge start stop} {
    variable corner_grid
    lassign [switching $model $column $edge] times ku kd
    set where "[dict get $model name], [edge_name $edge] edge"
    set start [finite_number $start "$where: start"]
    set stop [finite_number $stop "$where: stop"]
    if {$start < 0} {
        ::anvil::fail "$where: start [nanoseconds $start] lies before time 0"
    }

    # corners on the grid
    set first [expr {round(($start + [lindex $times 0]) / $corner_grid)}]
    if {$first < 0} {
        ::anvil::fail "$where: the first row, at [nanoseconds [lindex $times 0]], would start before time 0"
    }
    set corners {}
    if {$first > 0} {
        lappend corners 0 [lindex $ku 0] [lindex $kd 0]
    }
    set previous -1
    set previousTime ""
    foreach t $times u $ku d $kd {
        set point [expr {round(($start + $t) / $corner_grid)}]
        if {$point <= $previous} {
            ::anvil::fail "$where: the rows at [nanoseconds $previousTime] and [nanoseconds $t] fall on one point of the [format %g [expr {$corner_grid * 1e12}]] ps corner grid"
        }
        lappend corners $point $u $d
        set previous $point
        set previousTime $t
    }
    # a run that stops inside the table ends Ku and Kd at stop, interpolated between rows
    set last [expr {round($stop / $corner_grid)}]
    if {$last <= $first} {
        ::anvil::fail "$where: stop [nanoseconds $stop] comes before the first row at [nanoseconds [expr {$start + [lindex $times 0]}]]"
    }
    if {$last < $previous} {
        set kept {}
        foreach {point u d} $corners {
            if {$point < $last} {
                lappend kept $point $u $d
                continue
            }
            lassign [lrange $kept end-2 end] before uBefore dBefore
            set share [expr {double($last - $before) / ($point - $before)}]
            lappend kept $last [expr {$uBefore + $share * ($u - $uBefore)}] [expr {$dBefore + $share * ($d - $dBefore)}]
            break
        }
        set corners $kept
    } elseif {$last > $previous} {
        lappend corners $last [lindex $ku end] [lindex $kd end]
    }
    set upPairs {}
    set downPairs {}
    foreach {point u d} $corners {
        set time [format %.12g [expr {$point * $corner_grid}]]
        lappend upPairs [list $time [format %.9g $u]]
        lappend downPairs [list $time [format %.9g $d]]
    }

    # the clamps and C_comp as a receiver has them, the driver tables scaled by Kd and Ku
    set clamps {}
    set drivers [dict create]
    foreach table [dict get $model iv] {
        set keyword [dict get $table keyword]
        if {$keyword in {Pulldown Pullup}} {
            dict set drivers $keyword [dict get $table rows]
        } else {
            lappend clamps $table
        }
    }
    lassign [receiver_lines [dict replace $model iv $clamps] $column] vcc receiver
    set receiver [split $receiver \n]
    set pulldown [pwl_lines B_pulldown "pad 0" "v(pad)" [dict get $drivers Pulldown] $column]
    lset pulldown 0 [string map {"I = pwl(" "I = v(kd) * pwl("} [lindex $pulldown 0]]
    set pullup [pwl_lines B_pullup "pad vcc" "v(vcc,pad)" [dict get $drivers Pullup] $column]
    lset pullup 0 [string map {"I = pwl(" "I = v(ku) * pwl("} [lindex $pullup 0]]
    set lines [list [lindex $receiver 0] {*}$pulldown {*}$pullup {*}[lrange $receiver 1 end] \
        {*}[pwl_source_lines V_ku ku $upPairs] {*}[pwl_source_lines V_kd kd $downPairs]]
    return [list $vcc [join $lines \n]]
}
