# A linear driver for the switching tests. The pulldown is a resistor Rd to ground and the
# pullup a resistor Ru to Vcc, scaled by known ramps Kd(t) and Ku(t); the clamps, when given,
# are resistors to ground and to Vcc. Its fixture waveforms are computed here, in closed form
# without C_comp and by fine integration with it.

namespace eval ::linear {
    variable vccs {3.3 3.0 3.6}
    variable rd 25.0
    variable ru 40.0

    # {from to start stop}, times in ns; the two edges differ so that a swapped edge shows
    variable ramps {
        Rising  {kd {1.0 0.0 1.0 2.0} ku {0.0 1.0 1.5 2.5}}
        Falling {ku {1.0 0.0 1.2 2.0} kd {0.0 1.0 1.4 2.4}}
    }

    # integration step with C_comp; the ramp corners fall on it
    variable step 2.5e-12
}

proc ::linear::grid {{count 101} {spacing 5e-11}} {
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$k * $spacing}]
    }
    return $times
}

proc ::linear::coefficient {edge name time} {
    variable ramps
    lassign [dict get $ramps $edge $name] from to start stop
    set start [expr {$start * 1e-9}]
    set stop [expr {$stop * 1e-9}]
    if {$time <= $start} {
        return $from
    }
    if {$time >= $stop} {
        return $to
    }
    return [expr {$from + ($to - $from) * ($time - $start) / ($stop - $start)}]
}

# {g i}: the pad node's conductance and source current, so that C dV/dt = i - g V
proc ::linear::node {edge time vcc r vfix parts} {
    variable rd
    variable ru
    set kd [coefficient $edge kd $time]
    set ku [coefficient $edge ku $time]
    set g [expr {1.0 / $r + $kd / $rd + $ku / $ru}]
    set i [expr {$vfix / $r + $ku * $vcc / $ru}]
    if {[dict exists $parts rg]} {
        set g [expr {$g + 1.0 / [dict get $parts rg]}]
    }
    if {[dict exists $parts rp]} {
        set g [expr {$g + 1.0 / [dict get $parts rp]}]
        set i [expr {$i + $vcc / [dict get $parts rp]}]
    }
    return [list $g $i]
}

proc ::linear::slope {edge time voltage vcc r vfix parts} {
    lassign [node $edge $time $vcc $r $vfix $parts] g i
    return [expr {($i - $g * $voltage) / [dict get $parts c]}]
}

# Pad voltage at each time, from the settled state at the first
proc ::linear::voltages {edge times vcc r vfix parts} {
    variable step
    set c [expr {[dict exists $parts c] ? [dict get $parts c] : 0.0}]
    set result {}
    if {$c == 0} {
        foreach time $times {
            lassign [node $edge $time $vcc $r $vfix $parts] g i
            lappend result [expr {$i / $g}]
        }
        return $result
    }

    # RK4 from row to row
    lassign [node $edge [lindex $times 0] $vcc $r $vfix $parts] g i
    set v [expr {$i / $g}]
    set t [lindex $times 0]
    lappend result $v
    foreach next [lrange $times 1 end] {
        set count [expr {int(ceil(($next - $t) / $step - 1e-9))}]
        set h [expr {($next - $t) / $count}]
        for {set k 0} {$k < $count} {incr k} {
            set k1 [slope $edge $t $v $vcc $r $vfix $parts]
            set k2 [slope $edge [expr {$t + 0.5 * $h}] [expr {$v + 0.5 * $h * $k1}] $vcc $r $vfix $parts]
            set k3 [slope $edge [expr {$t + 0.5 * $h}] [expr {$v + 0.5 * $h * $k2}] $vcc $r $vfix $parts]
            set k4 [slope $edge [expr {$t + $h}] [expr {$v + $h * $k3}] $vcc $r $vfix $parts]
            set v [expr {$v + $h * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4) / 6.0}]
            set t [expr {$t + $h}]
        }
        set t $next
        lappend result $v
    }
    return $result
}

# Waveform into 50 ohm to 0 (fixture ground) or to each column's Vcc (fixture vcc)
proc ::linear::waveform {edge fixture times parts} {
    variable vccs
    set columns {}
    foreach vcc $vccs {
        set vfix [expr {$fixture eq "vcc" ? $vcc : 0.0}]
        lappend columns [voltages $edge $times $vcc 50.0 $vfix $parts]
    }
    set rows [lmap time $times typ [lindex $columns 0] min [lindex $columns 1] max [lindex $columns 2] {
        list $time $typ $min $max
    }]
    set waveform [dict create edge $edge r_fixture 50.0 v_fixture 0.0 rows $rows]
    if {$fixture eq "vcc"} {
        dict set waveform v_fixture [lindex $vccs 0]
        dict set waveform v_fixture_min [lindex $vccs 1]
        dict set waveform v_fixture_max [lindex $vccs 2]
    }
    return $waveform
}

# I-V rows of a resistor over -3.6 to 7.2 V, current = sign * x / r
proc ::linear::resistor {keyword r sign {low -3.6} {high 7.2}} {
    set rows [lmap x [list $low 0.0 $high] {
        set current [expr {$sign * $x / $r}]
        list $x $current $current $current
    }]
    return [dict create keyword $keyword rows $rows]
}

# parts: c (C_comp, F), rg and rp (clamp resistors, ohm) when wanted
proc ::linear::model {name {parts {}} {times ""}} {
    variable vccs
    variable rd
    variable ru
    if {$times eq ""} {
        set times [grid]
    }
    set c [expr {[dict exists $parts c] ? [dict get $parts c] : 0.0}]
    set iv [list [resistor Pulldown $rd 1] [resistor Pullup $ru -1]]
    if {[dict exists $parts rg]} {
        lappend iv [resistor {GND Clamp} [dict get $parts rg] 1 -3.6 3.6]
    }
    if {[dict exists $parts rp]} {
        lappend iv [resistor {POWER Clamp} [dict get $parts rp] -1 -3.6 3.6]
    }
    set waveforms {}
    foreach edge {Rising Falling} {
        foreach fixture {ground vcc} {
            lappend waveforms [waveform $edge $fixture $times $parts]
        }
    }
    return [dict create name $name model_type Output c_comp [list $c $c $c] voltage_range $vccs \
        iv $iv waveforms $waveforms]
}
