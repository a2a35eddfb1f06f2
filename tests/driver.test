# Driver extraction and assembly on a made-up pad whose currents and edges are known. The run
# pool is replaced by one that writes each run's data from formulas, so that the decks, keys,
# index and tables are the product's own and only ngspice is left out.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# made-up pad: GND clamp 10 ohm past -0.6 V, POWER clamp 10 ohm past Vcc + 0.6 V, pulldown
# 20 ohm to ground, pullup 30 ohm to Vcc, C_comp 1 pF
namespace eval ::fake {
    variable capacitance 1e-12
    variable runs {}
}

# the tail: tail_volts with a time constant of tail_tau, or of tail_share times the run's
# length, so that a tail can be made to outlast any stop time, in the runs of tail_kinds
proc reset_tail {} {
    set ::fake::tail_volts 0.0
    set ::fake::tail_tau 1e-9
    set ::fake::tail_share 0.0
    set ::fake::tail_kinds {probe table}
}
reset_tail

proc ::fake::clamps {v vcc} {
    set current 0.0
    if {$v < -0.6} {
        set current [expr {($v + 0.6) / 10.0}]
    }
    if {$v > $vcc + 0.6} {
        set current [expr {($v - $vcc - 0.6) / 10.0}]
    }
    return $current
}

proc ::fake::current {state v vcc} {
    set current [clamps $v $vcc]
    switch -- $state {
        low {set current [expr {$current + $v / 20.0}]}
        high {set current [expr {$current - ($vcc - $v) / 30.0}]}
    }
    return $current
}

# Vcc of a deck from its V_vddio line
proc ::fake::deck_vcc {deck} {
    regexp -line {^V_vddio vddio 0 (\S+)$} $deck -> vcc
    return $vcc
}

proc ::fake::state {deck} {
    if {[regexp -line {^V_oe_n oe_n 0 (\S+)$} $deck -> level] && $level > 0} {
        return disabled
    }
    regexp -line {^V_out out 0 (\S+)$} $deck -> level
    return [expr {$level > 0 ? "high" : "low"}]
}

# Receiver ramp up to Vcc and back: the output rises at trip_rise and falls at trip_fall, each a
# linear function {offset slope} of Vcc
proc reset_trips {} {
    set ::fake::trip_rise {0.0 0.6}
    set ::fake::trip_fall {0.0 0.4}
}
reset_trips

proc ::fake::threshold {job} {
    variable trip_rise
    variable trip_fall
    set meta [dict get $job meta]
    set vcc [dict get $meta vcc]
    set top [dict get $meta top]
    set rise [expr {[lindex $trip_rise 0] + [lindex $trip_rise 1] * $vcc}]
    set fall [expr {[lindex $trip_fall 0] + [lindex $trip_fall 1] * $vcc}]
    set rows {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {2.0 * $top * $k / 2000}]
        set up [expr {$t <= $top}]
        set v [expr {$up ? $vcc * $t / $top : $vcc * (2.0 - $t / $top)}]
        # linear through each trip, so that the mid-swing crossing falls exactly on it
        set trip [expr {$up ? $rise : $fall}]
        set out [expr {min(1.8, max(0.0, 0.9 + 10.0 * ($v - $trip)))}]
        lappend rows [list $t $v $out]
    }
    write [dict get $job folder] "time v(pad) [dict get $meta receiver]" $rows
}

proc ::fake::write {folder header rows} {
    set text "$header\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.12e $value}]] \n
    }
    ::anvil::write_text [file join $folder data.txt] $text
}

proc ::fake::iv {job} {
    variable capacitance
    set meta [dict get $job meta]
    set deck [dict get $job deck]
    set vcc [deck_vcc $deck]
    set state [state $deck]
    set upStart [dict get $meta up_start]
    set upEnd [dict get $meta up_end]
    set downEnd [dict get $meta down_end]
    set rate [expr {11.4 / ($upEnd - $upStart)}]
    set times {}
    foreach {from to count} [list 0.0 $upStart 420 $upStart $upEnd 1140 $upEnd $downEnd 1140] {
        for {set k 0} {$k < $count} {incr k} {
            lappend times [expr {$from + ($to - $from) * $k / $count}]
        }
    }
    lappend times $downEnd
    set rows {}
    foreach t $times {
        if {$t <= $upStart} {
            set v [expr {-$rate * $t}]
            set slope [expr {-$rate}]
        } elseif {$t <= $upEnd} {
            set v [expr {-4.2 + $rate * ($t - $upStart)}]
            set slope $rate
        } else {
            set v [expr {7.2 - $rate * ($t - $upEnd)}]
            set slope [expr {-$rate}]
        }
        set into [expr {[current $state $v $vcc] + $capacitance * $slope}]
        lappend rows [list $t $v [expr {-$into}] 0.0]
    }
    write [dict get $job folder] "time v(pad) i(V_pad) i(V_vddio)" $rows
}

proc ::fake::ccomp {job} {
    variable capacitance
    set meta [dict get $job meta]
    set start [dict get $meta start]
    set ramp [dict get $meta ramp]
    set vcc [dict get $meta vcc]
    set rows {}
    set end [expr {$start + 2 * $ramp}]
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$end * $k / 400.0}]
        set v [expr {$t < $start ? 0.0 : ($t < $start + $ramp ? $vcc * ($t - $start) / $ramp : $vcc)}]
        set slope [expr {$t >= $start && $t < $start + $ramp ? $vcc / $ramp : 0.0}]
        lappend rows [list $t $v [expr {-$capacitance * $slope}]]
    }
    write [dict get $job folder] "time v(pad) i(V_pad)" $rows
}

# Edge into the fixture: the pad leaves its start level 100 ps after the input edge with a
# 300 ps time constant, plus the tail
proc ::fake::vt {job} {
    variable tail_volts
    variable tail_tau
    variable tail_share
    variable tail_kinds
    set meta [dict get $job meta]
    set vcc [deck_vcc [dict get $job deck]]
    set fixture [dict get $meta v_fixture]
    set pulled [expr {$vcc * 50.0 / 80.0 + $fixture * 30.0 / 80.0}]
    set dropped [expr {$fixture * 20.0 / 70.0}]
    lassign [expr {[dict get $meta edge] eq "rising" ? [list $dropped $pulled] : [list $pulled $dropped]}] from to
    set stop [dict get $meta stop]
    set start [dict get $meta start]
    set tau [expr {$tail_share > 0 ? $tail_share * $stop : $tail_tau}]
    set tail [expr {[dict get $meta kind] in $tail_kinds ? $tail_volts : 0.0}]
    set rows {}
    set count 3000
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$stop * $k / $count}]
        set moved [expr {$t - $start - 1e-10}]
        set v $from
        if {$moved > 0} {
            set v [expr {$to + ($from - $to) * exp(-$moved / 3e-10) + $tail * (1.0 - exp(-$moved / $tau))}]
        }
        lappend rows [list $t $v 0.0]
    }
    write [dict get $job folder] "time v(pad) v(out)" $rows
}

# The run pool, with formulas in place of ngspice
proc ::fake::run_all {jobs} {
    variable ::fake::runs
    set result {}
    foreach job $jobs {
        file mkdir [dict get $job folder]
        set kind [dict get $job meta kind]
        switch -glob -- $kind {
            iv_* {::fake::iv $job}
            ccomp {::fake::ccomp $job}
            threshold {::fake::threshold $job}
            probe - table {::fake::vt $job}
        }
        lappend ::fake::runs [dict get $job folder]
        dict set job data [::anvil::sim::read_data [file join [dict get $job folder] data.txt]]
        lappend result $job
    }
    return $result
}

# the made-up cell in build/netlist, and a configuration like the Output model's
set ::cell anvil_test_driver
::anvil::write_text [file join $::anvil::root build netlist $::cell.spice] \
    "* written test input: the made-up driver of tests/driver.test\n.SUBCKT $::cell PAD OUT OE_N VDDIO VSSIO\n.ENDS $::cell\n"
::anvil::write_text [file join $::anvil::root build netlist $::cell.pins] \
    "PAD {role pad}\nOUT {role control level VCCD}\nOE_N {role control level VCCD}\nIN {role output}\nVDDIO {role supply kind power}\nVSSIO {role supply kind ground}\n"
set ::config [dict create name test_output cell $::cell model_type Output vcc VDDIO input OUT \
    disabled {OE_N 1} controls {OE_N 0} supplies {VDDIO vddio VSSIO 0 VCCD vdd}]

proc fake_extract {base {only {}} {config ""}} {
    if {$config eq ""} {
        set config $::config
    }
    rename ::anvil::sim::run_all ::anvil::sim::real_run_all
    rename ::fake::run_all ::anvil::sim::run_all
    set status [catch {::anvil::extract::extract_driver $config $base [file join $base index.tcl] $only} result options]
    rename ::anvil::sim::run_all ::fake::run_all
    rename ::anvil::sim::real_run_all ::anvil::sim::run_all
    return -options $options $result
}

# one clean extraction that the assembly tests share
set ::base [scratch_dir driver-runs]
set ::index [fake_extract $::base]
set ::model [::anvil::extract::driver_model_from $::config $::index]

proc table_rows {keyword} {
    foreach table [dict get $::model iv] {
        if {[dict get $table keyword] eq $keyword} {
            return [dict get $table rows]
        }
    }
}

# |table - formula| within 1 uA over the rows inside each corner's -Vcc to 2Vcc; the made-up
# ramps leave a few tenths of a microampere where a kink falls between samples
proc worst_against {keyword formula} {
    set vccs {typ 3.3 min 3.0 max 3.6}
    set worst 0.0
    foreach row [table_rows $keyword] {
        foreach column {typ min max} value [lrange $row 1 3] {
            set vcc [dict get $vccs $column]
            set x [lindex $row 0]
            if {$x < -$vcc || $x > 2 * $vcc} {
                continue
            }
            set worst [expr {max($worst, abs($value - [$formula $x $vcc]))}]
        }
    }
    return [expr {$worst < 1e-6}]
}

proc pulldown_formula {v vcc} {expr {$v / 20.0}}
proc pullup_formula {x vcc} {expr {-$x / 30.0}}
proc gnd_formula {v vcc} {expr {$v <= $vcc ? [::fake::clamps $v $vcc] : 0.0}}
proc power_formula {x vcc} {expr {$x < 0 ? [::fake::clamps [expr {$vcc - $x}] $vcc] : 0.0}}

# separation
test driver-separation-known {pulldown, pullup and both clamps come out as the made-up pad's own currents} -body {
    list [worst_against Pulldown pulldown_formula] [worst_against Pullup pullup_formula] \
        [worst_against {GND Clamp} gnd_formula] [worst_against {POWER Clamp} power_formula]
} -result {1 1 1 1}

test driver-separation-rows {each I-V table holds at most 100 rows and keeps 0, each Vcc and each 2Vcc} -body {
    lmap keyword {Pulldown Pullup} {
        set xs [lmap row [table_rows $keyword] {lindex $row 0}]
        list [expr {[llength $xs] <= 100}] [lmap x {0.0 3.0 3.3 3.6 6.0 6.6 7.2 -3.6} {expr {$x in $xs}}]
    }
} -result {{1 {1 1 1 1 1 1 1 1}} {1 {1 1 1 1 1 1 1 1}}}

test driver-ccomp-known {C_comp of the made-up pad is its 1 pF in every column} -body {
    lmap value [dict get $::model c_comp] {expr {abs($value - 1e-12) < 1e-15}}
} -result {1 1 1}

# identity check
proc corner_curves {} {
    set curves [dict create]
    set vccs [dict create]
    dict for {name corner} [::anvil::config::corners] {
        foreach state {high low} {
            dict set curves $name $state [::anvil::extract::iv_curve [dict get $::index corners $name iv_$state]]
        }
        dict set vccs $name [dict get $corner vddio]
    }
    return [list $curves $vccs]
}

proc scaled_tables {keyword row factor} {
    set tables {}
    foreach table [dict get $::model iv] {
        if {[dict get $table keyword] eq $keyword} {
            set rows [dict get $table rows]
            lset rows $row 1 [expr {[lindex $rows $row 1] * $factor}]
            dict set table rows $rows
        }
        lappend tables $table
    }
    return $tables
}

test driver-identity-clean {the assembled tables pass the identity check} -body {
    lassign [corner_curves] curves vccs
    ::anvil::extract::identity_check [dict get $::model iv] $curves $vccs [::anvil::config::corners]
} -result {}

test driver-identity-clamp-in-pulldown {a GND clamp current left inside the pulldown is refused} -body {
    lassign [corner_curves] curves vccs
    set tables {}
    set clamp [table_rows {GND Clamp}]
    foreach table [dict get $::model iv] {
        if {[dict get $table keyword] eq "Pulldown"} {
            set rows {}
            foreach row [dict get $table rows] {
                set x [lindex $row 0]
                set extra [::anvil::extract::table_value $clamp 1 $x]
                lappend rows [list $x [expr {[lindex $row 1] + $extra}] {*}[lrange $row 2 3]]
            }
            dict set table rows $rows
        }
        lappend tables $table
    }
    ::anvil::extract::identity_check $tables $curves $vccs [::anvil::config::corners]
} -returnCodes error -match glob -result {the driver and clamp tables do not reproduce the enabled sweeps within 1 percent:*Pulldown at typ, Vpad -3.300 V*}

# the typ pulldown row at 3.0 V carries 0.15 A and no clamp conducts there, so 1 percent is 1.5 mA
proc row_at {keyword x} {
    lsearch -exact -real [lmap row [table_rows $keyword] {lindex $row 0}] $x
}

test driver-identity-just-past {a typ pulldown row 1.0101 times its current is refused} -body {
    lassign [corner_curves] curves vccs
    ::anvil::extract::identity_check [scaled_tables Pulldown [row_at Pulldown 3.0] 1.0101] $curves $vccs [::anvil::config::corners]
} -returnCodes error -match glob -result {*Pulldown at typ, Vpad 3.000 V*}

test driver-identity-just-inside {a typ pulldown row 1.0099 times its current passes} -body {
    lassign [corner_curves] curves vccs
    ::anvil::extract::identity_check [scaled_tables Pulldown [row_at Pulldown 3.0] 1.0099] $curves $vccs [::anvil::config::corners]
} -result {}

test driver-identity-pullup {a typ pullup row 0.98 times its current is refused} -body {
    lassign [corner_curves] curves vccs
    ::anvil::extract::identity_check [scaled_tables Pullup [row_at Pullup 3.3] 0.98] $curves $vccs [::anvil::config::corners]
} -returnCodes error -match glob -result {*Pullup at typ, Vpad 0.000 V*}

# V-t tables
test driver-vt-shared-grid {the four V-t tables share one grid of at most 1000 rows that starts at the input edge} -body {
    set grids [lmap waveform [dict get $::model waveforms] {lmap row [dict get $waveform rows] {lindex $row 0}}]
    list [llength [lsort -unique $grids]] [expr {[llength [lindex $grids 0]] <= 1000}] [lindex $grids 0 0] \
        [lmap waveform [dict get $::model waveforms] {list [dict get $waveform edge] [dict get $waveform v_fixture]}]
} -result {1 1 0.0 {{Rising 0} {Rising 3.3} {Falling 0} {Falling 3.3}}}

test driver-vt-edge-rows {rows through each 20 to 80 percent edge are no further apart than a 25th of it} -body {
    set bad {}
    foreach waveform [dict get $::model waveforms] {
        set times [lmap row [dict get $waveform rows] {lindex $row 0}]
        foreach column {1 2 3} {
            set volts [lmap row [dict get $waveform rows] {lindex $row $column}]
            lassign [::anvil::tables::edge_times $times $volts test] low high
            set limit [expr {($high - $low) / 25.0 * 1.001}]
            foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
                if {$t1 > $low && $t0 < $high && $t1 - $t0 > $limit} {
                    lappend bad [list [dict get $waveform edge] $column $t0 $t1]
                }
            }
        }
    }
    set bad
} -result {}

test driver-vt-fixture-voltages {the fixture to Vcc carries each column's Vcc} -body {
    set waveform [lindex [dict get $::model waveforms] 1]
    list [dict get $waveform v_fixture] [dict get $waveform v_fixture_min] [dict get $waveform v_fixture_max]
} -result {3.3 3.0 3.6}

test driver-ramp {[Ramp] is 60 percent of the swing over the 20 to 80 percent time, 300 ps times ln 4 here} -body {
    set ramp [dict get $::model ramp]
    # rising into 50 ohm to ground: swing 3.3 * 50 / 80 = 2.0625 V at typ
    list [format %.4f [lindex [dict get $ramp dv_r] 0]] [format %.1f [expr {[lindex [dict get $ramp dt_r] 0] * 1e12}]] \
        [dict get $ramp r_load]
} -result {1.2375 415.9 50.0}

# stop time and extension
test driver-stop-shared {every table of every corner stops at the shared stop time} -body {
    set stops {}
    dict for {name runs} [dict get $::index corners] {
        dict for {kind meta} $runs {
            if {[string match vt_* $kind]} {
                lappend stops [dict get $meta stop]
            }
        }
    }
    list [llength $stops] [lmap stop [lsort -unique $stops] {format %.4g $stop}] [format %.4g [dict get $::index vt_stop]]
} -result {12 4.2e-08 4.2e-08}

test driver-stop-extension {a tail that the probes do not see, still moving at the first stop time, extends every table once} -body {
    # 50 mV with a 60 ns time constant in the tables only
    set ::fake::tail_volts 0.05
    set ::fake::tail_tau 60e-9
    set ::fake::tail_kinds table
    set base [scratch_dir driver-extension]
    set status [catch {fake_extract $base} index]
    reset_tail
    if {$status} {
        return $index
    }
    format %.4g [dict get $index vt_stop]
} -result {2.72e-07}

test driver-unsettled-after-extension {a table that has not settled after its one extension stops the model with its run named} -body {
    set ::fake::tail_volts 0.1
    set ::fake::tail_share 0.5
    set base [scratch_dir driver-unsettled]
    set status [catch {fake_extract $base} message]
    reset_tail
    list $status [regexp {V-t tables not settled after their one extension:\nbuild/scratch/driver-unsettled/table_rising_gnd-[0-9a-f]+ moves} $message]
} -result {1 1}

# typ-only rebuild
test driver-typ-only {a typ-only rebuild after a change to the extraction netlist keeps min and max and the stop time, and assembles three columns} -body {
    set base [scratch_dir driver-partial]
    set full [fake_extract $base]
    set path [file join $::anvil::root build netlist $::cell.spice]
    set clean [::anvil::read_text $path]
    ::anvil::write_text $path "$clean* a changed line\n"
    set status [catch {
        set partial [fake_extract $base typ]
        set model [::anvil::extract::driver_model_from $::config $partial]
    } message]
    ::anvil::write_text $path $clean
    if {$status} {
        return $message
    }
    list [expr {[dict get $partial corners min] eq [dict get $full corners min]}] \
        [expr {[dict get $partial corners max] eq [dict get $full corners max]}] \
        [expr {[dict get $partial corners typ vt_rising_gnd folder] ne [dict get $full corners typ vt_rising_gnd folder]}] \
        [expr {[dict get $partial vt_stop] == [dict get $full vt_stop]}] \
        [llength [lindex [dict get [lindex [dict get $model waveforms] 0] rows] 0]] \
        [llength [lindex [dict get [lindex [dict get $model iv] 0] rows] 0]]
} -result {1 1 1 1 4 4}

test driver-typ-only-extension {a typ-only rebuild whose tables outlast the shared stop time extends it once and probes and runs the min and max tables again} -body {
    set base [scratch_dir driver-partial-extension]
    set full [fake_extract $base]
    set path [file join $::anvil::root build netlist $::cell.spice]
    set clean [::anvil::read_text $path]
    ::anvil::write_text $path "$clean* a changed line\n"
    # 50 mV with a 60 ns time constant in the typ tables only
    set ::fake::tail_volts 0.05
    set ::fake::tail_tau 60e-9
    set ::fake::tail_kinds table
    rename ::fake::vt ::fake::vt_plain
    proc ::fake::vt {job} {
        if {[dict get $job meta corner] eq "typ"} {
            ::fake::vt_plain $job
        } else {
            set saved $::fake::tail_volts
            set ::fake::tail_volts 0.0
            ::fake::vt_plain $job
            set ::fake::tail_volts $saved
        }
    }
    set status [catch {
        set partial [fake_extract $base typ]
        set model [::anvil::extract::driver_model_from $::config $partial]
    } message]
    rename ::fake::vt {}
    rename ::fake::vt_plain ::fake::vt
    reset_tail
    ::anvil::write_text $path $clean
    if {$status} {
        return $message
    }
    list [format %.4g [dict get $full vt_stop]] [format %.4g [dict get $partial vt_stop]] \
        [expr {[dict get $partial corners min iv_low] eq [dict get $full corners min iv_low]}] \
        [expr {[dict get $partial corners min vt_rising_gnd folder] ne [dict get $full corners min vt_rising_gnd folder]}] \
        [expr {[dict get $partial corners max probe_falling_vcc folder] ne [dict get $full corners max probe_falling_vcc folder]}] \
        [lsort -unique [lmap name {typ min max} {format %.4g [dict get $partial corners $name vt_falling_vcc stop]}]] \
        [llength [lindex [dict get [lindex [dict get $model waveforms] 0] rows] 0]]
} -result {4.2e-08 2.72e-07 1 1 1 2.72e-07 4}

test driver-typ-only-without-index {a typ-only extraction without a clean index is refused} -body {
    set base [scratch_dir driver-no-index]
    fake_extract $base typ
} -returnCodes error -match glob -result {*index.tcl is missing}

test driver-typ-only-unknown-corner {a partial extraction of an unknown corner is refused} -body {
    fake_extract $::base nocorner
} -returnCodes error -result {unknown corner nocorner}

# settling measures
test driver-settle-error {the settle error is the largest distance from the final value over the last 10 percent} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set volts {0 1 1 1 1 1 1 1 1 1.002 1.0005}
    format %.4f [::anvil::extract::settle_error $times $volts]
} -result {0.0015}

test driver-settling-estimate {the tail estimate of an exponential with a 10 ns time constant and 50 mV left at 30 ns} -body {
    set times {}
    set volts {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend times [expr {$k * 1e-10}]
        lappend volts [expr {1.0 - 0.05 * exp(-($k * 1e-10 - 30e-9) / 10e-9)}]
    }
    # 50 mV falls to 1 mV after 10 ns * ln 50 = 39.1 ns past 30 ns
    format %.2f [expr {[::anvil::extract::settling_estimate $times $volts] * 1e9}]
} -result {69.12}

test driver-settling-no-decay {a tail that does not decay is an error} -body {
    ::anvil::extract::settling_estimate {0 1e-8 2e-8 3e-8} {0 0.1 0.2 0.3}
} -returnCodes error -match glob -result {the tail does not decay*}

test driver-stop-time {the stop time leaves the last 10 percent settled, in whole 10 ns after the 2 ns lead} -body {
    list [format %.4g [::anvil::extract::stop_time 27e-9]] [format %.4g [::anvil::extract::stop_time 36.1e-9]]
} -result {3.2e-08 5.2e-08}

test driver-window-grid {window corners divide the input ramp evenly and never come closer than a step} -body {
    set points [::anvil::extract::window_points {7e-12 1e-9} 30e-9]
    set times [lmap {t v} $points {set t}]
    set steps {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        lappend steps [expr {$t1 - $t0}]
    }
    list [expr {"2.1e-09" in $times}] [expr {[::tcl::mathfunc::min {*}$steps] > 6e-12}] [lindex $times end]
} -result {1 1 2.2e-08}

test driver-table-value {a clamp table is read between rows per column, in its last interval, and along its end segments beyond its ends} -body {
    set rows {{-1.0 -0.5 -0.4 -0.6} {0.0 0.0 0.01 -0.01} {2.0 0.2 0.3 0.4}}
    # typ at -0.25 V: -0.5 + 0.75 * 0.5 = -0.125 A; max at 1.5 V, in the last interval:
    # -0.01 + 0.75 * 0.41 = 0.2975 A; min at -3 V: -0.4 - 2 * 0.41 = -1.22 A; min at 5 V:
    # 0.3 + 3 * 0.145 = 0.735 A
    lmap {column x} {1 -0.25 3 1.5 2 -3.0 2 5.0} {format %.4f [::anvil::extract::table_value $rows $column $x]}
} -result {-0.1250 0.2975 -1.2200 0.7350}

set ::io_config [dict replace $::config name test_io model_type I/O receiver IN]

# A fake launch in place of ngspice: the real pool queues and limits the runs, every run it
# launches is held until the event loop turns, and the held runs then finish in the order given,
# each with the formulas' data. The peak of each pool call is how many of its runs ran at once.
# The launch runs renamed into the pool's namespace, so it names its variables in full.
proc ::fake::launch {job} {
    incr ::anvil::sim::running
    lappend ::fake::held $job
    lset ::fake::peak end [expr {max([lindex $::fake::peak end], $::anvil::sim::running)}]
    after 1 ::fake::finish_held
}

proc ::fake::finish_held {} {
    variable held
    variable order
    set jobs $held
    set held {}
    if {$order eq "reverse"} {
        set jobs [lreverse $jobs]
    }
    foreach job $jobs {
        switch -glob -- [dict get $job meta kind] {
            iv_* {::fake::iv $job}
            ccomp {::fake::ccomp $job}
            threshold {::fake::threshold $job}
            probe - table {::fake::vt $job}
        }
        ::anvil::write_text [file join [dict get $job folder] complete] [dict get $job key]\n
        incr ::anvil::sim::running -1
    }
}

# Runs per pool call and the peak of each, for an Output and an I/O model of two made-up cells
# extracted together
proc pool_stage {order} {
    set ::fake::order $order
    set ::fake::held {}
    set ::fake::peak {}
    set ::fake::calls {}
    rename ::anvil::sim::launch ::anvil::sim::real_launch
    rename ::fake::launch ::anvil::sim::launch
    rename ::anvil::sim::run_all ::anvil::sim::real_run_all
    proc ::anvil::sim::run_all {jobs} {
        lappend ::fake::calls [llength [lsort -unique [lmap job $jobs {dict get $job folder}]]]
        lappend ::fake::peak 0
        ::anvil::sim::real_run_all $jobs
    }
    set base [scratch_dir driver-pool-$order]
    set other anvil_test_driver_other
    foreach suffix {spice pins} {
        set text [::anvil::read_text [file join $::anvil::root build netlist $::cell.$suffix]]
        ::anvil::write_text [file join $::anvil::root build netlist $other.$suffix] [string map [list $::cell $other] $text]
    }
    set plans [lmap config [list $::config [dict replace $::io_config cell $other]] {
        ::anvil::extract::driver_plan $config $base [file join $base [dict get $config name].tcl]
    }]
    set status [with_environment {ANVIL_JOBS 1000} {catch {::anvil::extract::extract_plans {} $plans} result}]
    rename ::anvil::sim::run_all {}
    rename ::anvil::sim::real_run_all ::anvil::sim::run_all
    rename ::anvil::sim::launch ::fake::launch
    rename ::anvil::sim::real_launch ::anvil::sim::launch
    if {$status} {
        return $result
    }
    return [list $::fake::calls $::fake::peak $result]
}

# Per corner the Output model has 3 I-V ramps, C_comp and 4 probes, and the I/O model the same
# and a threshold ramp, 51 first runs in all; then 12 tables each
test driver-pool-stage-at-once {two models hand every first run to the pool at once, then every table, and the finishing order changes nothing} -body {
    lassign [pool_stage forward] calls peaks forward
    lassign [pool_stage reverse] reverseCalls reversePeaks reverse
    list $calls $peaks $reverseCalls $reversePeaks [expr {[string map {driver-pool-forward driver-pool-reverse} $forward] eq $reverse}]
} -result {{51 24} {51 24} {51 24} {51 24} 1}

# I/O thresholds

proc io_model {} {
    set index [fake_extract [scratch_dir driver-io] {} $::io_config]
    return [::anvil::extract::driver_model_from $::io_config $index]
}

test driver-io-thresholds {Vinh is the highest rising trip and Vinl the lowest falling one, whichever corner gives them} -body {
    # rising 0.6 Vcc and falling 0.4 Vcc: Vinh 2.16 V at max and Vinl 1.2 V at min; then the
    # reverse slopes, which give the same extremes at the other corners
    set growing [io_model]
    set ::fake::trip_rise {3.96 -0.6}
    set ::fake::trip_fall {2.64 -0.4}
    set shrinking [io_model]
    reset_trips
    # each threshold lies within 1 mV outside its extreme trip point, as rounding to whole mV leaves it
    lmap io [list $growing $shrinking] {
        set vinl [dict get $io vinl]
        set vinh [dict get $io vinh]
        list [dict get $io model_type] [expr {$vinh >= 2.16 - 1e-9 && $vinh <= 2.161}] [expr {$vinl <= 1.2 + 1e-9 && $vinl >= 1.199}] \
            [lmap corner {typ min max} {lmap value [dict get $io trips $corner] {format %.3f $value}}]
    }
} -result {{I/O 1 1 {{1.980 1.320} {1.800 1.200} {2.160 1.440}}} {I/O 1 1 {{1.980 1.320} {2.160 1.440} {1.800 1.200}}}}

test driver-io-threshold-outside {a rising trip point 0.1 mV above the written Vinh is refused} -body {
    set io [io_model]
    set trips [dict get $io trips]
    dict set trips max [list [expr {[dict get $io vinh] + 1e-4}] [lindex [dict get $trips max] 1]]
    ::anvil::extract::check_thresholds [dict get $io vinl] [dict get $io vinh] $trips
} -returnCodes error -match glob -result {Vinh 2.16* V lies below the rising trip point 2.160* V at max}

test driver-io-threshold-missing {an I/O model whose index has no threshold run is refused} -body {
    set ioIndex [fake_extract [scratch_dir driver-io] {} $::io_config]
    dict unset ioIndex corners min threshold
    ::anvil::extract::driver_model_from $::io_config $ioIndex
} -returnCodes error -result {test_io has no threshold run at min}

test driver-output-no-threshold {an Output model runs no threshold ramp and writes no thresholds} -body {
    list [dict exists $::index corners typ threshold] [dict exists $::model vinl]
} -result {0 0}

# run keys of the gpiov2 models: their typ I-V, C_comp, probe and threshold jobs and one table job
proc gpiov2_keys {model} {
    set folder [file join $::cases runkeys]
    set config [::anvil::extract::model_config $model $folder]
    set pins [::anvil::netlist::read_pins [file join $folder sky130_fd_io__top_gpiov2.pins]]
    set corners [dict create typ [::anvil::config::corner typ]]
    set netlist [file join $folder pad.spice]
    set base [scratch_dir driver-keys]
    set jobs [::anvil::extract::first_jobs $config $corners $netlist $pins $base]
    lappend jobs [::anvil::extract::vt_job $config [dict get $corners typ] $netlist $pins $base \
        table falling vcc {4e-12 5e-9} 3.12e-7]
    return [lmap job $jobs {list [dict get $job name] [dict get $job key]}]
}

test driver-model-like {a model like another takes its entry and changes what it names; a missing or chained like is refused} -body {
    set models {first {cell c model_type Output controls {A 1}} second {like first model_type 3-state} third {like second} fourth {like none}}
    list [::anvil::extract::model_entry $models second] \
        [catch {::anvil::extract::model_entry $models third} chained] $chained \
        [catch {::anvil::extract::model_entry $models fourth} missing] $missing
} -result {{cell c model_type 3-state controls {A 1}} 1 {model third is like second, which is no model of config/pads.tcl without a like of its own} 1 {model fourth is like none, which is no model of config/pads.tcl without a like of its own}}

test driver-run-keys-shared {the 3-state model's runs are the Output model's own, and no I/O run is} -body {
    set output [gpiov2_keys gpiov2_output]
    set tristate [gpiov2_keys gpiov2_3state]
    set io [gpiov2_keys gpiov2_io]
    set outputKeys [lmap item $output {lindex $item 1}]
    list [llength $output] [expr {$tristate eq $output}] \
        [llength [lmap item $io {expr {[lindex $item 1] in $outputKeys ? $item : [continue]}}]] \
        [lmap item $io {lindex $item 0}]
} -result {9 1 0 {iv_high iv_low iv_disabled ccomp threshold probe_rising_gnd probe_rising_vcc probe_falling_gnd probe_falling_vcc table_falling_vcc}}

# components and selectors
test driver-cell-entries {one model sits on the pad, several on the cell's selector, none leaves no component} -body {
    set rows {{first {Output, drive strong}} {second {I/O, drive strong, input buffer on}}}
    lassign [::anvil::extract::cell_entries $::cell [lrange $rows 0 0] pads maker] one oneSelectors
    lassign [::anvil::extract::cell_entries $::cell $rows pads maker] two twoSelectors
    list [lsearch -inline -index 0 [dict get [lindex $one 0] pins] PAD] $oneSelectors \
        [lsearch -inline -index 0 [dict get [lindex $two 0] pins] PAD] $twoSelectors \
        [::anvil::extract::cell_entries $::cell {} pads maker]
} -result {{PAD PAD first} {} {PAD PAD pads} {{name pads rows {{first {Output, drive strong}} {second {I/O, drive strong, input buffer on}}}}} {{} {}}}

test driver-cell-entries-no-selector {a cell with two models and no selector named is refused} -body {
    ::anvil::extract::cell_entries $::cell {{first a} {second b}} "" maker
} -returnCodes error -result {cell anvil_test_driver has 2 models and config/ibis.tcl names no selector for it}

test driver-selector-words {a selector row names the Model_type, the drive and slew classes and the input buffer} -body {
    list [::anvil::extract::selector_words [dict create model_type 3-state drive {pullup strong pulldown weak} slew fast]] \
        [::anvil::extract::selector_words [dict create model_type I/O drive {pullup strong pulldown strong} slew slow receiver IN]]
} -result {{3-state, drive strong up and weak down, slew fast} {I/O, drive strong up and strong down, slew slow, input buffer on}}

foreach name [list $::cell anvil_test_driver_other] {
    file delete [file join $::anvil::root build netlist $name.spice] [file join $::anvil::root build netlist $name.pins]
}

cleanupTests
