# Forced-gate study of gpiov2_output at one corner: tclsh studies/forced_gate/run.tcl CORNER
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib anvil.tcl]
source [file join [file dirname [file normalize [info script]]] forced_gate.tcl]

namespace eval ::forced_gate {
    variable model_name gpiov2_output
    variable ibis_file build/ibis/work/sky130_fd_io.ibs
    variable driver sky130_fd_io__gpiov2_odrvr

    # the fixture that [Ramp] uses for each edge, from which Kd(t) and Ku(t) are solved
    variable fixtures {rising vt_rising_gnd falling vt_falling_vcc}

    # grid of the force sources, and how far their corners may leave the resampled gate
    variable force_step 10e-12
    variable force_tolerance 1e-3

    # Forced runs end one force step after the bench's runs. At min, the four decks that forced
    # PU_H_N[1] stopped at 22 ns with "timestep too small" (a step of 2.5e-23 s), and one of
    # them finished when it ended 10 ps later. The compared samples still end at 22 ns.
    variable overrun 10e-12

    # a gate moves on an edge when it swings by at least this share of Vcc; a held gate only
    # twitches through its gate-drain capacitance
    variable moving_share 0.5

    # the copy only adds ports, so its fixture rerun must give the extraction's pad voltage
    variable copy_bound_mv 1.0
}

proc ::forced_gate::commit {} {
    set commit [exec git -C $::anvil::root rev-parse --short=12 HEAD]
    if {[exec git -C $::anvil::root status --porcelain] ne ""} {
        append commit " with local changes"
    }
    return $commit
}

proc ::forced_gate::relative {path} {
    file join {*}[lrange [file split $path] [llength [file split $::anvil::root]] end]
}

proc ::forced_gate::job_wave {job point} {
    set data [dict get $job data]
    return [list [::anvil::sim::column $data time] [::anvil::sim::column $data v($point)]]
}

proc ::forced_gate::main {cornerName} {
    variable model_name
    variable ibis_file
    variable driver
    variable fixtures
    variable force_step
    variable force_tolerance
    variable overrun
    variable moving_share
    variable copy_bound_mv

    set root $::anvil::root
    set corner [::anvil::config::corner $cornerName]
    set column [dict get $corner column]
    set config [::anvil::extract::model_config $model_name]
    set top [dict get $config cell]
    set model [::anvil::playback::find_model [::anvil::ibis::read [file join $root $ibis_file]] $model_name]
    set settings [::anvil::playback::settings]
    set timing [dict get $settings driver_edges]
    set start [dict get $timing start]
    set end [dict get $timing end]
    set vcc [::anvil::extract::vcc $config $corner]
    set study [file join $root build study forced_gate]
    set base [file join $study $cornerName]

    # netlist copy
    set reference [file join $root build netlist $top.spice]
    set referenceText [::anvil::read_text $reference]
    lassign [gate_copy $referenceText $top $driver] copyText stages
    set copy [file join $study netlist $top$::forced_gate::suffix.spice]
    ::anvil::write_text $copy $copyText
    set nets [dict create]
    foreach stage $stages {
        dict set nets {*}$stage
    }

    # fixture reruns with the gates saved
    set indexPath [file join $root build index $model_name.tcl]
    set index [::anvil::read_text $indexPath]
    set jobs {}
    dict for {edge kind} $fixtures {
        if {![dict exists $index corners $cornerName $kind folder]} {
            ::anvil::fail "$indexPath has no $kind run at $cornerName"
        }
        set folder [file join $root [dict get $index corners $cornerName $kind folder]]
        set deck [::anvil::read_text [file join $folder deck.sp]]
        foreach path [::anvil::sim::included_files $deck] {
            if {[file tail $path] eq "$top.spice" && [::anvil::read_text $path] ne $referenceText} {
                ::anvil::fail "$folder ran $path, which differs from $reference"
            }
        }
        set deck [save_gates [use_copy $deck $top $copy [dict values $nets]] [dict values $nets]]
        set job [::anvil::sim::prepare [file join $base fixture] $kind $deck]
        dict set job stop [tran_stop $deck]
        dict set job meta [dict create role fixture edge $edge kind $kind original $folder]
        lappend jobs $job
    }

    # the bench's own runs
    set header [::anvil::sim::corner_header $corner]
    foreach job [::anvil::playback::driver_jobs $model $config $corner $column $header $reference [file join $base bench]] {
        dict set job meta role bench
        lappend jobs $job
    }
    set done [::anvil::sim::run_all $jobs]

    # gate trajectories and the check of the copy
    set trajectories [dict create]
    set copyCheck [dict create]
    set fixtureRuns [dict create]
    set bench [dict create]
    foreach job $done {
        set meta [dict get $job meta]
        if {[dict get $meta role] eq "bench"} {
            dict set bench [dict get $meta load] [dict get $meta edge] [dict get $meta side] $job
            continue
        }
        set edge [dict get $meta edge]
        set original [::anvil::sim::read_data [file join [dict get $meta original] data.txt]]
        set stop [dict get $job stop]
        set difference [::anvil::playback::voltage_error [job_wave $job pad] \
            [list [::anvil::sim::column $original time] [::anvil::sim::column $original v(pad)]] 0.0 $stop [dict get $settings sample]]
        if {[dict get $difference error_mv] > $copy_bound_mv} {
            ::anvil::fail "the copy's rerun in [dict get $job folder] differs from [dict get $meta original] by [format %.3f [dict get $difference error_mv]] mV"
        }
        dict set fixtureRuns $edge $job
        dict set copyCheck $edge [dict create kind [dict get $meta kind] folder [relative [dict get $job folder]] error_mv [dict get $difference error_mv]]
        dict for {stage net} $nets {
            dict set trajectories $edge $stage [job_wave $job $net]
        }
    }

    # moving stages and the forced runs
    set moving [dict create]
    set corners [dict create]
    set last [expr {$end + $overrun}]
    set jobs {}
    dict for {edge kind} $fixtures {
        set stagesMoving [moving_stages [dict get $trajectories $edge] $start $end [expr {$moving_share * $vcc}]]
        if {[llength $stagesMoving] == 0} {
            ::anvil::fail "no gate moves on the $edge edge at $cornerName"
        }
        dict set moving $edge $stagesMoving
        set forces [dict create]
        foreach stage $stagesMoving {
            lassign [dict get $trajectories $edge $stage] times volts
            lassign [grid_values $times $volts $force_step $last] grid values
            set points [needed_points $grid $values $force_tolerance]
            dict set forces $stage [force_line [dict get $nets $stage] $grid $values $points]
            dict set corners $edge $stage [llength $points]
        }

        # every moving gate forced in the fixture itself, which must leave its pad alone
        set fixtureJob [dict get $fixtureRuns $edge]
        set deck [set_stop [dict get $fixtureJob deck] $last]
        set job [::anvil::sim::prepare [file join $base fixture] [dict get $fixtureJob meta kind]-forced \
            [add_forces $deck $top [dict values $forces]]]
        dict set job stop $last
        dict set job meta [dict create role self edge $edge]
        lappend jobs $job
        set variants [dict create]
        foreach stage $stagesMoving {
            dict set variants $stage [list $stage]
        }
        foreach {group pattern} {pulldowns PD_* pullups PU_*} {
            set members [lsearch -all -inline -glob $stagesMoving $pattern]
            if {[llength $members] > 1} {
                dict set variants $group $members
            }
        }
        dict set variants all $stagesMoving
        dict for {load edges} $bench {
            set deck [dict get $edges $edge transistor deck]
            set deck [set_stop [use_copy $deck $top $copy [dict values $nets]] $last]
            dict for {variant forced} $variants {
                set lines [lmap stage $forced {dict get $forces $stage}]
                set job [::anvil::sim::prepare [file join $base forced] \
                    $load-$edge-[regsub {^gate_} [gate_net $variant] {}] [add_forces $deck $top $lines]]
                dict set job stop $last
                dict set job meta [dict create load $load edge $edge variant $variant]
                lappend jobs $job
            }
        }
    }
    set forced [::anvil::sim::run_all $jobs]

    # figures
    set runs [dict create]
    set rows {}
    set selfCheck [dict create]
    foreach job $forced {
        set meta [dict get $job meta]
        if {[dict exists $meta role]} {
            set edge [dict get $meta edge]
            set figure [::anvil::playback::voltage_error [job_wave $job pad] \
                [job_wave [dict get $fixtureRuns $edge] pad] $start $end [dict get $settings sample]]
            dict set selfCheck $edge [dict create folder [relative [dict get $job folder]] error_mv [dict get $figure error_mv]]
            continue
        }
        dict set runs [dict get $meta load] [dict get $meta edge] [dict get $meta variant] $job
    }
    dict for {load edges} $bench {
        dict for {edge sides} $edges {
            set behavioral [dict get $sides behavioral]
            set points pad
            if {[dict get $behavioral meta far]} {
                lappend points far
            }
            foreach point $points {
                set modelWave [job_wave $behavioral $point]
                set error [dict create]
                set when [dict create]
                set folders [dict create]
                set runList [concat [list unforced [dict get $sides transistor]] [dict get $runs $load $edge]]
                foreach {variant job} $runList {
                    set figure [::anvil::playback::voltage_error [job_wave $job $point] $modelWave $start $end [dict get $settings sample]]
                    dict set error $variant [dict get $figure error_mv]
                    dict set when $variant [dict get $figure time]
                    dict set folders $variant [relative [dict get $job folder]]
                }
                set unforced [dict get $error unforced]
                set shares [dict create]
                dict for {variant value} $error {
                    if {$variant ne "unforced"} {
                        dict set shares $variant [share $unforced $value]
                    }
                }
                lappend rows [dict create edge $edge load $load point $point error_mv $error time $when share $shares folders $folders]
            }
        }
    }

    set result [dict create corner $cornerName column $column model $model_name ibis $ibis_file \
        command "tclsh studies/forced_gate/run.tcl $cornerName" commit [commit] \
        netlist [relative $copy] fixtures $fixtures force_step $force_step force_tolerance $force_tolerance overrun $overrun \
        stages [dict keys $nets] moving $moving corners $corners copy_check $copyCheck self_check $selfCheck rows $rows]
    ::anvil::write_text [file join $study $cornerName.tcl] $result\n
    ::anvil::write_text [file join $study $cornerName.csv] [csv_text $result]
    ::anvil::write_text [file join $study $cornerName.md] "[checks_text $result]\n[markdown_text $result]"
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh studies/forced_gate/run.tcl typ|min|max"
        exit 2
    }
    if {![info exists ::env(ANVIL_JOBS)]} {
        # the machine is shared
        set ::env(ANVIL_JOBS) 2
    }
    if {[catch {::forced_gate::main [lindex $::argv 0]} message options]} {
        if {[dict get $options -errorcode] eq "ANVIL"} {
            puts stderr "forced-gate study: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    puts "forced-gate study at [lindex $::argv 0]: build/study/forced_gate/[lindex $::argv 0].tcl"
}
