# Compares two builds: the playback figures of every model, load, edge and point in their
# reports/playback tables, and the tables of every model in their working IBIS files. A cut of
# the CI's work is kept only if no playback figure moves by 0.5 mV or more and no crossing ratio
# by 0.01 or more against the build before it.
#
#     tclsh studies/ci_cuts/compare.tcl BEFORE AFTER
#
# BEFORE and AFTER are project folders that hold reports/playback/ and build/ibis/work/.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib anvil.tcl]

namespace eval ::compare {
    variable voltage_limit 0.5
    variable ratio_limit 0.01
    # the V-t fixtures are 50 ohm, so a current error moves a fixture's voltage by about this times it
    variable fixture_ohms 50.0
}

# Rows of the playback reports of a project: key {cell corner model part load edge point} ->
# {ratio error_mv}, where a crossing that was not measured reads as ""
proc ::compare::playback_rows {project} {
    set rows [dict create]
    set paths [glob -nocomplain -directory [file join $project reports playback] */*.md]
    if {[llength $paths] == 0} {
        ::anvil::fail "$project has no playback reports"
    }
    foreach path $paths {
        set cell [file tail [file dirname $path]]
        set corner [file rootname [file tail $path]]
        set model ""
        set part ""
        set number 0
        foreach line [split [::anvil::read_text $path] \n] {
            incr number
            # a model played in one part has no part heading
            if {[regexp {^## (\S+)} $line -> model]} {
                set part whole
                continue
            }
            if {[regexp {^### (.+)$} $line -> part]} {
                continue
            }
            if {![string match "| *" $line] || [string match "| load *" $line] || [string match "|---*" $line]} {
                continue
            }
            set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
            if {[llength $fields] != 9} {
                continue
            }
            lassign $fields load edge point -> -> -> ratio error
            if {![string is double -strict $error] || ($ratio ne "" && ![string is double -strict $ratio])} {
                ::anvil::fail "$path line $number: not a figure row"
            }
            if {$model eq "" || $part eq ""} {
                ::anvil::fail "$path line $number: a figure row outside a model's part"
            }
            dict set rows [list $cell $corner $model $part $load $edge $point] [list $ratio $error]
        }
    }
    if {[dict size $rows] == 0} {
        ::anvil::fail "$project: no figure row in its playback reports"
    }
    return $rows
}

# Largest change of each figure of each model: model -> {ratio error_mv where_ratio where_error}
proc ::compare::playback_changes {before after} {
    set old [playback_rows $before]
    set new [playback_rows $after]
    if {[lsort [dict keys $old]] ne [lsort [dict keys $new]]} {
        ::anvil::fail "the two builds' playback reports hold different rows"
    }
    set changes [dict create]
    dict for {key figures} $old {
        lassign $figures oldRatio oldError
        lassign [dict get $new $key] newRatio newError
        set model [lindex $key 2]
        if {![dict exists $changes $model]} {
            dict set changes $model [list 0.0 0.0 "" ""]
        }
        lassign [dict get $changes $model] ratio error ratioWhere errorWhere
        if {($oldRatio eq "") != ($newRatio eq "")} {
            ::anvil::fail "[join $key /]: a crossing measured in one build only"
        }
        if {$oldRatio ne "" && abs($newRatio - $oldRatio) > $ratio} {
            set ratio [expr {abs($newRatio - $oldRatio)}]
            set ratioWhere [join $key /]
        }
        if {abs($newError - $oldError) > $error} {
            set error [expr {abs($newError - $oldError)}]
            set errorWhere [join $key /]
        }
        dict set changes $model [list $ratio $error $ratioWhere $errorWhere]
    }
    return $changes
}

# Largest change of each model's tables: model -> {iv_mv vt_mv c_comp_share ramp_share}. An I-V
# change is its current times the fixture's 50 ohm, a V-t change is read at the first build's
# rows, and C_comp and [Ramp] changes are shares of the first build's value.
proc ::compare::table_changes {before after} {
    variable fixture_ohms
    set old [::anvil::ibis::read [file join $before build ibis work sky130_fd_io.ibs]]
    set new [::anvil::ibis::read [file join $after build ibis work sky130_fd_io.ibs]]
    set changes [dict create]
    foreach model [dict get $old models] {
        set name [dict get $model name]
        set other [::anvil::playback::find_model $new $name]
        set iv 0.0
        foreach table [dict get $model iv] {
            set match [lsearch -inline -index 1 [lmap t [dict get $other iv] {list $t [dict get $t keyword]}] [dict get $table keyword]]
            if {$match eq ""} {
                ::anvil::fail "$name: the second build has no [dict get $table keyword] table"
            }
            set iv [expr {max($iv, [largest_change [dict get $table rows] [dict get [lindex $match 0] rows]] * $fixture_ohms * 1e3)}]
        }
        set vt 0.0
        set oldWaves [expr {[dict exists $model waveforms] ? [dict get $model waveforms] : {}}]
        set newWaves [expr {[dict exists $other waveforms] ? [dict get $other waveforms] : {}}]
        if {[llength $oldWaves] != [llength $newWaves]} {
            ::anvil::fail "$name: the builds have [llength $oldWaves] and [llength $newWaves] V-t tables"
        }
        foreach a $oldWaves b $newWaves {
            set vt [expr {max($vt, [largest_change [dict get $a rows] [dict get $b rows]] * 1e3)}]
        }
        set ccomp [largest_share [dict get $model c_comp] [dict get $other c_comp]]
        set ramp 0.0
        if {[dict exists $model ramp]} {
            foreach key {dv_r dt_r dv_f dt_f} {
                set ramp [expr {max($ramp, [largest_share [dict get $model ramp $key] [dict get $other ramp $key]])}]
            }
        }
        dict set changes $name [list $iv $vt $ccomp $ramp]
    }
    return $changes
}

# Largest |b - a| over every column, b read at a's rows by linear interpolation
proc ::compare::largest_change {rowsA rowsB} {
    set worst 0.0
    foreach column {1 2 3} {
        lassign [::anvil::tables::table_column $rowsA $column] xs ys
        lassign [::anvil::tables::table_column $rowsB $column] otherXs otherYs
        foreach x $xs y $ys value [::anvil::tables::resample $otherXs $otherYs $xs] {
            set worst [expr {max($worst, abs($value - $y))}]
        }
    }
    return $worst
}

proc ::compare::largest_share {valuesA valuesB} {
    set worst 0.0
    foreach a $valuesA b $valuesB {
        if {$a eq "NA" || $b eq "NA"} {
            continue
        }
        set worst [expr {max($worst, abs($b - $a) / abs($a))}]
    }
    return $worst
}

# Whether every model's playback figures stay within the limits, and the changes
proc ::compare::report_playback {before after} {
    variable voltage_limit
    variable ratio_limit
    set playback [playback_changes $before $after]
    set within 1
    dict for {model figures} $playback {
        lassign $figures ratio error
        if {$ratio >= $ratio_limit || $error >= $voltage_limit} {
            set within 0
        }
    }
    return [list $within $playback]
}

# The comparison as a table, and whether every model is within the limits
proc ::compare::report {before after} {
    lassign [report_playback $before $after] within playback
    set tables [table_changes $before $after]
    set lines [list "| model | largest ratio change | largest voltage error change (mV) | I-V change times 50 ohm (mV) | V-t change (mV) | C_comp change | \[Ramp\] change |" \
        "|---|---|---|---|---|---|---|"]
    foreach model [lsort [dict keys $playback]] {
        lassign [dict get $playback $model] ratio error
        lassign [dict get $tables $model] iv vt ccomp ramp
        lappend lines [format "| %s | %.3f | %.2f | %.2f | %.2f | %.2f %% | %.2f %% |" $model $ratio $error $iv $vt \
            [expr {100 * $ccomp}] [expr {100 * $ramp}]]
    }
    return [list $within [join $lines \n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh studies/ci_cuts/compare.tcl BEFORE AFTER"
        exit 2
    }
    if {[catch {::compare::report {*}[lmap path $argv {file normalize $path}]} result]} {
        puts stderr "compare: $result"
        exit 2
    }
    lassign $result within table
    puts $table
    puts [expr {$within ? "every figure moved by less than 0.5 mV and every ratio by less than 0.01" \
        : "a figure moved by 0.5 mV or more, or a ratio by 0.01 or more"}]
    exit [expr {!$within}]
}
