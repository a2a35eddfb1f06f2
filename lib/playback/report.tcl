# The playback report of one corner, reports/playback/CORNER.md.

namespace eval ::anvil::playback {}

proc ::anvil::playback::made_by {command} {
    set commit [::anvil::git_commit]
    # reports are outputs of the same make, so their own changes do not count
    if {$commit ne "uncommitted" && ![catch {exec git -C $::anvil::root status --porcelain --untracked-files=no -- . :!reports} changes] && $changes ne ""} {
        append commit " with local changes"
    }
    return "Made by `$command` at commit $commit."
}

# Table, worst figures and error histogram of one part of a model
proc ::anvil::playback::part_text {result edges} {
    set text "\n| load | edge | point | transistor crossing (ps) | model crossing (ps) | bound (ps) | ratio | voltage error (mV) | at (ns) | passage |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    set all {}
    foreach row [dict get $result rows] {
        set crossing [dict get $row crossing]
        set voltage [dict get $row voltage]
        set point [expr {[dict exists $row point] ? [dict get $row point] : "pad"}]
        set passage [expr {$crossing eq "" ? "" : [dict get $crossing passage]}]
        if {$crossing eq ""} {
            set crossingText "not measured | | | |"
        } else {
            set crossingText "[format %.1f [expr {[dict get $crossing transistor] * 1e12}]] |\
                [format %.1f [expr {[dict get $crossing behavioral] * 1e12}]] | [format %.1f [expr {[dict get $crossing bound] * 1e12}]] |\
                [format %.3f [dict get $crossing ratio]] |"
        }
        append text "| [dict get $row load] | [dict get $row edge] | $point | $crossingText\
            [format %.2f [dict get $voltage error_mv]] | [format %.3f [expr {[dict get $voltage time] * 1e9}]] | $passage |\n"
        lappend all {*}[dict get $voltage differences]
    }
    set ratio [dict get $result crossing_ratio]
    append text "\nWorst over loads and edges: crossing ratio [expr {$ratio eq "" ? "not measured" : [format %.3f $ratio]}],\
        voltage error [format %.2f [dict get $result voltage_error_mv]] mV.\n"
    append text "\nError histogram, samples of |transistor - model| over all loads and edges:\n\n"
    set labels {}
    set previous 0
    foreach edge $edges {
        lappend labels "$previous to $edge mV"
        set previous $edge
    }
    lappend labels "$previous mV or more"
    append text "| [join $labels { | }] |\n"
    append text "|[string repeat ---| [llength $labels]]\n"
    append text "| [join [histogram $all $edges] { | }] |\n"
    return $text
}

proc ::anvil::playback::report_text {cornerName cell figures released command} {
    set settings [settings]
    set edges [dict get $settings histogram_bins]
    set text "# Playback of $cell at the $cornerName corner\n\n"
    append text "[made_by $command]\n"
    append text "The same source or input edge drove the transistor pad and the behavioral model on each load,\n"
    append text "and the voltages were compared every [format %g [expr {[dict get $settings sample] * 1e12}]] ps from the start of each edge.\n"
    append text "A crossing ratio is the Vmeas crossing error over the larger of 5 percent of the transistor's time and 2 ps.\n"
    append text "A crossing counts only where the waveform passes from one side of the band of 1 mV around Vmeas to the other,\n"
    append text "at the last time at Vmeas before it leaves the band. The first passages of the two waveforms are compared,\n"
    append text "and so are the last, and the passage column names the pair with the larger ratio (only where each passes once).\n"
    dict for {model result} $figures {
        set status [expr {$model in $released ? "in the release file" : "left out of the release file"}]
        append text "\n## $model ($status)\n"
        set parts [dict get $result parts]
        dict for {part own} $parts {
            if {[dict size $parts] > 1} {
                append text "\n### [dict get {driver "Driver, on the driver loads" disabled "Driver disabled, on the receiver loads"} $part]\n"
            }
            append text [part_text $own $edges]
        }
        if {[dict size $parts] > 1} {
            set ratio [dict get $result crossing_ratio]
            append text "\nWorst over both parts: crossing ratio [expr {$ratio eq "" ? "not measured" : [format %.3f $ratio]}],\
                voltage error [format %.2f [dict get $result voltage_error_mv]] mV.\n"
        }
    }
    return $text
}
