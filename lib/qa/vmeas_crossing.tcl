# The Vmeas crossing rule of the validation method (JEDEX 2004 IBIS Workshop, "Common Problems",
# the V-t tables). A V-t table whose edge takes the pad across Vmeas must pass it once, in the
# edge's direction. The passages are the band passages that the playback's crossing error uses,
# so a ring-back across Vmeas is a finding and a dwell inside the band is not.

namespace eval ::anvil::qa::rule {}

# Each column is judged only where its first value and its load-line end point lie on opposite
# sides of Vmeas, and only where it reaches the far side of the band. Vmeas is [Model Spec] Vmeas
# of the column where the model has it, NA taking the Typ value as simulators read it, and half
# the column's Vcc otherwise. [Model] Vmeas, Vmeas_rising and Vmeas_falling are not read. The end
# point is the load-line rule's. Where the load line meets no I-V table, the column's last value
# stands for it.
proc ::anvil::qa::rule::vmeas_crossing {model context} {
    set findings {}
    foreach waveform [::anvil::ibis::get $model waveforms] {
        set direction [string tolower [dict get $waveform edge]]
        set keyword "\[[dict get $waveform edge] Waveform\]"
        set limit "one $direction passage through the band of\
            [format %g [expr {$::anvil::tables::band_half * 1e3}]]mV on either side of Vmeas and none against it"
        foreach corner {typ min max} {

            # column
            lassign [::anvil::qa::wave_points $waveform $corner] status times values
            if {$status ne "ok"} {
                lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] vmeas_crossing \
                    $keyword "not judged: $times" $limit $corner]
                continue
            }

            # Vmeas and the end point
            lassign [::anvil::qa::vmeas_of $model $context $corner] vmeas source
            lassign [::anvil::qa::state_end_point $model $context [dict get $waveform edge] $corner \
                [dict get $waveform r_fixture] [::anvil::qa::fixture_volts $waveform $corner]] status end
            set stand_in ""
            if {$status ne "ok"} {
                set stand_in ", and the last value [::anvil::qa::volts [lindex $values end]] stands for the\
                    load-line end point, because $end"
                set end [lindex $values end]
            }
            set first [lindex $values 0]
            if {($first - $vmeas) * ($end - $vmeas) >= 0} {
                continue
            }

            # far side of the band
            set far [expr {$end > $vmeas ? 1 : -1}]
            set reached 0
            foreach value $values {
                if {$far * ($value - $vmeas) > $::anvil::tables::band_half} {
                    set reached 1
                    break
                }
            }
            if {!$reached} {
                continue
            }

            # passages
            set passages [::anvil::tables::band_passages $times $values $vmeas]
            set along [llength [lsearch -all -index 1 -exact $passages $direction]]
            if {$along == 1 && [llength $passages] == 1} {
                continue
            }
            set listed [lmap passage $passages {
                string cat "[lindex $passage 1] at [::anvil::qa::nanoseconds [lindex $passage 0]]"
            }]
            set counted [expr {[llength $passages] == 0 ? "no passage" : "[llength $passages]\
                [expr {[llength $passages] == 1 ? "passage" : "passages"}], [join $listed {, }]"}]
            lappend findings [::anvil::qa::model_finding $context [dict get $waveform line] vmeas_crossing $keyword \
                "$counted, of Vmeas [::anvil::qa::volts $vmeas] $source$stand_in" $limit $corner]
        }
    }
    return $findings
}

# Vmeas of a column and the words that say where it came from
proc ::anvil::qa::vmeas_of {model context corner} {
    variable corner_columns
    if {[dict exists $model model_spec]} {
        set value [corner_value [dict get $model model_spec] vmeas [dict get $corner_columns $corner]]
        if {$value ne ""} {
            return [list $value "of \[Model Spec\]"]
        }
    }
    list [expr {0.5 * [table_vcc $context Pullup $corner]}] "(half of Vcc)"
}
