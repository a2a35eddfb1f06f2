# IBIS reader. It reads a file whole into the dict that the writer takes, with the line of every
# keyword, and a list of findings in the format of lib/qa/findings.tcl. It goes on past a bad
# value to the next line, so that one typo does not hide the rest, and refuses only a file it
# cannot read at all (not text, no [IBIS Ver], cut off inside a table), naming the line.

namespace eval ::anvil::ibis {
    variable r
    array set r {}

    # where each kind of section goes in the dict
    variable section_lists {
        component components model models submodel submodels selector selectors
        package packages test_data test_data test_load test_loads circuit circuits board boards
    }

    # subparameters on the lines of a section itself
    variable section_subparameters {
        component component model model submodel submodel test_data test_data test_load test_load
    }

    variable iv_names {pulldown Pulldown pullup Pullup gnd_clamp {GND Clamp} power_clamp {POWER Clamp}}
}

# Reads a file strictly: any ERROR finding or refusal stops it with the file name and line
proc ::anvil::ibis::read {path} {
    set result [parse $path]
    set refused [dict get $result refused]
    if {$refused ne ""} {
        ::anvil::fail [::anvil::qa::finding_line $refused]
    }
    foreach finding [dict get $result findings] {
        if {[dict get $finding severity] eq "ERROR"} {
            ::anvil::fail [::anvil::qa::finding_line $finding]
        }
    }
    dict get $result data
}

# Reads a file whole. Returns a dict of data, findings and refused, which is empty or the
# finding that stopped the reading. `display` is the name that findings give the file.
proc ::anvil::ibis::parse {path {display ""}} {
    variable r
    array unset r
    if {$display eq ""} {
        set display $path
    }
    set r(display) $display
    set r(findings) {}
    set r(number) 0

    set status [catch {parse_text $path} message options]
    if {$status == 1 && [lindex [dict get $options -errorcode] 0 1] eq "REFUSED"} {
        set refused [lindex [dict get $options -errorcode] 1]
        return [dict create data {} findings $r(findings) refused $refused]
    }
    if {$status != 0} {
        return -options $options $message
    }
    dict create data $message findings $r(findings) refused {}
}

# A file that cannot be read at all
proc ::anvil::ibis::refuse {line measured limit {fix ""}} {
    variable r
    set finding [::anvil::qa::finding $r(display) $line "" unreadable - $measured $limit $fix]
    return -code error -errorcode [list {ANVIL REFUSED} $finding] [::anvil::qa::finding_line $finding]
}

# A finding at the current line
proc ::anvil::ibis::report {rule keyword measured limit {column ""} {fix ""} {line ""}} {
    variable r
    if {$line eq ""} {
        set line $r(number)
    }
    if {[string index $column 0] eq "@"} {
        set column [lindex [tokens $r(current) $r(equals)] [string range $column 1 end] 1]
    }
    lappend r(findings) [::anvil::qa::finding $r(display) $line $column $rule $keyword $measured $limit $fix]
}

proc ::anvil::ibis::get {dictionary key {default ""}} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc ::anvil::ibis::parse_text {path} {
    variable r
    if {![file isfile $path] || ![file readable $path]} {
        refuse 0 "cannot read $path" "a readable file"
    }

    # bytes, refused when not text
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    set nul [string first \x00 $bytes]
    if {$nul >= 0} {
        set line [expr {[regexp -all \n [string range $bytes 0 $nul]] + 1}]
        refuse $line "a NUL byte" "text"
    }
    set text [encoding convertfrom iso8859-1 $bytes]
    set text [string map [list \r\n \n \r \n] $text]
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set r(name) [file tail $path]
    set r(kind) [string tolower [string range [file extension $path] 1 end]]
    if {$r(kind) ni {ibs pkg ebd}} {
        set r(kind) ibs
    }
    set r(comment) |
    set r(multiplier_letters) ""
    set r(ended) 0
    set r(skipping) 0
    set r(block) ""
    set r(entry) {}
    set r(group) ""
    set r(section) header
    set r(sec) [dict create]
    set r(header) [dict create]
    set r(data) [dict create components {} models {}]
    set r(keyword_line) 0

    # [IBIS Ver] first, because the version sets every limit below
    find_version $lines
    set width [dict get $r(limits) line_width]

    foreach raw $lines {
        incr r(number)

        # after [End]
        if {$r(ended)} {
            set rest [string trim [strip_comment $raw]]
            if {$rest ne ""} {
                report end {[End]} $rest "nothing after \[End\]" "" "remove the text after \[End\]"
                break
            }
            continue
        }

        # width and characters
        if {[string length $raw] > $width} {
            report line_width - [string length $raw] $width [expr {$width + 1}]
        }
        if {(![string is ascii $raw] || ![string is print [string map {\t " "} $raw]])
                && [regexp -indices {[^\t\x20-\x7e]} $raw position]} {
            set column [expr {[lindex $position 0] + 1}]
            set code [scan [string index $raw [lindex $position 0]] %c]
            report ascii - [format "character 0x%02X" $code] "ASCII text" $column
        }

        # comment character
        if {[string match -nocase {*char\]*} $raw] && [regexp -nocase {^\s*\[comment[ _]+char\]\s*(\S*)} $raw -> argument]} {
            comment_char $argument
            continue
        }
        set line [strip_comment $raw]
        if {[string trim $line] eq ""} {
            continue
        }
        set r(current) $line
        set r(equals) 1

        if {[string index [string trimleft $line] 0] eq "\["} {
            read_keyword $line
        } elseif {!$r(skipping)} {
            read_body $line
        }
    }

    if {!$r(ended)} {
        set last [llength $lines]
        if {$r(block) in {iv waveform curve matrix_row pin package ramp}} {
            set name [dict get $r(entry) keyword]
            refuse $last "the file ends inside \[$name\] (line [dict get $r(entry) line])" "\[End\] after the last table" \
                "restore the rest of the file; it was cut short"
        }
        finish_block
        finish_section
        report end {[End]} "no \[End\]" "\[End\] as the last keyword" "" "add \[End\]; the file may have been cut short" $last
        finish_file $last
    }

    dict set r(data) header $r(header)
    foreach key {submodels selectors packages test_data test_loads circuits boards} {
        if {[dict exists $r(data) $key] && [llength [dict get $r(data) $key]] == 0} {
            dict unset r(data) $key
        }
    }
    return $r(data)
}

proc ::anvil::ibis::strip_comment {raw} {
    variable r
    set position [string first $r(comment) $raw]
    if {$position >= 0} {
        return [string range $raw 0 [expr {$position - 1}]]
    }
    return $raw
}

# Words after a keyword's closing bracket, with their columns in the line
proc ::anvil::ibis::argument_tokens {line {equals 1}} {
    set end [string first \] $line]
    tokens "[string repeat " " [expr {$end + 1}]][string range $line [expr {$end + 1}] end]" $equals
}

# Words of a line; `=` separates like a blank where asked. A line without list quoting is
# read as a Tcl list, which is several times faster than a regular expression.
proc ::anvil::ibis::words {line {equals 1}} {
    variable r
    set r(equals) $equals
    if {$equals} {
        set line [string map {= " "} $line]
    }
    if {[string first \{ $line] < 0 && [string first \} $line] < 0 && [string first \" $line] < 0
            && [string first \\ $line] < 0} {
        return [lrange $line 0 end]
    }
    regexp -all -inline {\S+} $line
}

# Words of a line with their columns, 1-based; `=` separates like a blank where asked
proc ::anvil::ibis::tokens {line {equals 1}} {
    if {$equals} {
        set line [string map {= " "} $line]
    }
    set result {}
    foreach range [regexp -all -indices -inline {\S+} $line] {
        lassign $range first last
        lappend result [list [string range $line $first $last] [expr {$first + 1}]]
    }
    return $result
}

proc ::anvil::ibis::find_version {lines} {
    variable r
    set number 0
    set first ""
    foreach raw $lines {
        incr number
        set position [string first | $raw]
        if {$position >= 0} {
            set raw [string range $raw 0 [expr {$position - 1}]]
        }
        if {![regexp {^\s*\[([^\]]*)\]\s*(.*)$} $raw -> name argument]} {
            if {$first eq "" && [string trim $raw] ne ""} {
                set first [list $number text]
            }
            continue
        }
        if {[keyword_id $name] ne "ibis_ver"} {
            if {$first eq ""} {
                set first [list $number "\[$name\]"]
            }
            continue
        }

        set version [lindex [regexp -inline {\S+} $argument] 0]
        if {![valid_version $version]} {
            refuse $number "\[IBIS Ver\] $version" "a version of 1.1 or later" "give the version the file was written to, such as 4.2"
        }
        set r(version) $version
        set r(limits) [limits_for $version]
        set r(multiplier_letters) [join [dict get $r(limits) multipliers] ""]
        set r(later) [expr {![version_checked $version]}]
        if {$first ne ""} {
            lassign $first line what
            report ibis_ver_first {[IBIS Ver]} "$what on line $line before \[IBIS Ver\] on line $number" "\[IBIS Ver\] first" "" "" $line
        }
        if {$r(later)} {
            report later_version {[IBIS Ver]} $version "1.1 to 4.2" "" \
                "the keywords of 1.1 to 4.2 were checked with the limits of 4.2, and those of $version were not" $number
        }
        return
    }
    refuse [llength $lines] "no \[IBIS Ver\]" "\[IBIS Ver\] as the first keyword"
}

proc ::anvil::ibis::comment_char {argument} {
    variable r
    set characters [dict get $r(limits) comment_characters]
    if {![regexp {^(.)_char$} $argument -> character] || $character ni $characters} {
        report comment_char {[Comment Char]} $argument "one of [join $characters {}] followed by _char"
        return
    }
    set r(comment) $character
}

# Keywords

proc ::anvil::ibis::read_keyword {line} {
    variable r
    set r(skipping) 0
    set r(keyword_line) $r(number)

    # the end keyword of a block of words
    if {$r(block) eq "words" && [regexp {^\s*\[([^\]]*)\]} $line -> name]
            && [get [dict get $r(entry) options] end] eq [keyword_id $name]} {
        set r(block) ""
        store_entry $r(entry)
        return
    }
    finish_block

    if {![regexp {^\s*\[([^\]]*)\](.*)$} $line -> name argument]} {
        report unknown_keyword - [string trim $line] "a keyword in square brackets"
        set r(skipping) 1
        return
    }
    set name [string trim $name]
    set id [keyword_id $name]
    set spec [keyword_spec $id]
    set column [expr {[string first \] $line] + 2}]

    # unknown, or of a later version
    if {$spec eq ""} {
        if {$r(later)} {
            report later_keyword "\[$name\]" "\[$name\]" "a keyword of IBIS 1.1 to 4.2" "" \
                "its block was passed over unchecked; check it with a checker of IBIS $r(version)"
        } else {
            report unknown_keyword "\[$name\]" "\[$name\]" "a keyword of IBIS $r(version)"
        }
        set r(skipping) 1
        return
    }
    set canonical [dict get $spec name]
    if {![defined_in [dict get $spec since] $r(version)]} {
        report keyword_version "\[$canonical\]" "IBIS $r(version)" "IBIS [dict get $spec since] or later"
    }

    set form [dict get $spec form]
    set options [dict get $spec options]
    set argument [string trim $argument]

    # the section it may stand in
    if {![placed $id $spec]} {
        return
    }

    switch -- $form {
        version {
            if {[dict exists $r(header) ibis_ver]} {
                report duplicate_keyword {[IBIS Ver]} "a second \[IBIS Ver\]" "one \[IBIS Ver\]"
                return
            }
            dict set r(header) ibis_ver $r(version)
            dict set r(header) line $r(number)
        }
        comment {}
        line {
            line_keyword $id $canonical $argument $options
        }
        text {
            if {[target_exists $id]} {
                duplicate $canonical
                return
            }
            target_set $id [expr {$argument eq "" ? {} : [list $argument]}]
            set r(block) text
            set r(entry) [dict create id $id keyword $canonical]
        }
        corners {
            if {[target_exists $id]} {
                duplicate $canonical
                return
            }
            set end [string first \] $line]
            set r(current) "[string repeat " " [expr {$end + 1}]][string range $line [expr {$end + 1}] end]"
            set values [corner_values [words $r(current)] [dict get $options unit] "\[$canonical\]"]
            if {$values ne ""} {
                target_set $id $values
            }
        }
        open {
            open_section $id $canonical $argument $options $column
        }
        close {
            finish_section
            set r(section) top
        }
        end {
            finish_section
            finish_file $r(number)
            set r(ended) 1
        }
        ends {
            report keyword_place "\[$canonical\]" "\[$canonical\] without its opening keyword" "after the keyword it ends"
        }
        group {
            if {[target_exists $id]} {
                duplicate $canonical
                return
            }
            start_entry $id $canonical $form $options $argument
            set r(group) $id
        }
        switch {
            if {[dict exists $r(sec) $id]} {
                duplicate $canonical
                return
            }
            dict set r(sec) $id [dict create line $r(number)]
            set r(group) $id
        }
        matrix {
            matrix_keyword $id $canonical $argument $options
        }
        matrix_line {
            matrix_bandwidth $canonical $argument
        }
        matrix_row {
            matrix_row_keyword $canonical $argument
        }
        default {
            block_keyword $id $canonical $form $options $argument $line
        }
    }
}

# Checks that a keyword stands in its section, and ends a group it does not belong to
proc ::anvil::ibis::placed {id spec} {
    variable r
    set sections [dict get $spec sections]
    set canonical [dict get $spec name]
    set form [dict get $spec form]
    if {"*" in $sections} {
        if {$form eq "open" && $r(kind) ni [dict get [dict get $spec options] files]} {
            report keyword_place "\[$canonical\]" ".$r(kind) file" "a .[join [dict get [dict get $spec options] files] { or .}] file"
            set r(skipping) 1
            return 0
        }
        return 1
    }

    # groups inside a section
    if {$r(group) in {on off}} {
        if {"switch" in $sections && $form ne "switch"} {
            return 1
        }
        set r(group) ""
    }
    if {$r(group) eq "model_data"} {
        if {"model_data" in $sections} {
            if {$form eq "ends"} {
                close_group
                set r(skipping) 1
                return 0
            }
            return 1
        }
        report missing_keyword "\[End Model Data\]" "\[[dict get $spec name]\] inside \[Model Data\]" "\[End Model Data\] first" "" "" 
        close_group
    }

    # an end keyword of an open words block was handled before it got here
    if {$r(section) ni $sections} {
        set where [expr {$r(section) in {header top} ? "outside any section" : "in a $r(section) section"}]
        report keyword_place "\[$canonical\]" $where "in a [join $sections { or }] section"
        set r(skipping) 1
        return 0
    }
    return 1
}

proc ::anvil::ibis::duplicate {canonical} {
    variable r
    report duplicate_keyword "\[$canonical\]" "a second \[$canonical\]" "one in each section"
    set r(skipping) 1
}

# Entries go to the open section, or to the [On] or [Off] group inside it
proc ::anvil::ibis::target_exists {key} {
    variable r
    if {$r(section) eq "header"} {
        return [dict exists $r(header) $key]
    }
    if {$r(group) in {on off}} {
        return [dict exists $r(sec) $r(group) $key]
    }
    dict exists $r(sec) $key
}

proc ::anvil::ibis::target_set {key value} {
    variable r
    if {$r(section) eq "header"} {
        dict set r(header) $key $value
        dict set r(header) lines $key $r(keyword_line)
        return
    }
    if {$r(group) in {on off}} {
        dict set r(sec) $r(group) $key $value
        dict set r(sec) $r(group) lines $key $r(keyword_line)
        return
    }
    dict set r(sec) $key $value
    dict set r(sec) lines $key $r(keyword_line)
}

proc ::anvil::ibis::target_append {key value} {
    variable r
    if {$r(group) in {on off}} {
        set list [get [dict get $r(sec) $r(group)] $key]
        dict set r(sec) $r(group) $key [lappend list $value]
        return
    }
    dict lappend r(sec) $key $value
}

proc ::anvil::ibis::line_keyword {id canonical argument options} {
    variable r
    if {[target_exists $id]} {
        duplicate $canonical
        return
    }
    if {$argument eq ""} {
        report missing_subparameter "\[$canonical\]" "no argument" "an argument on the keyword's line"
        return
    }
    if {[get $options integer 0] && ![regexp {^[0-9]+$} $argument]} {
        report number "\[$canonical\]" $argument "a whole number"
        return
    }
    if {$id eq "file_name"} {
        file_name_keyword $argument
    }
    target_set $id $argument
}

# [File Name] must keep the version's length rules and name the file itself (I/O Buffer
# Information Specification, Section 4, [File Name], not read here)
proc ::anvil::ibis::file_name_keyword {argument} {
    variable r
    set fault [file_name_fault $argument $r(version)]
    if {[llength $fault] > 0} {
        lassign $fault measured limit
        report file_name {[File Name]} $measured $limit
    }
    if {$argument ne $r(name)} {
        report file_name {[File Name]} $argument $r(name) "" "make \[File Name\] the file's own name"
    }
}

# Typ, min and max on one line, where only Typ must be a number
proc ::anvil::ibis::corner_values {words unit what {base 0}} {
    variable r
    if {[llength $words] != 3} {
        report columns $what "[llength $words] values" "typ, min and max"
        return ""
    }
    if {[string toupper [lindex $words 0]] eq "NA"} {
        report na $what NA "a typ value" @$base
        return ""
    }
    set values {}
    set index $base
    foreach word $words {
        set value [value_of $word @$index $unit $what]
        if {$value eq ""} {
            return ""
        }
        lappend values $value
        incr index
    }
    return $values
}

# A number or NA with its unit checked; an empty string after a finding
proc ::anvil::ibis::value_of {text column unit what {allow_na 1}} {
    variable r
    variable powers
    variable unit_words

    # a number with at most a multiplier and the column's own unit, the common case
    set stem [string trimright $text abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ]
    if {$stem ne "" && [string is double -strict $stem] && [string trim $stem 0123456789.+-eE] eq ""} {
        set suffix [string range $text [string length $stem] end]
        set letter [string index $suffix 0]
        if {$suffix eq ""} {
            if {[scan $stem %g value] == 1 && abs($value) <= 1e300} {
                return $value
            }
        } elseif {[info exists powers($letter)] && $letter ne "M"} {
            set rest [string range $suffix 1 end]
            if {($rest eq "" || [info exists unit_words($unit,[string tolower $rest])])
                    && [string first $letter $r(multiplier_letters)] >= 0
                    && [string first e [string tolower $stem]] < 0
                    && [scan "${stem}e$powers($letter)" %g value] == 1 && abs($value) <= 1e300} {
                return $value
            }
        } elseif {[info exists unit_words($unit,[string tolower $suffix])] && ![string match {[eE]*} $suffix]} {
            if {[scan $stem %g value] == 1 && abs($value) <= 1e300} {
                return $value
            }
        }
    }

    if {[string toupper $text] eq "NA"} {
        if {!$allow_na} {
            report na $what NA "a number" $column
            return ""
        }
        return NA
    }
    set number [scan_number $text]
    if {$number eq ""} {
        report number $what $text "a number" $column
        return ""
    }
    lassign $number value multiplier unit_text
    if {$multiplier ne "" && $multiplier ni [dict get $r(limits) multipliers]} {
        report multiplier_version $what $text "the multipliers of IBIS $r(version): [join [dict get $r(limits) multipliers] {, }]" $column
    }
    if {$unit_text ne "" && ![unit_matches $unit_text $unit]} {
        set expected [expr {$unit eq "" ? "no unit" : "$unit or no unit"}]
        report unit $what $text $expected $column \
            "check the multiplier: $value was read, with $unit_text taken as unit text"
    } elseif {$multiplier eq "M" && $unit in {V A}} {
        report mega $what $text "no mega multiplier on a voltage or current" $column
    }
    return $value
}

# Sections

proc ::anvil::ibis::open_section {id canonical argument options column} {
    variable r
    variable reserved_words
    finish_section
    set kind [dict get $options kind]
    set r(section) $kind
    set r(group) ""
    set r(sec) [dict create kind $kind line $r(number)]

    if {$argument eq ""} {
        report missing_subparameter "\[$canonical\]" "no name" "a name on the keyword's line"
        dict set r(sec) name ""
        return
    }
    if {$kind in {model submodel selector} && [llength [split $argument]] != 1} {
        report value "\[$canonical\]" $argument "one name without blanks" $column
    }
    dict set r(sec) name $argument
    if {[dict exists $options name]} {
        set limit_name [dict get $options name]
        set longest [dict get $r(limits) $limit_name]
        if {[string length $argument] > $longest} {
            report name_length "\[$canonical\]" [string length $argument] $longest $column \
                "shorten $argument to $longest characters, and every use of it"
        }
    }
    if {$kind in {model submodel selector} && [string toupper $argument] in [dict keys $reserved_words]} {
        report reserved_word "\[$canonical\]" $argument "a name that is not a reserved word" $column
    }
}

proc ::anvil::ibis::finish_section {} {
    variable r
    variable section_lists
    finish_block
    if {$r(group) eq "model_data"} {
        report missing_keyword "\[End Model Data\]" "\[Model Data\] not ended" "\[End Model Data\]"
        close_group
    }
    set r(group) ""
    if {![dict exists $section_lists $r(section)]} {
        return
    }
    set kind $r(section)
    set section $r(sec)
    dict unset section kind
    check_section $kind $section
    dict lappend r(data) [dict get $section_lists $kind] $section
    set r(section) top
    set r(sec) [dict create]
}

# Required keywords and subparameters of a finished section
proc ::anvil::ibis::check_section {kind section} {
    variable r
    set line $r(number)
    set what "\[[section_keyword $kind]\] [get $section name]"
    set required {}
    switch -- $kind {
        component {
            set required {manufacturer {[Manufacturer]} package {[Package]} pins {[Pin]}}
        }
        model {
            set required {model_type Model_type}
            set capacitances {c_comp c_comp_pullup c_comp_pulldown c_comp_power_clamp c_comp_gnd_clamp}
            if {![any_key $section $capacitances]} {
                report missing_subparameter $what "no C_comp" "C_comp" "" "" $line
            }
            set references {voltage_range pullup_reference pulldown_reference power_clamp_reference gnd_clamp_reference}
            set type [string tolower [get $section model_type]]
            if {![any_key $section $references] && $type ni {series series_switch}} {
                report missing_keyword $what "no \[Voltage Range\]" "\[Voltage Range\] or the reference keywords" "" "" $line
            }

            # Vinl and Vinh become required for Input and I/O models in a later column of the
            # keyword table's notable changes, taken at the latest, 4.2
            if {[version_column $r(version)] eq "4.2" && [regexp {^(input|i/o)} $type] && ![string match *_diff $type]} {
                foreach key {vinl vinh} label {Vinl Vinh} {
                    if {![dict exists $section $key] && ![dict exists $section model_spec $key]} {
                        report missing_subparameter $what "no $label" "$label in an Input or I/O model" "" "" $line
                    }
                }
            }
        }
        submodel {
            set required {submodel_type Submodel_type}
        }
        selector {
            if {[llength [get $section rows]] == 0} {
                report rows $what "no models" "at least one model" "" "list the models it selects" $line
            }
        }
    }
    foreach {key label} $required {
        if {![dict exists $section $key]} {
            set rule [expr {[string index $label 0] eq "\[" ? "missing_keyword" : "missing_subparameter"}]
            report $rule $what "no $label" $label "" "" $line
        }
    }
}

proc ::anvil::ibis::any_key {section keys} {
    foreach key $keys {
        if {[dict exists $section $key]} {
            return 1
        }
    }
    return 0
}

proc ::anvil::ibis::finish_file {line} {
    variable r
    foreach {key label} {file_name {[File Name]} file_rev {[File Rev]}} {
        if {![dict exists $r(header) $key]} {
            report missing_keyword $label "no $label" $label "" "" $line
        }
    }
    check_references
}

# Names that the file uses and must define
proc ::anvil::ibis::check_references {} {
    variable r
    variable reserved_words
    set models [lmap model [dict get $r(data) models] {dict get $model name}]
    set selectors [lmap selector [get $r(data) selectors] {dict get $selector name}]
    set submodels [lmap submodel [get $r(data) submodels] {dict get $submodel name}]
    set reserved {}
    dict for {word since} $reserved_words {
        if {[defined_in $since $r(version)]} {
            lappend reserved $word
        }
    }

    foreach component [dict get $r(data) components] {
        set pins {}
        foreach pin [get $component pins] line [get $component pin_lines] {
            lappend pins [lindex $pin 0]
            set model [lindex $pin 2]
            if {$model ni $models && $model ni $selectors && [string toupper $model] ni $reserved} {
                report reference {[Pin]} $model "a \[Model\] or \[Model Selector\] of the file" "" "" $line
            }
        }
        foreach key {pin_mapping diff_pin series_pin_mapping} {
            if {![dict exists $component $key]} {
                continue
            }
            set entry [dict get $component $key]
            set positions [dict get {pin_mapping {0} diff_pin {0 1} series_pin_mapping {0 1}} $key]
            foreach row [dict get $entry rows] line [dict get $entry row_lines] {
                foreach position $positions {
                    set pin [lindex $row $position]
                    if {$pin ni $pins} {
                        report reference "\[[keyword_name $key]\]" $pin "a pin of \[Pin\]" "" "" $line
                    }
                }
            }
        }
    }
    foreach selector [get $r(data) selectors] {
        foreach row [get $selector rows] line [get $selector row_lines] {
            if {[lindex $row 0] ni $models} {
                report reference {[Model Selector]} [lindex $row 0] "a \[Model\] of the file" "" "" $line
            }
        }
    }
    foreach model [dict get $r(data) models] {
        if {[dict exists $model add_submodel]} {
            set entry [dict get $model add_submodel]
            foreach row [dict get $entry rows] line [dict get $entry row_lines] {
                if {[lindex $row 0] ni $submodels} {
                    report reference {[Add Submodel]} [lindex $row 0] "a \[Submodel\] of the file" "" "" $line
                }
            }
        }
    }
}

# Blocks: a keyword and the lines under it

proc ::anvil::ibis::start_entry {id canonical form options argument} {
    variable r
    set r(entry) [dict create id $id keyword $canonical form $form options $options line $r(number) rows {} row_lines {}]
    if {$argument ne ""} {
        dict set r(entry) argument $argument
    }
}

proc ::anvil::ibis::block_keyword {id canonical form options argument line} {
    variable r
    variable iv_names
    set repeat [get $options repeat 0]

    # one of each per section, except where the keyword repeats
    switch -- $form {
        iv {
            foreach table [get $r(sec) iv] {
                if {[dict get $table keyword] eq [dict get $iv_names $id]} {
                    duplicate $canonical
                    return
                }
            }
        }
        waveform {}
        default {
            if {!$repeat && [target_exists $id]} {
                duplicate $canonical
                return
            }
        }
    }
    start_entry $id $canonical $form $options $argument
    set r(block) $form

    switch -- $form {
        iv {
            dict set r(entry) keyword [dict get $iv_names $id]
        }
        waveform {
            dict set r(entry) edge [expr {$id eq "rising_waveform" ? "Rising" : "Falling"}]
        }
        pin - rows {
            set table [expr {$form eq "pin" ? "pin" : [dict get $options table]}]
            dict set r(entry) table $table
            dict set r(entry) header [row_header $table $canonical $line]
        }
        words {
            if {[get $options argument 0] && $argument eq ""} {
                report missing_subparameter "\[$canonical\]" "no name" "a name on the keyword's line"
            }
        }
        matrix - ramp - package - params - curve {}
    }
}

# Column headers given on a table keyword's line, checked against the table's own
proc ::anvil::ibis::row_header {table canonical line} {
    variable r
    variable row_tables
    set known [dict get $row_tables $table header]
    set header {}
    foreach word [argument_tokens $line 0] {
        lassign $word text column
        set found ""
        dict for {name since} $known {
            if {[string tolower $name] eq [string tolower $text]} {
                set found $name
                if {![defined_in $since $r(version)]} {
                    report keyword_version "\[$canonical\]" "$name in IBIS $r(version)" "IBIS $since or later" $column
                }
            }
        }
        if {$found eq ""} {
            if {[llength $known] == 0} {
                continue
            }
            report unknown_subparameter "\[$canonical\]" $text "one of [join [dict keys $known] {, }]" $column
            continue
        }
        lappend header $found
    }
    return $header
}

# Ends the keyword block in progress and stores it
proc ::anvil::ibis::finish_block {} {
    variable r
    set block $r(block)
    set r(block) ""
    if {$block in {"" text matrix_row}} {
        return
    }
    set entry $r(entry)
    set id [dict get $entry id]
    set what "\[[dict get $entry keyword]\]"
    set line [dict get $entry line]
    set options [dict get $entry options]

    switch -- $block {
        iv - waveform - curve {
            set rows [dict get $entry rows]
            if {[llength $rows] < 2} {
                report rows $what "[llength $rows] rows" "at least 2" "" "" $line
            } elseif {[lindex $rows end 1] eq "NA"} {
                report na $what NA "a typ value in the last row" "" "" [lindex [dict get $entry row_lines] end]
            }
            set limit_name [expr {$block eq "iv" ? "iv_rows" : [get $options limit]}]
            if {$block eq "waveform"} {
                set limit_name vt_rows
            }
            if {$limit_name ne ""} {
                set longest [dict get $r(limits) $limit_name]
                if {[llength $rows] > $longest} {
                    report $limit_name $what [llength $rows] $longest "" "" [lindex [dict get $entry row_lines] $longest]
                }
            }
        }
    }
    if {$block eq "waveform"} {
        foreach {key label} {r_fixture R_fixture v_fixture V_fixture} {
            if {![dict exists $entry $key]} {
                report missing_subparameter $what "no $label" $label "" "" $line
            }
        }
    }
    if {$block eq "ramp"} {
        foreach {key label} {dv_r dV/dt_r dv_f dV/dt_f} {
            if {![dict exists $entry $key]} {
                report missing_subparameter $what "no $label" $label "" "" $line
            }
        }
    }
    if {$block eq "package"} {
        foreach {key label} {r_pkg R_pkg l_pkg L_pkg c_pkg C_pkg} {
            if {![dict exists $entry $key]} {
                report missing_subparameter $what "no $label" $label "" "" $line
            }
        }
    }
    if {$block eq "words" && [dict exists $options end]} {
        report missing_keyword "\[[keyword_name [dict get $options end]]\]" "\[[keyword_name [dict get $options end]]\] missing" \
            "\[[keyword_name [dict get $options end]]\] after the block of line $line"
    }
    store_entry $entry
}

proc ::anvil::ibis::store_entry {entry} {
    variable r
    set id [dict get $entry id]
    set form [dict get $entry form]
    set repeat [get [dict get $entry options] repeat 0]
    foreach key {id form options} {
        dict unset entry $key
    }
    switch -- $form {
        iv {
            target_append iv $entry
        }
        waveform {
            dict unset entry keyword
            target_append waveforms $entry
        }
        pin {
            dict set r(sec) pins [dict get $entry rows]
            dict set r(sec) pin_lines [dict get $entry row_lines]
            dict set r(sec) pin_header [dict get $entry header]
            dict set r(sec) lines pin [dict get $entry line]
        }
        ramp - package {
            dict unset entry keyword
            dict unset entry rows
            dict unset entry row_lines
            target_set $id $entry
        }
        matrix - matrix_row {}
        default {
            foreach key {keyword table} {
                dict unset entry $key
            }
            if {$form eq "params"} {
                dict unset entry rows
                dict unset entry row_lines
            }
            if {$repeat} {
                target_append $id $entry
            } else {
                target_set $id $entry
            }
        }
    }
}

# [Model Data] holds the matrices; [Row] and [Bandwidth] belong to the matrix before them
proc ::anvil::ibis::close_group {} {
    variable r
    finish_block
    if {[dict exists $r(entry) matrix]} {
        finish_matrix
    }
    set entry $r(entry)
    dict set r(sec) model_data [dict create line [dict get $entry line] matrices [get $entry matrices]]
    set r(group) ""
    set r(entry) {}
}

proc ::anvil::ibis::matrix_keyword {id canonical argument options} {
    variable r
    if {[dict exists $r(entry) matrix]} {
        finish_matrix
    }
    set types {Banded_matrix Sparse_matrix Full_matrix}
    set index [lsearch -exact -nocase $types $argument]
    if {$index < 0} {
        report value "\[$canonical\]" $argument "one of [join $types {, }]"
        set argument Full_matrix
    } else {
        set argument [lindex $types $index]
    }
    dict set r(entry) matrix [dict create keyword $canonical line $r(number) type $argument unit [dict get $options unit] rows {} row_lines {}]
}

proc ::anvil::ibis::finish_matrix {} {
    variable r
    set matrix [dict get $r(entry) matrix]
    dict unset matrix unit
    dict lappend r(entry) matrices $matrix
    dict unset r(entry) matrix
}

proc ::anvil::ibis::matrix_bandwidth {canonical argument} {
    variable r
    if {![dict exists $r(entry) matrix]} {
        report keyword_place "\[$canonical\]" "no matrix before it" "after \[Resistance Matrix\], \[Inductance Matrix\] or \[Capacitance Matrix\]"
        return
    }
    if {![regexp {^[0-9]+$} $argument]} {
        report number "\[$canonical\]" $argument "a whole number"
        return
    }
    dict set r(entry) matrix bandwidth $argument
}

proc ::anvil::ibis::matrix_row_keyword {canonical argument} {
    variable r
    if {![dict exists $r(entry) matrix]} {
        report keyword_place "\[$canonical\]" "no matrix before it" "after \[Resistance Matrix\], \[Inductance Matrix\] or \[Capacitance Matrix\]"
        set r(skipping) 1
        return
    }
    if {$argument eq ""} {
        report missing_subparameter "\[$canonical\]" "no pin" "the pin of the row"
    }
    dict set r(entry) matrix rows [linsert [dict get $r(entry) matrix rows] end [list $argument]]
    dict set r(entry) matrix row_lines [linsert [dict get $r(entry) matrix row_lines] end $r(number)]
    set r(block) matrix_row
}

# Lines under a keyword

proc ::anvil::ibis::read_body {line} {
    variable r
    variable section_subparameters
    switch -- $r(block) {
        text {
            set key [dict get $r(entry) id]
            set value [target_value $key]
            target_set $key [lappend value [string trim $line]]
            return
        }
        iv {
            table_row $line V A
            return
        }
        waveform {
            if {[regexp {^\s*[A-Za-z]} $line]} {
                subparameter_line waveform $line
            } else {
                table_row $line s V
            }
            return
        }
        curve {
            set options [dict get $r(entry) options]
            if {[dict exists $options params] && [regexp {^\s*[A-Za-z]} $line]} {
                subparameter_line [dict get $options params] $line
            } else {
                table_row $line [dict get $options x] [dict get $options y]
            }
            return
        }
        ramp {
            subparameter_line ramp $line
            return
        }
        package {
            subparameter_line package $line
            return
        }
        params {
            subparameter_line [dict get $r(entry) options table] $line
            return
        }
        pin - rows {
            row_line $line
            return
        }
        words {
            words_line $line
            return
        }
        matrix_row {
            matrix_numbers $line
            return
        }
    }

    # lines of the section itself
    set what "\[[keyword_name_of_section]\]"
    if {$r(group) eq "model_data"} {
        report keyword_place $what [lindex [tokens $line] 0 0] "a matrix keyword"
        return
    }
    if {$r(section) eq "selector"} {
        set r(entry) [dict create keyword {Model Selector} table selector header {} rows {} row_lines {}]
        row_line $line
        foreach key {rows row_lines} {
            dict lappend r(sec) $key {*}[dict get $r(entry) $key]
        }
        return
    }
    if {[dict exists $section_subparameters $r(section)]} {
        subparameter_line [dict get $section_subparameters $r(section)] $line
        return
    }
    if {$r(section) eq "circuit"} {
        set r(entry) [dict create keyword {External Circuit} options {params external} rows {} row_lines {}]
        words_line $line
        foreach key {rows row_lines} {
            dict lappend r(sec) $key {*}[dict get $r(entry) $key]
        }
        return
    }
    report unknown_subparameter $what [lindex [tokens $line] 0 0] "a keyword" [lindex [tokens $line] 0 1] \
        "remove the text or put a keyword before it"
}

proc ::anvil::ibis::keyword_name_of_section {} {
    variable r
    section_keyword $r(section)
}

proc ::anvil::ibis::section_keyword {kind} {
    set names {header {IBIS Ver} top End component Component model Model submodel Submodel
        selector {Model Selector} package {Define Package Model} test_data {Test Data}
        test_load {Test Load} circuit {External Circuit} board {Begin Board Description}}
    dict get $names $kind
}

proc ::anvil::ibis::target_value {key} {
    variable r
    if {$r(section) eq "header"} {
        return [get $r(header) $key]
    }
    get $r(sec) $key
}

# A row of an I-V or V-t table: the first column and Typ, Min and Max
proc ::anvil::ibis::table_row {line x_unit y_unit} {
    variable r
    set words [words $line]
    set what "\[[dict get $r(entry) keyword]\]"
    if {[llength $words] != 4} {
        report columns $what "[llength $words] columns" "4 columns"
        return
    }
    lassign $words text
    if {[string toupper $text] eq "NA"} {
        report na $what NA "a number in the first column" @0
        return
    }
    set row {}
    set x [value_of $text @0 $x_unit $what 0]
    if {$x eq ""} {
        return
    }
    lappend row $x
    set index 1
    foreach word [lrange $words 1 end] {
        set value [value_of $word @$index $y_unit $what]
        if {$value eq ""} {
            return
        }
        lappend row $value
        incr index
    }

    # NA in Typ only between the first and last rows, the last checked at the end
    if {[llength [dict get $r(entry) rows]] == 0 && [lindex $row 1] eq "NA"} {
        report na $what NA "a typ value in the first row" @1
        return
    }
    dict lappend r(entry) rows $row
    dict lappend r(entry) row_lines $r(number)
}

# A row of a table with named columns ([Pin], [Diff Pin], [Model Selector] and the like)
proc ::anvil::ibis::row_line {line} {
    variable r
    variable row_tables
    set table [dict get $r(entry) table]
    set spec [dict get $row_tables $table]
    set columns [dict get $spec columns]
    set least [dict get $spec least]
    set what "\[[dict get $r(entry) keyword]\]"
    set words [tokens $line 0]
    set most [llength $columns]
    if {$table eq "pin"} {
        set most [expr {[llength [dict get $r(entry) header]] > 2 ? 6 : 3}]
    }

    if {[lindex $columns end] eq "text" && [llength $words] >= $least} {
        set first [lindex $words 0 0]
        set text [string trim [string range $line [expr {[lindex $words 1 1] - 1}] end]]
        set words [list [list $first 1] [list $text [lindex $words 1 1]]]
    }
    if {[llength $words] < $least || [llength $words] > $most} {
        set expected [expr {$least == $most ? $least : "$least to $most"}]
        report columns $what "[llength $words] columns" "$expected columns"
        return
    }
    if {$table eq "pin" && [llength $words] ni {3 6}} {
        report columns $what "[llength $words] columns" "3, or 6 with R_pin, L_pin and C_pin"
        return
    }

    set row {}
    foreach word $words spec $columns {
        if {$word eq ""} {
            break
        }
        lassign $word text column
        switch -- [lindex $spec 0] {
            name - text {
                lappend row $text
            }
            choice {
                set choices [lindex $spec 1]
                set index [lsearch -exact -nocase $choices $text]
                if {$index < 0} {
                    report value $what $text "one of [join $choices {, }]" $column
                    return
                }
                lappend row [lindex $choices $index]
            }
            value {
                set value [value_of $text $column [lindex $spec 1] $what]
                if {$value eq ""} {
                    return
                }
                lappend row $value
            }
        }
    }
    dict lappend r(entry) rows $row
    dict lappend r(entry) row_lines $r(number)
}

# A line of words, kept as written; the first word names the subparameter where there are such
proc ::anvil::ibis::words_line {line} {
    variable r
    set options [dict get $r(entry) options]
    set words [lmap word [tokens $line 0] {lindex $word 0}]
    if {[dict exists $options params]} {
        set table [dict get $options params]
        set first [lindex $words 0]
        set spec [subparameter $table $first]
        if {$spec eq ""} {
            subparameter_unknown "\[[dict get $r(entry) keyword]\]" $first $table 1
            return
        }
        lassign $spec name since
        if {![defined_in $since $r(version)]} {
            report keyword_version $name "IBIS $r(version)" "IBIS $since or later" 1
        }
        lset words 0 $name
    }
    dict lappend r(entry) rows $words
    dict lappend r(entry) row_lines $r(number)
}

# Numbers of a matrix row; a sparse matrix gives pairs of a pin and its value
proc ::anvil::ibis::matrix_numbers {line} {
    variable r
    set matrix [dict get $r(entry) matrix]
    set unit [dict get $matrix unit]
    set what "\[[dict get $matrix keyword]\]"
    set words [words $line]
    set values {}
    set index 0
    foreach word $words {
        if {[dict get $matrix type] eq "Sparse_matrix" && $index % 2 == 0} {
            lappend values $word
        } else {
            set value [value_of $word @$index $unit $what 0]
            if {$value eq ""} {
                return
            }
            lappend values $value
        }
        incr index
    }
    if {[dict get $matrix type] eq "Sparse_matrix" && [llength $values] % 2 != 0} {
        report columns $what "[llength $values] entries" "pairs of a pin and its value"
        return
    }
    set rows [dict get $matrix rows]
    lset rows end [concat [lindex $rows end] $values]
    dict set r(entry) matrix rows $rows
}

proc ::anvil::ibis::subparameter_unknown {what name table column} {
    variable r
    if {$r(later)} {
        report later_keyword $what $name "a subparameter of IBIS 1.1 to 4.2" $column \
            "it was passed over unchecked; check it with a checker of IBIS $r(version)"
    } else {
        report unknown_subparameter $what $name "one of [join [subparameter_names $table] {, }]" $column
    }
}

# A subparameter line: a name, then one value, three values, a choice or words
proc ::anvil::ibis::subparameter_line {table line} {
    variable r
    set words [words $line]
    set first [lindex $words 0]
    set column @0
    set what [expr {$r(block) eq "" ? "\[[keyword_name_of_section]\]" : "\[[dict get $r(entry) keyword]\]"}]
    set spec [subparameter $table $first]
    if {$spec eq ""} {
        subparameter_unknown $what $first $table $column
        return
    }
    lassign $spec name since form detail
    if {![defined_in $since $r(version)]} {
        report keyword_version $name "IBIS $r(version)" "IBIS $since or later" $column
    }
    set key [string tolower $name]
    set values [lrange $words 1 end]

    switch -- $form {
        value {
            if {[llength $values] != 1} {
                report columns $name "[llength $values] values" "one value"
                return
            }
            set value [value_of [lindex $values 0] @1 $detail $name 0]
        }
        corners {
            set value [corner_values $values $detail $name 1]
        }
        values {
            if {[llength $values] == 1} {
                set value [value_of [lindex $values 0] @1 $detail $name 0]
            } else {
                set value [corner_values $values $detail $name 1]
            }
        }
        ratio {
            set value [ratio_values $values $name]
            set key [dict get {dv/dt_r dv_r dv/dt_f dv_f} $key]
        }
        choice {
            if {[llength $values] != 1} {
                report columns $name "[llength $values] values" "one of [join [dict keys $detail] {, }]"
                return
            }
            set text [lindex $values 0]
            set position @1
            set value ""
            dict for {choice choice_since} $detail {
                if {[string tolower $choice] eq [string tolower $text]} {
                    set value $choice
                    if {![defined_in $choice_since $r(version)]} {
                        report keyword_version $name "$choice in IBIS $r(version)" "IBIS $choice_since or later" $position
                    }
                }
            }
            if {$value eq ""} {
                report value $name $text "one of [join [dict keys $detail] {, }]" $position
                return
            }
        }
        word {
            if {[llength $values] != 1} {
                report columns $name "[llength $values] values" "one name"
                return
            }
            set value [lindex $values 0]
        }
        words {
            set value $values
        }
    }
    if {$value eq ""} {
        return
    }
    store_subparameter $key $value $name
}

proc ::anvil::ibis::store_subparameter {key value name} {
    variable r
    if {$r(block) eq ""} {
        if {[dict exists $r(sec) $key]} {
            report duplicate_keyword $name "a second $name" "one in each section"
            return
        }
        dict set r(sec) $key $value
        dict set r(sec) lines $key $r(number)
        return
    }
    if {$key eq "dv_r" || $key eq "dv_f"} {
        set edge [string index $key end]
        if {[dict exists $r(entry) dv_$edge]} {
            report duplicate_keyword $name "a second $name" "one in each \[Ramp\]"
            return
        }
        dict set r(entry) dv_$edge [lindex $value 0]
        dict set r(entry) dt_$edge [lindex $value 1]
        dict set r(entry) lines dv/dt_$edge $r(number)
        return
    }
    if {[dict exists $r(entry) $key]} {
        report duplicate_keyword $name "a second $name" "one in each \[[dict get $r(entry) keyword]\]"
        return
    }
    dict set r(entry) $key $value
    dict set r(entry) lines $key $r(number)
}

# dV/dt as ratios, typ, min and max, with NA allowed in min and max
proc ::anvil::ibis::ratio_values {words name} {
    if {[llength $words] != 3} {
        report columns $name "[llength $words] values" "typ, min and max"
        return ""
    }
    set dv {}
    set dt {}
    set index 1
    foreach text $words column {typ min max} {
        set position @$index
        incr index
        if {[string toupper $text] eq "NA"} {
            if {$column eq "typ"} {
                report na $name NA "a typ ratio" $position
                return ""
            }
            lappend dv NA
            lappend dt NA
            continue
        }
        if {![regexp {^([^/]+)/([^/]+)$} $text -> rise time]} {
            report number $name $text "a ratio such as 1.2/0.5n" $position
            return ""
        }
        set rise_value [value_of $rise $position V $name 0]
        set time_value [value_of $time $position s $name 0]
        if {$rise_value eq "" || $time_value eq ""} {
            return ""
        }
        lappend dv $rise_value
        lappend dt $time_value
    }
    list $dv $dt
}
