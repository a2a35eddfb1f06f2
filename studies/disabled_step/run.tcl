# Time step of the disabled playback: tclsh studies/disabled_step/run.tcl MODEL CORNER
# The model's disabled runs are played with the bench's longest step and again with the
# playback's 5 ps step, and the figures of both are compared with each other.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib anvil.tcl]

namespace eval ::disabled_step {
    variable ibis_file build/ibis/work/sky130_fd_io.ibs
}

proc ::disabled_step::commit {} {
    set commit [exec git -C $::anvil::root rev-parse --short=12 HEAD]
    if {[exec git -C $::anvil::root status --porcelain --untracked-files=no] ne ""} {
        append commit " with local changes"
    }
    return $commit
}

# Finished disabled runs of the model with the given longest step
proc ::disabled_step::play {model config corner base maxStep} {
    rename ::anvil::playback::settings ::disabled_step::bench_settings
    proc ::anvil::playback::settings {} [list return [dict replace [::disabled_step::bench_settings] disabled_step $maxStep]]
    set status [catch {
        set jobs [::anvil::playback::receiver_jobs $model $config $corner [dict get $corner column] \
            [::anvil::sim::corner_header $corner] \
            [file join $::anvil::root build netlist [dict get $config cell].spice] $base disabled]
        ::anvil::sim::run_all $jobs
    } result options]
    rename ::anvil::playback::settings {}
    rename ::disabled_step::bench_settings ::anvil::playback::settings
    return -options $options $result
}

proc ::disabled_step::pad_wave {done load side} {
    foreach job $done {
        set meta [dict get $job meta]
        if {[dict get $meta load] eq $load && [dict get $meta side] eq $side} {
            set data [dict get $job data]
            return [list [::anvil::sim::column $data time] [::anvil::sim::column $data v(pad)]]
        }
    }
    ::anvil::fail "no $side run on the $load load"
}

proc ::disabled_step::main {modelName cornerName} {
    variable ibis_file
    set corner [::anvil::config::corner $cornerName]
    set config [::anvil::extract::model_config $modelName]
    set model [::anvil::playback::find_model [::anvil::ibis::read [file join $::anvil::root $ibis_file]] $modelName]
    set settings [::anvil::playback::settings]
    set base [file join $::anvil::root build study disabled_step $cornerName]

    set steps [list [dict get $settings disabled_step] [dict get $settings step]]
    set figures {}
    set runs {}
    foreach step $steps {
        set done [play $model $config $corner [file join $base [format %g $step]] $step]
        lappend runs $done
        lappend figures [::anvil::playback::receiver_figures $modelName disabled $done]
    }

    # rows per load and edge: both steps' figures, and the transistor runs against each other
    set text "# Time step of the disabled playback\n\n"
    append text "Made by `tclsh studies/disabled_step/run.tcl $modelName $cornerName` at commit [commit].\n"
    append text "The disabled runs of $modelName on the receiver loads at the $cornerName corner were played with\n"
    append text "the bench's longest step of [format %g [expr {[lindex $steps 0] * 1e12}]] ps and again with\n"
    append text "[format %g [expr {[lindex $steps 1] * 1e12}]] ps. The last column compares the two transistor runs.\n\n"
    append text "| load | edge | ratio, [format %g [expr {[lindex $steps 0] * 1e12}]] ps | ratio, [format %g [expr {[lindex $steps 1] * 1e12}]] ps |\
        error (mV), [format %g [expr {[lindex $steps 0] * 1e12}]] ps | error (mV), [format %g [expr {[lindex $steps 1] * 1e12}]] ps | transistor runs apart (mV) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    set edges [dict get $settings source_edges]
    foreach coarse [dict get [lindex $figures 0] rows] fine [dict get [lindex $figures 1] rows] {
        set load [dict get $coarse load]
        set edge [dict get $coarse edge]
        lassign [expr {$edge eq "rising" ? [list [dict get $edges rise] [dict get $edges fall]] : [list [dict get $edges fall] [dict get $edges end]]}] start stop
        set apart [::anvil::playback::voltage_error [pad_wave [lindex $runs 1] $load transistor] \
            [pad_wave [lindex $runs 0] $load transistor] $start $stop [dict get $settings sample]]
        append text "| $load | $edge | [format %.3f [dict get $coarse crossing ratio]] | [format %.3f [dict get $fine crossing ratio]] |\
            [format %.2f [dict get $coarse voltage error_mv]] | [format %.2f [dict get $fine voltage error_mv]] | [format %.2f [dict get $apart error_mv]] |\n"
    }
    ::anvil::write_text [file join $base report.md] $text
    puts -nonewline $text
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh studies/disabled_step/run.tcl MODEL CORNER"
    exit 1
}
if {[catch {::disabled_step::main {*}$argv} message]} {
    puts stderr "disabled_step: $message"
    exit 1
}
