# Extraction measurements: the I-V ramp against a dc sweep, C_comp on a known capacitor,
# trip points and thresholds, and the clamp tables of three corners.
source [file join [file dirname [info script]] common.tcl]

# Writes a wrdata-style file of rows into a scratch folder and returns the folder
proc write_run {name header rows} {
    set folder [scratch_dir extract-$name]
    set text "$header\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.9e $value}]] \n
    }
    ::anvil::write_text [file join $folder data.txt] $text
    return $folder
}

proc relative_folder {folder} {
    return [string range $folder [string length $::anvil::root/] end]
}

# threshold ramp: 0 to 3 V over 1 s and back, or from 3 V down first, the output high from
# up_at on the way up and down to down_at on the way down
proc threshold_run {name up_at down_at {first up}} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 0.01}]
        set rising [expr {($t <= 1.0) == ($first eq "up")}]
        set share [expr {$t <= 1.0 ? $t : 2.0 - $t}]
        set v [expr {$first eq "up" ? 3.0 * $share : 3.0 * (1.0 - $share)}]
        set high [expr {$rising ? $v >= $up_at : $v > $down_at}]
        lappend rows [list $t $v [expr {$high ? 3.0 : 0.0}]]
    }
    set folder [write_run $name "time v(pad) v(out_xres_h_n)" $rows]
    return [dict create folder [relative_folder $folder] top 1.0 vcc 3.0 receiver v(out_xres_h_n)]
}

# trip points
test extract-trips-known {trip points are the pad voltages at the output's mid-swing crossings} -body {
    lmap value [::anvil::extract::trip_points [threshold_run known 2.0 1.0]] {format %.4f $value}
} -result {1.9950 1.0050}

test extract-trips-down-first {a run that ramps down first gives the same trip points and thresholds} -body {
    set up [::anvil::extract::trip_points [threshold_run up-first 2.0 1.0]]
    set down [::anvil::extract::trip_points [threshold_run down-first 2.0 1.0 down]]
    list [lmap value $down {format %.4f $value}] [lmap a $up b $down {expr {abs($a - $b) < 1e-6}}] \
        [::anvil::extract::input_thresholds [dict create typ $up min $down]]
} -result {{1.9950 1.0050} {1 1} {1.004 1.995}}

test extract-trips-none {a receiver that never switches is an error} -body {
    ::anvil::extract::trip_points [threshold_run none 9.0 9.0]
} -returnCodes error -match glob -result {*swings only 0.000 V*}

test extract-trips-twice {a receiver that switches twice on one ramp is an error} -body {
    set meta [threshold_run twice 2.0 1.0]
    set path [file join $::anvil::root [dict get $meta folder] data.txt]
    set text [::anvil::read_text $path]
    regsub -line {^(3\.0+e-01 \S+) 0\.0+e\+00$} $text {\1 3.000000000e+00} text
    ::anvil::write_text $path $text
    ::anvil::extract::trip_points $meta
} -returnCodes error -match glob -result {*switches more than once on the rising ramp*}

test extract-trips-missing {a threshold run with no data file is an error} -body {
    ::anvil::extract::trip_points [dict create folder build/scratch/none top 1.0 vcc 3.0 receiver v(out)]
} -returnCodes error -match glob -result {*data.txt is missing*}

# thresholds
test extract-thresholds-extremes {Vinh takes the highest rising trip and Vinl the lowest falling one} -body {
    list [::anvil::extract::input_thresholds {typ {1.85 1.39} min {1.70 1.31} max {1.96 1.46}}] \
        [::anvil::extract::input_thresholds {typ {1.96 1.31} min {1.85 1.46} max {1.70 1.39}}]
} -result {{1.31 1.96} {1.31 1.96}}

test extract-thresholds-rounding {thresholds are rounded outward to whole millivolts} -body {
    ::anvil::extract::input_thresholds {typ {1.8491 1.3909}}
} -result {1.39 1.85}

test extract-thresholds-vinh-low {a Vinh just below a rising trip point is refused} -body {
    ::anvil::extract::check_thresholds 1.3 1.8499 {typ {1.85 1.39}}
} -returnCodes error -match glob -result {Vinh 1.8499 V lies below the rising trip point*}

test extract-thresholds-vinl-high {a Vinl just above a falling trip point is refused} -body {
    ::anvil::extract::check_thresholds 1.3901 1.9 {typ {1.85 1.39}}
} -returnCodes error -match glob -result {Vinl 1.3901 V lies above the falling trip point*}

test extract-thresholds-inside {thresholds that hold every trip point pass} -body {
    ::anvil::extract::check_thresholds 1.39 1.85 {typ {1.85 1.39}}
} -result {}

# where the thresholds hold
set thresholdsConfig {
    files {one.ibs {components {cell_a {model_a model_b}}} two.ibs {components {cell_b {model_c}}}}
    thresholds_elsewhere {model_c {at VDDIO 3.0 V the falling trip lies below Vinl}}
}

test extract-thresholds-sentence-named {a model that config names gets where its thresholds fail} -body {
    ::anvil::extract::thresholds_sentence {name model_c vinl 1.31 vinh 1.965} \
        [::anvil::extract::thresholds_elsewhere $thresholdsConfig]
} -result {Vinl = 1.31 V and Vinh = 1.965 V hold at the three corners of the file. At other crossings of its voltage and temperature ranges they fail: at VDDIO 3.0 V the falling trip lies below Vinl.}

test extract-thresholds-sentence-unnamed {a model that config does not name gets the corners alone} -body {
    ::anvil::extract::thresholds_sentence {name model_a vinl 1.236 vinh 2.017} \
        [::anvil::extract::thresholds_elsewhere $thresholdsConfig]
} -result {Vinl = 1.236 V and Vinh = 2.017 V hold at the three corners of the file.}

test extract-thresholds-notes {only a named model gets [Notes] lines} -body {
    set lines [::anvil::extract::thresholds_notes {{name model_a} {name model_c}} \
        [::anvil::extract::thresholds_elsewhere $thresholdsConfig] 4.2]
    list [lmap line $lines {string length $line}] [join $lines " "]
} -result {{93 90} {The Vinl and Vinh of model_c hold at the three corners of the file. At other crossings of its voltage and temperature ranges they fail: at VDDIO 3.0 V the falling trip lies below Vinl.}}

# The second line opens with the 42 characters of "voltage ... fail: ", so a word of 57 ends
# it at column 99 of IBIS 4.2's text and a word of 58 would end it at 100.
test extract-thresholds-notes-width {a line fills the 99 characters of the text column and no more} -body {
    lmap length {57 58} {
        set config [dict replace $thresholdsConfig thresholds_elsewhere [list model_c "[string repeat x $length] y"]]
        set lines [::anvil::extract::thresholds_notes {{name model_c}} [::anvil::extract::thresholds_elsewhere $config] 4.2]
        lmap line $lines {string length $line}
    }
} -result {{93 99 2} {93 41 61}}

test extract-thresholds-elsewhere-unknown {a model that no file holds is refused} -body {
    ::anvil::extract::thresholds_elsewhere [dict replace $thresholdsConfig thresholds_elsewhere {nokit_input {anything}}]
} -returnCodes error -result {config/ibis.tcl: thresholds_elsewhere names nokit_input, which no file holds}

test extract-thresholds-elsewhere-missing {a config without the entry is refused} -body {
    ::anvil::extract::thresholds_elsewhere [dict remove $thresholdsConfig thresholds_elsewhere]
} -returnCodes error -match glob -result {*thresholds_elsewhere*}

# I-V ramp
test extract-iv-average {the up and down ramps are averaged so that C dV/dt cancels} -body {
    # 1 kohm with 1 uA of displacement current, positive on the way up and negative on the way down
    set rows {}
    for {set k 0} {$k <= 2280} {incr k} {
        set t [expr {$k * 1e-9}]
        set v [expr {$k <= 1140 ? -4.2 + 0.01 * $k : 7.2 - 0.01 * ($k - 1140)}]
        set displacement [expr {$k <= 1140 ? 1e-6 : -1e-6}]
        lappend rows [list $t $v [expr {-($v / 1000.0 + $displacement)}]]
    }
    set folder [write_run iv "time v(pad) i(V_pad)" $rows]
    lassign [::anvil::extract::iv_curve [dict create folder [relative_folder $folder] \
        up_start 0 up_end 1.14e-6 down_end 2.28e-6]] grid current
    list [llength $grid] [format %.6e [::anvil::tables::interpolate $grid $current 3.3]] \
        [format %.6e [::anvil::tables::interpolate $grid $current -4.2]]
} -result {1141 3.300000e-03 -4.200000e-03}

test extract-iv-short-ramp {a ramp that does not span the sweep is an error} -body {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend rows [list [expr {$k * 1e-9}] [expr {0.01 * $k}] 0.0]
    }
    set folder [write_run short "time v(pad) i(V_pad)" $rows]
    ::anvil::extract::iv_curve [dict create folder [relative_folder $folder] up_start 0 up_end 5e-8 down_end 1e-7]
} -returnCodes error -match glob -result {*does not span -4.2 V to 7.2 V*}

# clamp tables
proc corner_curve {scale offset} {
    set grid [::anvil::extract::dense_grid -4.2 7.2]
    set current [lmap v $grid {expr {$scale * ($v < 0 ? -($v * $v) : ($v > 3.0 ? ($v - 3.0) * ($v - 3.0) : 0.0)) + $offset * $v}}]
    return [list $grid $current]
}

set clampCorners {typ {column typ} min {column min} max {column max}}
set clampCurves [dict create typ [corner_curve 1.0 1e-9] min [corner_curve 0.8 2e-9] max [corner_curve 1.2 3e-9]]
set clampVccs {typ 3.3 min 3.0 max 3.6}

test extract-clamps-shared-grid {three corners with different Vcc share one grid of at most 100 rows per clamp} -body {
    set tables [::anvil::extract::clamp_tables $clampCurves $clampVccs $clampCorners]
    set result {}
    foreach table $tables {
        set xs [lmap row [dict get $table rows] {lindex $row 0}]
        lappend result [dict get $table keyword] [expr {[llength $xs] <= 100}] \
            [lindex $xs 0] [lindex $xs end] [expr {3.0 in $xs && -3.3 in $xs && 0.0 in $xs}]
    }
    set result
} -result {{GND Clamp} 1 -3.6 3.6 1 {POWER Clamp} 1 -3.6 3.6 1}

test extract-clamps-split {each clamp holds the current on its side of that corner's Vcc and zero beyond} -body {
    lassign [::anvil::extract::clamp_tables $clampCurves $clampVccs $clampCorners] ground power
    set groundRow [lsearch -inline -real -index 0 [dict get $ground rows] 3.6]
    set powerRow [lsearch -inline -real -index 0 [dict get $power rows] -3.6]
    set typPower [expr {1.0 * (6.9 - 3.0) ** 2 + 1e-9 * 6.9}]
    list [lrange $groundRow 1 2] [near [lindex $groundRow 3] [expr {1.2 * 0.36 + 3e-9 * 3.6}] 1e-6] \
        [near [lindex $powerRow 1] $typPower 1e-6]
} -result {{0.0 0.0} 1 1}

test extract-clamps-refuse-extrapolation {a corner whose sweep misses part of the shared grid is refused} -body {
    set grid [::anvil::extract::dense_grid -3.0 7.2]
    set short [dict replace $clampCurves min [list $grid [lrepeat [llength $grid] 0.0]]]
    ::anvil::extract::clamp_tables $short $clampVccs $clampCorners
} -returnCodes error -match glob -result {*-3.6 lies before the first x, -3.0, and is not extrapolated*}

# C_comp on a known capacitor: 1 pF with 10 kohm, on the 1 ns ramp of the extraction
test extract-ccomp-known {C_comp of a 1 pF capacitor equals C = I / (dV/dt) by hand} -body {
    set folder [scratch_dir extract-ccomp]
    set deck [::anvil::sim::render ccomp_ramp.sp [dict create TITLE "known capacitor" HEADER "" \
        NETLIST [file join $::cases extract empty.spice] DUT "C_known pad 0 1p\nR_known pad 0 10k" \
        T_START 2e-9 T_TOP 3e-9 V_TOP 3.3 T_END 4e-9 STEP 5e-12]]
    set job [::anvil::sim::prepare $folder ccomp $deck]
    dict set job stop 4e-9
    ::anvil::sim::run_all [list $job]
    set grid [::anvil::extract::dense_grid -4.2 7.2]
    set dc [lmap v $grid {expr {$v / 1e4}}]
    set meta [dict create folder [relative_folder [dict get $job folder]] start 2e-9 ramp 1e-9 vcc 3.3]
    set measured [::anvil::extract::ccomp $meta $grid $dc]
    # by hand: I = C dV/dt = 1 pF x 3.3 V / 1 ns = 3.3 mA, so C = 3.3 mA / 3.3e9 V/s = 1 pF
    expr {abs($measured - 1e-12) < 0.005e-12}
} -result 1

# second simulation: the averaged ramp against a true dc sweep of the xres4v2 pad at typ
test extract-ramp-against-dc {the typ I-V ramp of xres4v2 agrees with a dc sweep within 2 percent and 100 nA, and every run folder stays under 1 MB} -body {
    ::anvil::netlist::build sky130_fd_io__top_xres4v2 [file join $::anvil::root build netlist] [scratch_dir extract-report]
    set corner [::anvil::config::corner typ]
    set config [::anvil::extract::model_config xres4v2_input]
    set pins [::anvil::extract::pins_of sky130_fd_io__top_xres4v2]
    set netlist [::anvil::extract::netlist_copy sky130_fd_io__top_xres4v2]
    # the build's own runs folder, so that make finds the ramp, threshold and C_comp runs done
    set base [::anvil::extract::runs_base]
    set jobs [list [::anvil::extract::iv_job $config $corner $netlist $pins $base] \
        [::anvil::extract::dc_job $config $corner $netlist $pins $base 0.1] \
        [::anvil::extract::threshold_job $config $corner $netlist $pins $base] \
        [::anvil::extract::ccomp_job $config $corner $netlist $pins $base]]
    set done [::anvil::sim::run_all $jobs]
    lassign $done ramp dc
    set meta [dict get $ramp meta]
    dict set meta folder [relative_folder [dict get $ramp folder]]
    lassign [::anvil::extract::iv_curve $meta] grid current
    set data [dict get $dc data]
    set bad {}
    foreach v [dict get $data values v-sweep] i [dict get $data values i(V_pad)] {
        set expected [expr {-$i}]
        set ramped [::anvil::tables::interpolate $grid $current $v]
        # the floor holds the receiver's switching current at its trip points, 44 nA at 1.4 V here
        if {abs($ramped - $expected) > 0.02 * abs($expected) + 100e-9} {
            lappend bad [format "%.2f V: ramp %.4e A, dc %.4e A" $v $ramped $expected]
        }
    }
    set sizes [lmap job $done {
        set bytes 0
        foreach path [glob -directory [dict get $job folder] -nocomplain * .spiceinit] {
            incr bytes [file size $path]
        }
        expr {$bytes < 1000000}
    }]
    list $bad $sizes
} -result {{} {1 1 1 1}}

cleanupTests
