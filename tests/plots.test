# Plot exporter: the CSV files of the IBIS tables and of the playback pairs.
source [file join [file dirname [info script]] common.tcl]
source [file join $::anvil::root scripts plot_data.tcl]

set ibisPath [file join $::cases plots small.ibs]

proc write_data {folder header rows} {
    set lines [list [join $header]]
    foreach row $rows {
        lappend lines [join $row]
    }
    ::anvil::write_text [file join $folder data.txt] [join $lines \n]\n
}

# A playback folder with one cell at typ: the driver on the line (with its far end) and on
# 33 ohm, and the receiver on 33 ohm. Lines of the .runs file can be replaced or added.
proc playback_folder {name {change {}}} {
    set base [scratch_dir plots-$name]
    set runs [file join $base runs]
    set driver {model small_output vcc 3.3 start 2e-9 ramp 1e-10 end 4e-9 crossing 1}

    # the model's times are off the transistor's at 1 ns and 2.5 ns
    write_data [file join $runs line-transistor] {time v(pad) v(far)} {{0 0 0} {1e-9 1 0} {2.5e-9 2 1} {4e-9 3 2}}
    write_data [file join $runs line-behavioral] {time v(pad) v(far)} {{0 0 0} {2e-9 1.6 0.8} {4e-9 3.2 2.0}}
    write_data [file join $runs r33-transistor] {time v(pad)} {{0 3.3} {2e-9 2.0} {4e-9 1.0}}
    write_data [file join $runs r33-behavioral] {time v(pad)} {{0 3.3} {4e-9 1.2}}
    write_data [file join $runs receiver-transistor] {time v(pad) v(source)} {{0 0 0} {1e-9 1 2} {2e-9 2 3.3}}
    write_data [file join $runs receiver-behavioral] {time v(pad) v(source)} {{0 0 0} {2e-9 2.2 3.3}}

    set lines [dict create \
        line-transistor [dict merge $driver {load line edge rising side transistor far 1}] \
        line-behavioral [dict merge $driver {load line edge rising side behavioral far 1}] \
        r33-transistor [dict merge $driver {load r33 edge falling side transistor far 0}] \
        r33-behavioral [dict merge $driver {load r33 edge falling side behavioral far 0}] \
        receiver-transistor {model small_input load r33 side transistor vcc 3.3} \
        receiver-behavioral {model small_input load r33 side behavioral vcc 3.3}]
    dict for {run line} $lines {
        dict set lines $run [dict merge $line [dict create folder [file join $runs $run]]]
    }
    set lines [dict merge $lines $change]
    ::anvil::write_text [file join $base playback small_pad typ.runs] [join [dict values $lines] \n]\n
    return $base
}

proc csv_lines {folder name} {
    split [string trim [::anvil::read_text [file join $folder $name]]] \n
}

set base [playback_folder export]
set out [file join $base plots]
set count [::anvil::plots::export $ibisPath [file join $base playback] $out]

# files
test plots-files {one file per I-V table, per waveform and per playback pair} -body {
    list $count [lsort [lmap path [glob -directory $out *.csv] {file tail $path}]]
} -result {10 {small_input.iv.gnd_clamp.csv small_output.iv.gnd_clamp.csv small_output.iv.power_clamp.csv small_output.iv.pulldown.csv small_output.iv.pullup.csv small_output.vt.falling_50ohm_3.3V.csv small_output.vt.rising_50ohm_0V.csv small_pad.typ.small_input.r33.both.csv small_pad.typ.small_output.line.rising.csv small_pad.typ.small_output.r33.falling.csv}}

# tables
test plots-iv-shape {an I-V table has x, typ, min and max, with NA left empty in min and in max} -body {
    csv_lines $out small_output.iv.pulldown.csv
} -result {x,typ,min,max -3.3,-0.05,,-0.06 0,0,0,0 3.3,0.04,0.03,}

test plots-vt-shape {a waveform has time, typ, min and max, with NA left empty} -body {
    csv_lines $out small_output.vt.falling_50ohm_3.3V.csv
} -result {time,typ,min,max 0,3.3,3,3.6 1e-09,1.4,,1.5 2e-09,0.9,0.8,1}

# pairs
test plots-pair-resampled {the model is interpolated at the transistor's off-grid times, at the pad and far end} -body {
    # by hand: at 2.5 ns the model's pad is a quarter of the way from 1.6 V to 3.2 V, so 2.0 V,
    # and its far end a quarter of the way from 0.8 V to 2.0 V, so 1.1 V
    csv_lines $out small_pad.typ.small_output.line.rising.csv
} -result {time,transistor_pad,model_pad,transistor_far,model_far 0,0,0,0,0 1e-09,1,0.8,0,0.4 2.5e-09,2,2,1,1.1 4e-09,3,3.2,2,2}

test plots-pair-pad-only {a pair without a far end has the pad columns alone} -body {
    csv_lines $out small_pad.typ.small_output.r33.falling.csv
} -result {time,transistor_pad,model_pad 0,3.3,3.3 2e-09,2,2.25 4e-09,1,1.2}

test plots-pair-receiver {a receiver pair holds both edges in one file} -body {
    csv_lines $out small_pad.typ.small_input.r33.both.csv
} -result {time,transistor_pad,model_pad 0,0,0 1e-09,1,1.1 2e-09,2,2.2}

test plots-pair-disabled {a disabled driver's receiver pair is named apart from its driver pairs on the same load} -body {
    set folder [playback_folder disabled [dict create \
        disabled-transistor [list model small_output part disabled load r33 side transistor vcc 3.3 folder [file join [scratch_dir plots-disabled-runs] t]] \
        disabled-behavioral [list model small_output part disabled load r33 side behavioral vcc 3.3 folder [file join [scratch_dir plots-disabled-runs] t]]]]
    write_data [file join $::scratch plots-disabled-runs t] {time v(pad) v(source)} {{0 0 0} {2e-9 2 3.3}}
    set plots [file join $folder plots]
    ::anvil::plots::export $ibisPath [file join $folder playback] $plots
    set names [lsort [lmap path [glob -directory $plots *.r33.*.csv] {file tail $path}]]

    # plot.py's own pattern of pair names, run without its matplotlib imports
    set script [file join $::anvil::root scripts plot.py]
    set check "import re\nfor line in open('$script'):\n    if line.startswith('PAIR_NAME'):\n        exec(line)\nprint(' '.join(str(bool(PAIR_NAME.match(name))) for name in '[join $names]'.split()))"
    list $names [exec python3 -c $check]
} -result {{small_pad.typ.small_input.r33.both.csv small_pad.typ.small_output.r33.disabled.csv small_pad.typ.small_output.r33.falling.csv} {True True True}}

test plots-stale-files {a CSV file of an earlier export is removed} -body {
    ::anvil::write_text [file join $out gone.iv.pulldown.csv] "x,typ,min,max\n"
    ::anvil::plots::export $ibisPath [file join $base playback] $out
    file exists [file join $out gone.iv.pulldown.csv]
} -result 0

# missing and garbled inputs
test plots-missing-run-folder {a run folder that is missing fails, naming it} -body {
    set line {model small_output load line edge rising side behavioral start 2e-9 end 4e-9 far 1 folder /nonexistent/line-behavioral}
    set folder [playback_folder missing-folder [list line-behavioral $line]]
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {*typ.runs line 2: run folder /nonexistent/line-behavioral has no data.txt}

test plots-missing-partner {a transistor run without its behavioral run fails} -body {
    set folder [playback_folder missing-partner]
    set path [file join $folder playback small_pad typ.runs]
    set lines [split [string trim [::anvil::read_text $path]] \n]
    ::anvil::write_text $path [join [lreplace $lines 3 3] \n]\n
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {*typ.runs line 3: the transistor run of small_pad.typ.small_output.r33.falling.csv has no behavioral run}

test plots-repeated-run {two runs of the same side for one pair fail} -body {
    set folder [playback_folder repeated]
    set path [file join $folder playback small_pad typ.runs]
    set lines [split [string trim [::anvil::read_text $path]] \n]
    ::anvil::write_text $path [join [linsert $lines end [lindex $lines 0]] \n]\n
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {*typ.runs line 7 repeats the transistor run of small_pad.typ.small_output.line.rising.csv}

test plots-garbled-runs-line {a .runs line that is no dict fails, naming its line} -body {
    set folder [playback_folder garbled-line {r33-behavioral "model small_output load \{r33"}]
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {*typ.runs line 4 is not a list of keys and values}

test plots-driver-without-far {a driver run without its far key fails} -body {
    set folder [playback_folder no-far]
    set path [file join $folder playback small_pad typ.runs]
    set lines [split [string trim [::anvil::read_text $path]] \n]
    ::anvil::write_text $path [join [lreplace $lines 0 0 [dict remove [lindex $lines 0] far]] \n]\n
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {*typ.runs line 1 has no far}

test plots-garbled-data {a data file with a value that is not a number fails, naming its run folder} -body {
    set folder [playback_folder garbled-data]
    write_data [file join $folder runs r33-behavioral] {time v(pad)} {{0 3.3} {4e-9 1.2x}}
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {run folder */plots-garbled-data/runs/r33-behavioral: *1.2x is not a number}

test plots-missing-column {a far-end pair whose model run lacks v(far) fails, naming its run folder} -body {
    set folder [playback_folder missing-column]
    write_data [file join $folder runs line-behavioral] {time v(pad)} {{0 0} {4e-9 3.2}}
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {run folder */line-behavioral: raw data has no column v(far)*}

test plots-model-short {a model run that ends before the transistor run is not extrapolated} -body {
    set folder [playback_folder model-short]
    write_data [file join $folder runs r33-behavioral] {time v(pad)} {{0 3.3} {3e-9 1.2}}
    ::anvil::plots::export $ibisPath [file join $folder playback] [file join $folder plots]
} -returnCodes error -match glob -result {run folder */r33-behavioral: v(pad) on the transistor's times: *is not extrapolated}

test plots-no-runs {a playback folder without a .runs file fails} -body {
    set folder [scratch_dir plots-no-runs]
    ::anvil::plots::export $ibisPath $folder [file join $folder plots]
} -returnCodes error -match glob -result {*holds no CELL/CORNER.runs file}

test plots-missing-playback {a missing playback folder fails} -body {
    ::anvil::plots::export $ibisPath [file join $::scratch plots-none] [file join $::scratch plots-none-out]
} -returnCodes error -match glob -result {playback folder */plots-none is missing}

test plots-garbled-ibis {an IBIS file cut off inside a table fails and writes nothing} -body {
    set folder [scratch_dir plots-garbled-ibis]
    set text [::anvil::read_text $ibisPath]
    set cut [file join $folder cut.ibs]
    ::anvil::write_text $cut [string range $text 0 [string first "3.3V                 0.04A" $text]-1]
    set status [catch {::anvil::plots::export $cut [file join $base playback] [file join $folder plots]} message]
    list $status [string match "*the file ends inside \\\[Pulldown\\\]*" $message] [file exists [file join $folder plots]]
} -result {1 1 0}

test plots-missing-ibis {a missing IBIS file fails} -body {
    ::anvil::plots::export [file join $::scratch plots-none.ibs] [file join $base playback] [file join $::scratch plots-none-out]
} -returnCodes error -match glob -result {*cannot read *plots-none.ibs*}

# command line
test plots-command-failure {the command prints the problem without a Tcl trace and exits 1} -body {
    set script [file join $::anvil::root scripts plot_data.tcl]
    set status [catch {exec [info nameofexecutable] $script [file join $::scratch plots-none.ibs] \
        [file join $base playback] [file join $::scratch plots-none-out] 2>@1} output options]
    list [lindex [dict get $options -errorcode] end] [regexp {while executing|invoked from within} $output] \
        [string match "plot_data: *cannot read*" $output]
} -result {1 0 1}

test plots-command-usage {the command without its three arguments prints its usage and exits 2} -body {
    set status [catch {exec [info nameofexecutable] [file join $::anvil::root scripts plot_data.tcl] 2>@1} output options]
    list [lindex [dict get $options -errorcode] end] [string match "usage: *" $output]
} -result {2 1}

cleanupTests
