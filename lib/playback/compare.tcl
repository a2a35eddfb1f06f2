# Playback figures: the Vmeas crossing error over its bound, and the largest voltage difference.

namespace eval ::anvil::playback {
    # crossing bound: the larger of 5 percent of the transistor's time and 2 ps
    variable crossing_share 0.05
    variable crossing_floor 2e-12
}

# Crossing error of one edge over its bound; times are taken from the source's 50 percent point.
# The band passages of the edge's direction at or after the time after, and before the time until
# when it is given, are compared first against first and last against last, and the larger ratio
# is returned with the figures of its pair. The pair is named only when each waveform passes once.
proc ::anvil::playback::crossing_ratio {reference model level direction reference_time after {until ""}} {
    variable crossing_share
    variable crossing_floor
    foreach side {transistor behavioral} wave [list $reference $model] {
        lassign $wave times volts
        set passages($side) [::anvil::tables::edge_passages $times $volts $level $direction $after $until]
    }
    set single [expr {[llength $passages(transistor)] == 1 && [llength $passages(behavioral)] == 1}]

    set result ""
    foreach pair {first last} index {0 end} {
        set transistor [expr {[lindex $passages(transistor) $index] - $reference_time}]
        set behavioral [expr {[lindex $passages(behavioral) $index] - $reference_time}]
        set bound [expr {max($crossing_share * abs($transistor), $crossing_floor)}]
        set ratio [expr {abs($behavioral - $transistor) / $bound}]
        if {$result eq "" || $ratio > [dict get $result ratio]} {
            set result [dict create ratio $ratio transistor $transistor behavioral $behavioral bound $bound \
                passage [expr {$single ? "only" : $pair}] \
                passages [list [llength $passages(transistor)] [llength $passages(behavioral)]]]
        }
    }
    return $result
}

# Largest |transistor - model| in mV over samples every step, with the samples' differences
proc ::anvil::playback::voltage_error {reference model from to step} {
    lassign $reference timesA voltsA
    lassign $model timesB voltsB
    set count [expr {int(floor(($to - $from) / $step + 1e-9))}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$from + $k * $step}]
    }
    set a [::anvil::tables::resample $timesA $voltsA $grid]
    set b [::anvil::tables::resample $timesB $voltsB $grid]
    set worst 0.0
    set when $from
    set differences {}
    foreach t $grid va $a vb $b {
        set difference [expr {abs($va - $vb) * 1000.0}]
        lappend differences $difference
        if {$difference > $worst} {
            set worst $difference
            set when $t
        }
    }
    return [dict create error_mv $worst time $when differences $differences]
}

# Counts of differences per bin; the last bin holds everything at or above the top edge
proc ::anvil::playback::histogram {differences edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $differences {
        set bin 0
        while {$bin < [llength $edges] && $value >= [lindex $edges $bin]} {
            incr bin
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}
