# Playback: behavioral netlist, figures against hand calculations, and the release file.
source [file join [file dirname [info script]] common.tcl]

set release [file join $::anvil::root ibis sky130_fd_io.ibs]

# release file
test playback-release-round-trip {write, read, write gives the release file's own bytes} -body {
    set text [::anvil::read_text $release]
    string equal [::anvil::ibis::render [::anvil::ibis::read $release]] $text
} -result 1

test playback-release-models {the release file holds the xres4v2 Input model on its cell} -body {
    ::anvil::playback::cell_models [::anvil::ibis::read $release] sky130_fd_io__top_xres4v2
} -result xres4v2_input

# behavioral netlist
set model [dict create name test_input voltage_range {3.3 3.0 3.6} c_comp {0.25e-12 NA 0.3e-12} iv [list \
    [dict create keyword {GND Clamp} rows {{-3.0 -2.0 -1.5 -2.5} {-1.0 -0.3 -0.2 -0.4} {0.0 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}] \
    [dict create keyword {POWER Clamp} rows {{-3.6 1.8 1.4 2.2} {-1.0 0.25 0.2 0.3} {0.0 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}]]]

test playback-pick-na {NA in the min column falls back to typ, as IBIS reads it} -body {
    list [::anvil::playback::pick {0.25e-12 NA 0.3e-12} min] [::anvil::playback::pick {0.25e-12 NA 0.3e-12} max]
} -result {0.25e-12 0.3e-12}

test playback-receiver-lines {the clamps become pwl B-sources, the POWER clamp on Vcc - V} -body {
    lassign [::anvil::playback::receiver_lines $model max] vcc text
    list $vcc [regexp {B_gnd_clamp pad 0 I = pwl\(v\(pad\),\n\+ -3, -2.5, -1, -0.4, 0, 0, 3.6, 0\)} $text] \
        [regexp {B_power_clamp pad vcc I = pwl\(v\(vcc,pad\),} $text] [regexp {C_comp pad 0 3e-13} $text]
} -result {3.6 1 1 1}

test playback-receiver-unknown-table {a receiver with a pullup table is refused} -body {
    ::anvil::playback::receiver_lines [dict replace $model iv [list [dict create keyword Pullup rows {}]]] typ
} -returnCodes error -match glob -result {*a receiver has no Pullup table*}

test playback-disabled-lines {a disabled driver keeps its clamps and C_comp, not its pullup and pulldown} -body {
    set driver [dict replace $model iv [concat [dict get $model iv] [list \
        [dict create keyword Pulldown rows {{-3.0 -0.1 -0.1 -0.1} {3.6 0.2 0.2 0.2}}] \
        [dict create keyword Pullup rows {{-3.0 0.1 0.1 0.1} {3.6 -0.2 -0.2 -0.2}}]]]]
    lassign [::anvil::playback::receiver_lines $driver typ 1] vcc text
    list [regexp {B_gnd_clamp} $text] [regexp {B_power_clamp} $text] [regexp {B_pull} $text] [regexp {C_comp} $text]
} -result {1 1 0 1}

test playback-selector-models {a pin that names a [Model Selector] reaches every model the selector lists} -body {
    set ibis [dict create \
        components [list [dict create name cell pins {{PAD PAD pad} {VDD VDD POWER} {VSS VSS GND}}]] \
        selectors [list [dict create name pad rows {{first {first model}} {second {second model}}}]]]
    list [::anvil::playback::cell_models $ibis cell] [::anvil::playback::cell_models $ibis other]
} -result {{first second} {}}

# second simulation: the behavioral netlist in a dc sweep gives the table's current, positive into the pad
test playback-behavioral-sense {the behavioral pad current matches the tables off the grid, in sense and size} -body {
    lassign [::anvil::playback::receiver_lines $model typ] vcc lines
    set deck "* behavioral sense check\n$lines\nV_pad pad 0 0\n.dc V_pad -2 5 0.5\n.control\nrun\nwrdata data.txt v(pad) i(V_pad)\necho \"anvil: run complete\"\n.endc\n.end\n"
    set job [::anvil::sim::prepare [scratch_dir playback-sense] sense $deck]
    dict set job stop 5.0
    set data [dict get [lindex [::anvil::sim::run_all [list $job]] 0] data]
    set into {}
    foreach v [dict get $data values v-sweep] i [dict get $data values i(V_pad)] {
        dict set into [format %.1f $v] [expr {-$i}]
    }
    # by hand, typ column: GND clamp at -2 V halfway from -2.0 A to -0.3 A; POWER clamp at
    # Vcc - V = 3.3 - 5.0 = -1.7 V, 0.7/2.6 of the way from 0.25 A to 1.8 A, so 0.667 A into the pad
    list [format %.4f [dict get $into -2.0]] [format %.4f [dict get $into 5.0]] [expr {abs([dict get $into 1.0]) < 1e-12}]
} -result {-1.1500 0.6673 1}

# crossing ratio by hand
proc ramp {start stop from to} {
    set times {}
    set volts {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend times $t
        lappend volts [expr {$t <= $start ? $from : ($t >= $stop ? $to : $from + ($to - $from) * ($t - $start) / ($stop - $start))}]
    }
    return [list $times $volts]
}

test playback-crossing-hand {a model 3 ps late on a 100 ps crossing is 0.6 of the 5 ps bound} -body {
    # 0 to 2 V from 0 to 200 ps crosses 1 V at 100 ps; the model ramps from 3 ps to 203 ps
    set reference [ramp 0 200e-12 0.0 2.0]
    set model [ramp 3e-12 203e-12 0.0 2.0]
    set crossing [::anvil::playback::crossing_ratio $reference $model 1.0 rising 0.0 0.0]
    list [format %.3f [dict get $crossing ratio]] [format %.1f [expr {[dict get $crossing bound] * 1e12}]]
} -result {0.600 5.0}

test playback-crossing-floor {a crossing 10 ps after the reference has the 2 ps floor as its bound} -body {
    set reference [ramp 0 20e-12 0.0 2.0]
    set model [ramp 1e-12 21e-12 0.0 2.0]
    set crossing [::anvil::playback::crossing_ratio $reference $model 1.0 rising 0.0 0.0]
    list [format %.3f [dict get $crossing ratio]] [format %.1f [expr {[dict get $crossing bound] * 1e12}]]
} -result {0.500 2.0}

test playback-crossing-direction {a falling edge is timed on the falling crossing} -body {
    set reference [ramp 0 200e-12 2.0 0.0]
    set model [ramp 6e-12 206e-12 2.0 0.0]
    format %.3f [dict get [::anvil::playback::crossing_ratio $reference $model 1.0 falling 0.0 0.0] ratio]
} -result 1.200

test playback-crossing-none {a model that never crosses is an error, not a ratio} -body {
    ::anvil::playback::crossing_ratio [ramp 0 200e-12 0.0 2.0] [ramp 0 200e-12 0.0 0.5] 1.0 rising 0.0 0.0
} -returnCodes error -match glob -result {no rising crossing*}

# crossing ratio on band passages
# A waveform of straight pieces through {time volts ...}, sampled every 2 ps to 3 ns
proc pwl_wave {points} {
    set times {}
    for {set k 0} {$k <= 1500} {incr k} {
        lappend times [expr {$k * 2e-12}]
    }
    list $times [::anvil::tables::resample [dict keys $points] [dict values $points] $times]
}

# The ratio of the first crossings, as it was read before the band passages
proc first_crossing_ratio {reference model level direction} {
    set times {}
    foreach wave [list $reference $model] {
        lappend times [::anvil::tables::first_crossing {*}$wave $level $direction 0.0]
    }
    lassign $times transistor behavioral
    expr {abs($behavioral - $transistor) / max(0.05 * $transistor, 2e-12)}
}

# A falling edge into the band that dwells at 1.5 V - 0.05 mV or + 0.05 mV from 1.94 ns and is
# pulled through 1.5 V at 2.12 ns. The dip below returns above the level before the pull, as the
# reference does at min on 33 ohm to Vcc/2.
set dwell_below [pwl_wave {0 2.0 1.8e-9 1.502 1.94e-9 1.49995 2.06e-9 1.49995 2.11e-9 1.5005 2.12e-9 1.5 3e-9 0.9}]
set dwell_above [pwl_wave {0 2.0 1.8e-9 1.502 1.94e-9 1.50005 2.06e-9 1.50005 2.11e-9 1.5005 2.12e-9 1.5 3e-9 0.9}]

test playback-crossing-dwell-below {a reference that dips just below Vmeas in its dwell against a model just above it} -body {
    set crossing [::anvil::playback::crossing_ratio $dwell_below $dwell_above 1.5 falling 0.0 0.0]
    list [format %.2f [first_crossing_ratio $dwell_below $dwell_above 1.5 falling]] \
        [format %.3f [dict get $crossing ratio]] [dict get $crossing passage]
} -result {1.89 0.000 only}

test playback-crossing-dwell-above {a reference that stays just above Vmeas in its dwell against a model that dips below} -body {
    set crossing [::anvil::playback::crossing_ratio $dwell_above $dwell_below 1.5 falling 0.0 0.0]
    list [format %.2f [first_crossing_ratio $dwell_above $dwell_below 1.5 falling]] \
        [format %.3f [dict get $crossing ratio]] [dict get $crossing passage]
} -result {1.73 0.000 only}

# Dwells that stay on their own side of Vmeas until the pull are timed where each last met the
# level, at 1.94 ns below it and at 2.12 ns above it, as the band passages are defined
listed_miss playback-crossing-flat-dwell {a reference that dwells flat just below Vmeas against a model flat just above it reads a small ratio} {
    set below [pwl_wave {0 2.0 1.8e-9 1.502 1.94e-9 1.49995 2.12e-9 1.49995 2.3e-9 1.2 3e-9 0.9}]
    set above [pwl_wave {0 2.0 1.8e-9 1.502 1.94e-9 1.50005 2.12e-9 1.50005 2.3e-9 1.2 3e-9 0.9}]
    format %.2f [dict get [::anvil::playback::crossing_ratio $below $above 1.5 falling 0.0 0.0] ratio]
} 0.00

test playback-crossing-touch-one-side {a ring-back that touches Vmeas inside the band on one waveform only leaves the ratio as on the clean edge} -body {
    # both rise through 1 V at 100 ps, the model 3 ps late; the reference rings back to 0.9995 V
    set reference [pwl_wave {0 0.0 200e-12 2.0 400e-12 0.9995 600e-12 2.0 3e-9 2.0}]
    set model [pwl_wave {0 0.0 3e-12 0.0 203e-12 2.0 400e-12 1.5 600e-12 2.0 3e-9 2.0}]
    set crossing [::anvil::playback::crossing_ratio $reference $model 1.0 rising 0.0 0.0]
    list [format %.3f [dict get $crossing ratio]] [dict get $crossing passage] [dict get $crossing passages]
} -result {0.600 only {1 1}}

test playback-crossing-ring-back-one-side {a ring-back through the whole band on one waveform only is judged on the last passage} -body {
    set reference [pwl_wave {0 0.0 200e-12 2.0 400e-12 0.9 600e-12 2.0 3e-9 2.0}]
    set model [pwl_wave {0 0.0 3e-12 0.0 203e-12 2.0 400e-12 1.5 600e-12 2.0 3e-9 2.0}]
    set crossing [::anvil::playback::crossing_ratio $reference $model 1.0 rising 0.0 0.0]
    list [format %.1f [dict get $crossing ratio]] [dict get $crossing passage] [dict get $crossing passages]
} -result {15.1 last {2 1}}

test playback-crossing-clean-unchanged {on clean edges the passage times are the first crossings to the last digit} -body {
    set same {}
    foreach wave [list [ramp 0 200e-12 0.0 2.0] [ramp 3e-12 203e-12 0.0 2.0] [ramp 0 1.9e-9 0.0 2.0] \
            [pwl_wave {0 2.0 1e-9 1.1 2e-9 0.9 3e-9 0.0}]] direction {rising rising rising falling} {
        set passage [::anvil::tables::edge_passages {*}$wave 1.0 $direction 0.0]
        lappend same [expr {$passage == [::anvil::tables::first_crossing {*}$wave 1.0 $direction 0.0]}]
    }
    set same
} -result {1 1 1 1}

test playback-crossing-window {a receiver edge is judged on its passages before the next edge} -body {
    # rising through 1 V at 100 ps and falling at 1.1 ns; a rising ring-back at 2.5 ns after the fall
    set reference [pwl_wave {0 0.0 200e-12 2.0 1e-9 2.0 1.2e-9 0.0 2.4e-9 0.0 2.6e-9 1.2 3e-9 0.0}]
    set model [pwl_wave {0 0.0 200e-12 2.0 1e-9 2.0 1.2e-9 0.0 3e-9 0.0}]
    list [format %.3f [dict get [::anvil::playback::crossing_ratio $reference $model 1.0 rising 0.0 0.0 1e-9] ratio]] \
        [format %.0f [dict get [::anvil::playback::crossing_ratio $reference $model 1.0 rising 0.0 0.0] ratio]]
} -result {0.000 19}

# voltage error by hand
test playback-voltage-hand {the voltage error is the largest sampled difference, in mV, with its time} -body {
    # the two ramps differ by 10 mV per ps of lag while both move: 20 mV at a 2 ps lag
    set reference [ramp 0 200e-12 0.0 2.0]
    set model [ramp 2e-12 202e-12 0.0 2.0]
    set error [::anvil::playback::voltage_error $reference $model 0.0 2e-9 10e-12]
    list [format %.2f [dict get $error error_mv]] [llength [dict get $error differences]]
} -result {20.00 201}

test playback-voltage-larger {the larger of two differences is found in both orders} -body {
    # 0.5 V at 50 ps and 1.5 V at 150 ps on the reference, raised by 30 mV and 20 mV on the models
    lassign [ramp 0 200e-12 0.0 2.0] times volts
    set first [lreplace [lreplace $volts 5 5 0.53] 15 15 1.52]
    set second [lreplace [lreplace $volts 5 5 0.52] 15 15 1.53]
    list [format %.1f [dict get [::anvil::playback::voltage_error [list $times $volts] [list $times $first] 0 2e-9 10e-12] error_mv]] \
        [format %.1f [dict get [::anvil::playback::voltage_error [list $times $volts] [list $times $second] 0 2e-9 10e-12] error_mv]]
} -result {30.0 30.0}

test playback-histogram {samples fall in the bin whose lower edge they reach} -body {
    ::anvil::playback::histogram {0.5 1.0 1.9 2.0 61 60 59.9} {1 2 5 10 20 40 60}
} -result {1 2 1 0 0 0 1 2}

# figures
test playback-cell-figures {the cell figures are the worst over the models in the release file, in both orders} -body {
    set a {crossing_ratio 0.2 voltage_error_mv 30.0}
    set b {crossing_ratio 0.5 voltage_error_mv 10.0}
    list [lrange [::anvil::playback::figure_lines [dict create first $a second $b] {first second}] end-1 end] \
        [lrange [::anvil::playback::figure_lines [dict create second $b first $a] {first second}] end-1 end]
} -result {{{crossing_ratio = 0.5} {voltage_error_mv = 30}} {{crossing_ratio = 0.5} {voltage_error_mv = 30}}}

test playback-cell-figures-left-out {a model left out of the release file does not count for its cell} -body {
    ::anvil::playback::figure_lines [dict create first {crossing_ratio 3.0 voltage_error_mv 90.0} \
        second {crossing_ratio 0.5 voltage_error_mv 10.0}] {second}
} -result {{first_crossing_ratio = 3} {first_voltage_error_mv = 90} {second_crossing_ratio = 0.5} {second_voltage_error_mv = 10} {crossing_ratio = 0.5} {voltage_error_mv = 10}}

test playback-model-parts-worst {a model's figures are the worst over its parts, in both orders, and each part is printed} -body {
    set driver {rows {} crossing_ratio 0.3 voltage_error_mv 200.0}
    set disabled {rows {} crossing_ratio 0.7 voltage_error_mv 30.0}
    proc ::anvil::playback::driver_figures {name done} [list return $driver]
    proc ::anvil::playback::receiver_figures {name part done} [list return $disabled]
    set first [::anvil::playback::model_figures m {driver disabled} {}]
    set second [::anvil::playback::model_figures m {disabled driver} {}]
    list [dict get $first crossing_ratio] [dict get $first voltage_error_mv] \
        [dict get $second crossing_ratio] [dict get $second voltage_error_mv] \
        [::anvil::playback::figure_lines [dict create m $first] {}]
} -cleanup {
    source [file join $::anvil::root lib playback bench.tcl]
    source [file join $::anvil::root lib playback driver_bench.tcl]
} -result {0.7 200.0 0.7 200.0 {{m_crossing_ratio = 0.7} {m_voltage_error_mv = 200} {m_driver_crossing_ratio = 0.3} {m_driver_voltage_error_mv = 200} {m_disabled_crossing_ratio = 0.7} {m_disabled_voltage_error_mv = 30}}}

test playback-model-parts {a 3-state or I/O model is played as a driver and disabled, and on the fixtures as a driver only} -body {
    lmap type {Input Output 3-state I/O} {
        list [::anvil::playback::model_parts [dict create name m model_type $type] driver_loads] \
            [::anvil::playback::model_parts [dict create name m model_type $type] fixture_loads]
    }
} -result {{receiver receiver} {driver driver} {{driver disabled} driver} {{driver disabled} driver}}

test playback-model-parts-unknown {a model type with no playback is refused} -body {
    ::anvil::playback::model_parts [dict create name m model_type Terminator] driver_loads
} -returnCodes error -result {model m: playback of Terminator models is not built yet}

test playback-cell-without-release {a cell with nothing in the release file prints no cell figure} -body {
    ::anvil::playback::figure_lines [dict create first {crossing_ratio 0.1 voltage_error_mv 5.0}] {}
} -result {{first_crossing_ratio = 0.1} {first_voltage_error_mv = 5}}

test playback-unknown-corner {a corner that config/corners.tcl does not have is refused, not skipped} -body {
    ::anvil::playback::play_cell $release $release sky130_fd_io__top_xres4v2 xres4v2_input nokit
} -returnCodes error -result {unknown corner nokit}

# the overdrive load is the one that carries the clamp tables
test playback-overdrive-sees-clamps {clamps scaled by 0.1 pass the 33 ohm load and miss on the overdrive load at typ} -body {
    ::anvil::netlist::build sky130_fd_io__top_xres4v2 [file join $::anvil::root build netlist] [scratch_dir playback-report]
    set ibis [::anvil::ibis::read $release]
    set models {}
    foreach model [dict get $ibis models] {
        set tables [lmap table [dict get $model iv] {
            dict replace $table rows [lmap row [dict get $table rows] {
                list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {expr {0.1 * $value}}]
            }]
        }]
        lappend models [dict replace $model iv $tables]
    }
    set scaled [file join [scratch_dir playback-scaled] scaled.ibs]
    ::anvil::ibis::write $scaled [dict replace $ibis models $models header [dict replace [dict get $ibis header] file_name scaled.ibs]]
    set outcome [::anvil::playback::play_cell $scaled $scaled sky130_fd_io__top_xres4v2 xres4v2_input typ]
    set errors [dict create]
    foreach row [dict get $outcome results typ xres4v2_input parts receiver rows] {
        dict set errors [dict get $row load] [dict get $row edge] [dict get $row voltage error_mv]
    }
    list [expr {[dict get $errors r33 rising] < 60 && [dict get $errors r33 falling] < 60}] \
        [expr {[dict get $errors overdrive rising] > 60 && [dict get $errors overdrive falling] > 60}]
} -result {1 1}

# driver bench
test playback-driver-loads {the 33 ohm load ends at Vcc/2 and the line load saves its far end} -body {
    set settings [::anvil::playback::settings]
    set r33 [::anvil::playback::driver_load_lines [dict get $settings driver_loads r33] [dict get $settings line] 3.3]
    set line [::anvil::playback::driver_load_lines [dict get $settings driver_loads line] [dict get $settings line] 3.3]
    list $r33 [lindex $line 1] [regexp {T_line pad 0 far 0 Z0=50 TD=1e-9} [lindex $line 0]] [regexp {C_far far 0 5e-12} [lindex $line 0]]
} -result {{{R_load pad termination 33
V_termination termination 0 1.65} {}} v(far) 1 1}

test playback-driver-unknown-load {a load of unknown kind is refused} -body {
    ::anvil::playback::driver_load_lines {kind inductor} {z0 50 delay 1e-9} 3.3
} -returnCodes error -result {unknown driver load kind inductor}

proc waveform_model {risingEdge fallingEdge} {
    set waveforms {}
    foreach {edge scale} [list Rising $risingEdge Falling $fallingEdge] {
        set rows {}
        for {set k 0} {$k <= 400} {incr k} {
            set t [expr {$k * 1e-11}]
            set share [expr {min(1.0, max(0.0, ($t - 1e-9) / $scale * 0.6 + 0.2))}]
            set v [expr {$edge eq "Rising" ? 3.0 * $share : 3.0 * (1.0 - $share)}]
            lappend rows [list $t $v $v $v]
        }
        lappend waveforms [dict create edge $edge r_fixture 50 v_fixture 0 rows $rows]
    }
    dict create name test_driver waveforms $waveforms
}

test playback-driver-window {the window steps a 25th of the shortest edge scale to 4 scales past that table's 80 percent point} -body {
    # rising: 0.6 of the swing in 120 ps from 20 percent at 1 ns, so 80 percent at 1.12 ns and a
    # 4.8 ps step to 1.6 ns; falling: 1.2 ns, 48 ps to 2.2 + 4.8 = 7 ns
    set model [waveform_model 120e-12 1.2e-9]
    list [lmap value [::anvil::playback::driver_window $model typ rising] {format %.3g $value}] \
        [lmap value [::anvil::playback::driver_window $model typ falling] {format %.3g $value}]
} -result {{4.8e-12 1.6e-09} {4.8e-11 7e-09}}

test playback-driver-window-fastest {of two tables of one edge, the faster sets the window, in both orders} -body {
    # the second table moves 0.6 of its swing in 1.2 ns from 1 ns: its 80 percent point, 2.2 ns,
    # is later, but the 120 ps table is faster and sets 4.8 ps to 1.6 ns
    set fast [lindex [dict get [waveform_model 120e-12 1.2e-9] waveforms] 0]
    set slow [dict replace $fast rows [dict get [lindex [dict get [waveform_model 1.2e-9 1.2e-9] waveforms] 0] rows]]
    list [lmap value [::anvil::playback::driver_window [dict create name two waveforms [list $fast $slow]] typ rising] {format %.3g $value}] \
        [lmap value [::anvil::playback::driver_window [dict create name two waveforms [list $slow $fast]] typ rising] {format %.3g $value}]
} -result {{4.8e-12 1.6e-09} {4.8e-12 1.6e-09}}

# Finished jobs of made-up driver runs: the model lags the transistor by lag at the pad and by
# far_lag at the far end of the line
proc driver_done {lag farLag} {
    set done {}
    foreach load {r33 line fixture_gnd} {
        foreach edge {rising falling} {
            foreach side {transistor behavioral} {
                set shift [expr {$side eq "behavioral" ? $lag : 0.0}]
                set farShift [expr {$side eq "behavioral" ? $farLag : 0.0}]
                set times {}
                set pad {}
                set far {}
                for {set k 0} {$k <= 220} {incr k} {
                    set t [expr {$k * 1e-10}]
                    lappend times $t
                    foreach {name delay} [list pad $shift far [expr {$farShift + 1e-9}]] {
                        set share [expr {min(1.0, max(0.0, ($t - 2.05e-9 - $delay) / 1e-9))}]
                        lappend $name [expr {$edge eq "rising" ? 3.3 * $share : 3.3 * (1.0 - $share)}]
                    }
                }
                set values [dict create time $times v(pad) $pad]
                set columns {time v(pad)}
                if {$load eq "line"} {
                    dict set values v(far) $far
                    lappend columns v(far)
                }
                lappend done [dict create meta [dict create model test_driver part driver load $load edge $edge side $side \
                    vcc 3.3 start 2e-9 ramp 1e-10 end 2.2e-8 far [expr {$load eq "line"}] crossing [expr {$load ne "fixture_gnd"}]] \
                    data [dict create columns $columns values $values]]
            }
        }
    }
    return $done
}

test playback-driver-figures {the worst of pad and far end is found in both orders, crossings from the input's midpoint} -body {
    # a 1 ns ramp from 3.3 V: 20 ps of lag is 66 mV; the input's midpoint is 2.05 ns, so the
    # transistor crosses Vmeas 0.5 ns after it at the pad (25 ps bound) and 1.5 ns after it at
    # the far end (75 ps bound): 10 ps at the pad is 0.4, 20 ps at the pad 0.8
    set first [::anvil::playback::driver_figures test_driver [driver_done 10e-12 20e-12]]
    set second [::anvil::playback::driver_figures test_driver [driver_done 20e-12 10e-12]]
    set far [lsearch -inline [dict get $first rows] {*point far*}]
    list [format %.1f [dict get $first voltage_error_mv]] [format %.1f [dict get $second voltage_error_mv]] \
        [format %.3f [dict get $first crossing_ratio]] [format %.3f [dict get $second crossing_ratio]] \
        [format %.1f [expr {[dict get $far crossing transistor] * 1e12}]] [llength [dict get $first rows]]
} -result {66.0 66.0 0.400 0.800 1500.0 8}

test playback-driver-fixture-no-crossing {a fixture load carries a voltage error and no crossing} -body {
    set figures [::anvil::playback::driver_figures test_driver [driver_done 10e-12 10e-12]]
    lmap row [dict get $figures rows] {
        if {[dict get $row load] ne "fixture_gnd"} continue
        list [dict get $row crossing] [format %.1f [dict get $row voltage error_mv]]
    }
} -result {{{} 33.0} {{} 33.0}}

test playback-judge {a model past either bound is named with its figures, one without a crossing by its voltage alone} -body {
    ::anvil::playback::misses [dict create typ [dict create a {crossing_ratio 1.01 voltage_error_mv 10.0} \
        b {crossing_ratio 0.5 voltage_error_mv 60.0} c {crossing_ratio {} voltage_error_mv 60.1} d {crossing_ratio 0.2 voltage_error_mv 5.0}]]
} -result {{a misses at typ: crossing ratio 1.010, voltage error 10.0 mV} {c misses at typ: crossing not measured, voltage error 60.1 mV}}

test playback-figures-without-crossing {figure lines leave out a crossing that was not measured} -body {
    ::anvil::playback::figure_lines [dict create first {crossing_ratio {} voltage_error_mv 5.0}] {}
} -result {{first_voltage_error_mv = 5}}

cleanupTests
