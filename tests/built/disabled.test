# The disabled playback of the gpiov2 3-state model that make has just built and signed off: the
# overdrive load is the one that sees its clamp tables. make runs it after signoff, whose typ
# transistor runs it takes up by their keys, so that only the model with scaled clamps is new.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]

set ::work [::anvil::ibis::read [file join $::anvil::root build ibis work sky130_fd_io.ibs]]
set ::bench [file join $::anvil::root build signoff anvil spec playback_gpio typ]
foreach file {header.spice cells.spice} {
    if {![file exists [file join $::bench $file]]} {
        error "$::bench/$file is missing: this test reads signoff's typ playback, so make runs it after signoff"
    }
}

# Worst voltage error per receiver load of the model disabled at typ, with the transistor side as
# signoff's bench has it
proc disabled_errors {model} {
    set config [::anvil::extract::model_config gpiov2_3state]
    set corner [::anvil::config::corner typ]
    set jobs [::anvil::playback::receiver_jobs $model $config $corner typ ".include [file join $::bench header.spice]" \
        [file join $::bench cells.spice] [file join $::bench runs] disabled]
    set figures [::anvil::playback::receiver_figures gpiov2_3state disabled [::anvil::sim::run_all $jobs]]
    set errors [dict create]
    foreach row [dict get $figures rows] {
        set load [dict get $row load]
        set error [dict get $row voltage error_mv]
        if {![dict exists $errors $load] || $error > [dict get $errors $load]} {
            dict set errors $load $error
        }
    }
    return $errors
}

test built-disabled-overdrive-sees-clamps {gpiov2_3state passes its receiver loads at typ, and with clamps scaled by 0.1 misses only on the overdrive load} -body {
    set model [::anvil::playback::find_model $::work gpiov2_3state]
    set clean [disabled_errors $model]
    set tables [lmap table [dict get $model iv] {
        if {[dict get $table keyword] ni {{GND Clamp} {POWER Clamp}}} {
            set table
        } else {
            dict replace $table rows [lmap row [dict get $table rows] {
                list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {expr {0.1 * $value}}]
            }]
        }
    }]
    set scaled [disabled_errors [dict replace $model iv $tables]]
    list [lmap load {r33 line overdrive} {expr {[dict get $clean $load] < 60}}] \
        [lmap load {r33 line overdrive} {expr {[dict get $scaled $load] < 60}}]
} -result {{1 1 1} {1 1 0}}

cleanupTests
