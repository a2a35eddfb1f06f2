# IBIS writer. It writes the version that the dict declares, 1.1 to 4.2, in one canonical layout,
# so that the text depends only on the dict and a write, read, write cycle gives the same bytes.
# A dict that would break a rule or limit of that version is refused, never written in part.

namespace eval ::anvil::ibis {
    # first column of every line that carries values
    variable label_width 21
    variable column_width 16

    # [Ramp] ratios are wider, so that row has its own narrower label column
    variable ramp_label_width 12
    variable ramp_width 21

    # the version and width being written
    variable out
    array set out {}

    variable iv_keywords {Pulldown Pullup {GND Clamp} {POWER Clamp}}

    # order of the keywords written in each section, after its subparameters
    variable section_order {
        component {manufacturer package pin package_model alternate_package_models pin_mapping
                   diff_pin series_pin_mapping series_switch_groups node_declarations circuit_call}
        model {temperature_range voltage_range pullup_reference pulldown_reference
               power_clamp_reference gnd_clamp_reference external_reference ttgnd ttpower rgnd
               rpower rac cac r_series l_series rl_series c_series lc_series rc_series model_spec
               receiver_thresholds add_submodel driver_schedule series_current series_mosfet on off
               iv ramp waveforms external_model}
        submodel {submodel_spec iv ramp waveforms gnd_pulse_table power_pulse_table}
        switch {r_series l_series rl_series c_series lc_series rc_series series_current series_mosfet}
        package {manufacturer oem description number_of_sections number_of_pins pin_numbers model_data}
        board {manufacturer number_of_pins pin_list path_description reference_designator_map}
        test_data {rising_waveform_near falling_waveform_near rising_waveform_far falling_waveform_far
                   diff_rising_waveform_near diff_falling_waveform_near diff_rising_waveform_far
                   diff_falling_waveform_far}
        test_load {}
        circuit {}
        selector {}
    }

    # top-level sections in the order written
    variable file_order {
        components component selectors selector models model submodels submodel
        test_data test_data test_loads test_load circuits circuit packages package boards board
    }
}

proc ::anvil::ibis::write {path data} {
    ::anvil::write_text $path [render $data]
}

proc ::anvil::ibis::render {data} {
    variable out
    variable file_order
    set header [required $data header "the file"]
    set version [required $header ibis_ver "the header"]
    if {![valid_version $version] || ![version_checked $version]} {
        ::anvil::fail "the writer writes IBIS 1.1 to 4.2, the data asks for $version"
    }
    set out(version) $version
    set out(width) [limit $version line_width]
    set lines {}

    render_header $header lines

    # names that pins may use
    set models {}
    foreach model [get $data models] {
        set name [required $model name "a model"]
        if {$name in $models} {
            ::anvil::fail "model $name is defined twice"
        }
        lappend models $name
    }
    foreach selector [get $data selectors] {
        lappend models [required $selector name "a model selector"]
    }

    dict for {key kind} $file_order {
        foreach section [get $data $key] {
            render_section $kind $section $models lines
        }
    }
    lappend lines "|" {[End]}

    # line width, and comment characters inside values
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] ne "|" && [string first | $line] >= 0} {
            ::anvil::fail "line $number would hold the comment character inside a value: $line"
        }
        if {[string length $line] > $out(width)} {
            ::anvil::fail "line $number would have [string length $line] characters, IBIS $version allows $out(width): [string range $line 0 39]..."
        }
    }
    return "[join $lines \n]\n"
}

proc ::anvil::ibis::required {dictionary key what} {
    if {![dict exists $dictionary $key]} {
        ::anvil::fail "$what has no $key"
    }
    dict get $dictionary $key
}

# A keyword must exist in the version written
proc ::anvil::ibis::require_keyword {id} {
    variable out
    set spec [keyword_spec $id]
    if {![defined_in [dict get $spec since] $out(version)]} {
        ::anvil::fail "\[[dict get $spec name]\] is not defined in IBIS $out(version)"
    }
    dict get $spec name
}

proc ::anvil::ibis::require_since {what since} {
    variable out
    if {![defined_in $since $out(version)]} {
        ::anvil::fail "$what is not defined in IBIS $out(version)"
    }
}

proc ::anvil::ibis::number {value unit} {
    variable out
    if {$unit eq "C"} {
        set unit ""
    }
    format_number $value $unit $out(version)
}

# Pads to a width, always leaving one blank after the text
proc ::anvil::ibis::pad {text width} {
    format "%-*s" [expr {max($width, [string length $text] + 1)}] $text
}

proc ::anvil::ibis::keyword_line {keyword {argument ""}} {
    variable label_width
    if {$argument eq ""} {
        return "\[$keyword\]"
    }
    return "[pad "\[$keyword\]" $label_width]$argument"
}

proc ::anvil::ibis::columns {label values} {
    variable label_width
    variable column_width
    set line [pad $label $label_width]
    foreach value [lrange $values 0 end-1] {
        append line [pad $value $column_width]
    }
    append line [lindex $values end]
    return $line
}

# Rows of a table in the usual columns, or, where one would pass the line width, every row in
# columns just wide enough for the widest entry
proc ::anvil::ibis::table {rows} {
    variable out
    set lines [lmap row $rows {columns [lindex $row 0] [lrange $row 1 end]}]
    set widest 0
    foreach line $lines {
        set widest [expr {max($widest, [string length $line])}]
    }
    if {$widest <= $out(width)} {
        return $lines
    }
    set widths {}
    foreach row $rows {
        set index 0
        foreach entry $row {
            set length [expr {[string length $entry] + 1}]
            if {$index >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
            incr index
        }
    }
    lmap row $rows {
        set line ""
        set index 0
        foreach entry [lrange $row 0 end-1] {
            append line [format "%-*s" [lindex $widths $index] $entry]
            incr index
        }
        string trimright "$line[lindex $row end]"
    }
}

proc ::anvil::ibis::corners {values unit} {
    if {[llength $values] != 3} {
        ::anvil::fail "expected typ, min and max, got \"$values\""
    }
    if {[lindex $values 0] eq "NA"} {
        ::anvil::fail "the Typ value may not be NA"
    }
    lmap value $values {number $value $unit}
}

# Text lines under the keyword, indented to the value column where they fit, and otherwise as
# far as the line width leaves room for
proc ::anvil::ibis::render_text {keyword text linesName} {
    variable label_width
    variable out
    upvar 1 $linesName lines
    set first 1
    foreach line $text {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string first | $line] >= 0 || [string index $line 0] eq "\["} {
            ::anvil::fail "\[$keyword\] text \"$line\" holds a comment character or starts like a keyword"
        }
        if {[string length $line] > $out(width)} {
            ::anvil::fail "\[$keyword\] text \"[string range $line 0 39]...\" is wider than the $out(width) characters of IBIS $out(version)"
        }
        set indent [expr {min($label_width, $out(width) - [string length $line])}]
        if {$first} {
            set first 0
            if {$indent == $label_width} {
                lappend lines [keyword_line $keyword $line]
                continue
            }
            lappend lines [keyword_line $keyword]
        }
        lappend lines "[string repeat " " $indent]$line"
    }
    if {$first} {
        lappend lines [keyword_line $keyword]
    }
}

proc ::anvil::ibis::render_header {header linesName} {
    variable out
    upvar 1 $linesName lines
    set file_name [required $header file_name "the header"]
    set fault [file_name_fault $file_name $out(version)]
    if {[llength $fault] > 0} {
        ::anvil::fail [lindex $fault 2]
    }
    lappend lines [keyword_line "IBIS Ver" $out(version)]
    lappend lines [keyword_line "File Name" $file_name]
    lappend lines [keyword_line "File Rev" [required $header file_rev "the header"]]
    if {[dict exists $header date]} {
        lappend lines [keyword_line "Date" [dict get $header date]]
    }
    foreach key {source notes disclaimer copyright} {
        if {[dict exists $header $key]} {
            render_text [require_keyword $key] [dict get $header $key] lines
        }
    }
}

# Sections

proc ::anvil::ibis::render_section {kind section models linesName} {
    variable section_order
    upvar 1 $linesName lines
    set name [get $section name]
    set opener [dict get {component component model model submodel submodel selector model_selector
        package define_package_model test_data test_data test_load test_load circuit external_circuit
        board begin_board_description} $kind]
    set keyword [require_keyword $opener]
    set limits {component component model model submodel submodel selector model}
    if {[dict exists $limits $kind]} {
        require_name [dict get $limits $kind] $name
    }
    if {$kind in {model submodel selector} && ([regexp {\s} $name] || [string toupper $name] in {POWER GND NC CIRCUITCALL})} {
        ::anvil::fail "$kind name \"$name\" is a reserved word or holds a blank"
    }
    if {$name eq ""} {
        ::anvil::fail "a \[$keyword\] has no name"
    }
    lappend lines "|" [keyword_line $keyword $name]

    # subparameters of the section itself
    set tables {component component model model submodel submodel test_data test_data test_load test_load}
    if {$kind eq "model"} {
        required $section model_type "model $name"
    }
    if {[dict exists $tables $kind]} {
        render_subparameters [dict get $tables $kind] $section lines
    }
    if {$kind eq "selector"} {
        lappend lines {*}[table [lmap row [get $section rows] {list [lindex $row 0] [lindex $row 1]}]]
    }
    if {$kind eq "circuit"} {
        render_words $section lines
    }

    foreach id [dict get $section_order $kind] {
        if {$id eq "pin"} {
            render_pins $section "$kind $name" $models lines
        } elseif {[dict exists $section $id]} {
            render_keyword $id [dict get $section $id] $models "$kind $name" lines
        }
    }

    switch -- $kind {
        package {lappend lines [keyword_line [require_keyword end_package_model]]}
        board {lappend lines [keyword_line [require_keyword end_board_description]]}
        circuit {lappend lines [keyword_line [require_keyword end_external_circuit]]}
    }
}

# Subparameters in the order of their table, the corner ones under a column header
proc ::anvil::ibis::render_subparameters {table entry linesName} {
    variable label_width
    upvar 1 $linesName lines
    set headed 0
    foreach name [subparameter_names $table] {
        set key [string tolower $name]
        if {![dict exists $entry $key]} {
            continue
        }
        set value [dict get $entry $key]
        lassign [subparameter $table $name] name since form detail
        require_since $name $since
        switch -- $form {
            value {
                lappend lines "$name = [number $value $detail]"
            }
            corners - values {
                if {$form eq "values" && [llength $value] == 1} {
                    lappend lines "$name = [number $value $detail]"
                    continue
                }
                if {!$headed} {
                    lappend lines [columns "| variable" {typ min max}]
                    set headed 1
                }
                lappend lines [columns $name [corners $value $detail]]
            }
            choice {
                if {![dict exists $detail $value]} {
                    ::anvil::fail "$name $value is not one of [join [dict keys $detail] {, }]"
                }
                require_since "$name $value" [dict get $detail $value]
                lappend lines [pad $name $label_width]$value
            }
            word {
                lappend lines [pad $name $label_width]$value
            }
            words {
                lappend lines [join [linsert $value 0 $name] " "]
            }
        }
    }
}

proc ::anvil::ibis::render_words {entry linesName} {
    upvar 1 $linesName lines
    foreach row [get $entry rows] {
        if {[llength $row] == 0} {
            continue
        }
        lappend lines [join $row " "]
    }
}

proc ::anvil::ibis::render_keyword {id value models where linesName} {
    variable out
    upvar 1 $linesName lines
    switch -- $id {
        iv {
            foreach table $value {
                render_iv $table $where lines
            }
            return
        }
        waveforms {
            foreach waveform $value {
                render_waveform $waveform $where lines
            }
            return
        }
    }
    set spec [keyword_spec $id]
    set keyword [require_keyword $id]
    set form [dict get $spec form]
    set options [dict get $spec options]
    switch -- $form {
        line {
            lappend lines [keyword_line $keyword $value]
        }
        corners {
            lappend lines [columns "\[$keyword\]" [corners $value [dict get $options unit]]]
        }
        package {
            lappend lines [keyword_line $keyword]
            lappend lines [columns "| variable" {typ min max}]
            foreach {key label unit} {r_pkg R_pkg ohm l_pkg L_pkg H c_pkg C_pkg F} {
                lappend lines [columns $label [corners [required $value $key "\[Package\] of $where"] $unit]]
            }
        }
        ramp {
            render_ramp $where $value lines
        }
        rows {
            render_rows $keyword [dict get $options table] $value lines
        }
        params {
            lappend lines "|" [keyword_line $keyword]
            render_subparameters [dict get $options table] $value lines
        }
        words {
            set entries [expr {[get $options repeat 0] ? $value : [list $value]}]
            foreach entry $entries {
                lappend lines [keyword_line $keyword [get $entry argument]]
                render_words $entry lines
                if {[dict exists $options end]} {
                    lappend lines [keyword_line [require_keyword [dict get $options end]]]
                }
            }
        }
        curve {
            set entries [expr {[get $options repeat 0] ? $value : [list $value]}]
            foreach entry $entries {
                render_curve $keyword $options $entry $where lines
            }
        }
        switch {
            lappend lines "|" [keyword_line $keyword]
            variable section_order
            foreach inner [dict get $section_order switch] {
                if {[dict exists $value $inner]} {
                    render_keyword $inner [dict get $value $inner] $models $where lines
                }
            }
        }
        group {
            render_model_data $keyword $value lines
        }
        default {
            ::anvil::fail "the writer has no form for \[$keyword\]"
        }
    }
}

proc ::anvil::ibis::render_pins {section where models linesName} {
    upvar 1 $linesName lines
    set pins [required $section pins $where]
    set wide 0
    foreach pin $pins {
        if {[llength $pin] ni {3 6}} {
            ::anvil::fail "pin \"$pin\" of $where needs three names, or three names and R_pin, L_pin and C_pin"
        }
        if {[llength $pin] == 6} {
            set wide 1
        }
    }
    set header {signal_name model_name}
    if {$wide || [llength [get $section pin_header]] > 2} {
        lappend header R_pin L_pin C_pin
    }
    set rows [list [list {[Pin]} {*}$header]]
    foreach pin $pins {
        lassign $pin number signal model
        foreach word [list $number $signal $model] {
            if {$word eq "" || [regexp {\s} $word]} {
                ::anvil::fail "pin \"$pin\" of $where needs three names without blanks"
            }
        }
        if {$model ni $models && [string toupper $model] ni {POWER GND NC CIRCUITCALL}} {
            ::anvil::fail "pin $number of $where uses model $model, which is not in the file"
        }
        set row [list $number $signal $model]
        if {[llength $pin] == 6} {
            foreach value [lrange $pin 3 end] unit {ohm H F} {
                lappend row [number $value $unit]
            }
        }
        lappend rows $row
    }
    lappend lines {*}[table $rows]
}

proc ::anvil::ibis::render_rows {keyword table entry linesName} {
    variable row_tables
    upvar 1 $linesName lines
    set spec [dict get $row_tables $table]
    set header [get $entry header]
    foreach name $header {
        require_since "$name of \[$keyword\]" [dict get $spec header $name]
    }
    set rows [list [list "\[$keyword\]" {*}$header]]
    foreach row [get $entry rows] {
        set written {}
        foreach value $row column [lrange [dict get $spec columns] 0 [expr {[llength $row] - 1}]] {
            if {[lindex $column 0] eq "value"} {
                lappend written [number $value [lindex $column 1]]
            } else {
                lappend written $value
            }
        }
        lappend rows $written
    }
    set written [table $rows]
    if {[llength $header] == 0} {
        lset written 0 [keyword_line $keyword]
    }
    lappend lines "|" {*}$written
}

proc ::anvil::ibis::render_iv {table where linesName} {
    variable iv_keywords
    variable out
    upvar 1 $linesName lines
    set keyword [dict get $table keyword]
    if {$keyword ni $iv_keywords} {
        ::anvil::fail "$where has an I-V table \[$keyword\], expected one of [join $iv_keywords {, }]"
    }
    set rows [dict get $table rows]
    set longest [limit $out(version) iv_rows]
    if {[llength $rows] > $longest} {
        ::anvil::fail "\[$keyword\] of $where has [llength $rows] rows, IBIS $out(version) allows $longest"
    }
    lappend lines "|" [keyword_line $keyword]
    lappend lines [columns "| voltage" {I(typ) I(min) I(max)}]
    foreach row $rows {
        lappend lines [render_row $row V A "\[$keyword\] of $where"]
    }
}

proc ::anvil::ibis::render_waveform {waveform where linesName} {
    variable out
    upvar 1 $linesName lines
    set edge [dict get $waveform edge]
    if {$edge ni {Rising Falling}} {
        ::anvil::fail "$where has a waveform with edge $edge, expected Rising or Falling"
    }
    set keyword [require_keyword [string tolower $edge]_waveform]
    set rows [dict get $waveform rows]
    set longest [limit $out(version) vt_rows]
    if {[llength $rows] > $longest} {
        ::anvil::fail "\[$keyword\] of $where has [llength $rows] rows, IBIS $out(version) allows $longest"
    }
    lappend lines "|" [keyword_line $keyword]
    required $waveform r_fixture "\[$keyword\] of $where"
    render_subparameters waveform $waveform lines
    lappend lines [columns "| time" {V(typ) V(min) V(max)}]
    foreach row $rows {
        lappend lines [render_row $row s V "\[$keyword\] of $where"]
    }
}

proc ::anvil::ibis::render_curve {keyword options entry where linesName} {
    variable out
    upvar 1 $linesName lines
    set rows [get $entry rows]
    if {[dict exists $options limit]} {
        set longest [limit $out(version) [dict get $options limit]]
        if {[llength $rows] > $longest} {
            ::anvil::fail "\[$keyword\] of $where has [llength $rows] rows, IBIS $out(version) allows $longest"
        }
    }
    lappend lines "|" [keyword_line $keyword]
    if {[dict exists $options params]} {
        render_subparameters [dict get $options params] $entry lines
    }
    set x [dict get $options x]
    set y [dict get $options y]
    set labels [dict get {V {| voltage} s {| time}} $x]
    set prefix [dict get {A I V V} $y]
    lappend lines [columns $labels [list $prefix\(typ) $prefix\(min) $prefix\(max)]]
    foreach row $rows {
        lappend lines [render_row $row $x $y "\[$keyword\] of $where"]
    }
}

proc ::anvil::ibis::render_row {row first unit where} {
    if {[llength $row] != 4} {
        ::anvil::fail "$where has a row \"$row\" without four columns"
    }
    set values [lassign $row x]
    if {$x eq "NA"} {
        ::anvil::fail "$where has NA in its first column"
    }
    columns [number $x $first] [lmap value $values {number $value $unit}]
}

# [Ramp] as dV/dt ratios, written without units as the ratios usually are
proc ::anvil::ibis::render_ramp {where ramp linesName} {
    variable ramp_label_width
    variable ramp_width
    upvar 1 $linesName lines
    lappend lines "|" [keyword_line [require_keyword ramp]]
    lappend lines [format "%-*s%-*s%-*s%s" $ramp_label_width "| variable" $ramp_width typ $ramp_width min max]
    foreach {edge label} {r dV/dt_r f dV/dt_f} {
        if {![dict exists $ramp dv_$edge] || [llength [dict get $ramp dv_$edge]] != 3 || [llength [dict get $ramp dt_$edge]] != 3} {
            ::anvil::fail "\[Ramp\] of $where needs typ, min and max for $label"
        }
        set fields {}
        foreach dv [dict get $ramp dv_$edge] dt [dict get $ramp dt_$edge] column {typ min max} {
            if {$dv eq "NA" || $dt eq "NA"} {
                if {$column eq "typ"} {
                    ::anvil::fail "\[Ramp\] of $where has no typ $label"
                }
                lappend fields NA
            } else {
                lappend fields "[number $dv ""]/[number $dt ""]"
            }
        }
        lappend lines "[pad $label $ramp_label_width][pad [lindex $fields 0] $ramp_width][pad [lindex $fields 1] $ramp_width][lindex $fields 2]"
    }
    if {[dict exists $ramp r_load]} {
        require_since R_load 2.1
        lappend lines "R_load = [number [dict get $ramp r_load] ohm]"
    }
}

proc ::anvil::ibis::render_model_data {keyword model_data linesName} {
    upvar 1 $linesName lines
    lappend lines "|" [keyword_line $keyword]
    foreach matrix [get $model_data matrices] {
        set name [dict get $matrix keyword]
        set unit [dict get {{Resistance Matrix} ohm {Inductance Matrix} H {Capacitance Matrix} F} $name]
        lappend lines [keyword_line $name [dict get $matrix type]]
        if {[dict exists $matrix bandwidth]} {
            lappend lines [keyword_line Bandwidth [dict get $matrix bandwidth]]
        }
        foreach row [dict get $matrix rows] {
            lappend lines [keyword_line Row [lindex $row 0]]
            set values [lrange $row 1 end]
            if {[dict get $matrix type] eq "Sparse_matrix"} {
                foreach {pin value} $values {
                    lappend lines "$pin [number $value $unit]"
                }
                continue
            }
            for {set index 0} {$index < [llength $values]} {incr index 5} {
                lappend lines [join [lmap value [lrange $values $index [expr {$index + 4}]] {number $value $unit}] " "]
            }
        }
    }
    lappend lines [keyword_line [require_keyword end_model_data]]
}

# A component, model or submodel name must meet the written version's limits
proc ::anvil::ibis::require_name {kind name} {
    variable out
    set fault [name_fault $kind $name $out(version)]
    if {$fault ne ""} {
        ::anvil::fail $fault
    }
}
