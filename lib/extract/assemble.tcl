# Assemble builds the IBIS models from the raw data of their runs and writes two files:
# the working file with every built model, and the release file without the models that
# signoff/pending lists as misses. Each I-V table has one voltage grid for its three columns.

namespace eval ::anvil::extract {
    variable max_iv_rows 100
}

# Columns in IBIS order from a corner-keyed dict
proc ::anvil::extract::by_column {values corners} {
    set result [dict create]
    dict for {name corner} $corners {
        dict set result [dict get $corner column] [dict get $values $name]
    }
    return [list [dict get $result typ] [dict get $result min] [dict get $result max]]
}

# GND and POWER clamp tables of a disabled pad, split at each corner's Vcc.
# curves: corner -> {grid currents}; vccs: corner -> Vcc
proc ::anvil::extract::clamp_tables {curves vccs corners} {
    set highest [::tcl::mathfunc::max {*}[dict values $vccs]]
    set grid [dense_grid -$highest $highest]

    # columns on the dense grid
    set groundColumns [dict create]
    set powerColumns [dict create]
    dict for {name curve} $curves {
        lassign $curve curveGrid current
        set vcc [dict get $vccs $name]
        set atPad [::anvil::tables::resample $curveGrid $current $grid]
        set atReferred [::anvil::tables::resample $curveGrid $current [lmap x $grid {expr {$vcc - $x}}]]
        set ground {}
        set power {}
        foreach x $grid pad $atPad referred $atReferred {
            lappend ground [expr {$x <= $vcc + 1e-9 ? $pad : 0.0}]
            lappend power [expr {$x < -1e-9 ? $referred : 0.0}]
        }
        dict set groundColumns $name $ground
        dict set powerColumns $name $power
    }

    # rows kept in every table
    set keep [list 0.0]
    dict for {name vcc} $vccs {
        lappend keep $vcc [expr {-$vcc}]
    }
    set keep [lsort -real -unique $keep]

    set tables {}
    foreach {keyword columns} [list "GND Clamp" $groundColumns "POWER Clamp" $powerColumns] {
        lappend tables [dict create keyword $keyword rows [shared_rows $grid [by_column $columns $corners] $keep]]
    }
    return $tables
}

# Rows {x typ min max} of an I-V table: at most 100, where any of the three columns bends most
proc ::anvil::extract::shared_rows {grid ordered keep} {
    variable max_iv_rows
    set rowsX [::anvil::tables::bend_points $grid $ordered $max_iv_rows $keep]
    set values [lmap column $ordered {::anvil::tables::resample $grid $column $rowsX}]
    set rows {}
    foreach x $rowsX typ [lindex $values 0] min [lindex $values 1] max [lindex $values 2] {
        lappend rows [list $x $typ $min $max]
    }
    return $rows
}

# Runs of a model at one corner from its index
proc ::anvil::extract::runs_at {index model corner} {
    if {![dict exists $index corners $corner]} {
        ::anvil::fail "$model has no runs at corner $corner"
    }
    return [dict get $index corners $corner]
}

# Trip points of a receiver at every corner from its threshold runs: corner -> {rising falling}
proc ::anvil::extract::corner_trips {index model corners} {
    set trips [dict create]
    dict for {name corner} $corners {
        set runs [runs_at $index $model $name]
        if {![dict exists $runs threshold]} {
            ::anvil::fail "$model has no threshold run at $name"
        }
        dict set trips $name [trip_points [dict get $runs threshold]]
    }
    return $trips
}

# One Input model from its runs
proc ::anvil::extract::input_model {model} {
    set config [model_config $model]
    set index [read_index $model]
    set corners [::anvil::config::corners]

    set curves [dict create]
    set vccs [dict create]
    set capacitances [dict create]
    dict for {name corner} $corners {
        set runs [runs_at $index $model $name]
        dict set vccs $name [vcc $config $corner]
        set curve [iv_curve [dict get $runs iv]]
        dict set curves $name $curve
        dict set capacitances $name [ccomp [dict get $runs ccomp] {*}$curve]
    }
    set trips [corner_trips $index $model $corners]
    lassign [input_thresholds $trips] vinl vinh

    set temperatures [dict create]
    dict for {name corner} $corners {
        dict set temperatures $name [dict get $corner temp]
    }
    return [dict create name $model model_type Input vinl $vinl vinh $vinh \
        c_comp [by_column $capacitances $corners] \
        voltage_range [by_column $vccs $corners] \
        temperature_range [by_column $temperatures $corners] \
        iv [clamp_tables $curves $vccs $corners] \
        trips $trips]
}

# Component of a cell: the pad on its model, or on the cell's [Model Selector] when it has
# several, and supplies as POWER and GND
proc ::anvil::extract::component {cell padModel manufacturer} {
    set pins [pins_of $cell]
    set rows {}
    dict for {port role} $pins {
        switch -- [dict get $role role] {
            pad {
                lappend rows [list $port $port $padModel]
            }
            supply {
                lappend rows [list $port $port [expr {[dict get $role kind] eq "power" ? "POWER" : "GND"}]]
            }
        }
    }
    return [dict create name $cell manufacturer $manufacturer \
        package {r_pkg {0 NA NA} l_pkg {0 NA NA} c_pkg {0 NA NA}} pins $rows]
}

# Words of a model's [Model Selector] row: its Model_type and pad configuration
proc ::anvil::extract::selector_words {config} {
    set words [dict get $config model_type]
    if {[dict exists $config drive]} {
        append words ", drive [dict get $config drive pullup] up and [dict get $config drive pulldown] down, slew [dict get $config slew]"
    }
    if {[dict exists $config receiver]} {
        append words ", input buffer on"
    }
    return $words
}

# Component and selectors of a cell in one file from its models' selector rows {name words}:
# the pad on its one model, on the cell's [Model Selector] when it has several, and no
# component when none is written
proc ::anvil::extract::cell_entries {cell rows selectorName manufacturer} {
    if {[llength $rows] == 0} {
        return {{} {}}
    }
    if {[llength $rows] == 1} {
        return [list [list [component $cell [lindex $rows 0 0] $manufacturer]] {}]
    }
    if {$selectorName eq ""} {
        ::anvil::fail "cell $cell has [llength $rows] models and config/ibis.tcl names no selector for it"
    }
    return [list [list [component $cell $selectorName $manufacturer]] \
        [list [dict create name $selectorName rows $rows]]]
}

# Writes build/ibis/work/FILE and build/ibis/FILE; returns the models left out
proc ::anvil::extract::assemble {file} {
    set config [::anvil::config::load ibis.tcl]
    if {![dict exists $config files $file]} {
        ::anvil::fail "$file is not in config/ibis.tcl"
    }
    set entry [dict get $config files $file]
    set elsewhere [thresholds_elsewhere $config]
    set misses [::anvil::pending::misses [::anvil::pending::read]]

    # a refused model must not leave an older file behind for a check to read
    file delete [file join $::anvil::root build ibis work $file] [file join $::anvil::root build ibis $file]

    set models {}
    set releaseModels {}
    set omitted {}
    set work [dict create components {} selectors {}]
    set release [dict create components {} selectors {}]
    set manufacturer [dict get $config manufacturer]
    dict for {cell names} [dict get $entry components] {
        set selectorName [expr {[dict exists $entry selectors $cell] ? [dict get $entry selectors $cell] : ""}]
        set built {}
        set written {}
        foreach name $names {
            set modelConfig [model_config $name]
            set type [dict get $modelConfig model_type]
            switch -- $type {
                Input {set model [input_model $name]}
                Output - 3-state - I/O {set model [driver_model $name]}
                default {::anvil::fail "model $name: assembling $type models is not built yet"}
            }
            lappend models $model
            set row [list $name [selector_words $modelConfig]]
            lappend built $row
            if {[dict exists $misses $name]} {
                lappend omitted $name
            } else {
                lappend releaseModels $model
                lappend written $row
            }
        }
        foreach {target list} [list work $built release $written] {
            lassign [cell_entries $cell $list $selectorName $manufacturer] components selectors
            dict lappend $target components {*}$components
            dict lappend $target selectors {*}$selectors
        }
    }

    set header [dict create ibis_ver 4.2 file_name $file file_rev [dict get $entry file_rev] \
        date [dict get $entry date] source [dict get $config source]]
    set notes [dict get $config notes]
    dict set header notes [concat $notes [thresholds_notes $models $elsewhere 4.2]]
    set work [dict merge [dict create header $header] $work [dict create models [strip_extras $models]]]
    dict set header notes [concat $notes [thresholds_notes $releaseModels $elsewhere 4.2]]
    set release [dict merge [dict create header $header] $release [dict create models [strip_extras $releaseModels]]]
    ::anvil::ibis::write [file join $::anvil::root build ibis work $file] $work
    ::anvil::ibis::write [file join $::anvil::root build ibis $file] $release
    write_report $file $models $omitted [::anvil::config::corners] $elsewhere
    return $omitted
}

proc ::anvil::extract::strip_extras {models} {
    return [lmap model $models {dict remove $model trips}]
}

# The models' notes of where their thresholds fail, each naming a model of some file
proc ::anvil::extract::thresholds_elsewhere {config} {
    set names {}
    foreach entry [dict values [dict get $config files]] {
        lappend names {*}[concat {*}[dict values [dict get $entry components]]]
    }
    set elsewhere [dict get $config thresholds_elsewhere]
    foreach name [dict keys $elsewhere] {
        if {$name ni $names} {
            ::anvil::fail "config/ibis.tcl: thresholds_elsewhere names $name, which no file holds"
        }
    }
    return $elsewhere
}

# Where config/ibis.tcl says that a model's Vinl and Vinh fail, or nothing
proc ::anvil::extract::thresholds_failure {name elsewhere} {
    if {![dict exists $elsewhere $name]} {
        return ""
    }
    return " At other crossings of its voltage and temperature ranges they fail: [dict get $elsewhere $name]."
}

# Where a model's Vinl and Vinh hold, for its section of the report
proc ::anvil::extract::thresholds_sentence {model elsewhere} {
    set text "Vinl = [dict get $model vinl] V and Vinh = [dict get $model vinh] V hold at the three corners of the file."
    return $text[thresholds_failure [dict get $model name] $elsewhere]
}

# [Notes] lines for each model whose thresholds fail away from the file's corners, wrapped to
# the text column of the IBIS version
proc ::anvil::extract::thresholds_notes {models elsewhere version} {
    package require textutil::adjust
    set width [expr {[::anvil::ibis::limit $version line_width] - $::anvil::ibis::label_width}]
    set lines {}
    foreach model $models {
        set name [dict get $model name]
        set failure [thresholds_failure $name $elsewhere]
        if {$failure ne ""} {
            set text "The Vinl and Vinh of $name hold at the three corners of the file.$failure"
            lappend lines {*}[split [::textutil::adjust::adjust $text -length $width] \n]
        }
    }
    return $lines
}

# Short report of the file: what each model holds and the measurements behind it
proc ::anvil::extract::write_report {file models omitted corners elsewhere} {
    set text "# $file\n\n"
    append text "Written by `anvil assemble $file` at commit [::anvil::git_commit].\n"
    append text "Models left out of the release file: [expr {[llength $omitted] ? [join $omitted {, }] : {none}}].\n"
    set columns {typ 0 min 1 max 2}
    foreach model $models {
        append text "\n## [dict get $model name]\n\n"
        if {[dict get $model model_type] eq "Input"} {
            append text "| corner | C_comp (fF) | rising trip (V) | falling trip (V) |\n|---|---|---|---|\n"
            dict for {name corner} $corners {
                set column [dict get $columns [dict get $corner column]]
                set capacitance [lindex [dict get $model c_comp] $column]
                lassign [dict get $model trips $name] rising falling
                append text "| $name | [format %.1f [expr {$capacitance * 1e15}]] | [format %.3f $rising] | [format %.3f $falling] |\n"
            }
            append text "\n[thresholds_sentence $model $elsewhere]\n"
        } else {
            append text "| corner | C_comp (fF) | rising dV (V) | rising dt (ps) | falling dV (V) | falling dt (ps) |\n|---|---|---|---|---|---|\n"
            set ramp [dict get $model ramp]
            dict for {name corner} $corners {
                set column [dict get $columns [dict get $corner column]]
                append text "| $name | [format %.1f [expr {[lindex [dict get $model c_comp] $column] * 1e15}]] |\
                    [format %.4f [lindex [dict get $ramp dv_r] $column]] | [format %.1f [expr {[lindex [dict get $ramp dt_r] $column] * 1e12}]] |\
                    [format %.4f [lindex [dict get $ramp dv_f] $column]] | [format %.1f [expr {[lindex [dict get $ramp dt_f] $column] * 1e12}]] |\n"
            }
            append text "\n\[Ramp\] is the 20 to 80 percent swing into 50 ohm to the opposite rail. Pulldown plus both\n"
            append text "clamps reproduce the enabled-low sweep, and pullup plus both clamps the enabled-high sweep,\n"
            append text "within 1 percent or 1 uA at every row inside each corner's -Vcc to 2Vcc.\n"
            if {[dict exists $model trips]} {
                append text "\nThe receiver's trip points come from a ramp of the pad up to Vcc and back with the driver disabled.\n\n"
                append text "| corner | rising trip (V) | falling trip (V) |\n|---|---|---|\n"
                dict for {name corner} $corners {
                    lassign [dict get $model trips $name] rising falling
                    append text "| $name | [format %.3f $rising] | [format %.3f $falling] |\n"
                }
                append text "\n[thresholds_sentence $model $elsewhere]\n"
            }
        }
        append text "\n| table | rows | first | last |\n|---|---|---|---|\n"
        foreach table [dict get $model iv] {
            set rows [dict get $table rows]
            append text "| \[[dict get $table keyword]\] | [llength $rows] | [lindex $rows 0 0] V | [lindex $rows end 0] V |\n"
        }
        if {[dict exists $model waveforms]} {
            foreach waveform [dict get $model waveforms] {
                set rows [dict get $waveform rows]
                append text "| \[[dict get $waveform edge] Waveform\] into [dict get $waveform r_fixture] ohm to [dict get $waveform v_fixture] V |\
                    [llength $rows] | [format %.4g [expr {[lindex $rows 0 0] * 1e9}]] ns | [format %.4g [expr {[lindex $rows end 0] * 1e9}]] ns |\n"
            }
        }
    }
    ::anvil::write_text [file join $::anvil::root reports ibis [file rootname $file].md] $text
}
