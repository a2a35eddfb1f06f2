# Interpolation, crossings, point selection and waveform comparison.
source [file join [file dirname [info script]] common.tcl]

proc near_list {as bs {relative 1e-9}} {
    if {[llength $as] != [llength $bs]} {
        return 0
    }
    foreach a $as b $bs {
        if {![near $a $b $relative]} {
            return 0
        }
    }
    return 1
}

# x, typ, min, max with no value repeated
set table {
    {-1.5  2.0  3.0  5.0}
    { 0.5  4.0  1.0  7.0}
    { 2.5  8.0  6.0 -1.0}
    { 3.5 -2.0 10.0  9.0}
}

# x, column, value worked by hand
set inside {
    -0.7 1 2.8   -0.7 2 2.2   -0.7 3 5.8
     1.3 1 5.6    1.3 2 3.0    1.3 3 3.8
     3.2 1 1.0    3.2 2 8.8    3.2 3 6.0
}

# interpolation

test interpolate-inside {first, middle and last interval of every column} -body {
    set wrong {}
    foreach {x column expected} $inside {
        set value [::anvil::tables::interpolate_table $table $column $x]
        if {![near $value $expected 1e-12]} {
            lappend wrong [list $x $column $value $expected]
        }
    }
    set wrong
} -result {}

test interpolate-on-grid {a grid point gives its own value exactly} -body {
    list [::anvil::tables::interpolate_table $table 2 2.5] \
        [::anvil::tables::interpolate_table $table 3 0.5] \
        [::anvil::tables::interpolate_table $table 1 3.5]
} -result {6.0 7.0 -2.0}

test interpolate-before-first {just before the first x is refused} -body {
    ::anvil::tables::interpolate_table $table 1 [expr {-1.5 - 1e-9}]
} -returnCodes error -match glob -result {point * lies before the first x*}

test interpolate-after-last {just after the last x is refused} -body {
    ::anvil::tables::interpolate_table $table 3 [expr {3.5 + 1e-9}]
} -returnCodes error -match glob -result {point * lies after the last x*}

test interpolate-end-tolerance {within a relative 1e-12 of an end is the end} -body {
    list [::anvil::tables::interpolate_table $table 1 [expr {-1.5 - 1e-12}]] \
        [::anvil::tables::interpolate_table $table 3 [expr {3.5 + 1e-12}]]
} -result {2.0 9.0}

test interpolate-unequal {unequal lengths are refused} -body {
    ::anvil::tables::interpolate {0.0 1.0 2.0} {4.0 5.0} 0.5
} -returnCodes error -result {waveform has 3 x values but 2 y values}

test interpolate-one-point {one point is refused} -body {
    ::anvil::tables::interpolate {1.0} {4.0} 1.0
} -returnCodes error -result {waveform has 1 points, at least 2 are needed}

test interpolate-repeated-x {a repeated x is refused} -body {
    ::anvil::tables::interpolate {0.0 1.0 1.0 2.0} {4.0 5.0 6.0 7.0} 0.5
} -returnCodes error -result {x is not strictly increasing at index 2 (1.0 then 1.0)}

test interpolate-falling-x {a falling x is refused} -body {
    ::anvil::tables::interpolate {0.0 2.0 1.0} {4.0 5.0 6.0} 0.5
} -returnCodes error -result {x is not strictly increasing at index 2 (2.0 then 1.0)}

test interpolate-garbled {a garbled value is refused} -body {
    ::anvil::tables::interpolate {0.0 1.0 2.0} {4.0 5.0.1 6.0} 0.5
} -returnCodes error -result {y value 5.0.1 at index 1 is not a finite number}

test interpolate-nan {NaN is refused} -body {
    ::anvil::tables::interpolate {0.0 1.0 2.0} {4.0 NaN 6.0} 0.5
} -returnCodes error -result {y value NaN at index 1 is not a finite number}

test interpolate-na-asked {NA in the column asked for is refused} -body {
    ::anvil::tables::interpolate_table {{0.0 1.0 NA 3.0} {1.0 4.0 5.0 6.0}} 2 0.5
} -returnCodes error -result {table column 2 is NA at row 0 (x = 0.0)}

test interpolate-na-other {NA in another column is no obstacle} -body {
    ::anvil::tables::interpolate_table {{0.0 1.0 NA 3.0} {1.0 4.0 5.0 6.0}} 3 0.5
} -result 4.5

test resample-grid {every grid point, in any order} -body {
    near_list [::anvil::tables::resample {0.0 1.0 3.0} {2.0 6.0 -1.0} {2.0 0.25 3.0 0.0}] {2.5 3.0 -1.0 2.0}
} -result 1

test resample-outside {a grid point past the end is refused} -body {
    ::anvil::tables::resample {0.0 1.0 3.0} {2.0 6.0 -1.0} {0.5 3.25}
} -returnCodes error -match glob -result {point 3.25 lies after the last x*}

test average-two {mean of the up and down ramp} -body {
    ::anvil::tables::average_two {0.0 1.0 2.0} {1.0 2.0 4.0} {3.0 5.0 9.0}
} -result {2.0 3.5 6.5}

test reverse-down-ramp {a down ramp comes back in increasing x} -body {
    ::anvil::tables::reverse_to_increasing {2.0 1.0 0.0} {5.0 6.0 7.0}
} -result {{0.0 1.0 2.0} {7.0 6.0 5.0}}

test reverse-not-down {a ramp that is not falling is refused} -body {
    ::anvil::tables::reverse_to_increasing {2.0 3.0 0.0} {5.0 6.0 7.0}
} -returnCodes error -match glob -result {down ramp: x is not strictly increasing*}

# crossings

set up_then_down {{0.0 1.0 2.0 3.0 4.0} {0.1 0.9 0.7 0.2 0.35}}
set down_then_up {{0.0 1.0 2.0 3.0 4.0} {0.95 0.15 0.25 0.75 0.65}}

test crossings-both {a rising and a falling crossing, interpolated} -body {
    lassign [::anvil::tables::crossings {*}$up_then_down 0.5] rise fall
    list [near [lindex $rise 0] 0.5] [lindex $rise 1] [near [lindex $fall 0] 2.4] [lindex $fall 1]
} -result {1 rising 1 falling}

test crossings-on-sample {a sample on the level counts once} -body {
    ::anvil::tables::crossings {0.0 1.0 2.0 3.0} {0.2 0.5 0.8 0.6} 0.5
} -result {{1.0 rising}}

test crossings-resting {samples resting on the level count once, at the first} -body {
    ::anvil::tables::crossings {0.0 1.0 2.0 3.0} {0.9 0.5 0.5 0.1} 0.5
} -result {{1.0 falling}}

test crossings-touch {a touch that turns back is no crossing} -body {
    ::anvil::tables::crossings {0.0 1.0 2.0 3.0} {0.2 0.5 0.3 0.4} 0.5
} -result {}

test first-crossing-none {no crossing is an error} -body {
    ::anvil::tables::first_crossing {0.0 1.0 2.0} {0.1 0.3 0.2} 0.5 either
} -returnCodes error -result {no crossing of level 0.5}

test first-crossing-up-then-down {direction picks the right one, rising first} -body {
    list [near [::anvil::tables::first_crossing {*}$up_then_down 0.5 rising] 0.5] \
        [near [::anvil::tables::first_crossing {*}$up_then_down 0.5 falling] 2.4]
} -result {1 1}

test first-crossing-down-then-up {direction picks the right one, falling first} -body {
    list [near [::anvil::tables::first_crossing {*}$down_then_up 0.5 rising] 2.5] \
        [near [::anvil::tables::first_crossing {*}$down_then_up 0.5 falling] 0.5625]
} -result {1 1}

test first-crossing-after {crossings before the start time are passed over} -body {
    near [::anvil::tables::first_crossing {*}$down_then_up 0.5 either 1.0] 2.5
} -result 1

test first-crossing-missing-direction {only the other direction is an error} -body {
    ::anvil::tables::first_crossing {0.0 1.0 2.0} {0.1 0.7 0.6} 0.5 falling
} -returnCodes error -result {no falling crossing of level 0.5}

# band passages: the band holds every value within 1 mV of the level on either side

proc rounded_passages {passages} {
    lmap passage $passages {list [format %.4f [lindex $passage 0]] [lindex $passage 1]}
}

test band-passages-clean {a clean edge passes once, at its crossing} -body {
    set passages [::anvil::tables::band_passages {*}$up_then_down 0.5]
    set crossings [::anvil::tables::crossings {*}$up_then_down 0.5]
    list [llength $passages] [expr {$passages eq $crossings}]
} -result {2 1}

test band-passages-dwell {a dwell that crosses the level inside the band is one passage, at its last time at the level} -body {
    # in at 0.499 V at 1, over and under the level, out at 0.5015 V at 5: the level is last met at 4.25
    rounded_passages [::anvil::tables::band_passages {0 1 2 3 4 5 6} {0.4 0.499 0.5005 0.4995 0.4995 0.5015 0.6} 0.5]
} -result {{4.2500 rising}}

test band-passages-dwell-far-side {a dwell on the far side of the level is timed where it reached the level} -body {
    rounded_passages [::anvil::tables::band_passages {0 1 2 3 4} {0.4 0.4995 0.5005 0.5005 0.6} 0.5]
} -result {{1.5000 rising}}

test band-passages-ring-back {a ring-back that leaves the band and re-enters it passes three times} -body {
    rounded_passages [::anvil::tables::band_passages {0 1 2 3 4} {0.4 0.6 0.45 0.6 0.6} 0.5]
} -result {{0.5000 rising} {1.6667 falling} {2.3333 rising}}

test band-passages-touch {a ring-back that crosses the level inside the band is no passage} -body {
    rounded_passages [::anvil::tables::band_passages {0 1 2 3 4} {0.4 0.6 0.4995 0.6 0.6} 0.5]
} -result {{0.5000 rising}}

test band-passages-band-edge {a value 1 mV from the level is inside the band} -body {
    list [::anvil::tables::band_passages {0 1 2} {0.4 0.501 0.501} 0.5] \
        [llength [::anvil::tables::band_passages {0 1 2} {0.4 0.5011 0.5011} 0.5]]
} -result {{} 1}

test band-passages-resting {samples resting on the level pass at the last of them} -body {
    ::anvil::tables::band_passages {0.0 1.0 2.0 3.0} {0.9 0.5 0.5 0.1} 0.5
} -result {{2.0 falling}}

test band-passages-start-inside {a waveform that starts inside the band has no passage until it has left it} -body {
    ::anvil::tables::band_passages {0 1 2 3} {0.5 0.6 0.4 0.4} 0.5
} -result {{1.5 falling}}

test edge-passages-window {passages of one direction inside the window, and none an error} -body {
    set times {0 1 2 3 4 5}
    set values {0.4 0.6 0.4 0.6 0.4 0.6}
    list [::anvil::tables::edge_passages $times $values 0.5 rising 1.0 5.0] \
        [catch {::anvil::tables::edge_passages $times $values 0.5 rising 4.6} message] $message
} -result {{2.5 4.5} 1 {no rising crossing of level 0.5 at or after 4.6 that passes the band of 1 mV on either side}}

# point selection

proc grid {count} {
    set xs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend xs [expr {double($i)}]
    }
    return $xs
}

# Piecewise-linear curve from 0, slopes {start slope ...} taking over after each start.
# Binary-fraction slopes keep the straight stretches free of rounding bends.
proc knees {xs slopes} {
    set ys {}
    set y 0.0
    set previous [lindex $xs 0]
    foreach x $xs {
        foreach {start slope} $slopes {
            if {$previous >= $start} {
                set current $slope
            }
        }
        set y [expr {$y + $current * ($x - $previous)}]
        lappend ys $y
        set previous $x
    }
    return $ys
}

set xs [grid 100]
set one_knee [knees $xs {-1 0.0 37 0.25}]

test bend-knee {the knee and the ends are chosen, nothing on straight stretches} -body {
    ::anvil::tables::bend_points $xs [list $one_knee] 10 {}
} -result {0.0 37.0 100.0}

test bend-keep {keep points stay within the count} -body {
    ::anvil::tables::bend_points $xs [list $one_knee] 5 {20 80.0}
} -result {0.0 20.0 37.0 80.0 100.0}

test bend-count {the count is respected} -body {
    set noisy [lmap x $xs {expr {sin(0.3 * $x) + 0.01 * $x}}]
    llength [::anvil::tables::bend_points $xs [list $noisy] 12 {50}]
} -result 12

test bend-keep-exceeds {keep beyond the count is an error} -body {
    ::anvil::tables::bend_points $xs [list $one_knee] 4 {10 20 30}
} -returnCodes error -result {5 points must be kept (the ends and the keep list) but the count is 4}

test bend-keep-off-grid {a keep point off the grid is an error} -body {
    ::anvil::tables::bend_points $xs [list $one_knee] 10 {20.5}
} -returnCodes error -result {keep point 20.5 is not on the grid}

test bend-larger-second {the larger of two bends wins when it comes second} -body {
    ::anvil::tables::bend_points $xs [list [knees $xs {-1 0.0 30 0.25 70 1.0}]] 3 {}
} -result {0.0 70.0 100.0}

test bend-larger-first {the larger of two bends wins when it comes first} -body {
    ::anvil::tables::bend_points $xs [list [knees $xs {-1 0.0 30 1.0 70 1.25}]] 3 {}
} -result {0.0 30.0 100.0}

test bend-relative {a bend counts relative to its own column} -body {
    set small [knees $xs {-1 0.0 30 0.001}]
    set large [knees $xs {-1 1.0 70 2.0}]
    ::anvil::tables::bend_points $xs [list $large $small] 3 {}
} -result {0.0 30.0 100.0}

test bend-tie {equal bends go to the smaller x} -body {
    ::anvil::tables::bend_points $xs [list [knees $xs {-1 0.0 30 0.5 70 1.0}]] 3 {}
} -result {0.0 30.0 100.0}

# waveform comparison

# a rises 1 V/ns from 0, b rises 0.2 V/ns from 0.1 V, so a - b = 0.8 V/ns t - 0.1 V
set ramp_a {{0.0 1e-9} {0.0 1.0}}
set ramp_b {{0.0 2e-9} {0.1 0.5}}

test difference-hand {one sample against the hand value} -body {
    lassign [::anvil::tables::max_abs_difference {*}$ramp_a {*}$ramp_b 0.5e-9 0.5e-9 10e-12] value time
    list [near $value 0.3] [near $time 0.5e-9]
} -result {1 1}

test difference-last-sample {a whole number of steps keeps the last sample} -body {
    # 0.3 / 0.1 rounds to 2.9999999999999996
    lassign [::anvil::tables::max_abs_difference {0.0 0.3} {0.0 0.6} {0.0 0.3} {0.05 0.05} 0.0 0.3 0.1] value time
    list [near $value 0.55] $time
} -result {1 0.3}

test difference-tie {equal differences give the earlier time} -body {
    ::anvil::tables::max_abs_difference {0.0 1.0 2.0} {0.25 -0.25 0.125} {0.0 2.0} {0.0 0.0} 0.0 2.0 0.5
} -result {0.25 0.0}

test difference-later-larger {the larger difference wins when it comes later} -body {
    set a {{0.0 0.2 0.4 0.6 0.8 1.0} {0.01 0.3 0.02 -0.5 0.03 0.04}}
    lassign [::anvil::tables::max_abs_difference {*}$a {0.0 1.0} {0.0 0.0} 0.0 1.0 0.1] value time
    list [near $value 0.5] [near $time 0.6]
} -result {1 1}

test difference-earlier-larger {the larger difference wins when it comes earlier} -body {
    set a {{0.0 0.2 0.4 0.6 0.8 1.0} {0.01 -0.5 0.02 0.3 0.03 0.04}}
    lassign [::anvil::tables::max_abs_difference {*}$a {0.0 1.0} {0.0 0.0} 0.0 1.0 0.1] value time
    list [near $value 0.5] [near $time 0.2]
} -result {1 1}

test difference-outside {a window past either waveform is refused} -body {
    ::anvil::tables::max_abs_difference {*}$ramp_a {*}$ramp_b 0.0 1.5e-9 10e-12
} -returnCodes error -match glob -result {point * lies after the last x*}

# edge scale
test tables-edge-scale-staged {a staged edge is scaled by its steepest slope where that is shorter than 20 to 80 percent} -body {
    # 0 to 1 V in 100 ps, then to 3 V over 2 ns: 20 to 80 percent is 60 ps to 1.5 ns, 1.44 ns,
    # and 60 percent of the swing at the first stage's 10 V/ns takes 180 ps
    set times {0 1e-10 2.1e-9}
    set volts {0 1.0 3.0}
    list [lmap t [::anvil::tables::edge_times $times $volts test] {format %.4g $t}] \
        [format %.4g [::anvil::tables::edge_scale $times $volts test]]
} -result {{6e-11 1.5e-09} 1.8e-10}

test tables-edge-scale-ramp {a straight ramp is scaled by its 20 to 80 percent time, in both directions} -body {
    list [format %.4g [::anvil::tables::edge_scale {0 1e-9} {0 2.0} test]] [format %.4g [::anvil::tables::edge_scale {0 1e-9} {2.0 0} test]]
} -result {6e-10 6e-10}

test tables-edge-scale-flat {a waveform that does not move has no edge} -body {
    ::anvil::tables::edge_scale {0 1e-9} {1.0 1.02} flat
} -returnCodes error -result {flat: the pad moves only 0.0200 V}

cleanupTests
