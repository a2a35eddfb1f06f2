# Runs of a driver model: I-V sweeps enabled high, enabled low and disabled, and four V-t
# tables into 50 ohm to 0 and to Vcc, all timed from the start of the input edge. A short
# probe per table measures its edge, which sets the time step of the table run, and its
# tail, which sets the stop time that every corner's tables share.

namespace eval ::anvil::extract {
    # input edge: starts at 2 ns, 100 ps long, at the input's own level
    variable input_start 2e-9
    variable input_ramp 100e-12

    # probe: 30 ns with the solver's own step, at most 1 ns
    variable probe_stop 30e-9

    # edge window of a table run (lib/sim/deck.tcl), then breakpoints 250 ps apart to 20 ns
    # after the input edge
    variable window_coarse 20e-9
    variable window_coarse_step 250e-12
    variable tail_step 1e-9

    # settled: within 1 mV of the final value over the last 10 percent of the table
    variable settle_band 1e-3
    variable settle_share 0.1
    variable stop_quantum 10e-9

    # fixtures of the four tables
    variable fixtures {gnd {r 50.0 v 0} vcc {r 50.0 v vcc}}
}

proc ::anvil::extract::table_names {} {
    variable fixtures
    set names {}
    foreach edge {rising falling} {
        foreach fixture [dict keys $fixtures] {
            lappend names ${edge}_$fixture
        }
    }
    return $names
}

# Pin settings of one state of the driver: high, low or disabled
proc ::anvil::extract::state_config {config state} {
    set input [dict get $config input]
    switch -- $state {
        high {dict set config controls $input 1}
        low {dict set config controls $input 0}
        disabled {
            dict set config controls $input 0
            dict for {port value} [dict get $config disabled] {
                dict set config controls $port $value
            }
        }
        default {::anvil::fail "unknown driver state $state"}
    }
    return $config
}

# Corners of the breakpoint source of a table run; a probe has none
proc ::anvil::extract::window_points {window stop} {
    variable input_start
    variable input_ramp
    variable window_coarse
    variable window_coarse_step
    if {[llength $window] != 2} {
        return "0 0"
    }
    lassign $window step fineEnd
    return [::anvil::sim::window_points $input_start $input_ramp $step [expr {$input_start + $fineEnd}] \
        $window_coarse_step [expr {$input_start + $window_coarse}] $stop]
}

# The input's pwl for one edge, at the level that the netlist stage found for it
proc ::anvil::extract::input_source {config corner pins edge} {
    variable input_start
    variable input_ramp
    set level [control_voltage $config $corner $pins [dict get $config input] 1]
    lassign [expr {$edge eq "rising" ? [list 0 $level] : [list $level 0]}] from to
    return "pwl(0 $from [time_text $input_start] $from [time_text [expr {$input_start + $input_ramp}]] $to)"
}

proc ::anvil::extract::fixture_voltage {config corner fixture} {
    variable fixtures
    set value [dict get $fixtures $fixture v]
    return [expr {$value eq "vcc" ? [vcc $config $corner] : $value}]
}

# One V-t run, kind probe (no window) or table (window {step end}, times from the input edge)
proc ::anvil::extract::vt_job {config corner netlist pins base kind edge fixture window stop} {
    variable fixtures
    variable tail_step
    variable input_start
    set fine [expr {[llength $window] == 2 ? [lindex $window 0] : $tail_step}]
    set input [dict get $config input]
    set enabled [state_config $config low]
    set deck [::anvil::sim::render vt_fixture.sp [dict create \
        TITLE [deck_title $config $corner "$kind $edge into 50 ohm to $fixture"] \
        HEADER [::anvil::sim::corner_header $corner] NETLIST $netlist \
        DUT [dut_lines $enabled $corner $pins pad [dict create $input [input_source $config $corner $pins $edge]]] \
        R_FIXTURE [dict get $fixtures $fixture r] V_FIXTURE [fixture_voltage $config $corner $fixture] \
        WINDOW [window_points $window $stop] INPUT [net_name $input] \
        STEP [time_text $fine] T_END [time_text $stop] MAX_STEP [time_text $tail_step]]]
    set job [::anvil::sim::prepare $base ${kind}_${edge}_$fixture $deck]
    dict set job stop $stop
    dict set job meta [dict create kind $kind edge $edge fixture $fixture \
        r_fixture [dict get $fixtures $fixture r] v_fixture [fixture_voltage $config $corner $fixture] \
        start $input_start window $window stop $stop]
    return $job
}

# Table-relative waveform of a V-t run: {times volts}, t = 0 at the start of the input edge
proc ::anvil::extract::vt_wave {meta} {
    set data [run_data $meta]
    set start [dict get $meta start]
    set allTimes [::anvil::sim::column $data time]
    set allVolts [::anvil::sim::column $data v(pad)]
    set times {0.0}
    set volts [list [::anvil::tables::interpolate $allTimes $allVolts $start]]
    foreach t $allTimes v $allVolts {
        if {$t < $start - 1e-15} {
            continue
        }
        set t [expr {max(0.0, $t - $start)}]
        if {[llength $times] > 0 && $t <= [lindex $times end]} {
            continue
        }
        lappend times $t
        lappend volts $v
    }
    if {[llength $times] < 2} {
        ::anvil::fail "[dict get $meta folder]: no samples after the input edge"
    }
    return [list $times $volts]
}

# Time at which the tail comes within the band of its final value, from an exponential
# through three equally spaced points at the end of the waveform
proc ::anvil::extract::settling_estimate {times volts} {
    variable settle_band
    set end [lindex $times end]
    set spacing [expr {$end / 3.0}]
    lassign [::anvil::tables::resample $times $volts [list [expr {$end - 2 * $spacing}] [expr {$end - $spacing}] $end]] v1 v2 v3
    set late [expr {$v3 - $v2}]
    set early [expr {$v2 - $v1}]
    if {abs($late) < 0.1 * $settle_band} {
        return $end
    }
    set ratio [expr {$early == 0 ? 0.0 : $late / $early}]
    if {$ratio <= 0 || $ratio >= 0.999} {
        ::anvil::fail "the tail does not decay: [format %.4f $v1], [format %.4f $v2], [format %.4f $v3] V at thirds of [format %.3g $end] s"
    }
    set tau [expr {-$spacing / log($ratio)}]
    set remaining [expr {$late * $ratio / (1.0 - $ratio)}]
    if {abs($remaining) <= $settle_band} {
        return $end
    }
    return [expr {$end + $tau * log(abs($remaining) / $settle_band)}]
}

# Largest distance from the final value over the last share of the table
proc ::anvil::extract::settle_error {times volts} {
    variable settle_share
    set end [lindex $times end]
    set final [lindex $volts end]
    set from [expr {(1.0 - $settle_share) * $end}]
    set worst 0.0
    foreach t $times v $volts {
        if {$t >= $from} {
            set worst [expr {max($worst, abs($v - $final))}]
        }
    }
    return $worst
}

# Stop time that leaves the last share of the table inside the band
proc ::anvil::extract::stop_time {settling} {
    variable settle_share
    variable stop_quantum
    variable input_start
    set table [expr {$settling / (1.0 - $settle_share)}]
    return [expr {$input_start + $stop_quantum * ceil($table / $stop_quantum - 1e-9)}]
}

# Edge window of a table from its probe's edge, and its settling estimate
proc ::anvil::extract::probe_figures {meta} {
    set edge_divisions $::anvil::sim::edge_divisions
    set window_edges $::anvil::sim::window_edges
    lassign [vt_wave $meta] times volts
    lassign [::anvil::tables::edge_times $times $volts [dict get $meta folder]] low high
    set edge [::anvil::tables::edge_scale $times $volts [dict get $meta folder]]
    if {[catch {settling_estimate $times $volts} settling]} {
        ::anvil::fail "[dict get $meta folder]: $settling"
    }
    return [dict create edge $edge window [list [expr {$edge / $edge_divisions}] [expr {$high + $window_edges * $edge}]] settling $settling]
}

# I-V, C_comp, probes and, for an I/O model, the receiver's thresholds at each corner
proc ::anvil::extract::first_jobs {config corners netlist pins base} {
    variable probe_stop
    variable iv_step_volts_driver
    variable threshold_steps_driver
    set jobs {}
    dict for {name corner} $corners {
        set own {}
        foreach state {high low disabled} {
            lappend own [iv_job [state_config $config $state] $corner $netlist $pins $base $iv_step_volts_driver iv_$state]
        }
        lappend own [ccomp_job [state_config $config disabled] $corner $netlist $pins $base]
        if {[dict get $config model_type] eq "I/O"} {
            lappend own [threshold_job [state_config $config disabled] $corner $netlist $pins $base $threshold_steps_driver]
        }
        foreach table [table_names] {
            lassign [split $table _] edge fixture
            lappend own [vt_job $config $corner $netlist $pins $base probe $edge $fixture {} $probe_stop]
        }
        lappend jobs {*}[at_corner $own $name]
    }
    return $jobs
}

# Plan of a driver model's extraction: every corner, or only those named, with the other corners
# and the shared stop time taken from the model's index
proc ::anvil::extract::driver_plan {config base indexPath {only {}}} {
    set cell [dict get $config cell]
    set corners [::anvil::config::corners]
    set kept [dict create]
    set stop ""
    if {[llength $only] > 0} {
        foreach name $only {
            ::anvil::config::corner $name
        }
        set previous [read_index_file $indexPath]
        if {![dict exists $previous vt_stop]} {
            ::anvil::fail "[relative $indexPath] has no V-t stop time, so a partial extraction has nothing to share"
        }
        set stop [dict get $previous vt_stop]
        dict for {name corner} $corners {
            if {$name ni $only} {
                if {![dict exists $previous corners $name]} {
                    ::anvil::fail "[relative $indexPath] has no runs at corner $name"
                }
                dict set kept $name [dict get $previous corners $name]
            }
        }
        set corners [dict filter $corners script {name corner} {expr {$name in $only}}]
    }
    return [dict create config $config base $base index_path $indexPath pins [pins_of $cell] \
        netlist [netlist_copy $cell] corners $corners kept $kept stop $stop \
        index [dict create] probes [dict create] unsettled {} settling 0.0]
}

# Index entries and probe figures from the first runs, and the shared stop time from the
# probes' tails unless the index gave it
proc ::anvil::extract::take_first_runs {plan done} {
    foreach job $done {
        set meta [dict get $job meta]
        set name [dict get $meta corner]
        dict set meta folder [relative [dict get $job folder]]
        set kind [dict get $meta kind]
        if {$kind eq "probe"} {
            set table [dict get $meta edge]_[dict get $meta fixture]
            dict set plan probes $name $table [probe_figures $meta]
            dict set plan index $name probe_$table $meta
        } else {
            dict set plan index $name $kind $meta
        }
    }
    if {[dict get $plan stop] eq ""} {
        set settling 0.0
        dict for {name tables} [dict get $plan probes] {
            dict for {table figures} $tables {
                set settling [expr {max($settling, [dict get $figures settling])}]
            }
        }
        dict set plan stop [stop_time $settling]
    }
    return $plan
}

proc ::anvil::extract::table_jobs {plan} {
    set jobs {}
    dict for {name corner} [dict get $plan corners] {
        dict for {table figures} [dict get $plan probes $name] {
            lassign [split $table _] edge fixture
            lappend jobs {*}[at_corner [list [vt_job [dict get $plan config] $corner [dict get $plan netlist] \
                [dict get $plan pins] [dict get $plan base] table $edge $fixture [dict get $figures window] \
                [dict get $plan stop]]] $name]
        }
    }
    return $jobs
}

# Index entries of the tables, and those whose last 10 percent moves more than the band
proc ::anvil::extract::take_tables {plan done} {
    variable settle_band
    set unsettled {}
    set settling 0.0
    foreach job $done {
        set meta [dict get $job meta]
        set name [dict get $meta corner]
        dict set meta folder [relative [dict get $job folder]]
        set table [dict get $meta edge]_[dict get $meta fixture]
        lassign [vt_wave $meta] times volts
        set error [settle_error $times $volts]
        dict set meta edge_time [dict get $plan probes $name $table edge]
        dict set meta settle_error $error
        dict set plan index $name vt_$table $meta
        if {$error > $settle_band} {
            lappend unsettled "[dict get $meta folder] moves [format %.2f [expr {$error * 1e3}]] mV over its last 10 percent"
            if {[catch {settling_estimate $times $volts} estimate]} {
                ::anvil::fail "[dict get $meta folder]: $estimate"
            }
            set settling [expr {max($settling, $estimate)}]
        }
    }
    dict set plan unsettled $unsettled
    dict set plan settling $settling
    return $plan
}

# An extension of a partial extraction probes the corners taken from the index again on the
# current netlist, whose tails there are not known, and runs their tables at the new stop time
# too. Their I-V and C_comp runs stay those of the index.
proc ::anvil::extract::kept_probe_jobs {plan} {
    variable probe_stop
    set all [::anvil::config::corners]
    set jobs {}
    dict for {name runs} [dict get $plan kept] {
        foreach table [table_names] {
            lassign [split $table _] edge fixture
            lappend jobs {*}[at_corner [list [vt_job [dict get $plan config] [dict get $all $name] \
                [dict get $plan netlist] [dict get $plan pins] [dict get $plan base] \
                probe $edge $fixture {} $probe_stop]] $name]
        }
    }
    return $jobs
}

# The one extension: every corner's tables again at a stop time past the tails still moving
proc ::anvil::extract::extend {plan probesDone} {
    variable stop_quantum
    set all [::anvil::config::corners]
    set settling [dict get $plan settling]
    dict for {name runs} [dict get $plan kept] {
        dict set plan corners $name [dict get $all $name]
        dict set plan index $name $runs
    }
    foreach job $probesDone {
        set meta [dict get $job meta]
        set name [dict get $meta corner]
        dict set meta folder [relative [dict get $job folder]]
        set table [dict get $meta edge]_[dict get $meta fixture]
        set figures [probe_figures $meta]
        dict set plan probes $name $table $figures
        dict set plan index $name probe_$table $meta
        set settling [expr {max($settling, [dict get $figures settling])}]
    }
    dict set plan kept [dict create]
    dict set plan stop [expr {max([stop_time $settling], [dict get $plan stop] + $stop_quantum)}]
    return $plan
}

# One driver model on its own, as the tests run it
proc ::anvil::extract::extract_driver {config base indexPath {only {}}} {
    return [lindex [extract_plans {} [list [driver_plan $config $base $indexPath $only]]] 0]
}

# Jobs with the name of their corner in their meta, since runs of every corner share one folder
proc ::anvil::extract::at_corner {jobs name} {
    return [lmap job $jobs {dict set job meta corner $name}]
}

proc ::anvil::extract::relative {path} {
    set root $::anvil::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

proc ::anvil::extract::read_index_file {path} {
    if {![file exists $path]} {
        ::anvil::fail "[relative $path] is missing"
    }
    set index [string trim [::anvil::read_text $path]]
    if {[catch {dict size $index}] || ![dict exists $index corners]} {
        ::anvil::fail "[relative $path] is garbled"
    }
    return $index
}
