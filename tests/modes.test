# Drive-mode classes, the slew control, the output enable and the input-buffer controls on a small
# cell of our own, the modes file and its resolution into pin settings, and the report sections.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set modeCases [file join $::cases modes]
set smallPins [::anvil::netlist::read_pins [file join $modeCases modes_cell.pins]]
set smallNetlist [file join $modeCases modes_cell.spice]
set smallConfig [dict create cell modes_cell vcc VDDIO input OUT receiver IN \
    controls {OE_N 0 SLOW 0 SPARE 0 ENABLE 1 INP_DIS 0 MODE 0 VTRIP 0 CORE_EN 1} \
    supplies {VDDIO vddio VCCD vdd VSSIO 0}]
set typ [::anvil::config::corner typ]
set runBase [scratch_dir modes-runs]

proc small_modes {{pins ""}} {
    if {$pins eq ""} {
        set pins $::smallPins
    }
    return [::anvil::extract::measure_modes $::smallConfig $::typ "" $::smallNetlist $pins $::runBase]
}

# Pad voltage of a driver of the given resistance into 1 kohm to 1.65 V, with Vcc 3.3 V
proc pad_for {side ohms} {
    set drop [expr {1.65 * $ohms / ($ohms + 1000.0)}]
    return [expr {$side eq "pulldown" ? $drop : 3.3 - $drop}]
}

proc driver_class {side ohms} {
    dict get [::anvil::extract::driver_figures $side [pad_for $side $ohms] 3.3 1000] class
}

# The resistance the small cell was built with, where the measurement lies within 1 percent of it
proc nominal {ohms} {
    if {$ohms eq "open" || $ohms > 1e6} {
        return high
    }
    foreach value {25 5000} {
        if {abs($ohms / $value - 1.0) < 0.01} {
            return $value
        }
    }
    return $ohms
}

# Writes a wrdata-style file of {time value} rows
proc write_wave {path rows} {
    set text "time v(pad)\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.9e $value}]] \n
    }
    ::anvil::write_text $path $text
}

# Rows of a linear edge at 21 ns from one level to another with the given 20-80 percent time, to 121 ns
proc edge_rows {from to duration} {
    set rows [list [list 0.0 $from] [list 21e-9 $from]]
    lappend rows [list [expr {21e-9 + $duration / 0.6}] $to] [list 121e-9 $to]
    return $rows
}

proc slew_case {folder name rise fall} {
    write_wave [file join $folder rise_$name.txt] [edge_rows 0.5 2.5 $rise]
    write_wave [file join $folder fall_$name.txt] [edge_rows 2.5 0.5 $fall]
    return [dict create rise rise_$name.txt fall fall_$name.txt probe 0 flipped 1]
}

# the bus
test modes-bus-order {the bus is read most significant bit first in either order of the pins file} -body {
    set reversed [dict create {DM[0]} {role drive_mode bus DM} {DM[1]} {role drive_mode bus DM} {DM[2]} {role drive_mode bus DM}]
    list [::anvil::extract::bus_ports $smallPins] [::anvil::extract::bus_ports $reversed]
} -result {{{DM[2]} {DM[1]} {DM[0]}} {{DM[2]} {DM[1]} {DM[0]}}}

test modes-bus-gap {a bus without its bit 1 is an error} -body {
    ::anvil::extract::bus_ports [dict remove $smallPins {DM[1]}]
} -returnCodes error -result {drive-mode bus DM lacks bit 1}

test modes-bus-none {a pins file without a drive-mode bus is an error} -body {
    ::anvil::extract::bus_ports [dict remove $smallPins {DM[2]} {DM[1]} {DM[0]}]
} -returnCodes error -result {the pins file has no drive-mode bus}

# probe settings
test modes-probe-none {a cell without probe settings in config/pads.tcl is an error} -body {
    ::anvil::extract::cell_config sky130_fd_io__top_xres4v2
} -returnCodes error -result {cell sky130_fd_io__top_xres4v2 has no probe settings in config/pads.tcl}

test modes-probe-sets-bit {probe settings that set a drive-mode bit are an error} -body {
    set config $smallConfig
    dict set config controls {OE_N 0 SLOW 0 SPARE 0 ENABLE 1 INP_DIS 0 MODE 0 VTRIP 0 CORE_EN 1 DM[0] 1}
    ::anvil::extract::drive_jobs $config $typ "" $smallNetlist $smallPins [scratch_dir modes-probe]
} -returnCodes error -result {config/pads.tcl: the probe settings of modes_cell set DM[0], which anvil modes drives itself}

test modes-probe-unset {a control without a probe setting cannot be flipped and is an error} -body {
    set config $smallConfig
    dict set config controls {OE_N 0 SLOW 0}
    ::anvil::extract::slew_jobs $config $typ "" $smallNetlist $smallPins [scratch_dir modes-probe] 110
} -returnCodes error -result {config/pads.tcl: the probe settings of modes_cell do not set SPARE, so its flip is not known}

# classes
test modes-class-strong-boundary {399 ohm is strong and 401 ohm weak, on both sides} -body {
    lmap side {pulldown pullup} {list [driver_class $side 399] [driver_class $side 401]}
} -result {{strong weak} {strong weak}}

test modes-class-off-boundary {999 kohm is weak and 1.001 Mohm off, on both sides} -body {
    lmap side {pulldown pullup} {list [driver_class $side 999e3] [driver_class $side 1.001e6]}
} -result {{weak off} {weak off}}

test modes-class-resistance {the equivalent resistance is read back from the pad voltage} -body {
    lmap side {pulldown pullup} {
        format %.3f [dict get [::anvil::extract::driver_figures $side [pad_for $side 25.0] 3.3 1000] ohms]
    }
} -result {25.000 25.000}

test modes-class-open {a driver that leaves the pad on the far side of Vcc/2 is open and off} -body {
    list [::anvil::extract::driver_figures pulldown 1.6501 3.3 1000] [::anvil::extract::driver_figures pullup 1.6499 3.3 1000]
} -result {{class off pad 1.6501 ohms open} {class off pad 1.6499 ohms open}}

test modes-class-outside-rails {a pad below ground is an error, not a resistance} -body {
    ::anvil::extract::driver_figures pulldown -0.01 3.3 1000
} -returnCodes error -result {the pulldown state leaves the pad at -0.0100 V, outside the rails}

# settling of the stepped run, on a one-bit bus with a pulldown that moves over its last quarter
proc drive_run {name later} {
    set folder [scratch_dir modes-settle-$name]
    set rows {}
    set states [list [pad_for pulldown 20.0] [pad_for pullup 20.0] [pad_for pulldown 5000.0] [pad_for pullup 5000.0]]
    set state 0
    foreach value $states {
        set start [expr {$state * 100e-9}]
        set last $value
        if {$state == 0} {
            set last [pad_for pulldown $later]
        }
        lappend rows [list [expr {$start + 1e-9}] $value] [list [expr {$start + 75e-9}] $value] \
            [list [expr {$start + 100e-9}] $last]
        incr state
    }
    write_wave [file join $folder data.txt] [linsert $rows 0 {0.0 1.0}]
    set meta [dict create bus {{DM[0]}} states {{0 0} {0 1} {1 0} {1 1}} window 100e-9 vcc 3.3 load_ohms 1000]
    return [dict create folder $folder meta $meta]
}

test modes-settle-inside {a strong pulldown that moves from 20 to 24.8 ohm over its last quarter has settled} -body {
    set codes [::anvil::extract::classify_drive [drive_run inside 24.8]]
    list [dict get $codes 0 pulldown class] [dict get $codes 1 pullup class] [format %.1f [dict get $codes 0 pulldown ohms]]
} -result {strong weak 24.8}

test modes-settle-past {a strong pulldown that moves from 20 to 25.2 ohm over its last quarter has not settled} -body {
    ::anvil::extract::classify_drive [drive_run past 25.2]
} -returnCodes error -match glob -result {*the pulldown of code 0 has not settled, 20.0 ohm (strong)*and 25.2 ohm (strong) at its end}

test modes-settle-missing {a stepped run without its data file is an error} -body {
    ::anvil::extract::classify_drive [dict create folder [scratch_dir modes-settle-missing] meta {}]
} -returnCodes error -match glob -result {*data.txt is missing}

# the small cell
test modes-drive-small-cell {every code of the small cell gets the classes and resistances it was built with} -body {
    set modes [small_modes]
    set result {}
    dict for {code sides} [dict get $modes codes] {
        set row $code
        foreach side {pulldown pullup} {
            lappend row [dict get $sides $side class] [nominal [dict get $sides $side ohms]]
        }
        lappend result $row
    }
    join $result \n
} -result {000 off high off high
001 off high off high
010 strong 25 weak 5000
011 weak 5000 strong 25
100 strong 25 off high
101 off high strong 25
110 strong 25 strong 25
111 weak 5000 weak 5000}

test modes-slew-small-cell {SLOW slows both edges, OE_N and ENABLE stop the pad and the other controls change little} -body {
    set slew [dict get [small_modes] slew]
    set result [list [dict get $slew port] [dict get $slew fast] [dict get $slew slow]]
    dict for {port figures} [dict get $slew flips] {
        lappend result $port [dict get $figures verdict]
    }
    set probe [dict get $slew probe]
    set slow [dict get $slew flips SLOW]
    # by hand: the gate's time constant goes from 1 ns to 3 ns, so both edges take about 3 times as long
    lappend result [expr {[dict get $slow rise_time] / [dict get $probe rise_time] > 2.5}] \
        [expr {[dict get $slow fall_time] / [dict get $probe fall_time] > 2.5}]
} -result {SLOW 0 1 OE_N {the pad does not switch} SLOW {slew control} SPARE {the rising edge takes 1.00 times as long} ENABLE {the pad does not switch} INP_DIS {the rising edge takes 1.00 times as long} MODE {the rising edge takes 1.05 times as long} VTRIP {the rising edge takes 1.00 times as long} CORE_EN {the rising edge takes 1.00 times as long} 1 1}

test modes-slew-none {without SLOW among the controls none qualifies, and each port's figures are listed} -body {
    set pins $smallPins
    dict set pins SLOW role other
    small_modes $pins
} -returnCodes error -match glob -result {*: 0 controls qualify as the slew control, exactly one must
  probe *low 0.5500 V, high 2.7500 V, rise 1.398 ns, fall 1.379 ns
  OE_N *the pad does not switch
  SPARE *the rising edge takes 1.00 times as long
  ENABLE *the pad does not switch
  INP_DIS *the rising edge takes 1.00 times as long
  MODE *the rising edge takes 1.05 times as long
  VTRIP *the rising edge takes 1.00 times as long
  CORE_EN *the rising edge takes 1.00 times as long}

test modes-slew-rerun {a second run with the same deck is answered from its folder} -body {
    set jobs [::anvil::extract::slew_jobs $smallConfig $typ "" $smallNetlist $smallPins $runBase 110]
    ::anvil::sim::run_all $jobs
    foreach job $jobs {
        ::anvil::write_text [file join [dict get $job folder] marker] kept\n
    }
    ::anvil::sim::run_all $jobs
    lmap job $jobs {file exists [file join [dict get $job folder] marker]}
} -result {1 1 1 1}

# the slew finding on written waveforms, one run holding every case
proc slew_folder {name cases} {
    set folder [scratch_dir modes-slew-$name]
    set items [dict create probe [dict create rise data.txt fall probe_fall.txt]]
    write_wave [file join $folder data.txt] [edge_rows 0.5 2.5 1e-9]
    write_wave [file join $folder probe_fall.txt] [edge_rows 2.5 0.5 2e-9]
    dict for {port times} $cases {
        dict set items $port [slew_case $folder $port {*}$times]
    }
    return [list [dict create folder $folder meta [dict create flip 1e-9 edge 21e-9 end 121e-9 cases $items]]]
}

test modes-slew-two {two controls that both slow the edges are an error naming both} -body {
    ::anvil::extract::find_slew [slew_folder two {FIRST {2e-9 4e-9} SECOND {3e-9 6e-9} OTHER {1e-9 2e-9}}]
} -returnCodes error -match glob -result {*: 2 controls qualify as the slew control (FIRST, SECOND), exactly one must*}

test modes-slew-ratio-inside {edges 1.51 times as long qualify} -body {
    dict get [::anvil::extract::find_slew [slew_folder inside {SLOWER {1.51e-9 3.02e-9}}]] port
} -result SLOWER

test modes-slew-ratio-past {a rising edge 1.49 times as long does not qualify} -body {
    ::anvil::extract::find_slew [slew_folder past {SLOWER {1.49e-9 3.02e-9}}]
} -returnCodes error -match glob -result {*SLOWER *rise 1.490 ns, fall 3.020 ns: the rising edge takes 1.49 times as long}

test modes-slew-fall-past {a falling edge 1.49 times as long does not qualify} -body {
    ::anvil::extract::find_slew [slew_folder fall {SLOWER {1.51e-9 2.98e-9}}]
} -returnCodes error -match glob -result {*SLOWER *: the falling edge takes 1.49 times as long}

test modes-slew-missing-file {a slew run without one of its case files is an error naming it} -body {
    set run [slew_folder missing {SLOWER {2e-9 4e-9}}]
    file delete [file join [dict get [lindex $run 0] folder] fall_SLOWER.txt]
    ::anvil::extract::find_slew $run
} -returnCodes error -match glob -result {*modes-slew-missing/fall_SLOWER.txt is missing}

set verdictProbe {low 0.5 high 2.5 low_drift 0 high_drift 0 rise_time 1e-9 fall_time 1e-9}

test modes-verdict-level-inside {a level moved by 2.9 percent of the swing is kept} -body {
    ::anvil::extract::slew_verdict $verdictProbe [dict replace $verdictProbe high 2.558 rise_time 2e-9 fall_time 2e-9] 100e-9
} -result {}

test modes-verdict-level-past {a level moved by 3.1 percent of the swing is refused, in either direction} -body {
    list [::anvil::extract::slew_verdict $verdictProbe [dict replace $verdictProbe high 2.562 rise_time 2e-9 fall_time 2e-9] 100e-9] \
        [::anvil::extract::slew_verdict $verdictProbe [dict replace $verdictProbe low 0.438 rise_time 2e-9 fall_time 2e-9] 100e-9]
} -result {{the high level moves by 3.1 percent of the swing} {the low level moves by 3.1 percent of the swing}}

test modes-verdict-settle {a level that moves by 1.1 percent of the swing before the edge has not settled, by 0.9 percent it has} -body {
    list [::anvil::extract::slew_verdict $verdictProbe [dict replace $verdictProbe low_drift 0.022 rise_time 2e-9 fall_time 2e-9] 100e-9] \
        [::anvil::extract::slew_verdict $verdictProbe [dict replace $verdictProbe high_drift -0.018 rise_time 2e-9 fall_time 2e-9] 100e-9]
} -result {{the low level has not settled before the edge} {}}

test modes-verdict-half-swing {a pad that swings less than half as far does not switch} -body {
    ::anvil::extract::slew_verdict $verdictProbe [dict replace $verdictProbe high 1.49 rise_time 2e-9 fall_time 2e-9] 100e-9
} -result {the pad does not switch}

# output enable, input disable and input-buffer modes of the small cell
test modes-roles-small-cell {OE_N is the output enable, INP_DIS the input disable, MODE and VTRIP the mode controls} -body {
    set modes [small_modes]
    list [dict get $modes output_enable] [dict get $modes input_disable] [dict get $modes input_modes controls] \
        [dict map {port figures} [dict get $modes roles flips] {list [dict get $figures driver] [dict get $figures finding]}]
} -result {{port OE_N enabled 0 disabled 1} {port INP_DIS on 0 off 1} {MODE VTRIP} {OE_N {released {output enable}} SLOW {switches none} SPARE {switches none} ENABLE {released none} INP_DIS {switches {input disable}} MODE {switches {input-buffer mode}} VTRIP {switches {input-buffer mode}} CORE_EN {switches none}}}

test modes-roles-core-output {CORE_EN at 0 stops IN but leaves IN_H following, so it is no input disable} -body {
    dict get [small_modes] roles flips CORE_EN outputs
} -result {IN 0 IN_H 1}

test modes-trips-small-cell {every mode's trip points lie within 20 mV of those the small cell was built with, and only MODE 0 VTRIP 0 follows VDDIO} -body {
    set input [dict get [small_modes] input_modes]
    # by hand: 0.1 V either side of VDDIO/2, 1.2 V and 0.9 V
    set built {00 {{1.6 1.9} {1.4 1.7}} 01 {{1.3 1.3} {1.1 1.1}} 10 {{1.0 1.0} {0.8 0.8}} 11 {{1.0 1.0} {0.8 0.8}}}
    set result [list [dict get $input follows_vddio] [dict get $input supplies]]
    dict for {code mode} [dict get $input modes] {
        set near 1
        foreach key {rising falling} expected [dict get $built $code] {
            foreach value [dict get $mode $key] target $expected {
                if {abs($value - $target) > 0.02} {
                    set near 0
                }
            }
        }
        lappend result $code $near [dict get $mode class]
    }
    set result
} -result {00 VDDIO 00 1 follows_vddio 01 1 fixed 10 1 fixed 11 1 fixed}

test modes-roles-no-input-disable {a cell whose input disable is no control of its pins file has no input disable, which is an error} -body {
    set pins $smallPins
    dict set pins INP_DIS role other
    small_modes $pins
} -returnCodes error -match glob -result {*/roles-*: 0 controls qualify as the input disable, exactly one must
  OE_N 1 * driver released, IN follows, IN_H follows, *: output enable
*  CORE_EN 0 * driver switches, IN does not follow, IN_H follows, rising none, falling none: none}

test modes-roles-no-enable {a cell whose output enable is no control of its pins file has no output enable, which is an error} -body {
    set pins $smallPins
    dict set pins OE_N role other
    small_modes $pins
} -returnCodes error -match glob -result {*/roles-*: 0 controls qualify as the output enable, exactly one must
  SLOW 1 *
*  ENABLE 0 * driver released, IN does not follow, IN_H does not follow, rising none, falling none: none*}

test modes-roles-no-mode {a cell without mode controls among its controls is an error} -body {
    set pins $smallPins
    dict set pins MODE role other
    dict set pins VTRIP role other
    small_modes $pins
} -returnCodes error -match glob -result {*/roles-*: no control moves the trip points of the receiver, so its modes are not known*}

test modes-roles-receiver-off {probe settings that leave the input buffer off are an error} -body {
    set config $smallConfig
    dict set config controls INP_DIS 1
    set jobs [::anvil::extract::roles_jobs $config $typ "" $smallNetlist $smallPins $runBase 110]
    ::anvil::extract::find_roles [::anvil::sim::run_all $jobs]
} -returnCodes error -match glob -result {*: the receiver does not follow the pad under the probe settings (IN swings 0.0000 V), so config/pads.tcl must turn its input buffer on}

test modes-roles-no-receiver {probe settings without a receiver are an error} -body {
    ::anvil::extract::roles_jobs [dict remove $smallConfig receiver] $typ "" $smallNetlist $smallPins $runBase 110
} -returnCodes error -result {config/pads.tcl: the probe settings of modes_cell name no receiver}

test modes-roles-receiver-not-output {a receiver that is no output of the pins file is an error} -body {
    set config $smallConfig
    dict set config receiver SPARE
    ::anvil::extract::roles_jobs $config $typ "" $smallNetlist $smallPins $runBase 110
} -returnCodes error -result {receiver SPARE of modes_cell is not an output in its pins file}

# the runs shared out
test modes-share-out {items are shared out in order over the parts asked for, one apart in length at most, none empty} -body {
    list [::anvil::extract::share_out {a b c d e f g h i} 4] [::anvil::extract::share_out {a b c d e f g h} 4] \
        [::anvil::extract::share_out {a b} 4] [::anvil::extract::share_out {a b c} 1]
} -result {{{a b} {c d} {e f} {g h i}} {{a b} {c d} {e f} {g h}} {a b} {{a b c}}}

# The small cell with its slew, roles and trip runs each shared out over the given number of runs
proc shared_modes {parts} {
    set names {slew_runs roles_runs trip_runs}
    set saved [lmap name $names {set ::anvil::extract::$name}]
    foreach name $names {
        set ::anvil::extract::$name $parts
    }
    try {
        return [small_modes]
    } finally {
        foreach name $names value $saved {
            set ::anvil::extract::$name $value
        }
    }
}

proc run_counts {modes} {
    set runs [dict get $modes runs]
    return [list [llength [dict get $runs modes_slew]] [llength [dict get $runs modes_roles]] \
        [dict map {vddio folders} [dict get $runs modes_trips] {llength $folders}]]
}

# 9 slew and 9 roles cases and 4 modes: over 3 runs the modes go 1, 1 and 2, over 4 runs the cases
# go 2, 2, 2 and 3
test modes-shared-same-figures {the small cell gives the same figures, to the last digit, in one run of each kind as shared out over 3 and over 4 runs} -body {
    set whole [shared_modes 1]
    set result [list [run_counts $whole]]
    foreach parts {3 4} {
        set shared [shared_modes $parts]
        lappend result [run_counts $shared] [string equal [dict remove $whole runs] [dict remove $shared runs]]
    }
    set result
} -result {{1 1 {3.0 1 3.6 1}} {3 3 {3.0 3 3.6 3}} 1 {4 4 {3.0 4 3.6 4}} 1}

test modes-pool-phases {each phase hands all of its runs to the pool in one call, the drive runs, then the slew and roles runs, then the trip runs} -setup {
    rename ::anvil::sim::run_all ::anvil::sim::run_all_recorded
    set ::poolCalls {}
    proc ::anvil::sim::run_all {jobs} {
        lappend ::poolCalls [lmap job $jobs {dict get $job name}]
        return [::anvil::sim::run_all_recorded $jobs]
    }
} -body {
    small_modes
    join $::poolCalls \n
} -cleanup {
    rename ::anvil::sim::run_all {}
    rename ::anvil::sim::run_all_recorded ::anvil::sim::run_all
} -result {drive-0 drive-1
slew-0 slew-1 slew-2 slew-3 roles-0 roles-1 roles-2 roles-3
trips-3.0-0 trips-3.0-1 trips-3.0-2 trips-3.0-3 trips-3.6-0 trips-3.6-1 trips-3.6-2 trips-3.6-3}

# the roles on written ramps: the pad from 0 to 3.3 V and back over 2 us, 1 mV a sample, so that an
# output that steps at a sample is read half a sample, 0.5 mV, before it
proc ramp_rows {rising falling up down followers} {
    set rows {}
    set state 0
    for {set index 0} {$index <= 6600} {incr index} {
        set time [expr {$index * 2e-6 / 6600}]
        set pad [expr {$index <= 3300 ? $index / 1000.0 : (6600 - $index) / 1000.0}]
        if {$index <= 3300 && $rising ne "none" && $pad >= $rising} {
            set state 1
        }
        if {$index > 3300 && $falling ne "none" && $pad <= $falling} {
            set state 0
        }
        set row [list $time $pad]
        foreach port {IN IN_H} {
            lappend row [expr {$port in $followers ? 1.8 * $state : 0.0}]
        }
        lappend row [expr {$index <= 3300 ? $up : $down}]
        lappend rows $row
    }
    return $rows
}

proc write_ramp {path rows} {
    set text "time v(pad) v(out_in) v(out_in_h) i(v_pad)\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.9e $value}]] \n
    }
    ::anvil::write_text $path $text
}

set rampMeta [dict create flip_at 0.0 start 0.0 top 1e-6 end 2e-6 vcc 3.3 receiver IN \
    outputs {IN v(out_in) IN_H v(out_in_h)} ramp_seconds 1e-6 step_volts 0.001]

# One run of written ramps. cases: port -> {rising falling up down followers}, beside a probe case
# that switches at 1.6 and 1.4 V
proc roles_folder {name cases} {
    set folder [scratch_dir modes-roles-$name]
    write_ramp [file join $folder data.txt] [ramp_rows 1.6 1.4 -0.07 0.03 {IN IN_H}]
    set items [dict create probe {file data.txt}]
    dict for {port spec} $cases {
        write_ramp [file join $folder $port.txt] [ramp_rows {*}$spec]
        dict set items $port [dict create file $port.txt probe 0 flipped 1]
    }
    return [list [dict create folder $folder meta [dict merge $::rampMeta [dict create cases $items]]]]
}

set writtenRoles {
    ENABLE {1.6 1.4 1e-8 -1e-8 {IN IN_H}}
    DISABLE {none none -0.07 0.03 {}}
    MODE {1.0 0.8 -0.07 0.03 {IN IN_H}}
}

test modes-roles-written {written ramps give the output enable, the input disable and the mode control} -body {
    set roles [::anvil::extract::find_roles [roles_folder written $writtenRoles]]
    list [dict get $roles output_enable] [dict get $roles input_disable] [dict get $roles controls] \
        [format %.4f [dict get $roles probe rising]] [format %.4f [dict get $roles probe falling]]
} -result {{port ENABLE enabled 0 disabled 1} {port DISABLE on 0 off 1} MODE 1.5995 1.4005}

test modes-roles-two-enables {two controls that both release the driver while the receiver follows are an error naming both} -body {
    ::anvil::extract::find_roles [roles_folder two [dict merge $writtenRoles {SECOND {1.6 1.4 -1e-8 1e-8 {IN IN_H}}}]]
} -returnCodes error -match glob -result {*modes-roles-two: 2 controls qualify as the output enable (ENABLE, SECOND), exactly one must
  ENABLE 1 *driver released, IN follows, IN_H follows, rising 1.5995 V, falling 1.4005 V: output enable
*  SECOND 1 *driver released, IN follows, IN_H follows, rising 1.5995 V, falling 1.4005 V: output enable}

test modes-roles-two-disables {two controls that both stop every following output while the driver switches are an error} -body {
    ::anvil::extract::find_roles [roles_folder two-disables [dict merge $writtenRoles {SECOND {none none -0.07 0.03 {}}}]]
} -returnCodes error -match glob -result {*: 2 controls qualify as the input disable (DISABLE, SECOND), exactly one must*}

test modes-roles-missing-file {a roles run without one of its case files is an error naming it} -body {
    set run [roles_folder missing $writtenRoles]
    file delete [file join [dict get [lindex $run 0] folder] MODE.txt]
    ::anvil::extract::find_roles $run
} -returnCodes error -match glob -result {*modes-roles-missing/MODE.txt is missing}

test modes-roles-short-file {a case that stops short of the ramp's end is an error} -body {
    set run [roles_folder short $writtenRoles]
    write_ramp [file join [dict get [lindex $run 0] folder] MODE.txt] [lrange [ramp_rows 1.0 0.8 -0.07 0.03 {IN IN_H}] 0 5000]
    ::anvil::extract::find_roles $run
} -returnCodes error -match glob -result {*modes-roles-short/MODE.txt stops short of 2e-6 s}

# bounds of the role findings
set driverProbe {up -0.07 down 0.03}

test modes-driver-released-bound {currents of 0.099 percent of the probe's release the driver, 0.101 percent on either ramp do not} -body {
    list [::anvil::extract::driver_state $driverProbe {up -6.93e-5 down 2.97e-5}] \
        [::anvil::extract::driver_state $driverProbe {up -7.07e-5 down 2.97e-5}] \
        [::anvil::extract::driver_state $driverProbe {up -6.93e-5 down 3.03e-5}]
} -result {released held held}

test modes-driver-switches-bound {currents of 51 percent of the probe's switch, 49 percent on either ramp or a sign change do not} -body {
    list [::anvil::extract::driver_state $driverProbe {up -0.0357 down 0.0153}] \
        [::anvil::extract::driver_state $driverProbe {up -0.0343 down 0.0153}] \
        [::anvil::extract::driver_state $driverProbe {up -0.0357 down 0.0147}] \
        [::anvil::extract::driver_state $driverProbe {up 0.07 down 0.03}]
} -result {switches held held held}

test modes-mode-move-bound {a trip point moved by 0.26 V makes a mode control and spoils an output enable, by 0.24 V neither} -body {
    set switching {follows 1 driver switches outputs {IN 1 IN_H 1}}
    set released {follows 1 driver released outputs {IN 1 IN_H 1}}
    lmap figures [list [dict merge $switching {moved 0.26}] [dict merge $switching {moved 0.24}] \
        [dict merge $released {moved 0.24}] [dict merge $released {moved 0.26}]] {
        ::anvil::extract::role_finding $figures {IN IN_H}
    }
} -result {{input-buffer mode} none {output enable} none}

# samples of an output that steps to the given level at 1.6 V on the way up and back at 1.4 V
proc step_samples {level} {
    set samples {}
    foreach row [ramp_rows 1.6 1.4 0 0 {IN}] {
        lassign $row time pad in
        dict lappend samples time $time
        dict lappend samples v(pad) $pad
        dict lappend samples v(out_in) [expr {$in > 0 ? $level : 0.0}]
    }
    return $samples
}

test modes-swing-bound {an output that swings 26 percent of Vcc follows, one that swings 24 percent does not} -body {
    list [dict get [::anvil::extract::output_figures [step_samples [expr {0.26 * 3.3}]] $rampMeta IN] follows] \
        [dict get [::anvil::extract::output_figures [step_samples [expr {0.24 * 3.3}]] $rampMeta IN] reason]
} -result {1 {IN swings 0.7920 V}}

test modes-glitch-bound {crossings 90 ns apart form a burst, an even one none and an odd one its last, 110 ns apart they stay} -body {
    set times {0 1.0e-6 1.001e-6 1.090e-6 1.091e-6 5.0e-6 5.001e-6 5.110e-6 5.111e-6 8.0e-6 8.001e-6 8.005e-6 8.006e-6 8.010e-6 8.011e-6 9e-6}
    set values {0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1}
    lmap crossing [::anvil::extract::lasting_crossings $times $values 0.5] {
        list [lindex $crossing 1] [format %.1f [expr {[lindex $crossing 0] * 1e9}]]
    }
} -result {{rising 5000.5} {falling 5110.5} {rising 8010.5}}

# mode classes
test modes-class-follows-bound {slopes of 0.251 and 0.3 follow VDDIO, 0.249 in either place does not} -body {
    list [::anvil::extract::mode_class 0.251 0.3] [::anvil::extract::mode_class 0.249 0.3] [::anvil::extract::mode_class 0.3 0.249]
} -result {follows_vddio neither neither}

test modes-class-fixed-bound {slopes within 0.099 of zero are fixed, 0.101 in either place or sign is not} -body {
    list [::anvil::extract::mode_class 0.099 -0.099] [::anvil::extract::mode_class 0.101 0.0] \
        [::anvil::extract::mode_class 0.0 -0.101] [::anvil::extract::mode_class -0.101 0.0]
} -result {fixed neither neither neither}

# trip runs of one mode control: modes -> {rising falling} at 3.0 V and at 3.6 V
proc trip_runs {name modes} {
    set runs {}
    foreach vddio {3.0 3.6} index {0 1} {
        set folder [scratch_dir modes-trips-$name-$vddio]
        set files {}
        dict for {code trips} $modes {
            set file [expr {$code eq "0" ? "data.txt" : "mode_$code.txt"}]
            lassign [lindex $trips $index] rising falling
            write_ramp [file join $folder $file] [ramp_rows $rising $falling 0 0 {IN}]
            dict set files $code $file
        }
        lappend runs [dict create folder $folder meta [dict merge $::rampMeta [dict create files $files vddio $vddio]]]
    }
    return $runs
}

set followsTrips {{1.6 1.4} {1.9 1.7}}
set fixedTrips {{1.3 1.1} {1.3 1.1}}

test modes-classify-order {the mode that follows VDDIO is found whether it comes first or second} -body {
    set first [::anvil::extract::classify_modes [trip_runs first [dict create 0 $followsTrips 1 $fixedTrips]] VTRIP]
    set second [::anvil::extract::classify_modes [trip_runs second [dict create 0 $fixedTrips 1 $followsTrips]] VTRIP]
    list [dict get $first follows_vddio] [dict get $second follows_vddio] \
        [format %.3f [dict get $first modes 0 rising_slope]] [format %.3f [dict get $first modes 0 falling_slope]] \
        [dict get $second modes 0 class] [dict get $second modes 1 settings]
} -result {0 1 0.500 0.500 fixed {VTRIP 1}}

test modes-classify-two {two modes that follow VDDIO are an error listing every mode} -body {
    ::anvil::extract::classify_modes [trip_runs two [dict create 0 $followsTrips 1 {{1.5 1.2} {1.8 1.5}}]] VTRIP
} -returnCodes error -match glob -result {2 modes of VTRIP follow VDDIO (0, 1), exactly one must
  0 * rising 1.5995 V to 1.8995 V, slope 0.500, falling 1.4005 V to 1.7005 V, slope 0.500: follows_vddio
  1 * rising 1.4995 V to 1.7995 V, slope 0.500, falling 1.2005 V to 1.5005 V, slope 0.500: follows_vddio}

test modes-classify-none {no mode that follows VDDIO is an error} -body {
    ::anvil::extract::classify_modes [trip_runs none [dict create 0 $fixedTrips 1 {{1.5 1.2} {1.6 1.3}}]] VTRIP
} -returnCodes error -match glob -result {0 modes of VTRIP follow VDDIO, exactly one must
  0 *: fixed
  1 *: neither}

test modes-classify-receiver-off {a mode whose receiver does not switch is an error} -body {
    ::anvil::extract::classify_modes [trip_runs off [dict create 0 $followsTrips 1 {{none none} {none none}}]] VTRIP
} -returnCodes error -match glob -result {*modes-trips-off-3.0: in mode 1 at VDDIO 3.0 V IN swings 0.0000 V}

test modes-classify-missing-mode {a mode that no trip run holds at one of the VDDIO values is an error} -body {
    lassign [trip_runs missing [dict create 0 $followsTrips 1 $fixedTrips]] low high
    dict unset high meta files 1
    ::anvil::extract::classify_modes [list $low $high] VTRIP
} -returnCodes error -result {no trip run holds mode 1 at VDDIO 3.6 V}

test modes-vddio-header {the trip runs' header carries their VDDIO} -body {
    ::anvil::extract::vddio_header "* corner typ\n.temp 25\n.param vdd=1.80 vddio=3.3" 3.6
} -result "* corner typ\n.temp 25\n.param vdd=1.80 vddio=3.6"

# the modes file
test modes-file-round-trip {the modes file reads back with the classes, the strong code and the slew port} -body {
    set modes [small_modes]
    set path [file join [scratch_dir modes-file] modes_cell.modes]
    ::anvil::write_text $path [::anvil::extract::modes_text $modes]
    set back [::anvil::extract::read_modes $path]
    list [expr {[dict map {code sides} [dict get $back codes] {list [dict get $sides pulldown class] [dict get $sides pullup class]}]
        eq [dict map {code sides} [dict get $modes codes] {list [dict get $sides pulldown class] [dict get $sides pullup class]}]}] \
        [dict get $back strong_code] [dict get $back slew port] [dict get $back slew fast] [dict get $back slew slow] \
        [dict get $back output_enable] [dict get $back input_disable] [dict get $back input_modes follows_vddio] \
        [dict map {code mode} [dict get $back input_modes modes] {dict get $mode class}]
} -result {1 110 SLOW 0 1 {port OE_N enabled 0 disabled 1} {port INP_DIS on 0 off 1} 00 {00 follows_vddio 01 fixed 10 fixed 11 fixed}}

# A copy of good.modes with one string replaced, or with a line left out when the replacement is
# the empty string
proc changed_modes {name from to} {
    set text [::anvil::read_text [file join $::modeCases good.modes]]
    if {[string first $from $text] < 0} {
        error "good.modes holds no [list $from]"
    }
    set path [file join [scratch_dir modes-changed-$name] modes_cell.modes]
    ::anvil::write_text $path [string map [list $from $to] $text]
    return $path
}

# A copy of good.modes with the class of one input mode changed, or its line left out when the
# class is the empty string
proc mode_line_changed {name code class} {
    set lines {}
    foreach line [split [::anvil::read_text [file join $::modeCases good.modes]] \n] {
        if {[string match "        $code \{settings*" $line]} {
            if {$class eq ""} {
                continue
            }
            regsub {class \S+\}$} $line "class $class\}" line
        }
        lappend lines $line
    }
    set path [file join [scratch_dir modes-changed-$name] modes_cell.modes]
    ::anvil::write_text $path [join $lines \n]
    return $path
}

# good.modes with the mode VTRIP 1 following VDDIO in place of MODE 0 VTRIP 0
proc follows_vtrip_modes {} {
    set path [mode_line_changed follows-vtrip 00 fixed]
    set text [::anvil::read_text $path]
    set lines {}
    foreach line [split $text \n] {
        if {[string match "        01 \{settings*" $line]} {
            regsub {class \S+\}$} $line "class follows_vddio\}" line
        }
        lappend lines [string map {"follows_vddio 00" "follows_vddio 01"} $line]
    }
    ::anvil::write_text $path [join $lines \n]
    return $path
}

test modes-file-no-enable {a modes file without its output enable is an error} -body {
    ::anvil::extract::read_modes [changed_modes no-enable "output_enable {port OE_N enabled 0 disabled 1}\n" ""]
} -returnCodes error -match glob -result {*modes-changed-no-enable/modes_cell.modes is garbled: no output_enable}

test modes-file-no-input-modes {a modes file without its input modes is an error} -body {
    set text [::anvil::read_text [file join $modeCases good.modes]]
    set path [file join [scratch_dir modes-changed-no-input-modes] modes_cell.modes]
    ::anvil::write_text $path [regsub {input_modes \{.*?\n\}\n} $text ""]
    ::anvil::extract::read_modes $path
} -returnCodes error -match glob -result {*modes_cell.modes is garbled: no input_modes}

test modes-file-same-values {an output enable with the same enabled and disabled value is an error} -body {
    ::anvil::extract::read_modes [changed_modes same-values "enabled 0 disabled 1" "enabled 0 disabled 0"]
} -returnCodes error -match glob -result {*is garbled: the output_enable port has the same value for enabled and disabled}

test modes-file-bad-disable {an input disable without an off value of 0 or 1 is an error} -body {
    ::anvil::extract::read_modes [changed_modes bad-disable "on 0 off 1" "on 0 off high"]
} -returnCodes error -match glob -result {*is garbled: the input_disable port has no off value of 0 or 1}

test modes-file-missing-mode {input modes without one of the codes of their controls are an error} -body {
    ::anvil::extract::read_modes [mode_line_changed missing-mode 11 ""]
} -returnCodes error -match glob -result {*is garbled: the input modes are not those of MODE VTRIP}

test modes-file-bad-mode-class {an input mode of an unknown class is an error} -body {
    ::anvil::extract::read_modes [mode_line_changed bad-mode-class 01 medium]
} -returnCodes error -match glob -result {*is garbled: input mode 01 has no class of follows_vddio, fixed or neither}

test modes-file-two-follow {input modes of which two follow VDDIO are an error} -body {
    ::anvil::extract::read_modes [mode_line_changed two-follow 01 follows_vddio]
} -returnCodes error -match glob -result {*is garbled: not exactly one input mode follows VDDIO}

test modes-file-wrong-settings {an input mode whose settings are not those of its code is an error} -body {
    ::anvil::extract::read_modes [changed_modes wrong-settings "settings {MODE 0 VTRIP 1}" "settings {MODE 1 VTRIP 1}"]
} -returnCodes error -match glob -result {*is garbled: input mode 01 does not hold its settings}

# resolution
proc model {settings} {
    return [dict merge [dict create name test_output cell modes_cell model_type Output vcc VDDIO input OUT \
        input_buffer off controls {SPARE 0 ENABLE 1 CORE_EN 1} supplies {VDDIO vddio VCCD vdd VSSIO 0}] $settings]
}

test modes-resolve-strong-fast {a strong, fast model gets code 110 and SLOW at 0, merged into its controls} -body {
    dict get [::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} slew fast}] \
        [file join $modeCases good.modes]] controls
} -result {SPARE 0 ENABLE 1 CORE_EN 1 {DM[2]} 1 {DM[1]} 1 {DM[0]} 0 SLOW 0 OE_N 0 INP_DIS 1 MODE 0 VTRIP 0}

test modes-resolve-weak-slow {a weak, slow model gets code 111 and SLOW at 1} -body {
    dict get [::anvil::extract::resolve_modes [model {drive {pullup weak pulldown weak} slew slow}] \
        [file join $modeCases good.modes]] controls
} -result {SPARE 0 ENABLE 1 CORE_EN 1 {DM[2]} 1 {DM[1]} 1 {DM[0]} 1 SLOW 1 OE_N 0 INP_DIS 1 MODE 0 VTRIP 0}

test modes-resolve-no-code {a class pair that no code has is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup weak pulldown off} slew fast}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output: no drive-mode code has the pullup class weak and the pulldown class off in tests/cases/modes/good.modes}

test modes-resolve-two-codes {a class pair that two codes have is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} slew fast}] [file join $modeCases two_codes.modes]
} -returnCodes error -result {model test_output: codes 110, 111 all have the pullup class strong and the pulldown class strong in tests/cases/modes/two_codes.modes}

test modes-resolve-missing {a missing modes file is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong}}] [file join $modeCases none.modes]
} -returnCodes error -result {tests/cases/modes/none.modes is missing; run anvil modes on its cell first}

test modes-resolve-garbled {a modes file cut short is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong}}] [file join $modeCases garbled.modes]
} -returnCodes error -result {tests/cases/modes/garbled.modes is garbled: not a dict}

test modes-resolve-bad-class {a modes file with an unknown class is an error} -body {
    ::anvil::extract::resolve_modes [model {slew fast}] [file join $modeCases bad_class.modes]
} -returnCodes error -result {tests/cases/modes/bad_class.modes is garbled: code 011 has the pulldown class medium, not strong, weak or off}

test modes-resolve-sets-bit {a model that sets a drive-mode bit itself is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} controls {DM[1] 1}}] \
        [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets DM[1] itself, and its drive names the drive mode by class}

test modes-resolve-sets-slew {a model that sets the slew port itself is an error} -body {
    ::anvil::extract::resolve_modes [model {slew slow controls {SLOW 0}}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets SLOW itself, and its slew names the setting by class}

test modes-resolve-bad-slew {a slew that is neither fast nor slow is an error} -body {
    ::anvil::extract::resolve_modes [model {slew medium}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output: slew must be fast or slow, not medium}

test modes-resolve-other-cell {a modes file of another cell is an error} -body {
    ::anvil::extract::resolve_modes [model {cell other_cell slew fast}] [file join $modeCases good.modes]
} -returnCodes error -result {tests/cases/modes/good.modes holds the modes of modes_cell, not of other_cell}

test modes-resolve-output-enable {a model with a drive gets the output enable at its enabled value and a disabled state} -body {
    set config [::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong}}] [file join $modeCases good.modes]]
    list [dict get $config controls OE_N] [dict get $config disabled]
} -result {0 {OE_N 1}}

test modes-resolve-input-off {input_buffer off sets the input disable off and the mode controls to the mode that follows VDDIO} -body {
    list [dict get [::anvil::extract::resolve_modes [model {input_buffer off}] [file join $modeCases good.modes]] controls] \
        [dict get [::anvil::extract::resolve_modes [model {input_buffer off}] [follows_vtrip_modes]] controls]
} -result {{SPARE 0 ENABLE 1 CORE_EN 1 INP_DIS 1 MODE 0 VTRIP 0} {SPARE 0 ENABLE 1 CORE_EN 1 INP_DIS 1 MODE 0 VTRIP 1}}

test modes-resolve-follows {input_buffer follows_vddio sets the input disable on and the mode classed follows_vddio} -body {
    list [dict get [::anvil::extract::resolve_modes [model {input_buffer follows_vddio}] [file join $modeCases good.modes]] controls] \
        [dict get [::anvil::extract::resolve_modes [model {input_buffer follows_vddio}] [follows_vtrip_modes]] controls]
} -result {{SPARE 0 ENABLE 1 CORE_EN 1 INP_DIS 0 MODE 0 VTRIP 0} {SPARE 0 ENABLE 1 CORE_EN 1 INP_DIS 0 MODE 0 VTRIP 1}}

test modes-resolve-no-drive-no-enable {a model without a drive gets no output enable and no disabled state} -body {
    dict exists [::anvil::extract::resolve_modes [model {input_buffer off}] [file join $modeCases good.modes]] disabled
} -result 0

test modes-resolve-sets-enable {a model that sets the output enable itself is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} controls {OE_N 0}}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets OE_N itself, and tests/cases/modes/good.modes names it as the output enable}

test modes-resolve-sets-disable {a model that sets the input disable itself is an error} -body {
    ::anvil::extract::resolve_modes [model {controls {INP_DIS 1}}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets INP_DIS itself, and tests/cases/modes/good.modes names it as the input disable}

test modes-resolve-sets-mode {a model that sets a mode control itself is an error} -body {
    ::anvil::extract::resolve_modes [model {controls {VTRIP 0}}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets VTRIP itself, and tests/cases/modes/good.modes names it as an input-buffer mode control}

test modes-resolve-sets-disabled {a model that names its disabled pins itself is an error} -body {
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} disabled {OE_N 1}}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets its disabled pins itself, and tests/cases/modes/good.modes names the output enable}

test modes-resolve-bad-input-buffer {an input_buffer that is neither off nor follows_vddio is an error} -body {
    ::anvil::extract::resolve_modes [model {input_buffer fixed}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output: input_buffer must be off or follows_vddio, not fixed}

test modes-resolve-drive-without-input {a model with a drive and no input_buffer is an error} -body {
    ::anvil::extract::resolve_modes [dict remove [model {drive {pullup strong pulldown strong}}] input_buffer] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output: a model with a drive must set input_buffer to off or follows_vddio}

test modes-pins-functions {the found ports get their function in the pins file, and an older function elsewhere goes} -body {
    set pins $smallPins
    dict set pins SPARE function output_enable
    set functions [::anvil::extract::pins_with_functions $pins [::anvil::extract::read_modes [file join $modeCases good.modes]]]
    list [dict get $functions OE_N] [dict get $functions INP_DIS] [dict get $functions MODE] [dict get $functions VTRIP] \
        [dict get $functions SPARE] [expr {[dict keys $functions] eq [dict keys $smallPins]}]
} -result {{role control level VCCD function output_enable} {role control level VCCD function input_disable} {role control level VCCD function input_mode} {role control level VCCD function input_mode} {role control level VCCD} 1}

test modes-model-without-drive {a model without drive or slew keeps its controls and needs no modes file} -body {
    dict get [::anvil::extract::model_config xres4v2_input] controls
} -result {ENABLE_H 1 ENABLE_VDDIO 1 EN_VDDIO_SIG_H 1 INP_SEL_H 0 DISABLE_PULLUP_H 1 FILT_IN_H 0}

# report sections

# Pattern of the folders of the runs NAME-0 to NAME-(COUNT-1) as the report lists them
proc folders_pattern {name count} {
    set folders {}
    for {set part 0} {$part < $count} {incr part} {
        lappend folders "`build/scratch/modes-runs/[string map {. \\.} $name]-$part-\[0-9a-f\]+`"
    }
    return "[join [lrange $folders 0 end-1] {,\s+}]\\s+and\\s+[lindex $folders end]"
}

# Pattern of words that may be wrapped onto the next line at any space
proc spaced {words} {
    return [string map {" " \\s+} $words]
}

set netlistReport "# modes_cell\n\nWritten by `anvil netlist modes_cell`.\n\n## Pin roles\n\n| port | role |\n|---|---|\n| PAD | pad |\n"

test modes-report-after-netlist {the sections follow what anvil netlist wrote, and a second write gives the same text} -body {
    set sections [::anvil::extract::modes_sections [small_modes] "anvil modes modes_cell"]
    set once [::anvil::extract::replace_sections $netlistReport $sections]
    set twice [::anvil::extract::replace_sections $once $sections]
    list [string equal $once $twice] [string first $netlistReport $once] \
        [regexp -all -line {^## } $once] [expr {[string first "## Drive modes" $once] < [string first "## Slew control" $once]}] \
        [expr {[string first "## Slew control" $once] < [string first "## Output enable and input buffer" $once]}]
} -result {1 0 4 1 1}

test modes-report-replace-middle {older sections before another section are replaced and the other section is kept} -body {
    set old "# cell\n\n## Drive modes\n\nold table\n\n## Other\n\nkept text\n\n## Slew control\n\nold slew\n"
    ::anvil::extract::replace_sections $old "## Drive modes\n\nnew\n"
} -result "# cell\n\n## Other\n\nkept text\n\n## Drive modes\n\nnew\n"

test modes-report-content {the sections name the command, the commit and the deck kinds, with a row per code and per control} -body {
    set text [::anvil::extract::modes_sections [small_modes] "anvil modes modes_cell"]
    list [regexp {Written by `anvil modes modes_cell` at commit (\S+)\.} $text -> commit] \
        [string equal $commit [::anvil::git_commit]] \
        [regexp {deck kind `modes_drive`,\s+in\s+`build/scratch/modes-runs/drive-0-[0-9a-f]+`\s+and\s+`build/scratch/modes-runs/drive-1-[0-9a-f]+`} $text] \
        [regexp "[spaced {shared out over 4 runs of deck kind `modes_slew`, in}]\\s+[folders_pattern slew 4]\\." $text] \
        [regexp -line {^\| 110 \| strong \| 0\.0402 \| 25\.0 \| strong \| 3\.2598 \| 25\.0 \|$} $text] \
        [regexp -line {^\| SLOW 1 \| 0\.5500 \| 2\.7493 \| 4\.283 \| 4\.276 \| slew control \|$} $text] \
        [regexp -all -line {^\| [01]{3} \|} $text]
} -result {1 1 1 1 1 1 8}

test modes-report-input-section {the input section names the roles and the runs, with a row per control and per mode} -body {
    set text [::anvil::extract::modes_sections [small_modes] "anvil modes modes_cell"]
    list [regexp {The output enable is OE_N, which enables the driver at 0 and disables it at 1\.} $text] \
        [regexp {The input disable is\s+INP_DIS, which turns the input buffer on at 0 and off at 1\.} $text] \
        [regexp "[spaced {shared out over 4 runs of deck kind `modes_input`, in}]\\s+[folders_pattern roles 4]\\." $text] \
        [regexp "[spaced {4 runs of deck kind `modes_input` at each VDDIO, in}]\\s+[folders_pattern trips-3.0 4][spaced { at 3\.0 V and in }][folders_pattern trips-3.6 4][spaced { at 3\.6 V\.}]" $text] \
        [regexp -line {^\| OE_N 1 \| released \| follows \| follows \| 1\.7419 \| 1\.5722 \| output enable \|$} $text] \
        [regexp -line {^\| INP_DIS 1 \| switches \| does not follow \| does not follow \| none \| none \| input disable \|$} $text] \
        [regexp -line {^\| CORE_EN 0 \| switches \| does not follow \| follows \| none \| none \| none \|$} $text] \
        [regexp -line {^\| 0 \| 0 \| 1\.6023 \| 1\.9000 \| 0\.496 \| 1\.4015 \| 1\.7000 \| 0\.497 \| follows VDDIO \|$} $text] \
        [regexp -all -line {^\| [01] \| [01] \| } $text]
} -result {1 1 1 1 1 1 1 1 4}

cleanupTests
