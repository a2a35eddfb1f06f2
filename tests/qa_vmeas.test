# The Vmeas-crossing rule on hand-made V-t tables.
source [file join [file dirname [info script]] common.tcl]

set scratch [scratch_dir qa_vmeas]

# Findings of the Vmeas-crossing rule alone, as {line corner measured}. The other V-t rules are
# left out, since until they exist each reports that it was not judged.
proc vmeas_findings {path} {
    set result [::anvil::ibis::parse $path [file tail $path]]
    set described {}
    foreach finding [::anvil::qa::model_findings [dict get $result data] [file tail $path]] {
        if {[dict get $finding rule] eq "vmeas_crossing"} {
            lappend described [list [dict get $finding line] [dict get $finding corner] [dict get $finding measured]]
        }
    }
    return $described
}

# An Output model on 3.3, 3.0 and 3.6 V whose pullup and pulldown are 25 ohm in every column, so
# that into 50 ohm the load line ends at 2/3 of the fixture's distance from the enabled rail:
# 2.2 V rising into 50 ohm to 0 V at typ, 1.1 V falling into 50 ohm to 3.3 V. Each table's rows
# are {time value}, the value taken in all three columns.
proc vmeas_case {name tables {spec ""} {drivers {Pulldown Pullup}}} {
    set text "\[IBIS Ver\] 4.2\n\[File Name\] $name\n\[File Rev\] 1\n\[Component\] vmeas\n"
    append text "\[Manufacturer\] Vmeas crossing case\n\[Package\]\nR_pkg 0 NA NA\nL_pkg 0 NA NA\nC_pkg 0 NA NA\n"
    append text "\[Pin\] signal_name model_name\n1 out vmeas\n"
    append text "\[Model\] vmeas\nModel_type Output\nC_comp 1pF 1pF 1pF\n"
    if {$spec ne ""} {
        append text "\[Model Spec\]\n| subparameter typ min max\nVmeas $spec\n"
    }
    append text "\[Voltage Range\] 3.3 3.0 3.6\n"
    foreach keyword $drivers {
        set sign [expr {$keyword eq "Pullup" ? -1 : 1}]
        append text "\[$keyword\]\n"
        foreach x {-3.6 0 7.2} {
            set current [expr {$sign * $x / 25.0}]
            append text "$x $current $current $current\n"
        }
    }
    foreach {edge fixture rows} $tables {
        append text "\[$edge Waveform\]\nR_fixture = 50\nV_fixture = $fixture\n"
        foreach row $rows {
            lassign $row time value
            append text "$time $value $value $value\n"
        }
    }
    append text "\[End\]\n"
    set path [file join $::scratch $name]
    ::anvil::write_text $path $text
    return $path
}

# rising into 50 ohm to 0 V through 1.65 V at 1.0 ns, down to 1.55 V and through again at 1.5 ns
set ring_back {{0 0.0} {1.0n 1.65} {1.1n 1.75} {1.25n 1.55} {1.5n 1.65} {1.6n 1.75} {2n 2.2} {3n 2.2}}

# end point

test qa-vmeas-end-point {the load line meets the enabled driver at 2/3 of the fixture's distance from its rail} -body {
    set model [lindex [dict get [::anvil::ibis::parse [vmeas_case end.ibs {}]] data models] 0]
    set context [::anvil::qa::model_context $model end.ibs]
    lmap {edge corner fixture} {Rising typ 0.0 Falling typ 3.3 Rising min 0.0 Falling max 3.6} {
        lassign [::anvil::qa::state_end_point $model $context $edge $corner 50.0 $fixture] status value
        list $status [format %.6f $value]
    }
} -result {{ok 2.200000} {ok 1.100000} {ok 2.000000} {ok 1.200000}}

# passages

test qa-vmeas-ring-back {the table of the design review passes 1.65 V three times at typ} -body {
    vmeas_findings [vmeas_case ring_back.ibs [list Rising 0 $ring_back]]
} -result {{24 typ {3 passages, rising at 1ns, falling at 1.175ns, rising at 1.5ns, of Vmeas 1.65V (half of Vcc)}}}

test qa-vmeas-clean {a clean rising and falling table raise no finding} -body {
    vmeas_findings [vmeas_case clean.ibs {
        Rising 0 {{0 0.0} {1n 1.1} {2n 2.2} {3n 2.2}}
        Falling 3.3 {{0 3.3} {1n 2.2} {2n 1.1} {3n 1.1}}
    }]
} -result {}

test qa-vmeas-dwell {a dwell that crosses Vmeas inside the band raises no finding} -body {
    vmeas_findings [vmeas_case dwell.ibs {
        Rising 0 {{0 0.0} {1.0n 1.6495} {1.1n 1.6505} {1.2n 1.6495} {1.3n 1.651} {2n 2.2} {3n 2.2}}
    }]
} -result {}

test qa-vmeas-short-of-band {a table that never reaches the far side of the band is no crossing table} -body {
    vmeas_findings [vmeas_case short.ibs {Rising 0 {{0 0.0} {1n 1.6} {2n 1.651} {3n 1.651}}}]
} -result {}

test qa-vmeas-same-side {a table whose end point lies on its own side of Vmeas is not judged, whatever it does} -body {
    # rising into 50 ohm to 3.3 V ends at 3.3 V, and a start at 2.2 V is above Vmeas too
    vmeas_findings [vmeas_case same.ibs {Rising 3.3 {{0 2.2} {1n 1.0} {2n 3.3} {3n 3.3}}}]
} -result {}

# a falling table written as rising

test qa-vmeas-written-as-rising {a falling table under [Rising Waveform] starts at the rising end point, so it is left to the direction rule} -body {
    vmeas_findings [vmeas_case swapped.ibs {Rising 3.3 {{0 3.3} {1n 2.2} {2n 1.1} {3n 1.1}}}]
} -result {}

test qa-vmeas-written-as-rising-no-pullup {without a [Pullup] the last value stands for the end point, and the falling passage is against the edge} -body {
    vmeas_findings [vmeas_case swapped_open.ibs {Rising 3.3 {{0 3.3} {1n 2.2} {2n 1.1} {3n 1.1}}} "" Pulldown]
} -result {{20 typ {1 passage, falling at 1.5ns, of Vmeas 1.65V (half of Vcc), and the last value 1.1V stands for the load-line end point, because the model has no [Pullup] for its enabled-high state}} {20 min {1 passage, falling at 1.636ns, of Vmeas 1.5V (half of Vcc), and the last value 1.1V stands for the load-line end point, because the model has no [Pullup] for its enabled-high state}} {20 max {1 passage, falling at 1.364ns, of Vmeas 1.8V (half of Vcc), and the last value 1.1V stands for the load-line end point, because the model has no [Pullup] for its enabled-high state}}}

# Vmeas of each column

test qa-vmeas-half-vcc {each column takes half its own Vcc, so the ring-back between 1.55 and 1.75 V counts at typ alone} -body {
    lmap finding [vmeas_findings [vmeas_case half.ibs [list Rising 0 $ring_back]]] {lindex $finding 1}
} -result typ

test qa-vmeas-model-spec {[Model Spec] Vmeas of 1.6 V, 1.7 V and NA is taken in each column, NA as the Typ value} -body {
    lmap finding [vmeas_findings [vmeas_case spec.ibs [list Rising 0 $ring_back] "1.6 1.7 NA"]] {
        list [lindex $finding 1] [regexp -inline {of Vmeas \S+ of \[Model Spec\]} [lindex $finding 2]]
    }
} -result {{typ {{of Vmeas 1.6V of [Model Spec]}}} {min {{of Vmeas 1.7V of [Model Spec]}}} {max {{of Vmeas 1.6V of [Model Spec]}}}}

cleanupTests
