# Measurements on the raw data of extraction runs: the averaged I-V, C_comp and the
# receiver's trip points. Currents are positive into the component.

namespace eval ::anvil::extract {
    # dense voltage grid that the ramp is resampled onto before rows are chosen
    variable grid_step 0.01
}

proc ::anvil::extract::run_data {meta} {
    return [::anvil::sim::read_data [file join $::anvil::root [dict get $meta folder] data.txt]]
}

# Samples of a time window, dropping points whose x does not rise
proc ::anvil::extract::window {times xs ys from to} {
    set outX {}
    set outY {}
    foreach t $times x $xs y $ys {
        if {$t < $from - 1e-15 || $t > $to + 1e-15} {
            continue
        }
        if {[llength $outX] > 0 && $x <= [lindex $outX end]} {
            continue
        }
        lappend outX $x
        lappend outY $y
    }
    return [list $outX $outY]
}

proc ::anvil::extract::dense_grid {low high} {
    variable grid_step
    set count [expr {round(($high - $low) / $grid_step)}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {round(($low + $k * $grid_step) * 1e6) / 1e6}]
    }
    return $grid
}

# Pad current on the dense grid, the mean of the up and the down ramp, so that C dV/dt cancels
proc ::anvil::extract::iv_curve {meta} {
    variable sweep_low
    variable sweep_high
    set data [run_data $meta]
    set times [::anvil::sim::column $data time]
    set pad [::anvil::sim::column $data v(pad)]
    set current [lmap value [::anvil::sim::column $data i(V_pad)] {expr {-$value}}]

    lassign [window $times $pad $current [dict get $meta up_start] [dict get $meta up_end]] upV upI
    set downTimes [lreverse $times]
    lassign [window $downTimes [lreverse $pad] [lreverse $current] [dict get $meta up_end] [dict get $meta down_end]] downV downI
    set grid [dense_grid $sweep_low $sweep_high]
    foreach {name values} [list up $upV down $downV] {
        if {[llength $values] < 2 || [lindex $values 0] > $sweep_low + 1e-6 || [lindex $values end] < $sweep_high - 1e-6} {
            ::anvil::fail "[dict get $meta folder]: the $name ramp does not span $sweep_low V to $sweep_high V"
        }
    }
    set up [::anvil::tables::resample $upV $upI $grid]
    set down [::anvil::tables::resample $downV $downI $grid]
    return [list $grid [::anvil::tables::average_two $grid $up $down]]
}

# C = (I - Idc(V)) / (dV/dt), averaged over the middle half of the ramp
proc ::anvil::extract::ccomp {meta dcGrid dcCurrent} {
    variable ccomp_span
    set data [run_data $meta]
    set times [::anvil::sim::column $data time]
    set pad [::anvil::sim::column $data v(pad)]
    set current [lmap value [::anvil::sim::column $data i(V_pad)] {expr {-$value}}]
    set start [dict get $meta start]
    set ramp [dict get $meta ramp]
    set slope [expr {[dict get $meta vcc] / $ramp}]
    lassign $ccomp_span first last
    set from [expr {$start + $first * $ramp}]
    set to [expr {$start + $last * $ramp}]

    set inside {}
    set voltages {}
    foreach t $times v $pad i $current {
        if {$t >= $from - 1e-18 && $t <= $to + 1e-18} {
            lappend inside $t $v $i
            lappend voltages $v
        }
    }
    set dc [::anvil::tables::resample $dcGrid $dcCurrent $voltages]
    set sum 0.0
    set span 0.0
    set previous ""
    foreach {t v i} $inside idc $dc {
        set c [expr {($i - $idc) / $slope}]
        if {$previous ne ""} {
            lassign $previous t0 c0
            set sum [expr {$sum + 0.5 * ($c + $c0) * ($t - $t0)}]
            set span [expr {$span + $t - $t0}]
        }
        set previous [list $t $c]
    }
    if {$span < 0.9 * ($to - $from)} {
        ::anvil::fail "[dict get $meta folder]: too few samples in the middle half of the ramp"
    }
    set value [expr {$sum / $span}]
    if {$value <= 0} {
        ::anvil::fail "[dict get $meta folder]: C_comp came out as $value F"
    }
    return $value
}

# Pad voltages at which the receiver output switches: {rising falling}
proc ::anvil::extract::trip_points {meta} {
    set data [run_data $meta]
    set times [::anvil::sim::column $data time]
    set pad [::anvil::sim::column $data v(pad)]
    set output [::anvil::sim::column $data [dict get $meta receiver]]
    set low [::tcl::mathfunc::min {*}$output]
    set high [::tcl::mathfunc::max {*}$output]
    if {$high - $low < 0.5 * [dict get $meta vcc]} {
        ::anvil::fail "[dict get $meta folder]: the receiver output swings only [format %.3f [expr {$high - $low}]] V"
    }
    set level [expr {0.5 * ($low + $high)}]
    set top [dict get $meta top]
    # the pad's direction at a crossing names the ramp, whichever way the run went first
    set upFirst [expr {[lindex $pad 0] < [::anvil::tables::interpolate $times $pad $top]}]
    set found [dict create]
    foreach crossing [::anvil::tables::crossings $times $output $level] {
        set time [lindex $crossing 0]
        set half [expr {($time <= $top) == $upFirst ? "rising" : "falling"}]
        if {[dict exists $found $half]} {
            ::anvil::fail "[dict get $meta folder]: the receiver output switches more than once on the $half ramp"
        }
        dict set found $half [::anvil::tables::interpolate $times $pad $time]
    }
    foreach half {rising falling} {
        if {![dict exists $found $half]} {
            ::anvil::fail "[dict get $meta folder]: the receiver output does not switch on the $half ramp"
        }
    }
    return [list [dict get $found rising] [dict get $found falling]]
}

# Vinh at or above every rising trip point, Vinl at or below every falling one, in whole mV
proc ::anvil::extract::input_thresholds {trips} {
    set rising {}
    set falling {}
    dict for {corner pair} $trips {
        lappend rising [lindex $pair 0]
        lappend falling [lindex $pair 1]
    }
    set vinh [expr {ceil([::tcl::mathfunc::max {*}$rising] * 1000.0) / 1000.0}]
    set vinl [expr {floor([::tcl::mathfunc::min {*}$falling] * 1000.0) / 1000.0}]
    check_thresholds $vinl $vinh $trips
    return [list $vinl $vinh]
}

# Every trip point must lie inside the written thresholds
proc ::anvil::extract::check_thresholds {vinl vinh trips} {
    dict for {corner pair} $trips {
        lassign $pair rising falling
        if {$rising > $vinh} {
            ::anvil::fail "Vinh $vinh V lies below the rising trip point [format %.4f $rising] V at $corner"
        }
        if {$falling < $vinl} {
            ::anvil::fail "Vinl $vinl V lies above the falling trip point [format %.4f $falling] V at $corner"
        }
    }
    if {$vinl >= $vinh} {
        ::anvil::fail "Vinl $vinl V is not below Vinh $vinh V"
    }
}
