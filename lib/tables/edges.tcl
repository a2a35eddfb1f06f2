# Edge times of a waveform that swings from its first to its last value.

namespace eval ::anvil::tables {}

# 20 and 80 percent crossing times of the swing
proc ::anvil::tables::edge_times {times volts where} {
    check_waveform $times $volts
    set first [lindex $volts 0]
    set last [lindex $volts end]
    set swing [expr {$last - $first}]
    if {abs($swing) < 0.05} {
        ::anvil::fail "$where: the pad moves only [format %.4f $swing] V"
    }
    set direction [expr {$swing > 0 ? "rising" : "falling"}]
    set low [first_crossing $times $volts [expr {$first + 0.2 * $swing}] $direction]
    set high [first_crossing $times $volts [expr {$first + 0.8 * $swing}] $direction]
    return [list $low $high]
}

# Time scale of the edge: the 20 to 80 percent time, or the time that 60 percent of the swing
# takes at the steepest slope where that is shorter, as on a staged edge whose fast first
# stage is over before the slow ones reach 80 percent
proc ::anvil::tables::edge_scale {times volts where} {
    lassign [edge_times $times $volts $where] low high
    set steepest 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] {
        set steepest [expr {max($steepest, abs($v1 - $v0) / ($t1 - $t0))}]
    }
    set swing [expr {abs([lindex $volts end] - [lindex $volts 0])}]
    return [expr {min($high - $low, 0.6 * $swing / $steepest)}]
}
