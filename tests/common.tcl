# Shared set-up for every suite.
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {error}
source [file join [file dirname [file normalize [info script]]] .. lib anvil.tcl]

set ::cases [file join [file dirname [file normalize [info script]]] cases]

# scratch folders go under build/, which git ignores
set ::scratch [file join $::anvil::root build scratch]
file mkdir $::scratch [file join $::anvil::root build tcltest]
configure -tmpdir [file join $::anvil::root build tcltest]
set ::fixtures [file join [file dirname [file normalize [info script]]] fixtures]

proc scratch_dir {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Runs a script with environment variables set, and puts each back as it was. The variables are
# changed one by one, because after `array unset ::env` Tcl 8.6 hands no later change of the env
# array to child processes.
proc with_environment {changes script} {
    set before {}
    foreach {name value} $changes {
        lappend before $name [expr {[info exists ::env($name)] ? [list 1 $::env($name)] : {0 {}}}]
        set ::env($name) $value
    }
    set status [catch {uplevel 1 $script} result options]
    foreach {name old} $before {
        lassign $old had value
        if {$had} {
            set ::env($name) $value
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Compares two numbers to a relative tolerance
proc near {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-30)}
}

# A case that fails stays in as a listed miss. It passes while it fails and signoff/pending
# lists it as test:NAME, and fails when it passes again, so that its row is removed.
proc listed_miss {name description body expected} {
    set status [catch {uplevel #0 $body} result]
    set passes [expr {$status == 0 && $result eq $expected}]
    set keys [lmap row [::anvil::pending::read] {lindex $row 0}]
    set listed [expr {"test:$name" in $keys}]
    if {!$passes} {
        puts "MISS $name: [string range $result 0 400]"
    }
    set outcome [expr {$passes ? ($listed ? "passes now, remove test:$name from signoff/pending" : "passes, so it is no listed miss")
        : ($listed ? "listed miss" : "fails and signoff/pending does not list test:$name: $result")}]
    test $name "$description (listed miss while it fails)" -body [list return $outcome] -result "listed miss"
}
