# IBIS model to ngspice behavioral netlist. Each I-V table becomes a B-source with a pwl()
# of its own voltage, the POWER clamp on Vcc - V, and C_comp sits across the pad. The
# tables are taken as written in the file, one column per corner.

namespace eval ::anvil::playback {}

proc ::anvil::playback::column_index {column} {
    set index [lsearch -exact {typ min max} $column]
    if {$index < 0} {
        ::anvil::fail "unknown IBIS column $column"
    }
    return [expr {$index + 1}]
}

# Value of a typ/min/max triple, NA falling back to typ as IBIS reads it
proc ::anvil::playback::pick {values column} {
    set value [lindex $values [expr {[column_index $column] - 1}]]
    if {$value eq "NA"} {
        set value [lindex $values 0]
    }
    if {![string is double -strict $value]} {
        ::anvil::fail "value [list $value] is not a number"
    }
    return $value
}

proc ::anvil::playback::find_model {ibis name} {
    foreach model [dict get $ibis models] {
        if {[dict get $model name] eq $name} {
            return $model
        }
    }
    ::anvil::fail "the IBIS file has no model $name"
}

# Model names that the component of a cell uses, through its [Model Selector] where a pin names one
proc ::anvil::playback::cell_models {ibis cell} {
    set selectors [dict create]
    if {[dict exists $ibis selectors]} {
        foreach selector [dict get $ibis selectors] {
            dict set selectors [dict get $selector name] [lmap row [dict get $selector rows] {lindex $row 0}]
        }
    }
    foreach component [dict get $ibis components] {
        if {[dict get $component name] ne $cell} {
            continue
        }
        set names {}
        foreach pin [dict get $component pins] {
            set model [lindex $pin 2]
            if {$model in {POWER GND NC}} {
                continue
            }
            set choices [expr {[dict exists $selectors $model] ? [dict get $selectors $model] : [list $model]}]
            foreach choice $choices {
                if {$choice ni $names} {
                    lappend names $choice
                }
            }
        }
        return $names
    }
    return {}
}

proc ::anvil::playback::pwl_lines {name nodes control rows column} {
    set index [column_index $column]
    set pairs {}
    foreach row $rows {
        set value [lindex $row $index]
        if {$value eq "NA"} {
            ::anvil::fail "$name: NA in the $column column of a table row"
        }
        lappend pairs "[format %.9g [lindex $row 0]], [format %.9g $value]"
    }
    set lines [list "$name $nodes I = pwl($control," {*}[continuation_lines $pairs {, } ,]]
    lset lines end "[string range [lindex $lines end] 0 end-1])"
    return $lines
}

# Items four to a continuation line, each line ending in suffix
proc ::anvil::playback::continuation_lines {items separator suffix} {
    set lines {}
    for {set k 0} {$k < [llength $items]} {incr k 4} {
        lappend lines "+ [join [lrange $items $k [expr {$k + 3}]] $separator]$suffix"
    }
    return $lines
}

# Behavioral lines of a receiving model on the pad net, with its own Vcc source. A disabled
# driver keeps only its clamps and C_comp, its pullup and pulldown being off.
proc ::anvil::playback::receiver_lines {model column {disabled 0}} {
    set vcc [pick [dict get $model voltage_range] $column]
    set lines [list "V_vcc vcc 0 $vcc"]
    set tables [dict create]
    foreach table [dict get $model iv] {
        if {$disabled && [dict get $table keyword] in {Pulldown Pullup}} {
            continue
        }
        dict set tables [dict get $table keyword] [dict get $table rows]
    }
    foreach keyword [dict keys $tables] {
        if {$keyword ni {{GND Clamp} {POWER Clamp}}} {
            ::anvil::fail "[dict get $model name]: a receiver has no $keyword table"
        }
    }
    if {[dict exists $tables {GND Clamp}]} {
        lappend lines {*}[pwl_lines B_gnd_clamp "pad 0" "v(pad)" [dict get $tables {GND Clamp}] $column]
    }
    if {[dict exists $tables {POWER Clamp}]} {
        lappend lines {*}[pwl_lines B_power_clamp "pad vcc" "v(vcc,pad)" [dict get $tables {POWER Clamp}] $column]
    }
    lappend lines "C_comp pad 0 [format %.9g [pick [dict get $model c_comp] $column]]"
    return [list $vcc [join $lines \n]]
}
