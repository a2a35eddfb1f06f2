# Writes the CSV files that scripts/plot.py draws. Each I-V and V-t table of an IBIS file
# becomes one file, and each transistor and behavioral playback pair one file per corner, with
# the behavioral run resampled on the transistor run's time points so that both share a column
# of times. The IBIS file and the .runs files are read and checked before the first file is
# written, and a run whose data cannot be read stops the export naming its folder.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib anvil.tcl]

namespace eval ::anvil::plots {
    variable iv_files {Pulldown pulldown Pullup pullup {GND Clamp} gnd_clamp {POWER Clamp} power_clamp}
    variable run_keys {model load side folder}
    variable driver_keys {far}
}

# A name as one part of a file name: the parts are separated by dots
proc ::anvil::plots::file_part {name} {
    regsub -all {[^A-Za-z0-9_+-]} $name _
}

proc ::anvil::plots::number {value} {
    if {[string equal -nocase $value NA]} {
        return ""
    }
    format %.12g $value
}

proc ::anvil::plots::csv {header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join [lmap value $row {number $value}] ,]
    }
    return [join $lines \n]\n
}

# Fixture of a waveform as written in file names, such as rising_50ohm_3.3V
proc ::anvil::plots::fixture_name {model waveform} {
    foreach key {edge r_fixture v_fixture} {
        if {![dict exists $waveform $key]} {
            ::anvil::fail "model $model: a waveform has no $key"
        }
    }
    set edge [string tolower [dict get $waveform edge]]
    return "${edge}_[format %g [dict get $waveform r_fixture]]ohm_[format %g [dict get $waveform v_fixture]]V"
}

# Table files of every model, as a dict of file name and text
proc ::anvil::plots::table_files {ibis} {
    variable iv_files
    set files [dict create]
    foreach model [dict get $ibis models] {
        set name [file_part [dict get $model name]]
        foreach table [::anvil::ibis::get $model iv] {
            set keyword [dict get $table keyword]
            if {![dict exists $iv_files $keyword]} {
                ::anvil::fail "model [dict get $model name]: no plot for \[$keyword\]"
            }
            add_file files $name.iv.[dict get $iv_files $keyword].csv [csv {x typ min max} [dict get $table rows]]
        }
        foreach waveform [::anvil::ibis::get $model waveforms] {
            add_file files $name.vt.[fixture_name [dict get $model name] $waveform].csv [csv {time typ min max} [dict get $waveform rows]]
        }
    }
    return $files
}

# Two tables or pairs that map to one file name would overwrite each other
proc ::anvil::plots::add_file {filesName name text} {
    upvar 1 $filesName files
    if {[dict exists $files $name]} {
        ::anvil::fail "two plots would be written to $name"
    }
    dict set files $name $text
}

# Runs of one .runs file grouped into pairs: a dict of pair name and {transistor RUN behavioral RUN}
proc ::anvil::plots::read_runs {path} {
    variable run_keys
    variable driver_keys
    set cell [file tail [file dirname $path]]
    set corner [file rootname [file tail $path]]
    set pairs [dict create]
    set number 0
    foreach line [split [::anvil::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$path line $number"
        if {[catch {dict size $line}]} {
            ::anvil::fail "$where is not a list of keys and values"
        }
        set keys $run_keys
        if {[dict exists $line edge]} {
            lappend keys {*}$driver_keys
        }
        foreach key $keys {
            if {![dict exists $line $key]} {
                ::anvil::fail "$where has no $key"
            }
        }
        set side [dict get $line side]
        if {$side ni {transistor behavioral}} {
            ::anvil::fail "$where has side [list $side], not transistor or behavioral"
        }

        # a receiver run holds both edges of the source, and a disabled driver's is named so
        set edge [expr {[dict exists $line part] && [dict get $line part] eq "disabled" ? "disabled" : "both"}]
        set far 0
        if {[dict exists $line edge]} {
            set edge [dict get $line edge]
            set far [dict get $line far]
            if {$far ni {0 1}} {
                ::anvil::fail "$where has far [list $far], not 0 or 1"
            }
        }
        set name [join [lmap part [list $cell $corner [dict get $line model] [dict get $line load] $edge] {file_part $part}] .].csv
        if {[dict exists $pairs $name $side]} {
            ::anvil::fail "$where repeats the $side run of $name"
        }
        set folder [dict get $line folder]
        if {![file isfile [file join $folder data.txt]]} {
            ::anvil::fail "$where: run folder $folder has no data.txt"
        }
        dict set pairs $name $side [dict create folder $folder far $far where $where]
    }
    if {[dict size $pairs] == 0} {
        ::anvil::fail "$path holds no runs"
    }
    dict for {name sides} $pairs {
        foreach side {transistor behavioral} {
            if {![dict exists $sides $side]} {
                set other [lindex [dict keys $sides] 0]
                ::anvil::fail "[dict get $sides $other where]: the $other run of $name has no $side run"
            }
        }
        if {[dict get $sides transistor far] != [dict get $sides behavioral far]} {
            ::anvil::fail "$path: the two runs of $name disagree on the far end"
        }
    }
    return $pairs
}

# Every pair under a playback folder, one .runs file per cell and corner
proc ::anvil::plots::playback_pairs {folder} {
    if {![file isdirectory $folder]} {
        ::anvil::fail "playback folder $folder is missing"
    }
    set paths [lsort [glob -nocomplain -directory $folder -types f */*.runs]]
    if {[llength $paths] == 0} {
        ::anvil::fail "playback folder $folder holds no CELL/CORNER.runs file"
    }
    set pairs [dict create]
    foreach path $paths {
        dict for {name sides} [read_runs $path] {
            add_file pairs $name $sides
        }
    }
    return $pairs
}

# Pad and far-end voltages of a pair on the transistor run's time points
proc ::anvil::plots::pair_text {sides} {
    set points [expr {[dict get $sides transistor far] ? {pad far} : {pad}}]
    foreach side {transistor behavioral} {
        set folder [dict get $sides $side folder]
        if {[catch {
            set data [::anvil::sim::read_data [file join $folder data.txt]]
            set times($side) [::anvil::sim::column $data time]
            foreach point $points {
                set volts($side,$point) [::anvil::sim::column $data v($point)]
            }
        } message]} {
            ::anvil::fail "run folder $folder: $message"
        }
    }
    set header time
    set columns [list $times(transistor)]
    foreach point $points {
        set folder [dict get $sides behavioral folder]
        if {[catch {::anvil::tables::resample $times(behavioral) $volts(behavioral,$point) $times(transistor)} model]} {
            ::anvil::fail "run folder $folder: v($point) on the transistor's times: $model"
        }
        lappend header transistor_$point model_$point
        lappend columns $volts(transistor,$point) $model
    }
    set rows {}
    for {set index 0} {$index < [llength $times(transistor)]} {incr index} {
        lappend rows [lmap column $columns {lindex $column $index}]
    }
    return [csv $header $rows]
}

proc ::anvil::plots::export {ibisPath playbackFolder outFolder} {
    set files [table_files [::anvil::ibis::read $ibisPath]]
    set pairs [playback_pairs $playbackFolder]
    dict for {name sides} $pairs {
        if {[dict exists $files $name]} {
            ::anvil::fail "two plots would be written to $name"
        }
    }

    # files of an earlier export would be drawn as if they were current
    file mkdir $outFolder
    foreach old [glob -nocomplain -directory $outFolder -types f *.csv] {
        file delete $old
    }

    dict for {name text} $files {
        ::anvil::write_text [file join $outFolder $name] $text
    }
    dict for {name sides} $pairs {
        ::anvil::write_text [file join $outFolder $name] [pair_text $sides]
    }
    return [expr {[dict size $files] + [dict size $pairs]}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh scripts/plot_data.tcl IBIS_FILE PLAYBACK_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $::argv ibisPath playbackFolder outFolder
    if {[catch {::anvil::plots::export $ibisPath $playbackFolder $outFolder} message options]} {
        if {[dict get $options -errorcode] eq "ANVIL"} {
            puts stderr "plot_data: $message"
        } else {
            puts stderr "plot_data: [dict get $options -errorinfo]"
        }
        exit 1
    }
    puts "plot_data: $message files in $outFolder"
}
