# Level crossings of a waveform, interpolated between samples.
# A crossing is a change of side of the level. Samples exactly on the level between the two
# sides give one crossing at the first of them, a touch that returns to the same side gives
# none, and a waveform that starts or ends on the level has not crossed it there.

namespace eval ::anvil::tables {}

# List of {time direction}, direction rising or falling, in time order
proc ::anvil::tables::crossings {xs ys level} {
    check_waveform $xs $ys
    if {![finite $level]} {
        ::anvil::fail "level [list $level] is not a finite number"
    }

    set result {}
    set side 0
    set previous_x ""
    set previous_y ""
    set arrival ""
    foreach x $xs y $ys {
        set here [expr {$y > $level ? 1 : ($y < $level ? -1 : 0)}]

        if {$here == 0} {
            if {$arrival eq ""} {
                set arrival $x
            }
        } else {
            if {$side != 0 && $here != $side} {
                if {$arrival ne ""} {
                    set time [expr {double($arrival)}]
                } else {
                    set time [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
                }
                lappend result [list $time [expr {$here > 0 ? "rising" : "falling"}]]
            }
            set side $here
            set arrival ""
        }

        set previous_x $x
        set previous_y $y
    }
    return $result
}

# Time of the first crossing in direction rising, falling or either, at or after the time after
proc ::anvil::tables::first_crossing {xs ys level direction {after ""}} {
    if {$direction ni {rising falling either}} {
        ::anvil::fail "crossing direction must be rising, falling or either, not [list $direction]"
    }
    if {$after ne "" && ![finite $after]} {
        ::anvil::fail "crossing start [list $after] is not a finite number"
    }

    foreach crossing [crossings $xs $ys $level] {
        lassign $crossing time sense
        if {$after ne "" && $time < $after} {
            continue
        }
        if {$direction eq "either" || $direction eq $sense} {
            return $time
        }
    }

    set kind [expr {$direction eq "either" ? "" : "$direction "}]
    set where [expr {$after eq "" ? "" : " at or after $after"}]
    ::anvil::fail "no ${kind}crossing of level $level$where"
}

# Passages of a waveform through a band around a level, which the playback's crossing error and
# the Vmeas-crossing rule both count. We read "a band of 1 mV around Vmeas" as every value within
# 1 mV of the level on either side. A passage runs from the last sample beyond one side of the
# band to the first sample beyond the other, so a dwell or a ring-back that stays inside the band
# is no passage. Its time is the last time at the level in that run, where the waveform leaves
# the band for good. On a clean edge this is the crossing itself.
namespace eval ::anvil::tables {
    variable band_half 1e-3
}

# List of {time direction}, direction rising or falling, in time order
proc ::anvil::tables::band_passages {xs ys level} {
    variable band_half
    check_waveform $xs $ys
    if {![finite $level]} {
        ::anvil::fail "level [list $level] is not a finite number"
    }

    set result {}
    set side 0
    set start 0
    set index 0
    foreach y $ys {
        set here [expr {$y > $level + $band_half ? 1 : ($y < $level - $band_half ? -1 : 0)}]
        if {$here != 0} {
            if {$side != 0 && $here != $side} {
                lappend result [list [last_at_level $xs $ys $level $start $index] \
                    [expr {$here > 0 ? "rising" : "falling"}]]
            }
            set side $here
            set start $index
        }
        incr index
    }
    return $result
}

# The last time at the level between two samples on opposite sides of it
proc ::anvil::tables::last_at_level {xs ys level start stop} {
    for {set index [expr {$stop - 1}]} {$index >= $start} {incr index -1} {
        set previous_x [lindex $xs $index]
        set previous_y [lindex $ys $index]
        set x [lindex $xs $index+1]
        set y [lindex $ys $index+1]
        if {$y == $level} {
            return [expr {double($x)}]
        }
        if {($previous_y - $level) * ($y - $level) < 0} {
            return [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
    }
    ::anvil::fail "no time at level $level between samples $start and $stop"
}

# Times of the passages in one direction at or after the time after and before the time until,
# an error when there is none
proc ::anvil::tables::edge_passages {xs ys level direction {after ""} {until ""}} {
    variable band_half
    if {$direction ni {rising falling}} {
        ::anvil::fail "passage direction must be rising or falling, not [list $direction]"
    }
    foreach limit [list $after $until] {
        if {$limit ne "" && ![finite $limit]} {
            ::anvil::fail "passage limit [list $limit] is not a finite number"
        }
    }

    set times {}
    foreach passage [band_passages $xs $ys $level] {
        lassign $passage time sense
        if {$sense eq $direction && ($after eq "" || $time >= $after) && ($until eq "" || $time < $until)} {
            lappend times $time
        }
    }
    if {[llength $times] == 0} {
        set where [expr {$after eq "" ? "" : " at or after $after"}]
        if {$until ne ""} {
            append where " before $until"
        }
        ::anvil::fail "no $direction crossing of level $level$where that passes the band of\
            [format %g [expr {$band_half * 1e3}]] mV on either side"
    }
    return $times
}
