# Prints what the last build cost per stage, as reports/ci_budget.md gives it: tclsh scripts/ci_budget.tcl ?BUILD?

source [file join [file dirname [file dirname [file normalize [info script]]]] lib anvil.tcl]

set build [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $::anvil::root build]}]
if {[catch {
    puts "host: [::anvil::cost::processor], [::anvil::sim::cores] cores in the affinity mask"
    puts [::anvil::cost::table [::anvil::cost::stage_rows $build]]
} message]} {
    puts stderr "ci_budget: $message"
    exit 1
}
