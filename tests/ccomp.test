# C_comp against CharLib: the wrapper, CharLib's output, the admittance runs on pads of our own
# with known capacitance, and the bound and its pending row.
source [file join [file dirname [info script]] common.tcl]

set ccompCases [file join $::cases ccomp]
set smallNetlist [file join $ccompCases small.spice]
set smallPins [::anvil::netlist::read_pins [file join $ccompCases small.pins]]
set typ [::anvil::config::corner typ]

proc small_config {cell} {
    dict create name $cell cell $cell model_type Input vcc VDDIO \
        supplies {VDDIO vddio VCCD vdd VSSIO 0} controls {EN 1}
}

# The .subckt line as CharLib finds it: the first line that holds the name and SUBCKT
proc charlib_definition {text name} {
    foreach line [split $text \n] {
        if {[string first [string toupper $name] [string toupper $line]] >= 0 && [string first SUBCKT [string toupper $line]] >= 0} {
            return [lrange [regexp -all -inline {\S+} [string toupper $line]] 1 end]
        }
    }
    return {}
}

# wrapper
test ccomp-wrapper-ports {the wrapper's ports stand on one line, and every other port is tied as the configuration says} -body {
    set text [::anvil::ccomp::wrapper_text anvil_small [small_config small_rc] $typ $smallPins $smallNetlist]
    list [charlib_definition $text anvil_small] [lrange [split [string trim $text] \n] 3 end]
} -result [list {ANVIL_SMALL PAD VDD VSS} [list \
    {V_vccd vccd VSS 1.80} {V_en en VSS 3.3} {R_out_out_h out_out_h VSS 1e9} {R_nc nc VSS 1e9} \
    {Xdut PAD VDD vccd VSS en out_out_h nc small_rc} {.ends anvil_small}]]

test ccomp-wrapper-includes-netlist {the wrapper includes the cell's netlist before its own definition} -body {
    set lines [split [::anvil::ccomp::wrapper_text anvil_small [small_config small_rc] $typ $smallPins $smallNetlist] \n]
    list [string match "\\**" [lindex $lines 0]] [lindex $lines 1] [string match ".subckt *" [lindex $lines 2]]
} -result [list 1 ".include $smallNetlist" 1]

test ccomp-wrapper-port-name-taken {a port whose net would be one of the wrapper's ports is refused} -body {
    set pins [dict replace $smallPins VDD {role other}]
    ::anvil::ccomp::wrapper_text anvil_small [small_config small_rc] $typ $pins $smallNetlist
} -returnCodes error -result {the wrapper's port VDD would also be the net of VDD}

test ccomp-wrapper-unknown-control {a control that the cell does not have is refused} -body {
    set config [small_config small_rc]
    dict set config controls {EN 1 SLOW 0}
    ::anvil::ccomp::wrapper_text anvil_small $config $typ $smallPins $smallNetlist
} -returnCodes error -result {config/pads.tcl sets SLOW, which small_rc does not have}

# CharLib's Liberty output
set liberty [::anvil::read_text [file join $ccompCases value.lib]]

test ccomp-read-value {the pin capacitance is read in CharLib's capacitive_load_unit} -body {
    format %.4g [::anvil::ccomp::read_capacitance $liberty SMALL_C PAD]
} -result 2.38e-13

test ccomp-read-femto {a capacitance in fF is scaled as fF} -body {
    set text [string map {{"1pF"} {"1fF"} 0.238000 238.000} $liberty]
    format %.4g [::anvil::ccomp::read_capacitance $text SMALL_C PAD]
} -result 2.38e-13

test ccomp-read-missing {a pin without a capacitance fails} -body {
    ::anvil::ccomp::read_capacitance [string map {{      capacitance : 0.238000;} {}} $liberty] SMALL_C PAD
} -returnCodes error -result {CharLib's Liberty gives pin PAD no capacitance}

test ccomp-read-garbled {a capacitance that is no number fails} -body {
    ::anvil::ccomp::read_capacitance [string map {0.238000 0.23.8000} $liberty] SMALL_C PAD
} -returnCodes error -result {CharLib's Liberty gives pin PAD the capacitance 0.23.8000, not a number}

test ccomp-read-zero {a capacitance of 0, which CharLib writes when it finds no unit, fails} -body {
    ::anvil::ccomp::read_capacitance [string map {0.238000 0.000000} $liberty] SMALL_C PAD
} -returnCodes error -result {CharLib's Liberty gives pin PAD the capacitance 0.000000, not above 0}

test ccomp-read-no-unit {a capacitive_load_unit without a prefix fails} -body {
    ::anvil::ccomp::read_capacitance [string map {{"1pF"} {"1"}} $liberty] SMALL_C PAD
} -returnCodes error -result {CharLib's Liberty has no capacitive_load_unit of 1fF, 1pF or 1nF}

test ccomp-read-no-pin {a cell without the pin fails} -body {
    ::anvil::ccomp::read_capacitance [string map {{pin (PAD)} {pin (NC)}} $liberty] SMALL_C PAD
} -returnCodes error -result {CharLib's Liberty has no pin PAD in cell SMALL_C}

test ccomp-read-no-cell {a Liberty without the cell fails} -body {
    ::anvil::ccomp::read_capacitance $liberty OTHER PAD
} -returnCodes error -result {CharLib's Liberty has no cell OTHER}

# line fit and interpolation
test ccomp-line-slope {the least-squares slope of points on a line is the line's} -body {
    format %.6f [::anvil::ccomp::line_slope {1 2 4 7} {5 8 14 23}]
} -result 3.000000

test ccomp-line-slope-one-point {a fit of one point fails} -body {
    ::anvil::ccomp::line_slope {1} {5}
} -returnCodes error -result {a line fit needs two points or more, one y for each x}

test ccomp-line-slope-one-x {a fit of points at one x fails} -body {
    ::anvil::ccomp::line_slope {2 2} {5 6}
} -returnCodes error -result {a line fit needs points at two x values or more}

# Im(Y) = 2 pi f C: 300 fF at 1 kHz, 280 fF at 10 kHz, 200 fF at 100 kHz
set twoPi [expr {2 * acos(-1)}]
set tablePoints [lmap {f c} {1e3 300e-15 1e4 280e-15 1e5 200e-15} {list $f 0.0 [expr {$twoPi * $f * $c}]}]

test ccomp-capacitance-between {Im(Y) / 2 pi f between points is linear in log frequency, in the first and the last interval} -body {
    lmap f {3.16227766e3 3.16227766e4 1e5} {format %.2f [expr {1e15 * [::anvil::ccomp::capacitance_at $tablePoints $f]}]}
} -result {290.00 240.00 200.00}

test ccomp-capacitance-outside {a frequency outside the run fails} -body {
    ::anvil::ccomp::capacitance_at $tablePoints 2e5
} -returnCodes error -result {2e5 Hz lies outside the admittance run}

test ccomp-frequency-of {the frequency at which the capacitance falls to a value, in each interval, and beyond both ends} -body {
    lmap c {290e-15 240e-15 310e-15 150e-15} {
        set f [::anvil::ccomp::frequency_of $tablePoints $c]
        if {[string is double -strict $f]} {
            set f [format %.4g $f]
        }
        set f
    }
} -result {3162 3.162e+04 below above}

test ccomp-band-fit-charlib-slope {CharLib's fit reads the capacitance of a pure capacitor, its band's ends included} -body {
    set points [lmap f {10 100 1e3 1e4} {list $f 0.0 [expr {$twoPi * $f * 238e-15}]}]
    list [format %.2f [expr {1e15 * [::anvil::ccomp::band_fit $points 100 1e4]}]] \
        [catch {::anvil::ccomp::band_fit $points 2e3 5e3}]
} -result {238.00 1}

# admittance runs on the pads of our own
proc small_runs {cell} {
    set folder [scratch_dir ccomp-$cell]
    set config [small_config $cell]
    set jobs [lmap arrangement {charlib 0.5} {
        ::anvil::ccomp::ac_job $config $::typ $::smallNetlist $::smallPins $folder $arrangement
    }]
    lmap job [::anvil::sim::run_all $jobs] {
        list [::anvil::ccomp::admittance_points [dict get $job data]] [::anvil::ccomp::read_bias [dict get $job folder]]
    }
}

# Y of 100 fF beside 138 fF behind 250 ohm, with CharLib's 10 Gohm where conductance is given
proc closed_form_points {frequencies conductance} {
    lmap f $frequencies {
        set w [expr {2 * acos(-1) * $f}]
        set wrc [expr {$w * 250 * 138e-15}]
        list $f [expr {$conductance + $w * $wrc * 138e-15 / (1 + $wrc ** 2)}] \
            [expr {$w * 100e-15 + $w * 138e-15 / (1 + $wrc ** 2)}]
    }
}

set knownRuns [small_runs small_c]
set behindRuns [small_runs small_rc]

test ccomp-ac-known-capacitor {both runs read 238 fF within 1 percent over CharLib's band and at 1 GHz, and the middle run holds Vcc/2} -body {
    set result {}
    foreach run $knownRuns {
        lassign $run points bias
        lappend result [near [::anvil::ccomp::band_fit $points 10 10e9] 238e-15 0.01] \
            [near [::anvil::ccomp::capacitance_at $points 1e9] 238e-15 0.01]
    }
    lappend result [format %.3f [lindex $knownRuns 1 1]]
} -result {1 1 1 1 1.650}

# hand calculation at 10 GHz: w R C2 = 2 pi 1e10 250 138e-15 = 2.1677, so C = 100 + 138 / (1 + 4.699) = 124.2 fF;
# below 10 MHz w R C2 < 2.2e-3, so C = 238 fF
test ccomp-ac-behind-resistor {the run reads 238 fF at 10 MHz and 124.2 fF at 10 GHz within 1 percent} -body {
    set points [lindex $behindRuns 1 0]
    list [near [::anvil::ccomp::capacitance_at $points 10e6] 238e-15 0.01] \
        [near [::anvil::ccomp::capacitance_at $points 10e9] 124.2e-15 0.01]
} -result {1 1}

test ccomp-ac-behind-resistor-fit {CharLib's fit over its band on the run equals the fit of the closed form within 1 percent} -body {
    set points [lindex $behindRuns 0 0]
    set expected [::anvil::ccomp::band_fit [closed_form_points [lmap point $points {lindex $point 0}] 1e-10] 10 10e9]
    list [near [::anvil::ccomp::band_fit $points 10 10e9] $expected 0.01] [format %.0f [expr {1e15 * $expected}]]
} -result {1 160}

test ccomp-ac-fit-falls {the fit of the capacitor behind the resistor falls as the band rises} -body {
    set points [lindex $behindRuns 0 0]
    set fits [lmap band {{10 100e6} {100e6 1e9} {1e9 10e9}} {::anvil::ccomp::band_fit $points {*}$band}]
    list [expr {[lindex $fits 0] > [lindex $fits 1]}] [expr {[lindex $fits 1] > [lindex $fits 2]}]
} -result {1 1}

test ccomp-points-not-rising {admittance data whose frequency does not rise fails} -body {
    set data [dict create columns {frequency y_real y_imag} values {frequency {10 100 100} y_real {0 0 0} y_imag {1 2 3}}]
    ::anvil::ccomp::admittance_points $data
} -returnCodes error -result {admittance data: frequency 100 Hz does not rise}

test ccomp-unknown-arrangement {an admittance run at a share of Vcc above 1 is refused} -body {
    ::anvil::ccomp::ac_job [small_config small_c] $typ $smallNetlist $smallPins [scratch_dir ccomp-arrangement] 1.5
} -returnCodes error -result {unknown admittance arrangement 1.5}

# hand calculation: 138 fF behind 2.5 kohm has tau = 345 ps, so the ramp sees 100 + 138 (1 - e^-t/tau)
# fF at t, and its mean from 0.25 to 0.75 ns is 100 + 138 (1 - 0.69 (e^-0.7246 - e^-2.1739)) = 202.7 fF
test ccomp-step-response-in-window {our C_comp measurement of the slow pad reads 202.7 fF within 1 percent, inside the step window of its runs} -body {
    set folder [scratch_dir ccomp-slow]
    set config [small_config small_slow]
    set ramp [::anvil::extract::ccomp_job $config $typ $smallNetlist $smallPins $folder]
    set jobs [list $ramp {*}[lmap share [dict get [::anvil::ccomp::settings] ramp_shares] {
        ::anvil::ccomp::ac_job $config $typ $smallNetlist $smallPins $folder $share
    }]]
    set done [::anvil::sim::run_all $jobs]
    set meta [dict get [lindex $done 0] meta]
    dict set meta folder [dict get [lindex $done 0] folder]
    set measured [::anvil::extract::ccomp $meta {-1 4} {0 0}]
    lassign [::anvil::ccomp::step_window [lmap job [lrange $done 1 end] {
        ::anvil::ccomp::admittance_points [dict get $job data]
    }] [::anvil::ccomp::span_start]] low high
    list [near $measured 202.7e-15 0.01] [expr {$measured > $low && $measured < $high}]
} -result {1 1}

test ccomp-read-bias-garbled {a bias file whose value is no number fails} -body {
    set folder [scratch_dir ccomp-bias]
    ::anvil::write_text [file join $folder bias.txt] " a  pad_bias\n 0.0  1.2x\n"
    ::anvil::ccomp::read_bias $folder
} -returnCodes error -match glob -result {*bias.txt line 2: 1.2x is not a number}

test ccomp-read-bias-two {a bias file with two values fails} -body {
    set folder [scratch_dir ccomp-bias-two]
    ::anvil::write_text [file join $folder bias.txt] " a  pad_bias\n 0.0  1.2\n 1.0  1.3\n"
    ::anvil::ccomp::read_bias $folder
} -returnCodes error -match glob -result {*bias.txt holds 2 pad_bias values, not one}

test ccomp-read-bias-missing {a bias file without a value fails} -body {
    set folder [scratch_dir ccomp-bias-none]
    ::anvil::write_text [file join $folder bias.txt] " a  pad_bias\n"
    ::anvil::ccomp::read_bias $folder
} -returnCodes error -match glob -result {*bias.txt holds no data}

# CharLib itself, on the pads of our own
proc charlib_on {cell} {
    set folder [scratch_dir ccomp-charlib-$cell]
    ::anvil::ccomp::write_charlib_inputs $folder anvil_$cell [small_config $cell] $::typ $::smallPins $::smallNetlist
    set library [::anvil::ccomp::run_charlib $folder anvil_$cell]
    ::anvil::ccomp::read_capacitance [::anvil::read_text $library] [string toupper anvil_$cell] PAD
}

test ccomp-charlib-known-capacitor {CharLib reads 238 fF on the pure capacitor within 1 percent} -body {
    near [charlib_on small_c] 238e-15 0.01
} -result 1

test ccomp-charlib-behind-resistor {CharLib reads the capacitor behind the resistor as our own fit over its band does, within 1 percent} -body {
    set own [::anvil::ccomp::band_fit [lindex $behindRuns 0 0] 10 10e9]
    near [charlib_on small_rc] $own 0.01
} -result 1

test ccomp-charlib-fails {a CharLib run that stops fails with the last line CharLib printed} -body {
    set folder [scratch_dir ccomp-charlib-broken]
    ::anvil::ccomp::write_charlib_inputs $folder anvil_small [small_config small_c] $typ $smallPins $smallNetlist
    ::anvil::write_text [file join $folder wrapper.spice] "* no definition here\n"
    ::anvil::ccomp::run_charlib $folder anvil_small
} -returnCodes error -match glob -result {CharLib failed: *No cell definition found in netlist*}

test ccomp-charlib-not-installed {a missing CharLib fails} -setup {
    set saved $::anvil::ccomp::venv
    set ::anvil::ccomp::venv build/no-such-venv
} -body {
    ::anvil::ccomp::run_charlib [scratch_dir ccomp-charlib-missing] anvil_small
} -cleanup {
    set ::anvil::ccomp::venv $saved
} -returnCodes error -result {CharLib is not installed: build/no-such-venv/bin/charlib is missing, and make installs it}

# points of a pure capacitor from 10 Hz to 10 GHz
proc capacitor_points {capacitance} {
    lmap f {10 1e3 1e6 1e9 1e10} {list $f 0.0 [expr {2 * acos(-1) * $f * $capacitance}]}
}

# step window: 1 / 2 pi t = 1 GHz, runs of 300 fF at 10 Hz falling to 200 fF at 10 GHz and of
# 280 fF falling to 250 fF, Im(Y) / 2 pi f linear in log frequency
proc falling_points {high low} {
    lmap f {10 1e3 1e6 1e9 1e10} share {0 0.25 0.5 0.75 1} {
        list $f 0.0 [expr {2 * acos(-1) * $f * ($high + $share * ($low - $high))}]
    }
}
set stepTime [expr {1 / (2 * acos(-1) * 1e9)}]

test ccomp-step-window {the window is the least value at 1 / 2 pi t and the greatest at the first frequency, in either order of the runs} -body {
    set first [falling_points 300e-15 200e-15]
    set second [falling_points 280e-15 250e-15]
    lmap runs [list [list $first $second] [list $second $first]] {
        lmap value [::anvil::ccomp::step_window $runs $stepTime] {format %.2f [expr {$value * 1e15}]}
    }
} -result {{225.00 300.00} {225.00 300.00}}

test ccomp-step-window-no-run {a window without a run fails} -body {
    ::anvil::ccomp::step_window {} $stepTime
} -returnCodes error -result {a step window needs one admittance run or more}

# bound and pending row: a model of C_comp 200 fF, whose runs all read 200 fF unless given
proc judged {charlib fit {cComp 200e-15}} {
    set result [dict create model m column typ c_comp $cComp]
    dict set result runs charlib points [capacitor_points $fit]
    foreach share [dict get [::anvil::ccomp::settings] ramp_shares] {
        dict set result runs $share points [capacitor_points 200e-15]
    }
    if {$charlib ne ""} {
        dict set result charlib $charlib
    } else {
        dict set result charlib_error "CharLib failed: no PAD"
    }
    dict get [::anvil::ccomp::judge $result [::anvil::ccomp::settings]] verdict
}

test ccomp-bound {CharLib 0.99 percent from the own fit passes, 1.01 percent above or below misses, and a failed run misses} -body {
    list [judged 100.99e-15 100e-15] [judged 101.01e-15 100e-15] [judged 98.99e-15 100e-15] [judged "" 100e-15]
} -result {pass miss miss miss}

test ccomp-window-bound {C_comp just inside a window of 200 fF passes, and just above or below it misses} -body {
    list [judged 100e-15 100e-15 200e-15] [judged 100e-15 100e-15 200.01e-15] [judged 100e-15 100e-15 199.99e-15]
} -result {pass miss miss}

# closed form of 100 fF beside 138 fF behind 250 ohm at 100 points a decade: the line over
# 10 Hz to 10 GHz is 160.4 fF and the line over 10 Hz to 100 MHz 238.0 fF
test ccomp-parts {CharLib's band accounts for 160.4 / 238.0 of the ratio and the bias for 238.0 / C_comp} -body {
    set frequencies [lmap point [lindex $behindRuns 0 0] {lindex $point 0}]
    set result [dict create model m column typ c_comp 476e-15 charlib 160.4e-15]
    dict set result runs charlib points [closed_form_points $frequencies 1e-10]
    foreach share [dict get [::anvil::ccomp::settings] ramp_shares] {
        dict set result runs $share points [capacitor_points 476e-15]
    }
    set judged [::anvil::ccomp::judge $result [::anvil::ccomp::settings]]
    lmap key {band_part bias_part predicted_ratio} {format %.3f [dict get $judged $key]}
} -result {0.674 0.500 0.337}

proc verdicts {pairs} {
    lmap {model verdict} $pairs {dict create model $model verdict $verdict}
}

test ccomp-listed-miss-named {a miss that the row names passes, in either order of two models} -body {
    set rows {{ccomp:charlib {xres4v2_input reads 2 percent below} 3}}
    list [::anvil::ccomp::listed_problems [verdicts {xres4v2_input miss gpiov2_io pass}] $rows] \
        [::anvil::ccomp::listed_problems [verdicts {gpiov2_io pass xres4v2_input miss}] $rows]
} -result {{} {}}

test ccomp-listed-miss-unnamed {a miss that no row names fails, in either order of two models} -body {
    set rows {{ccomp:charlib {gpiov2_3state reads 2 percent below} 3}}
    list [::anvil::ccomp::listed_problems [verdicts {xres4v2_input miss gpiov2_3state miss}] $rows] \
        [::anvil::ccomp::listed_problems [verdicts {gpiov2_3state miss xres4v2_input miss}] $rows]
} -result {{{xres4v2_input misses and the row ccomp:charlib does not name it}} {{xres4v2_input misses and the row ccomp:charlib does not name it}}}

test ccomp-listed-stale {a row that names a passing model, or stands when all pass, fails} -body {
    list [::anvil::ccomp::listed_problems [verdicts {xres4v2_input pass gpiov2_io miss}] {{ccomp:charlib {xres4v2_input and gpiov2_io miss} 3}}] \
        [::anvil::ccomp::listed_problems [verdicts {xres4v2_input pass}] {{ccomp:charlib {not built yet} 3}}]
} -result {{{xres4v2_input passes and the row ccomp:charlib still names it}} {{every model passes and the row ccomp:charlib still stands}}}

test ccomp-listed-whole-name {a model name inside a longer word is no naming of it} -body {
    ::anvil::ccomp::listed_problems [verdicts {gpiov2_io miss}] {{ccomp:charlib {gpiov2_iox misses} 3}}
} -result {{gpiov2_io misses and the row ccomp:charlib does not name it}}

cleanupTests
