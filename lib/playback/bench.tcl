# The playback bench. The same source and load drive the transistor pad and the behavioral
# model at one corner, and the pad voltages are compared. Under signoff the transistor side
# includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the corner is signoff's; on its own the
# bench uses the corner header and build/netlist.

namespace eval ::anvil::playback {}

proc ::anvil::playback::settings {} {
    return [::anvil::config::load playback.tcl]
}

proc ::anvil::playback::under_signoff {} {
    return [expr {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""}]
}

# Signoff's corner must be the one that config/corners.tcl gives under that name
proc ::anvil::playback::signoff_corner {} {
    set name $::env(SIGNOFF_CORNER)
    set corner [::anvil::config::corner $name]
    foreach {variable key} {SIGNOFF_VDD vdd SIGNOFF_VDDIO vddio SIGNOFF_TEMP temp SIGNOFF_PROCESS process} {
        if {![info exists ::env($variable)]} {
            ::anvil::fail "$variable is not set"
        }
        set given $::env($variable)
        set expected [dict get $corner $key]
        if {[string is double -strict $expected] ? abs($given - $expected) > 1e-9 : $given ne $expected} {
            ::anvil::fail "signoff's corner $name has $key $given, config/corners.tcl $expected"
        }
    }
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($variable)] || ![file exists $::env($variable)]} {
            ::anvil::fail "$variable does not name a file"
        }
    }
    return [list $name $corner]
}

proc ::anvil::playback::source_pwl {load vcc edges} {
    set levels {}
    foreach key {low high} {
        lappend levels [expr [string map [list vcc $vcc] [dict get $load $key]]]
    }
    lassign $levels low high
    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    set edge [dict get $edges edge]
    set points [list 0 $low $rise $low [expr {$rise + $edge}] $high $fall $high [expr {$fall + $edge}] $low [dict get $edges end] $low]
    return [join [lmap value $points {format %.9g $value}]]
}

proc ::anvil::playback::load_lines {load line} {
    if {[dict get $load line]} {
        # rel and abs keep the line from setting a breakpoint one delay after each slope change
        # it sees, which lands femtoseconds from the source's own corner at the end of the
        # 1 ns edge and stopped a typ run with "timestep too small"
        return "R_series source near [dict get $load series]\nT_line near 0 pad 0 Z0=[dict get $line z0] TD=[dict get $line delay] rel=1000 abs=1000"
    }
    return "R_series source pad [dict get $load series]"
}

# Jobs of one receiving model at one corner: a transistor and a behavioral run per load. A
# driver model is played so with its driver disabled (part disabled), an Input model as it is
# (part receiver). The transistor runs name no model, so that models whose pin settings agree
# share them.
proc ::anvil::playback::receiver_jobs {model config corner column transistorHeader netlist base {part receiver}} {
    set settings [settings]
    set edges [dict get $settings source_edges]
    set disabled [expr {$part eq "disabled"}]
    lassign [receiver_lines $model $column $disabled] vcc behavioral
    set expected [::anvil::extract::vcc $config $corner]
    if {abs($vcc - $expected) > 1e-9} {
        ::anvil::fail "[dict get $model name]: [list Voltage Range] $column is $vcc V, the corner's Vcc $expected V"
    }
    set pins [::anvil::extract::pins_of [dict get $config cell]]
    set state [expr {$disabled ? [::anvil::extract::state_config $config disabled] : $config}]
    set transistor ".include $netlist\n[::anvil::extract::dut_lines $state $corner $pins pad]"
    set maxStep [dict get $settings [expr {$disabled ? "disabled_step" : "step"}]]
    set jobs {}
    dict for {name load} [dict get $settings receiver_loads] {
        foreach {side header device folder title} [list \
                transistor $transistorHeader $transistor [file join $base transistor] [dict get $config cell] \
                behavioral "" $behavioral [file join $base [dict get $model name]] [dict get $model name]] {
            set deck [::anvil::sim::render playback_receiver.sp [dict create \
                TITLE "$title [dict get $corner column] $side, $part" CASE $name \
                HEADER $header DEVICE $device \
                SOURCE [source_pwl $load $vcc $edges] LOAD [load_lines $load [dict get $settings line]] \
                STEP [dict get $settings step] T_END [dict get $edges end] MAX_STEP $maxStep]]
            set job [::anvil::sim::prepare $folder $part-$name-$side $deck]
            dict set job stop [dict get $edges end]
            dict set job meta [dict create model [dict get $model name] part $part load $name side $side vcc $vcc]
            lappend jobs $job
        }
    }
    return $jobs
}

# Figures of one part of a model from its finished runs: per load and edge, and the worst
proc ::anvil::playback::receiver_figures {name part done} {
    set settings [settings]
    set edges [dict get $settings source_edges]
    set waves [dict create]
    foreach job $done {
        set meta [dict get $job meta]
        if {[dict get $meta model] ne $name || [dict get $meta part] ne $part} {
            continue
        }
        set data [dict get $job data]
        dict set waves [dict get $meta load] [dict get $meta side] \
            [list [::anvil::sim::column $data time] [::anvil::sim::column $data v(pad)]]
        set vcc [dict get $meta vcc]
    }
    if {[dict size $waves] == 0} {
        ::anvil::fail "no $part playback runs of $name"
    }
    set level [expr {0.5 * $vcc}]
    set rows {}
    set worstRatio 0.0
    set worstError 0.0
    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    set half [expr {0.5 * [dict get $edges edge]}]
    dict for {load sides} $waves {
        foreach {edge direction start stop} [list rising rising $rise $fall falling falling $fall [dict get $edges end]] {
            set crossing [crossing_ratio [dict get $sides transistor] [dict get $sides behavioral] \
                $level $direction [expr {$start + $half}] $start $stop]
            set voltage [voltage_error [dict get $sides transistor] [dict get $sides behavioral] \
                $start $stop [dict get $settings sample]]
            lappend rows [dict create load $load edge $edge crossing $crossing voltage $voltage]
            set worstRatio [expr {max($worstRatio, [dict get $crossing ratio])}]
            set worstError [expr {max($worstError, [dict get $voltage error_mv])}]
        }
    }
    return [dict create rows $rows crossing_ratio $worstRatio voltage_error_mv $worstError]
}

# Parts a model is played in: an Input model as a receiver, an Output model as a driver, and a
# 3-state or I/O model as a driver and disabled on the receiver loads
proc ::anvil::playback::model_parts {config loads} {
    switch -- [dict get $config model_type] {
        Input {return receiver}
        Output {return driver}
        3-state - I/O {
            # the fixture loads judge the driver alone
            return [expr {$loads eq "driver_loads" ? {driver disabled} : {driver}}]
        }
    }
    ::anvil::fail "model [dict get $config name]: playback of [dict get $config model_type] models is not built yet"
}

# Figures of a model over its parts: the worst of each figure, and each part's own
proc ::anvil::playback::model_figures {name parts done} {
    set figures [dict create parts [dict create] crossing_ratio "" voltage_error_mv 0.0]
    foreach part $parts {
        set own [expr {$part eq "driver" ? [driver_figures $name $done] : [receiver_figures $name $part $done]}]
        dict set figures parts $part $own
        set ratio [dict get $own crossing_ratio]
        if {$ratio ne ""} {
            set worst [dict get $figures crossing_ratio]
            dict set figures crossing_ratio [expr {$worst eq "" ? $ratio : max($worst, $ratio)}]
        }
        dict set figures voltage_error_mv [expr {max([dict get $figures voltage_error_mv], [dict get $own voltage_error_mv])}]
    }
    return $figures
}

# Plays every model of a cell in the working file at one corner or, outside signoff, at each
proc ::anvil::playback::play_cell {workPath releasePath cell {models {}} {corners {}} {loads driver_loads}} {
    set work [::anvil::ibis::read $workPath]
    set released [cell_models [::anvil::ibis::read $releasePath] $cell]
    if {[llength $models] == 0} {
        set models [cell_models $work $cell]
    }
    if {[llength $models] == 0} {
        ::anvil::fail "$workPath has no model of $cell"
    }

    if {[under_signoff]} {
        lassign [signoff_corner] name corner
        set plan [list $name [list $corner ".include $::env(SIGNOFF_HEADER)" $::env(SIGNOFF_NETLIST) \
            [file join $::env(SIGNOFF_DIR) runs]]]
    } else {
        set plan {}
        foreach name $corners {
            ::anvil::config::corner $name
        }
        dict for {name corner} [::anvil::config::corners] {
            if {[llength $corners] > 0 && $name ni $corners} {
                continue
            }
            lappend plan $name [list $corner [::anvil::sim::corner_header $corner] \
                [file join $::anvil::root build netlist $cell.spice] \
                [file join $::anvil::root build playback $name]]
        }
    }

    set results [dict create]
    set runs [dict create]
    set parts [dict create]
    dict for {name entry} $plan {
        lassign $entry corner header netlist base
        set jobs {}
        foreach modelName $models {
            set config [::anvil::extract::model_config $modelName]
            if {[dict get $config cell] ne $cell} {
                ::anvil::fail "model $modelName belongs to [dict get $config cell], not $cell"
            }
            dict set parts $modelName [model_parts $config $loads]
            set model [find_model $work $modelName]
            set arguments [list $model $config $corner [dict get $corner column] $header $netlist $base]
            foreach part [dict get $parts $modelName] {
                switch -- $part {
                    driver {lappend jobs {*}[driver_jobs {*}$arguments $loads]}
                    default {lappend jobs {*}[receiver_jobs {*}$arguments $part]}
                }
            }
        }
        set done [::anvil::sim::run_all $jobs]
        dict set runs $name [lmap job $done {dict merge [dict get $job meta] [dict create folder [dict get $job folder]]}]
        foreach modelName $models {
            dict set results $name $modelName [model_figures $modelName [dict get $parts $modelName] $done]
        }
    }
    return [dict create results $results released $released models $models runs $runs]
}

# Figure lines as signoff reads them, for one corner's results
proc ::anvil::playback::figure_lines {corner released} {
    set lines {}
    set cellRatio ""
    set cellError ""
    dict for {model figures} $corner {
        # the fixture loads measure no crossing, and a figure that was not measured is not printed
        if {[dict get $figures crossing_ratio] ne ""} {
            lappend lines "${model}_crossing_ratio = [format %.4g [dict get $figures crossing_ratio]]"
        }
        lappend lines "${model}_voltage_error_mv = [format %.4g [dict get $figures voltage_error_mv]]"

        # a model played in two parts prints each part's figures too
        if {[dict exists $figures parts] && [dict size [dict get $figures parts]] > 1} {
            dict for {part own} [dict get $figures parts] {
                if {[dict get $own crossing_ratio] ne ""} {
                    lappend lines "${model}_${part}_crossing_ratio = [format %.4g [dict get $own crossing_ratio]]"
                }
                lappend lines "${model}_${part}_voltage_error_mv = [format %.4g [dict get $own voltage_error_mv]]"
            }
        }
        if {$model in $released && [dict get $figures crossing_ratio] ne ""} {
            set cellRatio [expr {$cellRatio eq "" ? [dict get $figures crossing_ratio] : max($cellRatio, [dict get $figures crossing_ratio])}]
            set cellError [expr {$cellError eq "" ? [dict get $figures voltage_error_mv] : max($cellError, [dict get $figures voltage_error_mv])}]
        }
    }
    # a cell with no model in the release file prints no cell figure, so its binding rows fail
    if {$cellRatio ne ""} {
        lappend lines "crossing_ratio = [format %.4g $cellRatio]"
        lappend lines "voltage_error_mv = [format %.4g $cellError]"
    }
    return $lines
}

# Lines naming each model and corner whose figures pass the playback bounds
proc ::anvil::playback::misses {results} {
    set lines {}
    dict for {corner models} $results {
        dict for {model figures} $models {
            set ratio [dict get $figures crossing_ratio]
            set error [dict get $figures voltage_error_mv]
            set ratioText [expr {$ratio eq "" ? "crossing not measured" : [format "crossing ratio %.3f" $ratio]}]
            if {($ratio ne "" && $ratio > $::anvil::signoff::crossing_bound) || $error > $::anvil::signoff::voltage_bound} {
                lappend lines [format "%s misses at %s: %s, voltage error %.1f mV" $model $corner $ratioText $error]
            }
        }
    }
    return $lines
}
