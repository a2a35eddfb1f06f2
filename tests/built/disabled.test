# The disabled playback of the gpiov2 3-state model that make has just built: the overdrive load
# is the one that sees its clamp tables.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]

set ::work [::anvil::ibis::read [file join $::anvil::root build ibis work sky130_fd_io.ibs]]

# Worst voltage error per receiver load of the model disabled at typ
proc disabled_errors {model folder} {
    set config [::anvil::extract::model_config gpiov2_3state]
    set corner [::anvil::config::corner typ]
    set netlist [file join $::anvil::root build netlist sky130_fd_io__top_gpiov2.spice]
    set jobs [::anvil::playback::receiver_jobs $model $config $corner typ [::anvil::sim::corner_header $corner] \
        $netlist $folder disabled]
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
    set folder [scratch_dir built-disabled]
    set model [::anvil::playback::find_model $::work gpiov2_3state]
    set clean [disabled_errors $model $folder]
    set tables [lmap table [dict get $model iv] {
        if {[dict get $table keyword] ni {{GND Clamp} {POWER Clamp}}} {
            set table
        } else {
            dict replace $table rows [lmap row [dict get $table rows] {
                list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {expr {0.1 * $value}}]
            }]
        }
    }]
    set scaled [disabled_errors [dict replace $model iv $tables] $folder]
    list [lmap load {r33 line overdrive} {expr {[dict get $clean $load] < 60}}] \
        [lmap load {r33 line overdrive} {expr {[dict get $scaled $load] < 60}}]
} -result {{1 1 1} {1 1 0}}

cleanupTests
