# The runs of one model at every corner, and the index that assemble reads.
# Every corner is swept over the same -4.2 V to 7.2 V, because the IBIS columns share one
# voltage column: the max corner needs 2Vcc = 7.2 V and the Vcc-referred tables of the min
# corner need Vpad = 3.0 - 7.2 = -4.2 V.

namespace eval ::anvil::extract {
    variable sweep_low -4.2
    variable sweep_high 7.2

    # ramp time per direction, and at most 10 mV of pad voltage per time step; the gpiov2
    # pad costs about 40 ms a step in its ramps, so driver models take 20 mV
    variable iv_ramp_seconds 20e-6
    variable iv_step_volts 0.01
    variable iv_step_volts_driver 0.02

    # C_comp ramp: 1 ns from 0 to Vcc after 0.1 ns at 0 V, 5 ps steps, and 0.1 ns at the top. The
    # operating point holds the pad still at 0 V, and the 2 ns that the ramp once waited and the
    # 1 ns after it changed no C_comp by more than 2e-10 of its value, at twice the cost
    # (reports/ci_budget.md).
    variable ccomp_start 0.1e-9
    variable ccomp_ramp 1e-9
    variable ccomp_tail 0.1e-9
    variable ccomp_step 5e-12

    # shares of the C_comp ramp between which C = I / (dV/dt) is averaged
    variable ccomp_span {0.25 0.75}

    # threshold ramp: 400 us per direction keeps the xres4v2 glitch filter's lag near 1 mV. The
    # gpiov2 pad costs about 40 ms a step, so a driver's receiver takes 5 mV steps at 3.3 V
    variable threshold_ramp_seconds 400e-6
    variable threshold_steps 1650
    variable threshold_steps_driver 660
}

# Extraction copy of a cell's netlist, apart from the reference netlist that signoff simulates
proc ::anvil::extract::netlist_copy {cell} {
    set source [file join $::anvil::root build netlist $cell.spice]
    if {![file exists $source]} {
        ::anvil::fail "build/netlist/$cell.spice is missing; run anvil netlist $cell first"
    }
    set target [file join $::anvil::root build extract netlist $cell.spice]
    ::anvil::write_text $target [extraction_text $cell $source]
    return $target
}

# Deck titles name the cell, the corner and the kind of run, never the model, so that two models
# whose pin settings agree share every run (the settings themselves are in the deck's lines)
proc ::anvil::extract::deck_title {config corner kind} {
    return "[dict get $config cell] [dict get $corner column] $kind"
}

# Runs of every model sit in build/runs by kind and key, and each model keeps an index of its
# own in build/index
proc ::anvil::extract::runs_base {} {
    return [file join $::anvil::root build runs]
}

proc ::anvil::extract::index_path {model} {
    return [file join $::anvil::root build index $model.tcl]
}

proc ::anvil::extract::iv_job {config corner netlist pins base {stepVolts ""} {kind iv}} {
    variable sweep_low
    variable sweep_high
    variable iv_ramp_seconds
    variable iv_step_volts
    if {$stepVolts eq ""} {
        set stepVolts $iv_step_volts
    }
    set span [expr {$sweep_high - $sweep_low}]
    set rate [expr {$span / $iv_ramp_seconds}]
    set low [expr {-$sweep_low / $rate}]
    set high [expr {$low + $iv_ramp_seconds}]
    set end [expr {$high + $iv_ramp_seconds}]
    set step [expr {$stepVolts / $rate}]
    set vcc [net_name [dict get $config vcc]]
    set deck [::anvil::sim::render iv_ramp.sp [dict create \
        TITLE [deck_title $config $corner "I-V, $kind"] \
        HEADER [::anvil::sim::corner_header $corner] NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad] \
        T_LOW [format %.6g $low] V_LOW $sweep_low T_HIGH [format %.6g $high] V_HIGH $sweep_high \
        T_END [format %.6g $end] STEP [format %.6g $step] SAVES "i(V_$vcc)"]]
    set job [::anvil::sim::prepare $base $kind $deck]
    dict set job stop [expr {double([format %.6g $end])}]
    dict set job meta [dict create kind $kind up_start [format %.6g $low] up_end [format %.6g $high] down_end [format %.6g $end]]
    return $job
}

proc ::anvil::extract::ccomp_job {config corner netlist pins base} {
    variable ccomp_start
    variable ccomp_ramp
    variable ccomp_step
    variable ccomp_tail
    set vcc [vcc $config $corner]
    set end [expr {$ccomp_start + $ccomp_ramp + $ccomp_tail}]
    set deck [::anvil::sim::render ccomp_ramp.sp [dict create \
        TITLE [deck_title $config $corner C_comp] \
        HEADER [::anvil::sim::corner_header $corner] NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad] \
        T_START $ccomp_start T_TOP [expr {$ccomp_start + $ccomp_ramp}] V_TOP $vcc \
        T_END $end STEP $ccomp_step]]
    set job [::anvil::sim::prepare $base ccomp $deck]
    dict set job stop $end
    dict set job meta [dict create kind ccomp start $ccomp_start ramp $ccomp_ramp vcc $vcc]
    return $job
}

proc ::anvil::extract::threshold_job {config corner netlist pins base {steps ""}} {
    variable threshold_ramp_seconds
    variable threshold_steps
    if {$steps eq ""} {
        set steps $threshold_steps
    }
    set vcc [vcc $config $corner]
    set receiver out_[net_name [dict get $config receiver]]
    set end [expr {2 * $threshold_ramp_seconds}]
    set deck [::anvil::sim::render threshold_ramp.sp [dict create \
        TITLE [deck_title $config $corner thresholds] \
        HEADER [::anvil::sim::corner_header $corner] NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad] \
        T_HIGH $threshold_ramp_seconds V_HIGH $vcc T_END $end \
        STEP [expr {$threshold_ramp_seconds / $steps}] SAVES "v($receiver)"]]
    set job [::anvil::sim::prepare $base threshold $deck]
    dict set job stop $end
    dict set job meta [dict create kind threshold top $threshold_ramp_seconds vcc $vcc receiver v($receiver)]
    return $job
}

# Runs every corner of the models, or only the corners named, and writes each model's index.
# The models go to the pool together: first every I-V, C_comp, threshold and probe run of all
# of them, then every table, which waits for its probe's edge and the shared stop time.
proc ::anvil::extract::extract {models {only {}}} {
    set base [runs_base]
    set inputs {}
    set drivers {}
    foreach model $models {
        set config [model_config $model]
        switch -- [dict get $config model_type] {
            Input {
                if {[llength $only] > 0} {
                    ::anvil::fail "$model: a partial extraction is built for driver models only"
                }
                lappend inputs [input_plan $config $base [index_path $model]]
            }
            Output - 3-state - I/O {
                lappend drivers [driver_plan $config $base [index_path $model] $only]
            }
            default {
                ::anvil::fail "model $model: extracting [dict get $config model_type] models is not built yet"
            }
        }
    }
    return [extract_plans $inputs $drivers]
}

# Jobs of several plans in one call of the pool, handed back per plan in the same order
proc ::anvil::extract::run_together {groups} {
    set jobs {}
    foreach group $groups {
        lappend jobs {*}$group
    }
    set done [::anvil::sim::run_all $jobs]
    set result {}
    set first 0
    foreach group $groups {
        set last [expr {$first + [llength $group] - 1}]
        lappend result [lrange $done $first $last]
        set first [expr {$last + 1}]
    }
    return $result
}

# Every plan's first runs at once, then the tables of the driver models, each extended at most
# once; returns the indexes in the order of the plans, inputs first
proc ::anvil::extract::extract_plans {inputs drivers} {
    set groups {}
    foreach plan $inputs {
        lappend groups [dict get $plan jobs]
    }
    foreach plan $drivers {
        lappend groups [first_jobs [dict get $plan config] [dict get $plan corners] \
            [dict get $plan netlist] [dict get $plan pins] [dict get $plan base]]
    }
    set done [run_together $groups]
    set results {}
    foreach plan $inputs {
        set done [lassign $done own]
        lappend results [input_index $plan $own]
    }
    set plans {}
    foreach plan $drivers {
        set done [lassign $done own]
        lappend plans [take_first_runs $plan $own]
    }

    # tables wait for the probes; an unsettled plan runs its tables once more at a later stop
    set active {}
    for {set k 0} {$k < [llength $plans]} {incr k} {
        lappend active $k
    }
    for {set pass 0} {$pass < 2 && [llength $active] > 0} {incr pass} {
        set groups [lmap k $active {table_jobs [lindex $plans $k]}]
        set unsettled {}
        foreach k $active own [run_together $groups] {
            set plan [take_tables [lindex $plans $k] $own]
            lset plans $k $plan
            if {[llength [dict get $plan unsettled]] > 0} {
                lappend unsettled $k
            }
        }
        if {[llength $unsettled] > 0 && $pass == 1} {
            set lines {}
            foreach k $unsettled {
                lappend lines {*}[dict get [lindex $plans $k] unsettled]
            }
            ::anvil::fail "V-t tables not settled after their one extension:\n[join $lines \n]"
        }

        # corners kept from an index are probed again on the current netlist before the extension
        if {[llength $unsettled] > 0} {
            set groups [lmap k $unsettled {kept_probe_jobs [lindex $plans $k]}]
            foreach k $unsettled own [run_together $groups] {
                lset plans $k [extend [lindex $plans $k] $own]
            }
        }
        set active $unsettled
    }

    foreach plan $plans {
        set result [dict create vt_stop [dict get $plan stop] corners [dict merge [dict get $plan kept] [dict get $plan index]]]
        ::anvil::write_text [dict get $plan index_path] $result\n
        lappend results $result
    }
    return $results
}

# An Input model's runs: I-V, C_comp and thresholds at every corner
proc ::anvil::extract::input_plan {config base indexPath} {
    set cell [dict get $config cell]
    set pins [pins_of $cell]
    set netlist [netlist_copy $cell]
    set jobs {}
    dict for {name corner} [::anvil::config::corners] {
        foreach kind {iv ccomp threshold} {
            lappend jobs {*}[at_corner [list [${kind}_job $config $corner $netlist $pins $base]] $name]
        }
    }
    return [dict create jobs $jobs index_path $indexPath]
}

proc ::anvil::extract::input_index {plan done} {
    set index {}
    foreach job $done {
        set meta [dict get $job meta]
        set corner [dict get $meta corner]
        dict set meta folder [relative [dict get $job folder]]
        dict set index $corner [dict get $meta kind] $meta
    }
    set result [dict create corners $index]
    ::anvil::write_text [dict get $plan index_path] $result\n
    return $result
}

proc ::anvil::extract::read_index {model} {
    return [read_index_file [index_path $model]]
}

# A true dc sweep over the ramp's range, the second simulation that the ramp is compared with
proc ::anvil::extract::dc_job {config corner netlist pins base step} {
    variable sweep_low
    variable sweep_high
    set deck [::anvil::sim::render iv_dc.sp [dict create \
        TITLE [deck_title $config $corner "dc sweep"] \
        HEADER [::anvil::sim::corner_header $corner] NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad] \
        V_LOW $sweep_low V_HIGH $sweep_high V_STEP $step]]
    set job [::anvil::sim::prepare $base dc $deck]
    dict set job stop $sweep_high
    dict set job meta [dict create kind dc]
    return $job
}
