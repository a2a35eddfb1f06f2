# CharLib as a peer for the PAD pin capacitance. We write a wrapper whose port list CharLib can
# read and its YAML configuration, both from our netlist and pin roles, run CharLib from its venv
# under build/, and read the capacitance from the Liberty file it writes.

namespace eval ::anvil::ccomp {
    variable venv build/charlib-venv
}

# Wrapper with the ports PAD VDD VSS on one line, because CharLib reads only the first line of a
# .subckt. Supplies at Vcc's voltage are VDD and grounds VSS. The other supplies and the controls
# are sources to VSS inside, and outputs and open ports see 1 Gohm to VSS, as in our own decks.
proc ::anvil::ccomp::wrapper_text {name config corner pins netlist} {
    set supplies [dict get $config supplies]
    set vccQuantity [dict get $supplies [dict get $config vcc]]
    set lines [list "* [dict get $config cell] for CharLib's input-capacitance test, written by anvil ccomp" \
        ".include $netlist" ".subckt $name PAD VDD VSS"]
    set nodes {}
    foreach tie [::anvil::extract::dut_ties $config $corner $pins pad] {
        lassign $tie port net kind value
        if {[string toupper $net] in {PAD VDD VSS} && $kind ne "pad"} {
            ::anvil::fail "the wrapper's port [string toupper $net] would also be the net of $port"
        }
        switch -- $kind {
            pad {
                set net PAD
            }
            supply {
                if {[dict exists $supplies $port] && [dict get $supplies $port] eq $vccQuantity} {
                    set net VDD
                } elseif {[dict exists $supplies $port] && [dict get $supplies $port] eq "0"} {
                    set net VSS
                } else {
                    lappend lines "V_$net $net VSS $value"
                }
            }
            control {
                lappend lines "V_$net $net VSS $value"
            }
            output - open {
                lappend lines "R_$net $net VSS 1e9"
            }
        }
        lappend nodes $net
    }
    lappend lines "Xdut [join $nodes] [dict get $config cell]" ".ends $name"
    return [join $lines \n]\n
}

# A YAML scalar in double quotes
proc ::anvil::ccomp::yaml_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# CharLib's configuration: one cell whose only input is PAD and which has no output, so that the
# input-capacitance test is all that runs. Its capacitance unit stays pF, since PySpice finds no
# prefix for fF and CharLib then writes a unit of "1" and a value of 0.
proc ::anvil::ccomp::charlib_yaml {name vcc temperature wrapperPath modelsPath resultsFolder} {
    set cell [dict get [settings] charlib_cell]
    set q ::anvil::ccomp::yaml_string
    return [join [list \
        "settings:" \
        "  lib_name: [$q $name]" \
        "  results_dir: [$q $resultsFolder]" \
        "  simulator: ngspice-shared" \
        "  temperature: $temperature" \
        "  named_nodes:" \
        "    vdd: {name: VDD, voltage: $vcc}" \
        "    vss: {name: VSS, voltage: 0}" \
        "cells:" \
        "  [string toupper $name]:" \
        "    netlist: [$q $wrapperPath]" \
        "    models: \[[$q $modelsPath]\]" \
        "    inputs: \[PAD\]" \
        "    outputs: \[\]" \
        "    functions: \[\]" \
        "    slews: \[[join [dict get $cell slews] {, }]\]" \
        "    loads: \[[join [dict get $cell loads] {, }]\]"] \n]\n
}

# Writes the wrapper, the models of the corner and the configuration into the folder
proc ::anvil::ccomp::write_charlib_inputs {folder name config corner pins netlist} {
    file delete -force $folder
    file mkdir $folder
    set wrapper [file join $folder wrapper.spice]
    set models [file join $folder models.spice]
    ::anvil::write_text $wrapper [wrapper_text $name $config $corner $pins $netlist]
    ::anvil::write_text $models [::anvil::sim::corner_header $corner]\n
    ::anvil::write_text [file join $folder .spiceinit] [::anvil::sim::spiceinit]
    ::anvil::write_text [file join $folder charlib.yml] [charlib_yaml $name \
        [::anvil::extract::vcc $config $corner] [dict get $corner temp] $wrapper $models [file join $folder results]]
}

# Runs CharLib in the folder with one ngspice thread, its CPU time kept like a run of the pool.
# Returns the path of the Liberty file it wrote.
proc ::anvil::ccomp::run_charlib {folder name} {
    variable venv
    set program [file join $::anvil::root $venv bin charlib]
    if {![file executable $program]} {
        ::anvil::fail "CharLib is not installed: $venv/bin/charlib is missing, and make installs it"
    }
    set script "cd '$folder' || exit 1; OMP_NUM_THREADS=1 '$program' --debug run . > charlib.log 2>&1; status=\$?; times > times.txt; exit \$status"
    set ::anvil::sim::started($folder) [clock milliseconds]
    set status [catch {exec sh -c $script} message]
    set log [file join $folder charlib.log]
    set said [expr {[file exists $log] ? [string trim [::anvil::read_text $log]] : ""}]
    if {$status != 0} {
        ::anvil::fail "CharLib failed: [last_line $said]"
    }
    set problem [::anvil::sim::record_cost [dict create folder $folder]]
    if {$problem ne ""} {
        ::anvil::fail "CharLib's run in $folder: $problem"
    }
    set library [file join $folder results $name.lib]
    if {![file exists $library]} {
        ::anvil::fail "CharLib wrote no $name.lib: [last_line $said]"
    }
    return $library
}

# Last line of CharLib's output, which holds the exception that stopped it
proc ::anvil::ccomp::last_line {text} {
    set lines [lsearch -all -inline -not -exact [split $text \n] ""]
    if {[llength $lines] == 0} {
        return "it printed nothing"
    }
    return [string trim [lindex $lines end]]
}

# Capacitance of a pin in farads from CharLib's Liberty text, in its capacitive_load_unit
proc ::anvil::ccomp::read_capacitance {text cell pin} {
    if {![regexp {capacitive_load_unit\s*:\s*"?1(f|p|n)F"?\s*;} $text -> prefix]} {
        ::anvil::fail "CharLib's Liberty has no capacitive_load_unit of 1fF, 1pF or 1nF"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9} $prefix]
    set cellPattern [string map [list NAME $cell] {\ycell\s*\(\s*"?NAME"?\s*\)\s*\{(.*)}]
    if {![regexp -nocase $cellPattern $text -> inside]} {
        ::anvil::fail "CharLib's Liberty has no cell $cell"
    }
    set pinPattern [string map [list NAME $pin] {\ypin\s*\(\s*"?NAME"?\s*\)\s*\{([^\}]*)\}}]
    if {![regexp $pinPattern $inside -> body]} {
        ::anvil::fail "CharLib's Liberty has no pin $pin in cell $cell"
    }
    if {![regexp -line {^\s*capacitance\s*:\s*(\S+?)\s*;} $body -> value]} {
        ::anvil::fail "CharLib's Liberty gives pin $pin no capacitance"
    }
    if {![string is double -strict $value] || ![regexp {^[0-9.eE+-]+$} $value]} {
        ::anvil::fail "CharLib's Liberty gives pin $pin the capacitance [list $value], not a number"
    }
    if {$value <= 0} {
        ::anvil::fail "CharLib's Liberty gives pin $pin the capacitance $value, not above 0"
    }
    return [expr {$value * $scale}]
}
