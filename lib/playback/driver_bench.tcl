# Driver playback: the transistor pad switched by its input and the behavioral model switched
# by Ku(t) and Kd(t), one edge a run, on the driver loads of config/playback.tcl. The model's
# V-t tables are timed from the start of the input edge, so Ku and Kd start there too.

namespace eval ::anvil::playback {}

proc ::anvil::playback::driver_load_lines {load line vcc} {
    switch -- [dict get $load kind] {
        resistor {
            set level [expr [string map [list vcc $vcc] [dict get $load v]]]
            return [list "R_load pad termination [dict get $load r]\nV_termination termination 0 [format %.9g $level]" {}]
        }
        line {
            # rel and abs keep the line from setting breakpoints one delay after each slope
            # change, as in the receiver bench
            return [list "T_line pad 0 far 0 Z0=[dict get $line z0] TD=[dict get $line delay] rel=1000 abs=1000\nC_far far 0 [dict get $load c]" v(far)]
        }
    }
    ::anvil::fail "unknown driver load kind [dict get $load kind]"
}

# Edge window of one edge from the model's own tables, as the V-t runs have it, taken from the
# table of the shortest edge scale: {step end}, a 25th of that scale, and 4 of them past that
# table's 80 percent point. A slower table of the same edge sets no window, because its
# staged tail can last 20 ns at min and a window that long costs thousands of steps.
proc ::anvil::playback::driver_window {model column edge} {
    set index [column_index $column]
    set scale Inf
    set end 0.0
    foreach waveform [dict get $model waveforms] {
        if {[string tolower [dict get $waveform edge]] ne $edge} {
            continue
        }
        set times {}
        set volts {}
        foreach row [dict get $waveform rows] {
            lappend times [lindex $row 0]
            lappend volts [lindex $row $index]
        }
        set where "[dict get $model name] $edge waveform"
        set own [::anvil::tables::edge_scale $times $volts $where]
        if {$own < $scale} {
            set scale $own
            set end [expr {[lindex [::anvil::tables::edge_times $times $volts $where] 1] + $::anvil::sim::window_edges * $own}]
        }
    }
    if {$scale == Inf} {
        ::anvil::fail "[dict get $model name] has no $edge waveform"
    }
    return [list [expr {$scale / $::anvil::sim::edge_divisions}] $end]
}

# Jobs of one driver model at one corner: a transistor and a behavioral run per load and edge
proc ::anvil::playback::driver_jobs {model config corner column transistorHeader netlist base {loads driver_loads}} {
    set settings [settings]
    set timing [dict get $settings driver_edges]
    set start [dict get $timing start]
    set end [dict get $timing end]
    set pins [::anvil::extract::pins_of [dict get $config cell]]
    set input [dict get $config input]
    set level [::anvil::extract::control_voltage $config $corner $pins $input 1]
    set ramp [dict get $timing ramp]
    set jobs {}
    foreach edge {rising falling} {
        lassign [expr {$edge eq "rising" ? [list 0 $level] : [list $level 0]}] from to
        set source "pwl(0 $from [format %.12g $start] $from [format %.12g [expr {$start + $ramp}]] $to)"
        set enabled [::anvil::extract::state_config $config low]
        set transistor ".include $netlist\n[::anvil::extract::dut_lines $enabled $corner $pins pad [dict create $input $source]]"
        lassign [driver_lines $model $column $edge $start $end] vcc behavioral
        set expected [::anvil::extract::vcc $config $corner]
        if {abs($vcc - $expected) > 1e-9} {
            ::anvil::fail "[dict get $model name]: [list Voltage Range] $column is $vcc V, the corner's Vcc $expected V"
        }
        lassign [driver_window $model $column $edge] fine fineEnd
        set window [::anvil::sim::window_points $start $ramp $fine [expr {$start + $fineEnd}] 0 0 $end]
        dict for {name load} [dict get $settings $loads] {
            lassign [driver_load_lines $load [dict get $settings line] $vcc] loadLines saves
            foreach {side header device folder title} [list \
                    transistor $transistorHeader $transistor [file join $base transistor] [dict get $config cell] \
                    behavioral "" $behavioral [file join $base [dict get $model name]] [dict get $model name]] {
                set deck [::anvil::sim::render playback_driver.sp [dict create \
                    TITLE "$title [dict get $corner column] $side $edge" CASE $name \
                    HEADER $header DEVICE $device LOAD $loadLines SAVES $saves WINDOW $window \
                    STEP [format %.6g $fine] T_END [format %.12g $end] MAX_STEP [format %.6g [dict get $settings driver_step]]]]
                set job [::anvil::sim::prepare $folder driver-$name-$edge-$side $deck]
                dict set job stop $end
                dict set job meta [dict create model [dict get $model name] part driver load $name edge $edge side $side \
                    vcc $vcc start $start ramp $ramp end $end far [expr {$saves ne ""}] \
                    crossing [expr {![dict exists $load crossing] || [dict get $load crossing]}]]
                lappend jobs $job
            }
        }
    }
    return $jobs
}

# Figures of one driver model: per load, edge and point (pad, far end), and the worst
proc ::anvil::playback::driver_figures {name done} {
    set settings [settings]
    set waves [dict create]
    set measured [dict create]
    foreach job $done {
        set meta [dict get $job meta]
        if {[dict get $meta model] ne $name || [dict get $meta part] ne "driver"} {
            continue
        }
        set data [dict get $job data]
        set times [::anvil::sim::column $data time]
        set points [list pad [list $times [::anvil::sim::column $data v(pad)]]]
        if {[dict get $meta far]} {
            lappend points far [list $times [::anvil::sim::column $data v(far)]]
        }
        dict set waves [dict get $meta load] [dict get $meta edge] [dict get $meta side] $points
        dict set measured [dict get $meta load] [dict get $meta crossing]
        set timing $meta
    }
    if {[dict size $waves] == 0} {
        ::anvil::fail "no playback runs of $name"
    }
    set level [expr {0.5 * [dict get $timing vcc]}]
    set reference [expr {[dict get $timing start] + 0.5 * [dict get $timing ramp]}]
    set rows {}
    set worstRatio ""
    set worstError 0.0
    dict for {load edges} $waves {
        dict for {edge sides} $edges {
            dict for {point wave} [dict get $sides transistor] {
                set model [dict get $sides behavioral $point]
                set crossing ""
                if {[dict get $measured $load]} {
                    set crossing [crossing_ratio $wave $model $level $edge $reference [dict get $timing start]]
                    set ratio [dict get $crossing ratio]
                    set worstRatio [expr {$worstRatio eq "" ? $ratio : max($worstRatio, $ratio)}]
                }
                set voltage [voltage_error $wave $model [dict get $timing start] [dict get $timing end] [dict get $settings sample]]
                lappend rows [dict create load $load edge $edge point $point crossing $crossing voltage $voltage]
                set worstError [expr {max($worstError, [dict get $voltage error_mv])}]
            }
        }
    }
    return [dict create rows $rows crossing_ratio $worstRatio voltage_error_mv $worstError]
}

# The behavioral model on each of its own V-t fixtures against the table itself, the check
# of the Ku and Kd solve: {edge v_fixture error_mv at} per waveform
proc ::anvil::playback::own_fixture_errors {model column base} {
    set settings [settings]
    set index [column_index $column]
    set start [dict get $settings driver_edges start]
    set jobs {}
    set tables {}
    foreach waveform [dict get $model waveforms] {
        set edge [string tolower [dict get $waveform edge]]
        set rows [dict get $waveform rows]
        set end [expr {$start + [lindex $rows end 0]}]
        lassign [driver_lines $model $column $edge $start $end] vcc behavioral
        set fixture [pick [list [dict get $waveform v_fixture] \
            [expr {[dict exists $waveform v_fixture_min] ? [dict get $waveform v_fixture_min] : "NA"}] \
            [expr {[dict exists $waveform v_fixture_max] ? [dict get $waveform v_fixture_max] : "NA"}]] $column]
        set load "R_load pad termination [dict get $waveform r_fixture]\nV_termination termination 0 [format %.9g $fixture]"
        lassign [driver_window $model $column $edge] fine fineEnd
        set window [::anvil::sim::window_points $start [dict get $settings driver_edges ramp] $fine [expr {$start + $fineEnd}] 0 0 $end]
        set deck [::anvil::sim::render playback_driver.sp [dict create \
            TITLE "[dict get $model name] $column behavioral $edge" CASE "own fixture" \
            HEADER "" DEVICE $behavioral LOAD $load SAVES "" WINDOW $window \
            STEP [format %.6g $fine] T_END [format %.12g $end] MAX_STEP [format %.6g [dict get $settings driver_step]]]]
        set job [::anvil::sim::prepare $base fixture-$edge-[format %g $fixture] $deck]
        dict set job stop $end
        lappend jobs $job
        lappend tables [list $edge $fixture [lmap row $rows {expr {[lindex $row 0] + $start}}] [lmap row $rows {lindex $row $index}]]
    }
    set results {}
    foreach job [::anvil::sim::run_all $jobs] table $tables {
        lassign $table edge fixture times volts
        set data [dict get $job data]
        set simulated [::anvil::tables::resample [::anvil::sim::column $data time] [::anvil::sim::column $data v(pad)] $times]
        set worst 0.0
        set at [lindex $times 0]
        foreach t $times a $volts b $simulated {
            if {abs($a - $b) > $worst} {
                set worst [expr {abs($a - $b)}]
                set at $t
            }
        }
        lappend results [list $edge $fixture [expr {$worst * 1e3}] [expr {$at - $start}]]
    }
    return $results
}
