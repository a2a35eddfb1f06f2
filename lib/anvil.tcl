# Loads every ANVIL library file in dependency order.
package require Tcl 8.6

namespace eval ::anvil {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

foreach group {util ibis tables netlist sim extract qa playback ccomp} {
    foreach path [lsort [glob -nocomplain -directory [file join $::anvil::root lib $group] *.tcl]] {
        source $path
    }
}
