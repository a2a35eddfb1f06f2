# Each model's C_comp against CharLib's PAD pin capacitance, with our admittance runs beside
# them, the bound of the comparison, and its report.

namespace eval ::anvil::ccomp {}

# Pad voltage at the operating point of an admittance run, from its bias.txt
proc ::anvil::ccomp::read_bias {folder} {
    set path [file join $folder bias.txt]
    set values [::anvil::sim::column [::anvil::sim::read_data $path 1] pad_bias]
    if {[llength $values] != 1} {
        ::anvil::fail "$path holds [llength $values] pad_bias values, not one"
    }
    return [lindex $values 0]
}

# The pin settings under which a model's C_comp is taken: a driver's are those of its disabled state
proc ::anvil::ccomp::ccomp_config {model} {
    set config [::anvil::extract::model_config $model]
    if {[dict get $config model_type] ne "Input"} {
        set config [::anvil::extract::state_config $config disabled]
    }
    return $config
}

# Runs and measures the comparison of each model. A model whose CharLib run fails keeps
# CharLib's message in place of its value.
proc ::anvil::ccomp::compare {ibisPath models} {
    set settings [settings]
    set corner [::anvil::config::corner [dict get $settings corner]]
    set column [dict get $corner column]
    set ibis [::anvil::ibis::read $ibisPath]

    # admittance runs of every model at once
    set arrangements [list charlib {*}[dict get $settings ramp_shares]]
    set jobs {}
    set inputs [dict create]
    foreach model $models {
        set config [ccomp_config $model]
        set cell [dict get $config cell]
        set pins [::anvil::extract::pins_of $cell]
        set netlist [::anvil::extract::netlist_copy $cell]
        dict set inputs $model [list $config $pins $netlist]
        foreach arrangement $arrangements {
            lappend jobs [ac_job $config $corner $netlist $pins [::anvil::extract::runs_base] $arrangement]
        }
    }
    set finished [::anvil::sim::run_all $jobs]

    set results {}
    foreach model $models {
        lassign [dict get $inputs $model] config pins netlist
        set values [dict get [::anvil::playback::find_model $ibis $model] c_comp]
        set result [dict create model $model column $column c_comp [::anvil::playback::pick $values $column] \
            columns [lmap name {typ min max} {::anvil::playback::pick $values $name}]]
        foreach arrangement $arrangements {
            set job [lindex $finished 0]
            set finished [lrange $finished 1 end]
            dict set result runs $arrangement [dict create points [admittance_points [dict get $job data]] \
                bias [read_bias [dict get $job folder]]]
        }

        # CharLib in a folder of the model's own
        set name anvil_ccomp_$model
        set folder [file join $::anvil::root build ccomp $model]
        write_charlib_inputs $folder $name $config $corner $pins $netlist
        if {[catch {read_capacitance [::anvil::read_text [run_charlib $folder $name]] [string toupper $name] PAD} value]} {
            dict set result charlib_error $value
        } else {
            dict set result charlib $value
        }
        lappend results [judge $result $settings]
    }
    return $results
}

# Time from the start of our C_comp ramp to the start of the span that it averages over
proc ::anvil::ccomp::span_start {} {
    expr {[lindex $::anvil::extract::ccomp_span 0] * $::anvil::extract::ccomp_ramp}
}

# Figures and verdict of one model's comparison: CharLib against our own fit over its band, and
# our C_comp against the step window of the runs at the ramp's voltages
proc ::anvil::ccomp::judge {result settings} {
    set charlib [dict get $settings charlib]
    set fit [band_fit [dict get $result runs charlib points] [dict get $charlib start] [dict get $charlib stop]]
    set cComp [dict get $result c_comp]
    dict set result fit $fit
    dict set result predicted_ratio [expr {$fit / $cComp}]
    set lowBandFit [band_fit [dict get $result runs charlib points] {*}[dict get $settings low_band]]
    dict set result band_part [expr {$fit / $lowBandFit}]
    dict set result bias_part [expr {$lowBandFit / $cComp}]
    dict set result bound_percent [dict get $settings bound_percent]
    set runs [lmap share [dict get $settings ramp_shares] {dict get $result runs $share points}]
    lassign [step_window $runs [span_start]] low high
    dict set result window [list $low $high]
    dict set result window_verdict [expr {$cComp >= $low && $cComp <= $high ? "pass" : "miss"}]
    if {[dict exists $result charlib_error]} {
        dict set result charlib_verdict miss
    } else {
        set value [dict get $result charlib]
        dict set result ratio [expr {$value / $cComp}]
        set deviation [expr {100.0 * ($value / $fit - 1)}]
        dict set result deviation_percent $deviation
        dict set result charlib_verdict [expr {abs($deviation) <= [dict get $settings bound_percent] ? "pass" : "miss"}]
    }
    dict set result verdict [expr {"miss" in [list [dict get $result charlib_verdict] [dict get $result window_verdict]] ? "miss" : "pass"}]
    return $result
}

proc ::anvil::ccomp::femto {value} {
    format %.1f [expr {$value * 1e15}]
}

# One line a model for the command's output
proc ::anvil::ccomp::result_line {result} {
    set model [dict get $result model]
    lassign [dict get $result window] low high
    set window [format "C_comp %s fF in the step window %s to %s fF: %s" [femto [dict get $result c_comp]] \
        [femto $low] [femto $high] [dict get $result window_verdict]]
    if {[dict exists $result charlib_error]} {
        set peer "CharLib gave no value ([dict get $result charlib_error]): miss"
    } else {
        set peer [format "CharLib %s fF (ratio %.3f), own fit over its band %s fF, %+.2f percent from it, bound %s percent: %s" \
            [femto [dict get $result charlib]] [dict get $result ratio] [femto [dict get $result fit]] \
            [dict get $result deviation_percent] [dict get $result bound_percent] [dict get $result charlib_verdict]]
    }
    return "$model [dict get $result column]: $window. $peer"
}

# Problems of the comparison against signoff/pending: a model that misses must be named in the
# row ccomp:charlib, which must not stand when every model passes nor name a model that passes
proc ::anvil::ccomp::listed_problems {results rows} {
    set reason ""
    set listed 0
    foreach row $rows {
        if {[lindex $row 0] eq "ccomp:charlib"} {
            set reason [lindex $row 1]
            set listed 1
        }
    }
    set problems {}
    set misses 0
    foreach result $results {
        set model [dict get $result model]
        set named [regexp "(^|\[^A-Za-z0-9_\])$model\(\[^A-Za-z0-9_\]|$)" $reason]
        if {[dict get $result verdict] eq "miss"} {
            incr misses
            if {!$named} {
                lappend problems "$model misses and the row ccomp:charlib does not name it"
            }
        } elseif {$named} {
            lappend problems "$model passes and the row ccomp:charlib still names it"
        }
    }
    if {$listed && $misses == 0} {
        lappend problems "every model passes and the row ccomp:charlib still stands"
    }
    return $problems
}

# The report of the comparison, reports/ccomp.md
proc ::anvil::ccomp::report_text {results madeBy} {
    set settings [settings]
    set charlib [dict get $settings charlib]
    set text "# C_comp against CharLib\n\nWritten by `$madeBy` at commit [::anvil::git_commit].\n\n"
    append text "| model | corner | C_comp (fF) | step window (fF) | CharLib (fF) | ratio | own fit (fF) | predicted ratio | CharLib from own fit | verdict |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach result $results {
        lassign [dict get $result window] low high
        set row [list [dict get $result model] [dict get $result column] [femto [dict get $result c_comp]] "[femto $low] to [femto $high]"]
        if {[dict exists $result charlib_error]} {
            lappend row "not measured" ""
        } else {
            lappend row [femto [dict get $result charlib]] [format %.3f [dict get $result ratio]]
        }
        lappend row [femto [dict get $result fit]] [format %.3f [dict get $result predicted_ratio]]
        lappend row [expr {[dict exists $result deviation_percent] ? [format "%+.2f percent" [dict get $result deviation_percent]] : ""}]
        lappend row [dict get $result verdict]
        append text "| [join $row { | }] |\n"
    }
    foreach result $results {
        if {[dict exists $result charlib_error]} {
            append text "\nCharLib did not measure [dict get $result model]: [dict get $result charlib_error]\n"
        }
    }
    set shares [dict get $settings ramp_shares]
    append text "\nC_comp is the step response of the disabled pad to a [format %g [expr {$::anvil::extract::ccomp_ramp * 1e9}]] ns\
        ramp from 0 V to Vcc, averaged from [join $::anvil::extract::ccomp_span { to }] of the ramp. Our .ac runs hold the\
        pad at [join $shares {, }] of Vcc. The step window runs from the least Im(Y) / 2 pi f of those runs at\
        [frequency_words [format %.3g [expr {1 / (2 * acos(-1) * [span_start])}]]], the frequency 1 / 2 pi t of the\
        span's start, to the greatest at [frequency_words [dict get $charlib start]], and a step response of\
        capacitors and resistors lies inside it. CharLib drives PAD with\
        [format %g [expr {[dict get $charlib current] * 1e6}]] uA AC beside\
        [format %g [expr {[dict get $charlib resistance] / 1e9}]] Gohm to ground and fits a straight line to\
        |Y| / 2 pi against frequency from [frequency_words [dict get $charlib start]] to\
        [frequency_words [dict get $charlib stop]]. The own fit is that line on our own .ac run of the same\
        netlist with CharLib's source, and the predicted ratio is the own fit over C_comp. A model passes where\
        C_comp lies in the step window and CharLib's value within [dict get $settings bound_percent] percent of the\
        own fit.\n"
    foreach result $results {
        append text [model_section $result $settings]
    }
    return $text
}

proc ::anvil::ccomp::frequency_words {frequency} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {$frequency >= $scale} {
            return "[format %g [expr {$frequency / $scale}]] $unit"
        }
    }
    return "$frequency Hz"
}

proc ::anvil::ccomp::model_section {result settings} {
    set charlib [dict get $settings charlib]
    set shares [dict get $settings ramp_shares]
    set charlibPoints [dict get $result runs charlib points]
    set text "\n## [dict get $result model]\n\n"
    append text "C_comp of the IBIS file is [join [lmap name {typ min max} value [dict get $result columns] {
        string cat "[femto $value] fF at $name"}] {, }]. Under CharLib's source the pad rests at\
        [format %.3f [dict get $result runs charlib bias]] V.\n\n"

    # line fits by band
    set middle [lsearch -exact -real $shares 0.5]
    append text "| band | line fit at CharLib's bias (fF) |"
    if {$middle >= 0} {
        append text " line fit at Vcc/2 (fF) |\n|---|---|---|\n"
    } else {
        append text "\n|---|---|\n"
    }
    foreach band [dict get $settings bands] {
        lassign $band low high
        append text "| [frequency_words $low] to [frequency_words $high] | [femto [band_fit $charlibPoints $low $high]] |"
        if {$middle >= 0} {
            append text " [femto [band_fit [dict get $result runs [lindex $shares $middle] points] $low $high]] |"
        }
        append text \n
    }

    # Im(Y) / 2 pi f by decade and bias
    append text "\n| frequency | Im(Y) / 2 pi f at CharLib's bias (fF) |"
    foreach share $shares {
        append text " at [format %.3f [dict get $result runs $share bias]] V |"
    }
    append text "\n|[string repeat ---| [expr {[llength $shares] + 2}]]\n"
    for {set f [dict get $charlib start]} {$f <= [dict get $charlib stop] * (1 + 1e-9)} {set f [expr {$f * 10}]} {
        append text "| [frequency_words $f] | [femto [capacitance_at $charlibPoints $f]] |"
        foreach share $shares {
            append text " [femto [capacitance_at [dict get $result runs $share points] $f]] |"
        }
        append text \n
    }
    if {$middle >= 0} {
        append text "\n[frequency_sentence {At Vcc/2} [dict get $result runs [lindex $shares $middle] points] [dict get $result c_comp] {our C_comp}]"
    }
    if {[dict exists $result charlib]} {
        append text " [frequency_sentence {At CharLib's bias} $charlibPoints [dict get $result charlib] {CharLib's value}]"
    }
    lassign [dict get $settings low_band] low high
    append text "\n\nOur own fit over CharLib's band is [format %.3f [dict get $result predicted_ratio]] of our C_comp.\
        CharLib's band accounts for [format %.3f [dict get $result band_part]] of it, the fit over its band over the\
        fit from [frequency_words $low] to [frequency_words $high] at CharLib's bias. The bias and the ramp account for\
        [format %.3f [dict get $result bias_part]], the fit from [frequency_words $low] to [frequency_words $high] at\
        CharLib's bias over our C_comp."
    return $text\n
}

# Where Im(Y) / 2 pi f of a run falls to a value, in a sentence
proc ::anvil::ccomp::frequency_sentence {where points value name} {
    set frequency [frequency_of $points $value]
    switch -- $frequency {
        below {return "$where, Im(Y) / 2 pi f lies below $name from the first frequency on."}
        above {return "$where, Im(Y) / 2 pi f stays above $name at every frequency of the run."}
        default {return "$where, Im(Y) / 2 pi f falls to $name at [frequency_words [format %.3g $frequency]]."}
    }
}
