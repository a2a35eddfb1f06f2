# The pad's small-signal admittance from an ngspice .ac, our second simulation beside CharLib's
# value and our step response. One run feeds the pad as CharLib does, so that its operating point
# and band are CharLib's, and the others hold the pad at voltages that our C_comp ramp passes.

namespace eval ::anvil::ccomp {}

proc ::anvil::ccomp::settings {} {
    return [::anvil::config::load ccomp.tcl]
}

# One .ac run: arrangement charlib drives the pad with CharLib's current source and resistor, and
# a number holds it at that share of Vcc with 1 V AC
proc ::anvil::ccomp::ac_job {config corner netlist pins base arrangement} {
    set charlib [dict get [settings] charlib]
    if {$arrangement eq "charlib"} {
        set current [dict get $charlib current]
        set source "I_pad 0 pad dc 0 ac $current\nR_pad 0 pad [dict get $charlib resistance]"
        set admittance "$current / v(pad)"
        set words "CharLib's current source and resistor"
    } elseif {[string is double -strict $arrangement] && $arrangement >= 0 && $arrangement <= 1} {
        set source "V_pad pad 0 dc [expr {$arrangement * [::anvil::extract::vcc $config $corner]}] ac 1"
        set admittance "-i(V_pad)"
        set words "1 V AC on $arrangement Vcc"
    } else {
        ::anvil::fail "unknown admittance arrangement $arrangement"
    }
    set deck [::anvil::sim::render ccomp_ac.sp [dict create \
        TITLE [::anvil::extract::deck_title $config $corner "admittance, $arrangement"] ARRANGEMENT $words \
        HEADER [::anvil::sim::corner_header $corner] NETLIST $netlist \
        DUT [::anvil::extract::dut_lines $config $corner $pins pad] SOURCE $source \
        PER_DECADE [dict get $charlib per_decade] START [dict get $charlib start] STOP [dict get $charlib stop] \
        ADMITTANCE $admittance]]
    set job [::anvil::sim::prepare $base admittance $deck]
    dict set job stop [expr {double([dict get $charlib stop])}]
    dict set job meta [dict create kind admittance arrangement $arrangement]
    return $job
}

# Points {frequency real imaginary} of a run's data, in rising frequency
proc ::anvil::ccomp::admittance_points {data} {
    set points {}
    set previous 0.0
    foreach f [::anvil::sim::column $data frequency] \
        real [::anvil::sim::column $data y_real] imaginary [::anvil::sim::column $data y_imag] {
        if {$f <= $previous} {
            ::anvil::fail "admittance data: frequency $f Hz does not rise"
        }
        lappend points [list $f $real $imaginary]
        set previous $f
    }
    if {[llength $points] < 2} {
        ::anvil::fail "admittance data holds fewer than two frequencies"
    }
    return $points
}

# Slope of the least-squares straight line through the points
proc ::anvil::ccomp::line_slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        ::anvil::fail "a line fit needs two points or more, one y for each x"
    }
    set meanX [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set products 0.0
    set squares 0.0
    foreach x $xs y $ys {
        set products [expr {$products + ($x - $meanX) * ($y - $meanY)}]
        set squares [expr {$squares + ($x - $meanX) ** 2}]
    }
    if {$squares == 0} {
        ::anvil::fail "a line fit needs points at two x values or more"
    }
    return [expr {$products / $squares}]
}

# CharLib's capacitance over a band: the slope of |Y| / 2 pi against frequency
proc ::anvil::ccomp::band_fit {points low high} {
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point f real imaginary
        if {$f >= $low * (1 - 1e-9) && $f <= $high * (1 + 1e-9)} {
            lappend xs $f
            lappend ys [expr {hypot($real, $imaginary) / (2 * acos(-1))}]
        }
    }
    if {[llength $xs] < 2} {
        ::anvil::fail "the admittance run has fewer than two frequencies from $low Hz to $high Hz"
    }
    return [line_slope $xs $ys]
}

# Im(Y) / 2 pi f at each point
proc ::anvil::ccomp::capacitances {points} {
    lmap point $points {
        lassign $point f real imaginary
        list $f [expr {$imaginary / (2 * acos(-1) * $f)}]
    }
}

# Im(Y) / 2 pi f at a frequency inside the run, linear in log frequency between points
proc ::anvil::ccomp::capacitance_at {points frequency} {
    lassign [log_capacitances $points] logs values
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $last * (1 + 1e-9)} {
        ::anvil::fail "$frequency Hz lies outside the admittance run"
    }
    return [::anvil::tables::interpolate $logs $values [expr {log10($frequency)}]]
}

# Lowest frequency at which Im(Y) / 2 pi f has fallen to the capacitance, linear in log
# frequency between points: "below" where it is at or under the capacitance from the first
# point, "above" where it never falls to it
proc ::anvil::ccomp::frequency_of {points capacitance} {
    lassign [log_capacitances $points] logs values
    if {[lindex $values 0] <= $capacitance} {
        return below
    }
    foreach crossing [::anvil::tables::crossings $logs $values $capacitance] {
        return [expr {10 ** [lindex $crossing 0]}]
    }
    return above
}

# Columns {log10 f} {Im(Y) / 2 pi f} of the points
proc ::anvil::ccomp::log_capacitances {points} {
    set logs {}
    set values {}
    foreach pair [capacitances $points] {
        lassign $pair f c
        lappend logs [expr {log10($f)}]
        lappend values $c
    }
    return [list $logs $values]
}

# Window {low high} of the capacitance that a ramp sees from the time t after it starts, from
# admittance runs at the voltages it passes. Im(Y) / 2 pi f of a network of capacitors and
# resistors falls with frequency, and its ramp response at t lies between its value at
# 1 / 2 pi t and its value at the lowest frequency, so low is the least over the runs at
# 1 / 2 pi t and high the greatest at each run's first frequency.
proc ::anvil::ccomp::step_window {runs time} {
    if {[llength $runs] == 0} {
        ::anvil::fail "a step window needs one admittance run or more"
    }
    set frequency [expr {1 / (2 * acos(-1) * $time)}]
    set low ""
    set high ""
    foreach points $runs {
        set atTime [capacitance_at $points $frequency]
        set first [lindex [capacitances $points] 0 1]
        if {$low eq "" || $atTime < $low} {
            set low $atTime
        }
        if {$high eq "" || $first > $high} {
            set high $first
        }
    }
    return [list $low $high]
}
