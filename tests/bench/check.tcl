# Benchmark of `anvil check`, not a test. It writes a large IBIS file with our own writer, times
# the checker as a separate process on that file and on each fixture, and writes the medians to
# reports/bench/check.md. Run it from any folder with `tclsh tests/bench/check.tcl`.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib anvil.tcl]
source [file join $root tests cases ibis sample.tcl]
cd $root

set model_count 40
set waveform_model_count 2
set iv_rows [::anvil::ibis::limit 4.2 iv_rows]
set vt_rows [::anvil::ibis::limit 4.2 vt_rows]
set runs 5
set large_path build/bench/large.ibs
set report_path reports/bench/check.md

# Output model of the given drive strength, with tables from the shapes of sample.tcl
proc bench_model {name strength waveforms} {
    global iv_rows vt_rows
    set scales [list $strength [expr {0.7 * $strength}] [expr {1.3 * $strength}]]
    set model [dict create name $name model_type Output polarity Non-Inverting enable Active-High \
        vmeas 1.65 c_comp {5.9e-13 6.2e-13 5.6e-13} \
        temperature_range {25.0 125.0 -40.0} voltage_range {3.3 3.0 3.6} \
        iv [list [sample_iv Pulldown -3.3 6.6 $iv_rows $scales 1] \
                 [sample_iv Pullup -3.3 6.6 $iv_rows $scales -1] \
                 [sample_iv "GND Clamp" -3.3 3.3 $iv_rows {1.0 0.8 1.2} clamp] \
                 [sample_iv "POWER Clamp" -3.3 3.3 $iv_rows {0.9 0.7 1.1} clamp]] \
        ramp [dict create dv_r {0.96 0.85 1.07} dv_f {0.96 0.85 1.07} \
            dt_r [lmap time {1.3e-9 1.9e-9 0.9e-9} {expr {$time / $strength}}] \
            dt_f [lmap time {1.1e-9 1.7e-9 0.8e-9} {expr {$time / $strength}}] \
            r_load 50.0]]
    if {$waveforms} {
        dict set model waveforms [list \
            [sample_waveform Rising 0.0 $vt_rows] [sample_waveform Falling 0.0 $vt_rows] \
            [sample_waveform Rising 3.3 $vt_rows] [sample_waveform Falling 3.3 $vt_rows]]
    }
    return $model
}

proc bench_data {} {
    global model_count waveform_model_count
    set header [dict create ibis_ver 4.2 file_name large.ibs file_rev 1.0 \
        source {"Synthetic tables for the benchmark of anvil check."} \
        notes {"Not data of any pad."}]

    set models {}
    set pins {}
    for {set index 1} {$index <= $model_count} {incr index} {
        set name [format bench_output_%02d $index]
        set strength [expr {0.55 + 0.05 * $index}]
        lappend models [bench_model $name $strength [expr {$index <= $waveform_model_count}]]
        lappend pins [list $index [format OUT%02d $index] $name]
    }
    lappend pins [list [expr {$model_count + 1}] VDDIO POWER] [list [expr {$model_count + 2}] VSSIO GND]

    set package [dict create r_pkg {0.0 NA NA} l_pkg {0.0 NA NA} c_pkg {0.0 NA NA}]
    set component [dict create name bench_pad manufacturer "ANVIL benchmark" package $package pins $pins]
    dict create header $header components [list $component] models $models
}

proc binary_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc line_count {text} {
    set count [regexp -all \n $text]
    if {$text ne "" && [string index $text end] ne "\n"} {
        incr count
    }
    return $count
}

# Paragraph text broken into lines of at most 100 characters, as the other reports are
proc wrapped {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    join $lines \n
}

proc spelled {number} {
    lindex {zero one two three four five six seven eight nine ten} $number
}

# One timed run. Exit codes outside the accepted list and any stderr stop the benchmark.
proc timed_run {command accepted {input ""}} {
    set output build/bench/stdout.txt
    set errors build/bench/stderr.txt
    set redirection [list > $output 2> $errors]
    if {$input ne ""} {
        lappend redirection << $input
    }
    set start [clock microseconds]
    set status [catch {exec {*}$command {*}$redirection} message options]
    set elapsed [expr {[clock microseconds] - $start}]

    set code 0
    if {$status != 0} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "\"$command\" did not run: $message"
        }
        set code [lindex $errorcode 2]
    }
    set stdout [binary_text $output]
    set stderr [binary_text $errors]
    if {$stderr ne ""} {
        error "\"$command\" exited $code with stderr:\n$stderr"
    }
    if {$code ni $accepted} {
        error "\"$command\" exited $code, expected [join $accepted { or }]:\n[string range $stdout 0 1999]"
    }
    dict create microseconds $elapsed findings [line_count $stdout]
}

# Median time of the runs. The number of findings must not change from run to run.
proc median_run {command accepted {input ""}} {
    global runs
    set times {}
    set counts {}
    for {set run 0} {$run < $runs} {incr run} {
        set result [timed_run $command $accepted $input]
        lappend times [dict get $result microseconds]
        lappend counts [dict get $result findings]
    }
    if {[llength [lsort -unique $counts]] != 1} {
        error "\"$command\" printed a different number of findings from run to run: $counts"
    }
    set median [lindex [lsort -integer $times] [expr {$runs / 2}]]
    dict create milliseconds [expr {$median / 1000.0}] findings [lindex $counts 0]
}

# generate the large file
set data [bench_data]
::anvil::ibis::write $large_path $data

# read it back
set readback [::anvil::ibis::read $large_path]
set expected [lmap model [dict get $data models] {
    list [dict get $model name] [lmap table [dict get $model iv] {llength [dict get $table rows]}] \
        [lmap waveform [expr {[dict exists $model waveforms] ? [dict get $model waveforms] : {}}] {
            llength [dict get $waveform rows]}]
}]
set found [lmap model [dict get $readback models] {
    list [dict get $model name] [lmap table [dict get $model iv] {llength [dict get $table rows]}] \
        [lmap waveform [expr {[dict exists $model waveforms] ? [dict get $model waveforms] : {}}] {
            llength [dict get $waveform rows]}]
}]
if {$found ne $expected} {
    error "$large_path reads back with other models or tables than were written"
}
puts "wrote $large_path, [file size $large_path] bytes"

# time the checker
set tclsh [info nameofexecutable]
set files [list $large_path {*}[lsort [glob -nocomplain tests/fixtures/ibis/*.ibs]]]
if {[llength $files] == 1} {
    error "no fixtures found in tests/fixtures/ibis"
}
set rows {}
foreach path $files {
    set result [median_run [list $tclsh bin/anvil check $path] {0 1}]
    set size [file size $path]
    set lines [line_count [binary_text $path]]
    set milliseconds [dict get $result milliseconds]
    lappend rows [format "| %s | %.3f | %d | %d | %.1f | %.0f |" $path [expr {$size / 1000.0}] $lines \
        [dict get $result findings] $milliseconds [expr {$lines / ($milliseconds / 1000.0)}]]
    puts [lindex $rows end]
}

# library load alone, as tclsh reading one source command from stdin
set result [median_run [list $tclsh] {0} "source lib/anvil.tcl"]
lappend rows [format "| library load alone | | | | %.1f | |" [dict get $result milliseconds]]
puts [lindex $rows end]

# describe the run
set commit [exec git rev-parse --short=12 HEAD]
if {[exec git status --porcelain] ne ""} {
    append commit " with uncommitted changes"
}
set cores [exec nproc]

set report {}
lappend report "This report is written by `tclsh tests/bench/check.tcl`." ""
lappend report "# Benchmark of anvil check" ""
lappend report [wrapped "We timed `tclsh bin/anvil check FILE` at commit $commit on a machine with $cores cores.\
Each time is the wall-clock median of [spelled $runs] runs of the command as a separate process,\
and it includes starting tclsh and loading the library.\
The last row is tclsh loading lib/anvil.tcl alone, so the checker's own share of a file is its time less that row.\
Lines per second divide a file's lines by its whole median time.\
A kB is 1000 bytes."] ""
lappend report [wrapped "The benchmark writes $large_path with the project's writer from smooth made-up shapes,\
not from data of any pad.\
It holds one \[Component\] with [expr {$model_count + 2}] pins and $model_count Output models.\
Each model has \[Pulldown\], \[Pullup\], \[GND Clamp\] and \[POWER Clamp\] tables of $iv_rows rows and a \[Ramp\].\
The first [spelled $waveform_model_count] models also carry four V-t tables of $vt_rows rows each,\
rising and falling into 50 ohm to 0 V and to Vcc."] ""
lappend report "| file | size (kB) | lines | findings printed | median time (ms) | lines per second |"
lappend report "|---|---|---|---|---|---|"
lappend report {*}$rows
::anvil::write_text $report_path "[join $report \n]\n"
puts "wrote $report_path"
