# Reduced extraction netlist against the full one:
#     tclsh studies/reduced_netlist/run.tcl ?--fine | --swing | --null? ?--reduce PATH,...? ?CORNER ...?
# Each kind of extraction run of gpiov2_output, and the threshold run of gpiov2_io, is rendered by
# the extraction's own job builders once on the reference netlist and once on the reduced copy,
# and the two runs are compared. The corners default to typ and min. With --fine every kind but
# the I-V sweeps runs again with steps four to twenty times shorter than the build's. --swing
# runs the four tables on the full netlist alone and reports how far each boundary net of the
# reduction moves. --null compares the full netlist with a copy of itself whose statements stand
# in reverse order, which changes only the order of the solver's equations. --reduce takes the
# instances given in place of the analog mux's decoder and enable level shifters.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib anvil.tcl]

namespace eval ::reduced_netlist {
    variable cell sky130_fd_io__top_gpiov2

    # the instances left out, as a reduce entry of config/pads.tcl would name them; config/pads.tcl
    # names none, because this reduction did not stay within the bound
    variable entry {Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0 Xamux_q0.XBBM_logic.Xamux_ls_q0}
    variable given 0
    variable base [file join $::anvil::root build study reduced_netlist]

    # Table runs take one fixed edge window, breakpoints 25 ps apart to 6 ns after the input edge,
    # and the build's shared stop time, in place of a probe per table
    variable table_window {25e-12 6e-9}
    variable table_stop 312e-9

    # --fine: steps this many times shorter than the build's
    variable fine_factors {threshold 4 ccomp 5 window 5 probe 20}

    # the V-t fixtures' 50 ohm, on which a current difference is read as a voltage
    variable load_ohms 50.0
    variable bound_mv 0.5
}

proc ::reduced_netlist::commit {} {
    set commit [exec git -C $::anvil::root rev-parse --short=12 HEAD]
    if {[exec git -C $::anvil::root status --porcelain --untracked-files=no] ne ""} {
        append commit " with local changes"
    }
    return $commit
}

# Jobs of one corner on one netlist, each named by the row it fills
proc ::reduced_netlist::jobs {corner netlist base steps} {
    variable cell
    variable table_stop
    set output [::anvil::extract::model_config gpiov2_output]
    set io [::anvil::extract::model_config gpiov2_io]
    set pins [::anvil::extract::pins_of $cell]
    set ::anvil::extract::ccomp_step [dict get $steps ccomp]
    set ::anvil::extract::tail_step [dict get $steps probe]
    set jobs {}
    if {[dict get $steps iv]} {
        foreach state {high low disabled} {
            lappend jobs iv_$state [::anvil::extract::iv_job [::anvil::extract::state_config $output $state] \
                $corner $netlist $pins $base $::anvil::extract::iv_step_volts_driver iv_$state]
        }
    }
    lappend jobs ccomp [::anvil::extract::ccomp_job [::anvil::extract::state_config $output disabled] $corner $netlist $pins $base]
    lappend jobs threshold [::anvil::extract::threshold_job [::anvil::extract::state_config $io disabled] \
        $corner $netlist $pins $base [dict get $steps threshold]]
    foreach table [::anvil::extract::table_names] {
        lassign [split $table _] edge fixture
        lappend jobs probe_$table [::anvil::extract::vt_job $output $corner $netlist $pins $base \
            probe $edge $fixture {} $::anvil::extract::probe_stop]
        lappend jobs table_$table [::anvil::extract::vt_job $output $corner $netlist $pins $base \
            table $edge $fixture [dict get $steps window] $table_stop]
    }
    return $jobs
}

proc ::reduced_netlist::cpu {job} {
    set text [::anvil::read_text [file join [dict get $job folder] cost.txt]]
    if {![regexp {^cpu ([0-9.]+) wall} $text -> seconds]} {
        ::anvil::fail "[dict get $job folder]/cost.txt: [string trim $text]"
    }
    return $seconds
}

proc ::reduced_netlist::meta {job} {
    set meta [dict get $job meta]
    dict set meta folder [::anvil::extract::relative [dict get $job folder]]
    return $meta
}

# Largest |a - b| at every time point of either run
proc ::reduced_netlist::largest_difference {full reduced column} {
    set fullTimes [::anvil::sim::column [dict get $full data] time]
    set reducedTimes [::anvil::sim::column [dict get $reduced data] time]
    set times [lsort -real -unique [concat $fullTimes $reducedTimes]]
    set a [::anvil::tables::resample $fullTimes [::anvil::sim::column [dict get $full data] $column] $times]
    set b [::anvil::tables::resample $reducedTimes [::anvil::sim::column [dict get $reduced data] $column] $times]
    set largest 0.0
    foreach x $a y $b {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    return $largest
}

proc ::reduced_netlist::time_points {job} {
    return [::anvil::sim::column [dict get $job data] time]
}

# One row: the figure that the bound applies to in mV, the text of the other figures, and the verdict
proc ::reduced_netlist::row {name full reduced fullCurve reducedCurve} {
    variable load_ohms
    variable bound_mv
    switch -glob -- $name {
        iv_* {
            set amps [largest_difference $full $reduced i(V_pad)]
            set mv [expr {$amps * $load_ohms * 1e3}]
            set text "largest pad current difference [format %.3g [expr {$amps * 1e6}]] uA"
        }
        ccomp {
            set values {}
            foreach job [list $full $reduced] curve [list $fullCurve $reducedCurve] {
                lappend values [::anvil::extract::ccomp [meta $job] {*}$curve]
            }
            lassign $values a b
            set amps [largest_difference $full $reduced i(V_pad)]
            set mv [expr {$amps * $load_ohms * 1e3}]
            set text "C_comp [format %.4f [expr {$a * 1e12}]] pF against [format %.4f [expr {$b * 1e12}]] pF,\
                [format %.3g [expr {($b - $a) * 1e15}]] fF apart, largest pad current difference [format %.3g [expr {$amps * 1e6}]] uA"
        }
        threshold {
            lassign [::anvil::extract::trip_points [meta $full]] riseA fallA
            lassign [::anvil::extract::trip_points [meta $reduced]] riseB fallB
            set mv [expr {1e3 * max(abs($riseB - $riseA), abs($fallB - $fallA))}]
            set text "trip points [format %.4f $riseA] V and [format %.4f $fallA] V against\
                [format %.4f $riseB] V and [format %.4f $fallB] V"
        }
        probe_* {
            set mv [expr {1e3 * [largest_difference $full $reduced v(pad)]}]
            set a [::anvil::extract::probe_figures [meta $full]]
            set b [::anvil::extract::probe_figures [meta $reduced]]
            set text "edge scale [format %.1f [expr {[dict get $a edge] * 1e12}]] ps against\
                [format %.1f [expr {[dict get $b edge] * 1e12}]] ps, settled [format %.1f [expr {[dict get $a settling] * 1e9}]] ns\
                against [format %.1f [expr {[dict get $b settling] * 1e9}]] ns, [llength [time_points $full]]\
                and [llength [time_points $reduced]] time points"
        }
        default {
            set mv [expr {1e3 * [largest_difference $full $reduced v(pad)]}]
            set text "[llength [time_points $full]] and [llength [time_points $reduced]] time points"
        }
    }
    set verdict [expr {$mv <= $bound_mv ? "within" : "exceeds"}]
    return [list $mv $text $verdict]
}

# The netlist with the statements of every subcircuit in reverse order
proc ::reduced_netlist::reversed_text {path} {
    set text "* [file tail $path] with the statements of every subcircuit in reverse order\n"
    dict for {name subckt} [::anvil::netlist::read_kit $path] {
        append text [join [dict get $subckt header] \n] \n
        foreach statement [lreverse [dict get $subckt body]] {
            append text [join [dict get $statement lines] \n] \n
        }
        append text ".ENDS [dict get $subckt name]\n\n"
    }
    return $text
}

# Largest swing of each boundary net over the four table runs of the full netlist
proc ::reduced_netlist::swings {arguments corners full} {
    variable entry
    variable given
    variable cell
    variable base
    variable table_window
    variable table_stop
    set pins [::anvil::extract::pins_of $cell]
    set plan [::anvil::extract::reduction_plan [::anvil::netlist::read_kit $full] $cell $entry $pins]
    set nets [dict keys [dict get $plan boundary]]
    set saves [join [lmap net $nets {format v(xdut.%s) $net}]]
    set output [::anvil::extract::model_config gpiov2_output]
    set jobs {}
    foreach name $corners {
        foreach table [::anvil::extract::table_names] {
            lassign [split $table _] edge fixture
            set job [::anvil::extract::vt_job $output [::anvil::config::corner $name] $full $pins [file join $base runs] \
                table $edge $fixture $table_window $table_stop]
            set deck [string map [list ".save v(pad) v(out)" ".save v(pad) v(out) $saves" \
                "wrdata data.txt v(pad) v(out)" "wrdata data.txt v(pad) v(out) $saves"] [dict get $job deck]]
            lappend jobs [dict merge [::anvil::sim::prepare [file join $base runs] swing_$table $deck] \
                [dict create stop $table_stop meta [dict create corner $name table $table]]]
        }
    }
    set widest [dict create]
    foreach job [::anvil::sim::run_all $jobs] {
        set name [dict get $job meta corner]
        foreach net $nets {
            set volts [::anvil::sim::column [dict get $job data] v(xdut.$net)]
            set swing [expr {[::tcl::mathfunc::max {*}$volts] - [::tcl::mathfunc::min {*}$volts]}]
            if {![dict exists $widest $name $net] || $swing > [lindex [dict get $widest $name $net] 0]} {
                dict set widest $name $net [list $swing [dict get $job meta table]]
            }
        }
    }
    set text "| corner | net | largest swing (mV) | table |\n|---|---|---|---|\n"
    dict for {name swings} $widest {
        foreach net $nets {
            lassign [dict get $swings $net] swing table
            append text "| $name | $net | [format %.1f [expr {$swing * 1e3}]] | $table |\n"
        }
    }
    set header "Made by `[string trim "tclsh studies/reduced_netlist/run.tcl [join $arguments]"]` at commit [commit].\n\n"
    set name swing
    if {$given} {
        append name -[join $entry -]
    }
    ::anvil::write_text [file join $base $name.md] $header$text
    puts -nonewline $header$text
}

proc ::reduced_netlist::main {arguments} {
    variable entry
    variable given
    variable cell
    variable base
    variable table_stop
    variable bound_mv
    variable table_window
    variable fine_factors
    set steps [dict create iv 1 threshold $::anvil::extract::threshold_steps_driver \
        ccomp $::anvil::extract::ccomp_step window $table_window probe $::anvil::extract::tail_step]
    set fine 0
    set corners {}
    set rest $arguments
    while {[llength $rest] > 0} {
        set rest [lassign $rest word]
        if {$word eq "--reduce"} {
            set rest [lassign $rest paths]
            set entry [split $paths ,]
            set given 1
        } elseif {$word eq "--null"} {
            set null 1
        } elseif {$word eq "--swing"} {
            set swing 1
        } elseif {$word eq "--fine"} {
            set fine 1
            dict with fine_factors {
                set steps [dict create iv 0 threshold [expr {[dict get $steps threshold] * $threshold}] \
                    ccomp [expr {[dict get $steps ccomp] / $ccomp}] \
                    window [list [expr {[lindex $table_window 0] / $window}] [lindex $table_window 1]] \
                    probe [expr {[dict get $steps probe] / $probe}]]
            }
        } else {
            ::anvil::config::corner $word
            lappend corners $word
        }
    }
    if {[llength $corners] == 0} {
        set corners {typ min}
    }
    set full [file join $::anvil::root build netlist $cell.spice]
    if {[info exists swing]} {
        return [swings $arguments $corners $full]
    }
    set reduced [file join $base netlist $cell.spice]
    if {[info exists null]} {
        set reduced [file join $base netlist-null $cell.spice]
        ::anvil::write_text $reduced [reversed_text $full]
    } else {
        if {$given} {
            set reduced [file join $base netlist-[join $entry -] $cell.spice]
        }
        ::anvil::write_text $reduced [::anvil::extract::extraction_text $cell $full "" "" $entry]
    }

    # The full and the reduced run of each row go to the pool one after the other, so that both
    # run under the same load. The C_comp runs take the disabled I-V of the build's step.
    set all {}
    set rows [dict create]
    set named [dict create]
    foreach name $corners {
        set corner [::anvil::config::corner $name]
        foreach side {full reduced} netlist [list $full $reduced] {
            set jobs [jobs $corner $netlist [file join $base runs] $steps]
            dict set rows $name [dict keys $jobs]
            if {![dict get $steps iv]} {
                set output [::anvil::extract::model_config gpiov2_output]
                dict set jobs iv_disabled [::anvil::extract::iv_job [::anvil::extract::state_config $output disabled] \
                    $corner $netlist [::anvil::extract::pins_of $cell] [file join $base runs] \
                    $::anvil::extract::iv_step_volts_driver iv_disabled]
            }
            dict set named $name $side $jobs
        }
        foreach row [dict keys [dict get $named $name full]] {
            foreach side {full reduced} {
                lappend all [dict get $named $name $side $row]
            }
        }
    }
    set done [::anvil::sim::run_all $all]

    set label [expr {[info exists null] ? "reordered" : "reduced"}]
    set text "| corner | run | difference (mV) | figures | CPU s, full | CPU s, $label | bound of $bound_mv mV |\n"
    append text "|---|---|---|---|---|---|---|\n"
    set totals {0.0 0.0}
    foreach name $corners {
        set results [dict create]
        foreach row [dict keys [dict get $named $name full]] {
            foreach side {full reduced} {
                dict set results $side $row [lindex $done 0]
                set done [lrange $done 1 end]
            }
        }
        set curves [dict create]
        foreach side {full reduced} {
            dict set curves $side [::anvil::extract::iv_curve [meta [dict get $results $side iv_disabled]]]
        }
        foreach row [dict get $rows $name] {
            set job [dict get $results full $row]
            set other [dict get $results reduced $row]
            lassign [row $row $job $other [dict get $curves full] [dict get $curves reduced]] mv figures verdict
            set a [cpu $job]
            set b [cpu $other]
            set totals [list [expr {[lindex $totals 0] + $a}] [expr {[lindex $totals 1] + $b}]]
            append text "| $name | $row | [format %.3f $mv] | $figures | [format %.1f $a] | [format %.1f $b] | $verdict |\n"
        }
    }
    append text "| all | | | | [format %.0f [lindex $totals 0]] | [format %.0f [lindex $totals 1]] | |\n"

    set command [string trim "tclsh studies/reduced_netlist/run.tcl [join $arguments]"]
    set window [dict get $steps window]
    set header "Made by `$command` at commit [commit], ngspice runs in `build/study/reduced_netlist/runs/`.\n"
    append header "Threshold runs of [dict get $steps threshold] steps a ramp, C_comp runs of\
        [format %g [expr {[dict get $steps ccomp] * 1e12}]] ps steps, probe and table runs of at most\
        [format %g [expr {[dict get $steps probe] * 1e12}]] ps steps, the tables with breakpoints\
        [format %g [expr {[lindex $window 0] * 1e12}]] ps apart to [format %g [expr {[lindex $window 1] * 1e9}]] ns\
        after the input edge and a stop at [format %g [expr {$table_stop * 1e9}]] ns.\n\n"
    set name [expr {$fine ? "fine" : [info exists null] ? "null" : "report"}]
    if {$given} {
        append name -[join $entry -]
    }
    ::anvil::write_text [file join $base $name.md] $header$text
    puts -nonewline $header$text
}

if {[catch {::reduced_netlist::main $argv} message]} {
    puts stderr "reduced_netlist: $message"
    exit 1
}
