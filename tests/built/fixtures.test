# Tests of what make has just built; make runs them after check, before signoff.
source [file join [file dirname [file normalize [info script]]] .. common.tcl]

set ::work [::anvil::ibis::read [file join $::anvil::root build ibis work sky130_fd_io.ibs]]

# the Ku and Kd solve: the behavioral model on its own V-t fixtures against the tables
foreach column {typ min max} {
    test built-own-fixtures-$column "gpiov2_output reproduces its own four 50 ohm fixtures within 10 mV at $column" -body {
        set model [::anvil::playback::find_model $::work gpiov2_output]
        set misses {}
        foreach result [::anvil::playback::own_fixture_errors $model $column [scratch_dir built-fixtures-$column]] {
            lassign $result edge fixture error at
            if {$error > 10.0} {
                lappend misses [format "%s into 50 ohm to %g V: %.2f mV at %.3f ns" $edge $fixture $error [expr {$at * 1e9}]]
            }
        }
        set misses
    } -result {}
}

cleanupTests
