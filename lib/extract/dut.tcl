# The pad instance with its supplies and pin settings, shared by every extraction deck
# and by the transistor side of the playback.

namespace eval ::anvil::extract {}

proc ::anvil::extract::net_name {port} {
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $port _]]
}

# Model configuration from config/pads.tcl, with the supply table. A drive or slew class and an
# input-buffer setting become pin settings from the measured modes in build/netlist/CELL.modes,
# or in CELL.modes of the folder given.
proc ::anvil::extract::model_config {model {modesFolder ""}} {
    set pads [::anvil::config::load pads.tcl]
    if {![dict exists $pads models $model]} {
        ::anvil::fail "model $model is not in config/pads.tcl"
    }
    set config [model_entry [dict get $pads models] $model]
    dict set config name $model
    dict set config supplies [dict get $pads supplies]
    if {[dict exists $config drive] || [dict exists $config slew] || [dict exists $config input_buffer]} {
        if {$modesFolder eq ""} {
            set modesFolder [file join $::anvil::root build netlist]
        }
        set path [file join $modesFolder [dict get $config cell].modes]
        set config [resolve_modes $config $path]
    }
    return $config
}

# Entry of a model, where a model like another takes that model's entry and changes what it names
proc ::anvil::extract::model_entry {models model} {
    set entry [dict get $models $model]
    if {![dict exists $entry like]} {
        return $entry
    }
    set base [dict get $entry like]
    if {![dict exists $models $base] || [dict exists $models $base like]} {
        ::anvil::fail "model $model is like $base, which is no model of config/pads.tcl without a like of its own"
    }
    return [dict merge [dict get $models $base] [dict remove $entry like]]
}

proc ::anvil::extract::pins_of {cell} {
    set path [file join $::anvil::root build netlist $cell.pins]
    if {![file exists $path]} {
        ::anvil::fail "build/netlist/$cell.pins is missing; run anvil netlist $cell first"
    }
    return [::anvil::netlist::read_pins $path]
}

proc ::anvil::extract::supply_voltage {config corner port} {
    set supplies [dict get $config supplies]
    if {![dict exists $supplies $port]} {
        ::anvil::fail "supply $port has no value in config/pads.tcl"
    }
    set quantity [dict get $supplies $port]
    if {$quantity eq "0"} {
        return 0.0
    }
    if {![dict exists $corner $quantity]} {
        ::anvil::fail "supply $port: the corner has no $quantity"
    }
    return [dict get $corner $quantity]
}

# Vcc of the model at a corner
proc ::anvil::extract::vcc {config corner} {
    return [supply_voltage $config $corner [dict get $config vcc]]
}

# Level of a control pin from the supply that the netlist stage found for it
proc ::anvil::extract::control_voltage {config corner pins port value} {
    if {$value == 0} {
        return 0.0
    }
    if {![dict exists $pins $port level]} {
        ::anvil::fail "control $port has no level in the pins file"
    }
    set levels [lsort -unique [lmap supply [dict get $pins $port level] {supply_voltage $config $corner $supply}]]
    if {[llength $levels] != 1} {
        ::anvil::fail "control $port reaches supplies of different voltage: [dict get $pins $port level]"
    }
    return [lindex $levels 0]
}

# How each port of the instance is tied, in the order of the pins file: {port net kind value},
# where kind is supply, pad, output, control or open and value is a supply's voltage or a
# control's level or pwl. sources maps a control port to the value of its source, in place of
# its setting.
proc ::anvil::extract::dut_ties {config corner pins padNet {sources {}}} {
    set cell [dict get $config cell]
    set controls [dict get $config controls]
    dict for {port value} $sources {
        if {![dict exists $pins $port] || [dict get $pins $port role] in {supply pad output}} {
            ::anvil::fail "$port of $cell is not a control input that a source can drive"
        }
    }
    set ties {}
    dict for {port role} $pins {
        set net [net_name $port]
        switch -- [dict get $role role] {
            supply {
                lappend ties [list $port $net supply [supply_voltage $config $corner $port]]
            }
            pad {
                lappend ties [list $port $padNet pad {}]
            }
            output {
                lappend ties [list $port out_$net output {}]
            }
            default {
                if {[dict exists $sources $port]} {
                    lappend ties [list $port $net control [dict get $sources $port]]
                } elseif {[dict exists $controls $port]} {
                    lappend ties [list $port $net control [control_voltage $config $corner $pins $port [dict get $controls $port]]]
                } elseif {[dict exists [dict get $config supplies] $port]} {
                    # a supply port that no device bulk reaches is still tied to its rail
                    lappend ties [list $port $net supply [supply_voltage $config $corner $port]]
                } else {
                    lappend ties [list $port $net open {}]
                }
            }
        }
    }
    dict for {port value} $controls {
        if {![dict exists $pins $port]} {
            ::anvil::fail "config/pads.tcl sets $port, which $cell does not have"
        }
        if {[dict get $pins $port role] in {supply pad output}} {
            ::anvil::fail "config/pads.tcl sets $port, which is a [dict get $pins $port role] of $cell"
        }
    }
    return $ties
}

# SPICE lines of the instance: supplies, controls, the pad net and open ports. Each supply
# source is named V_<net> so that its current can be saved, and outputs and open ports see
# 1 Gohm to ground.
proc ::anvil::extract::dut_lines {config corner pins padNet {sources {}}} {
    set lines {}
    set nodes {}
    foreach tie [dut_ties $config $corner $pins $padNet $sources] {
        lassign $tie port net kind value
        switch -- $kind {
            supply - control {lappend lines "V_$net $net 0 $value"}
            output - open {lappend lines "R_$net $net 0 1e9"}
        }
        lappend nodes $net
    }
    lappend lines "Xdut [join $nodes] [dict get $config cell]"
    return [join $lines \n]
}
