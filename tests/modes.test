# Drive-mode classes and the slew control on a small cell of our own, the modes file and its
# resolution into pin settings, and the report sections.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set modeCases [file join $::cases modes]
set smallPins [::anvil::netlist::read_pins [file join $modeCases modes_cell.pins]]
set smallNetlist [file join $modeCases modes_cell.spice]
set smallConfig [dict create cell modes_cell vcc VDDIO input OUT controls {OE_N 0 SLOW 0 SPARE 0} \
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
    dict set config controls {OE_N 0 SLOW 0 SPARE 0 DM[0] 1}
    ::anvil::extract::drive_job $config $typ "" $smallNetlist $smallPins [scratch_dir modes-probe]
} -returnCodes error -result {config/pads.tcl: the probe settings of modes_cell set DM[0], which anvil modes drives itself}

test modes-probe-unset {a control without a probe setting cannot be flipped and is an error} -body {
    set config $smallConfig
    dict set config controls {OE_N 0 SLOW 0}
    ::anvil::extract::slew_job $config $typ "" $smallNetlist $smallPins [scratch_dir modes-probe] 110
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

test modes-slew-small-cell {SLOW slows both edges, OE_N stops the pad and SPARE changes nothing} -body {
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
} -result {SLOW 0 1 OE_N {the pad does not switch} SLOW {slew control} SPARE {the rising edge takes 1.00 times as long} 1 1}

test modes-slew-none {without SLOW among the controls none qualifies, and each port's figures are listed} -body {
    set pins $smallPins
    dict set pins SLOW role other
    small_modes $pins
} -returnCodes error -match glob -result {*: 0 controls qualify as the slew control, exactly one must
  probe *low 0.5500 V, high 2.7500 V, rise 1.442 ns, fall 1.394 ns
  OE_N *the pad does not switch
  SPARE *the rising edge takes 1.00 times as long}

test modes-slew-rerun {a second run with the same deck is answered from its folder} -body {
    set job [::anvil::extract::slew_job $smallConfig $typ "" $smallNetlist $smallPins $runBase 110]
    ::anvil::sim::run_all [list $job]
    ::anvil::write_text [file join [dict get $job folder] marker] kept\n
    ::anvil::sim::run_all [list $job]
    file exists [file join [dict get $job folder] marker]
} -result 1

# the slew finding on written waveforms
proc slew_folder {name cases} {
    set folder [scratch_dir modes-slew-$name]
    set items [dict create probe [dict create rise data.txt fall probe_fall.txt]]
    write_wave [file join $folder data.txt] [edge_rows 0.5 2.5 1e-9]
    write_wave [file join $folder probe_fall.txt] [edge_rows 2.5 0.5 2e-9]
    dict for {port times} $cases {
        dict set items $port [slew_case $folder $port {*}$times]
    }
    return [dict create folder $folder meta [dict create flip 1e-9 edge 21e-9 end 121e-9 cases $items]]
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
    file delete [file join [dict get $run folder] fall_SLOWER.txt]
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

# the modes file
test modes-file-round-trip {the modes file reads back with the classes, the strong code and the slew port} -body {
    set modes [small_modes]
    set path [file join [scratch_dir modes-file] modes_cell.modes]
    ::anvil::write_text $path [::anvil::extract::modes_text $modes]
    set back [::anvil::extract::read_modes $path]
    list [expr {[dict map {code sides} [dict get $back codes] {list [dict get $sides pulldown class] [dict get $sides pullup class]}]
        eq [dict map {code sides} [dict get $modes codes] {list [dict get $sides pulldown class] [dict get $sides pullup class]}]}] \
        [dict get $back strong_code] [dict get $back slew port] [dict get $back slew fast] [dict get $back slew slow]
} -result {1 110 SLOW 0 1}

# resolution
proc model {settings} {
    return [dict merge [dict create name test_output cell modes_cell model_type Output vcc VDDIO input OUT \
        controls {OE_N 0 SPARE 0} supplies {VDDIO vddio VCCD vdd VSSIO 0}] $settings]
}

test modes-resolve-strong-fast {a strong, fast model gets code 110 and SLOW at 0, merged into its controls} -body {
    dict get [::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} slew fast}] \
        [file join $modeCases good.modes]] controls
} -result {OE_N 0 SPARE 0 {DM[2]} 1 {DM[1]} 1 {DM[0]} 0 SLOW 0}

test modes-resolve-weak-slow {a weak, slow model gets code 111 and SLOW at 1} -body {
    dict get [::anvil::extract::resolve_modes [model {drive {pullup weak pulldown weak} slew slow}] \
        [file join $modeCases good.modes]] controls
} -result {OE_N 0 SPARE 0 {DM[2]} 1 {DM[1]} 1 {DM[0]} 1 SLOW 1}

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
    ::anvil::extract::resolve_modes [model {drive {pullup strong pulldown strong} controls {OE_N 0 DM[1] 1}}] \
        [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets DM[1] itself, and its drive names the drive mode by class}

test modes-resolve-sets-slew {a model that sets the slew port itself is an error} -body {
    ::anvil::extract::resolve_modes [model {slew slow controls {OE_N 0 SLOW 0}}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output sets SLOW itself, and its slew names the setting by class}

test modes-resolve-bad-slew {a slew that is neither fast nor slow is an error} -body {
    ::anvil::extract::resolve_modes [model {slew medium}] [file join $modeCases good.modes]
} -returnCodes error -result {model test_output: slew must be fast or slow, not medium}

test modes-resolve-other-cell {a modes file of another cell is an error} -body {
    ::anvil::extract::resolve_modes [model {cell other_cell slew fast}] [file join $modeCases good.modes]
} -returnCodes error -result {tests/cases/modes/good.modes holds the modes of modes_cell, not of other_cell}

test modes-model-without-drive {a model without drive or slew keeps its controls and needs no modes file} -body {
    dict get [::anvil::extract::model_config xres4v2_input] controls
} -result {ENABLE_H 1 ENABLE_VDDIO 1 EN_VDDIO_SIG_H 1 INP_SEL_H 0 DISABLE_PULLUP_H 1 FILT_IN_H 0}

# report sections
set netlistReport "# modes_cell\n\nWritten by `anvil netlist modes_cell`.\n\n## Pin roles\n\n| port | role |\n|---|---|\n| PAD | pad |\n"

test modes-report-after-netlist {the sections follow what anvil netlist wrote, and a second write gives the same text} -body {
    set sections [::anvil::extract::modes_sections [small_modes] "anvil modes modes_cell"]
    set once [::anvil::extract::replace_sections $netlistReport $sections]
    set twice [::anvil::extract::replace_sections $once $sections]
    list [string equal $once $twice] [string first $netlistReport $once] \
        [regexp -all -line {^## } $once] [expr {[string first "## Drive modes" $once] < [string first "## Slew control" $once]}]
} -result {1 0 3 1}

test modes-report-replace-middle {older sections before another section are replaced and the other section is kept} -body {
    set old "# cell\n\n## Drive modes\n\nold table\n\n## Other\n\nkept text\n\n## Slew control\n\nold slew\n"
    ::anvil::extract::replace_sections $old "## Drive modes\n\nnew\n"
} -result "# cell\n\n## Other\n\nkept text\n\n## Drive modes\n\nnew\n"

test modes-report-content {the sections name the command, the commit and the deck kinds, with a row per code and per control} -body {
    set text [::anvil::extract::modes_sections [small_modes] "anvil modes modes_cell"]
    list [regexp {Written by `anvil modes modes_cell` at commit (\S+)\.} $text -> commit] \
        [string equal $commit [::anvil::git_commit]] \
        [regexp {deck kind `modes_drive`,\s+in\s+`build/scratch/modes-runs/drive-[0-9a-f]+`} $text] \
        [regexp {deck kind `modes_slew`,\s+in\s+`build/scratch/modes-runs/slew-[0-9a-f]+`} $text] \
        [regexp -line {^\| 110 \| strong \| 0\.0402 \| 25\.0 \| strong \| 3\.2598 \| 25\.0 \|$} $text] \
        [regexp -line {^\| SLOW 1 \| 0\.5500 \| 2\.7495 \| 4\.150 \| 4\.190 \| slew control \|$} $text] \
        [regexp -all -line {^\| [01]{3} \|} $text]
} -result {1 1 1 1 1 1 8}

cleanupTests
