# Makes the garbled corpus of tests/corpus.test: copies of our IBIS file and of the third-party
# fixtures, each with exactly one fault, and a manifest that names the line of each fault.
# Run as tclsh tests/garble.tcl OUTDIR, it writes the copies and prints a summary line.

namespace eval ::garble {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Written out here rather than read from lib/ibis/limits.tcl, so that a wrong limit there
    # shows up as a miss. Versions between columns take the later column, and a limit of 0 marks
    # a keyword the version does not have.
    variable limits {
        1.1 {line_width 80 file_name 8 extension 3 component_name 40 model_name 20
             submodel_name 0 iv_rows 100 vt_rows 0}
        2.1 {line_width 80 file_name 8 extension 3 component_name 40 model_name 20
             submodel_name 0 iv_rows 100 vt_rows 100}
        3.2 {line_width 80 file_name 20 extension 3 component_name 40 model_name 20
             submodel_name 20 iv_rows 100 vt_rows 100}
        4.2 {line_width 120 file_name 40 extension 3 component_name 40 model_name 40
             submodel_name 40 iv_rows 100 vt_rows 1000}
    }

    # Fixtures of this size and more are cut after the first keyword of each name only; our own
    # file and the smaller fixtures after every keyword
    variable small_size 10240

    # put inside numbers
    variable letter q

    variable after_end_text "These words follow the end of the file."

    variable iv_keywords {pulldown pullup {gnd clamp} {power clamp}}
    variable vt_keywords {{rising waveform} {falling waveform}}
    variable pulse_keywords {{gnd pulse table} {power pulse table}}

    # Keywords whose arguments are numbers, named by their own keyword
    variable number_keywords {{ibis ver} {temperature range} {voltage range} {pullup reference}
        {pulldown reference} {gnd clamp reference} {power clamp reference} {r series}}

    # Keywords misspelled in each source that has them; the I-V and V-t groups count once
    variable misspelled {component package pin model iv vt ramp}

    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?[A-Za-z]*$}
}

proc ::garble::own_file {} {
    variable root
    file join $root ibis sky130_fd_io.ibs
}

proc ::garble::sources {} {
    variable root
    set paths [list [own_file]]
    lappend paths {*}[lsort [glob -directory [file join $root tests fixtures ibis] *.ibs]]
    return $paths
}

# reading and writing

# A document is its lines without line ends, the line end and whether the last line has one
proc ::garble::read_document {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    set eol [expr {[string first \r\n $text] >= 0 ? "\r\n" : "\n"}]
    set final [expr {[string index $text end] eq "\n"}]
    set lines [split [string map [list $eol \n] $text] \n]
    if {$final} {
        set lines [lrange $lines 0 end-1]
    }
    dict create lines $lines eol $eol final $final
}

proc ::garble::write_document {path document} {
    file mkdir [file dirname $path]
    set eol [dict get $document eol]
    set channel [open $path wb]
    puts -nonewline $channel [join [dict get $document lines] $eol]
    if {[dict get $document final]} {
        puts -nonewline $channel $eol
    }
    close $channel
}

# scanning

proc ::garble::keyword_of {line} {
    if {![regexp {^\[([^\]]+)\]} $line -> name]} {
        return ""
    }
    string tolower [regsub -all {[ _]+} [string trim $name] " "]
}

proc ::garble::slug {name} {
    string map {" " _} $name
}

proc ::garble::group_of {keyword} {
    variable iv_keywords
    variable vt_keywords
    variable pulse_keywords
    if {$keyword in $iv_keywords} {
        return iv
    }
    if {$keyword in $vt_keywords} {
        return vt
    }
    if {$keyword in $pulse_keywords} {
        return pulse
    }
    return $keyword
}

# Start and end of each word of a line, from start up to any comment
proc ::garble::words {line {start 0}} {
    set end [string first | $line $start]
    if {$end < 0} {
        set end [string length $line]
    }
    set result {}
    foreach pair [regexp -all -indices -inline {[^\s|]+} [string range $line $start [expr {$end - 1}]]] {
        lassign $pair first last
        lappend result [list [expr {$first + $start}] [expr {$last + $start}]]
    }
    return $result
}

proc ::garble::word_text {line word} {
    string range $line {*}$word
}

proc ::garble::data_words {line} {
    lmap word [words $line] {word_text $line $word}
}

proc ::garble::is_number {text} {
    variable number_pattern
    regexp $number_pattern $text
}

# Line records: index, keyword (on keyword lines), section, class and words of the data part
proc ::garble::scan {lines} {
    set records {}
    set section ""
    set index 0
    foreach line $lines {
        set keyword [keyword_of $line]
        if {$keyword ne ""} {
            set section $keyword
            set class keyword
            set words [words $line [expr {[string first \] $line] + 1}]]
        } elseif {[string trim $line] eq ""} {
            set class blank
            set words {}
        } elseif {[string index [string trimleft $line] 0] eq "|"} {
            set class comment
            set words {}
        } else {
            set words [words $line]
            set first [word_text $line [lindex $words 0]]
            if {[is_number $first]} {
                set class data
            } elseif {[regexp {^\s*[A-Za-z][A-Za-z0-9_]*\s*=} $line]} {
                set class setting
            } else {
                set class row
            }
        }
        lappend records [dict create index $index keyword $keyword section $section \
            group [group_of $section] class $class words $words \
            texts [lmap word $words {word_text $line $word}]]
        incr index
    }
    return $records
}

# Line indexes of the data rows of the first table of a group
proc ::garble::first_table {records group} {
    set rows {}
    set started 0
    foreach record $records {
        if {[dict get $record class] eq "keyword"} {
            if {$started} {
                break
            }
            set started [expr {[dict get $record group] eq $group}]
            continue
        }
        if {$started && [dict get $record class] eq "data"} {
            lappend rows [dict get $record index]
        }
    }
    return $rows
}

proc ::garble::declared_version {lines records} {
    foreach record $records {
        if {[dict get $record keyword] eq "ibis ver"} {
            set line [lindex $lines [dict get $record index]]
            return [word_text $line [lindex [dict get $record words] 0]]
        }
    }
    error "no \[IBIS Ver\] line"
}

proc ::garble::limits_for {version} {
    variable limits
    foreach column [lsort -real [dict keys $limits]] {
        if {$version <= $column} {
            return [dict get $limits $column]
        }
    }
    return [dict get $limits 4.2]
}

proc ::garble::value_of {text} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]?)} $text -> number suffix]} {
        return ""
    }
    set scales {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[dict exists $scales $suffix]} {
        return [expr {$number * [dict get $scales $suffix]}]
    }
    return [expr {double($number)}]
}

# damage

# Copy record for the manifest; the document is written by make
proc ::garble::copy {source name kind description line document {file ""}} {
    if {$file eq ""} {
        set file [file tail $source]
    }
    dict create name $name source $source kind $kind description $description line $line \
        file $file document $document
}

proc ::garble::with_lines {document lines} {
    dict set document lines $lines
}

proc ::garble::cut {document count} {
    dict set document lines [lrange [dict get $document lines] 0 [expr {$count - 1}]]
    dict set document final 1
}

proc ::garble::truncations {source base document records} {
    variable small_size
    set every [expr {$source eq [own_file] || [file size $source] < $small_size}]
    set seen {}
    set copies {}
    foreach record $records {
        set keyword [dict get $record keyword]
        if {$keyword eq "" || $keyword eq "end"} {
            continue
        }
        if {!$every && $keyword in $seen} {
            continue
        }
        lappend seen $keyword
        set number [expr {[dict get $record index] + 1}]
        set line [lindex [dict get $document lines] [dict get $record index]]
        set shown [string range $line 0 [string first \] $line]]
        lappend copies [copy $source $base-truncate-L$number truncation \
            "the file ends after $shown at line $number" $number [cut $document $number]]
    }
    return $copies
}

# Number sites in file order: kind, line index, start and end of the characters to damage
proc ::garble::number_sites {lines records} {
    variable number_keywords
    set columns {pin {3 r_pin 4 l_pin 5 c_pin} {diff pin} {2 diff_pin_vdiff 3 diff_pin_tdelay}}
    set sites {}
    foreach record $records {
        set index [dict get $record index]
        set line [lindex $lines $index]
        set words [dict get $record words]
        set texts [dict get $record texts]
        set section [dict get $record section]
        set group [dict get $record group]
        set class [dict get $record class]
        if {$class in {data row} && [dict exists $columns $group]} {
            set sites [add_numbers $sites [dict get $columns $group] $index $words $texts]
            continue
        }
        switch -- $class {
            keyword {
                if {$section in $number_keywords} {
                    set sites [add_first_number $sites [slug $section] $index $words $texts 0]
                }
            }
            setting {
                regexp -indices {=\s*([^\s|]+)} $line -> value
                if {[is_number [word_text $line $value]]} {
                    regexp {^\s*([A-Za-z][A-Za-z0-9_]*)} $line -> name
                    lappend sites [list [string tolower $name] $index {*}$value]
                }
            }
            data {
                if {$group in {iv vt pulse}} {
                    set first [dict get {iv iv_voltage vt vt_time pulse pulse_time} $group]
                    set second [dict get {iv iv_current vt vt_voltage pulse pulse_voltage} $group]
                    lappend sites [list $first $index {*}[lindex $words 0]]
                    set sites [add_first_number $sites $second $index $words $texts 1]
                }
            }
            row {
                switch -- $group {
                    {model spec} - {submodel spec} {
                        set sites [add_first_number $sites [slug $group] $index $words $texts 1]
                    }
                    ramp {
                        set sites [add_ramp $sites $index $words $texts]
                    }
                    package - model - submodel {
                        set name [string tolower [lindex $texts 0]]
                        set sites [add_first_number $sites $name $index $words $texts 1]
                    }
                }
            }
        }
    }
    return $sites
}

proc ::garble::add_first_number {sites kind index words texts from} {
    foreach word [lrange $words $from end] text [lrange $texts $from end] {
        if {[is_number $text]} {
            lappend sites [list $kind $index {*}$word]
            break
        }
    }
    return $sites
}

proc ::garble::add_numbers {sites columns index words texts} {
    foreach {column kind} $columns {
        if {[is_number [lindex $texts $column]]} {
            lappend sites [list $kind $index {*}[lindex $words $column]]
        }
    }
    return $sites
}

# dV/dt_r and dV/dt_f values are written dV/dt, and each half is a kind of its own
proc ::garble::add_ramp {sites index words texts} {
    foreach word [lrange $words 1 end] text [lrange $texts 1 end] {
        if {[regexp -indices {^([^/]+)/(.+)$} $text -> dv dt]} {
            lassign $word start
            foreach kind {ramp_dv ramp_dt} part [list $dv $dt] {
                lassign $part first last
                if {[is_number [string range $text $first $last]]} {
                    lappend sites [list $kind $index [expr {$start + $first}] [expr {$start + $last}]]
                }
            }
            break
        }
    }
    return $sites
}

# The letter goes between the first two digits past the sign, or before a single digit, where
# it would otherwise read as the first letter of a unit
proc ::garble::with_letter {text} {
    variable letter
    set sign ""
    if {[string index $text 0] in {+ -}} {
        set sign [string index $text 0]
        set text [string range $text 1 end]
    }
    regexp {^[0-9.]*} $text digits
    if {[string length $digits] < 2} {
        return $sign$letter$text
    }
    return $sign[string index $text 0]$letter[string range $text 1 end]
}

proc ::garble::letters {source base document records} {
    set lines [dict get $document lines]
    set done {}
    set copies {}
    foreach site [number_sites $lines $records] {
        lassign $site kind index first last
        if {$kind in $done} {
            continue
        }
        lappend done $kind
        set line [lindex $lines $index]
        set number [string range $line $first $last]
        set damaged [with_letter $number]
        set changed [lreplace $lines $index $index [string replace $line $first $last $damaged]]
        lappend copies [copy $source $base-letter-$kind letter \
            "the first $kind number, $number at line [expr {$index + 1}], is written $damaged" \
            [expr {$index + 1}] [with_lines $document $changed]]
    }
    return $copies
}

# Replaces a word by a longer one and takes the growth from the blanks after it, so that the
# columns after it keep their places where they can and the line does not grow past its width
proc ::garble::rename_word {line word name} {
    lassign $word first last
    set tail [string range $line [expr {$last + 1}] end]
    set growth [expr {[string length $name] - ($last - $first + 1)}]
    regexp {^( *)(.*)$} $tail -> blanks rest
    if {$rest ne "" && $growth > 0} {
        set keep [expr {max(1, [string length $blanks] - $growth)}]
        set tail [string repeat " " $keep]$rest
    }
    return [string range $line 0 [expr {$first - 1}]]$name$tail
}

proc ::garble::longer_name {name length} {
    set result ${name}_
    append result [string repeat x [expr {$length - [string length $result]}]]
    if {[string length $result] != $length} {
        error "name $name is too long to be lengthened to $length characters"
    }
    return $result
}

proc ::garble::first_record {records keyword} {
    foreach record $records {
        if {[dict get $record keyword] eq $keyword} {
            return $record
        }
    }
    return ""
}

# Renames the argument of the first keyword line, and the uses of the old name in the given
# sections at the given word
proc ::garble::rename {lines records keyword length uses} {
    set record [first_record $records $keyword]
    set index [dict get $record index]
    set word [lindex [dict get $record words] 0]
    set old [word_text [lindex $lines $index] $word]
    set new [longer_name $old $length]
    lset lines $index [rename_word [lindex $lines $index] $word $new]
    foreach record $records {
        set section [dict get $record section]
        if {[dict get $record class] in {keyword comment blank} || ![dict exists $uses $section]} {
            continue
        }
        set at [dict get $uses $section]
        set word [lindex [dict get $record words] $at]
        set row [dict get $record index]
        if {$word ne "" && [word_text [lindex $lines $row] $word] eq $old} {
            lset lines $row [rename_word [lindex $lines $row] $word $new]
        }
    }
    list $lines [expr {$index + 1}] $old $new
}

# Spreads rows evenly over the widest step of the first table of a group until the table has
# one row more than its limit
proc ::garble::grow_table {lines rows target} {
    set widest 0
    set step -1
    for {set k 0} {$k + 1 < [llength $rows]} {incr k} {
        set a [value_of [lindex [data_words [lindex $lines [lindex $rows $k]]] 0]]
        set b [value_of [lindex [data_words [lindex $lines [lindex $rows $k+1]]] 0]]
        if {abs($b - $a) > $widest} {
            set widest [expr {abs($b - $a)}]
            set step $k
        }
    }
    set below [data_words [lindex $lines [lindex $rows $step]]]
    set above [data_words [lindex $lines [lindex $rows $step+1]]]
    set count [expr {$target - [llength $rows]}]
    set added {}
    for {set n 1} {$n <= $count} {incr n} {
        set fraction [expr {double($n) / ($count + 1)}]
        set values {}
        foreach low $below high $above {
            set a [value_of $low]
            set b [value_of $high]
            if {$a eq "" || $b eq ""} {
                lappend values NA
            } else {
                lappend values [format %.6g [expr {$a + ($b - $a) * $fraction}]]
            }
        }
        lappend added [string trimright [join [lmap value $values {format %-16s $value}] ""]]
    }
    set at [expr {[lindex $rows $step] + 1}]
    linsert $lines $at {*}$added
}

proc ::garble::limit_copies {source base document records} {
    set lines [dict get $document lines]
    set version [declared_version $lines $records]
    set limits [limits_for $version]
    set copies {}

    # line width
    set width [dict get $limits line_width]
    foreach record $records {
        if {[dict get $record class] eq "comment"} {
            set index [dict get $record index]
            set line [lindex $lines $index]
            set wide [string range $line[string repeat - $width] 0 $width]
            lappend copies [copy $source $base-limit-line_width limit \
                "line [expr {$index + 1}] is [expr {$width + 1}] characters wide, IBIS $version allows $width" \
                [expr {$index + 1}] [with_lines $document [lreplace $lines $index $index $wide]]]
            break
        }
    }

    # file name and extension
    set record [first_record $records {file name}]
    set index [dict get $record index]
    set word [lindex [dict get $record words] 0]
    set name [word_text [lindex $lines $index] $word]
    set stem [file rootname $name]
    set extension [string range [file extension $name] 1 end]
    set longest [dict get $limits file_name]
    set longer [longer_name $stem [expr {$longest + 1}]].$extension
    lappend copies [copy $source $base-limit-file_name limit \
        "the file and its \[File Name\] are $longer, a base name of [expr {$longest + 1}] characters where IBIS $version allows $longest" \
        [expr {$index + 1}] [with_lines $document [lreplace $lines $index $index [rename_word [lindex $lines $index] $word $longer]]] $longer]
    set longest [dict get $limits extension]
    set longer $stem.[string range $extension[string repeat x $longest] 0 $longest]
    lappend copies [copy $source $base-limit-extension limit \
        "the file and its \[File Name\] are $longer, an extension of [expr {$longest + 1}] characters where $longest are allowed" \
        [expr {$index + 1}] [with_lines $document [lreplace $lines $index $index [rename_word [lindex $lines $index] $word $longer]]] $longer]

    # component, model and submodel names
    foreach {keyword limit uses} {
        component component_name {}
        model model_name {pin 2 {series pin mapping} 2 {model selector} 0}
        submodel submodel_name {{add submodel} 0}
    } {
        if {[first_record $records $keyword] eq ""} {
            continue
        }
        set longest [dict get $limits $limit]
        lassign [rename $lines $records $keyword [expr {$longest + 1}] $uses] changed line old new
        set where [expr {[dict size $uses] > 0 ? " and its uses" : ""}]
        lappend copies [copy $source $base-limit-$limit limit \
            "\[[string totitle $keyword]\] $old is renamed $new$where, [expr {$longest + 1}] characters where IBIS $version allows $longest" \
            $line [with_lines $document $changed]]
    }

    # table rows
    foreach {group limit} {iv iv_rows vt vt_rows} {
        set rows [first_table $records $group]
        set longest [dict get $limits $limit]
        if {[llength $rows] < 2 || [llength $rows] > $longest} {
            continue
        }
        set changed [grow_table $lines $rows [expr {$longest + 1}]]
        set grown [first_table [scan $changed] $group]
        set line [expr {[lindex $grown $longest] + 1}]
        set keyword [keyword_title $lines $records [lindex $rows 0]]
        lappend copies [copy $source $base-limit-$limit limit \
            "the first $keyword table has [expr {$longest + 1}] rows, IBIS $version allows $longest, row [expr {$longest + 1}] is line $line" \
            $line [with_lines $document $changed]]
    }
    return $copies
}

# The keyword of the section that holds a line, as the source spells it
proc ::garble::keyword_title {lines records index} {
    for {set k $index} {$k >= 0} {incr k -1} {
        if {[dict get [lindex $records $k] class] eq "keyword"} {
            set line [lindex $lines $k]
            return [string range $line 0 [string first \] $line]]
        }
    }
    return ""
}

# First row of each kind of table: kind and line index
proc ::garble::first_rows {records} {
    set found {}
    foreach record $records {
        set class [dict get $record class]
        set group [dict get $record group]
        set kind ""
        if {$class eq "keyword" && $group in {{temperature range} {voltage range}}} {
            set kind [slug $group]
        } elseif {$class eq "data" && $group in {iv vt pulse {diff pin} pin {series pin mapping}}} {
            set kind [slug $group]
        } elseif {$class eq "row"} {
            switch -- $group {
                package - pin - {diff pin} - {series pin mapping} - {model selector} - {add submodel} -
                {model spec} - {submodel spec} - ramp {
                    set kind [slug $group]
                }
                model {
                    if {[string tolower [lindex [dict get $record texts] 0]] eq "c_comp"} {
                        set kind c_comp
                    }
                }
            }
        }
        if {$kind ne "" && ![dict exists $found $kind]} {
            dict set found $kind [dict get $record index]
        }
    }
    return $found
}

proc ::garble::columns {source base document records} {
    set lines [dict get $document lines]
    set copies {}
    dict for {kind index} [first_rows $records] {
        set record [lindex $records $index]
        set words [dict get $record words]
        set line [lindex $lines $index]
        if {[llength $words] < 2} {
            continue
        }
        set before [lindex $words end-1 1]
        set last [lindex $words end 1]
        set shorter [string range $line 0 $before][string range $line [expr {$last + 1}] end]
        lappend copies [copy $source $base-column-$kind column \
            "the first $kind row, line [expr {$index + 1}], lacks its last column" \
            [expr {$index + 1}] [with_lines $document [lreplace $lines $index $index $shorter]]]
    }
    return $copies
}

# One vowel after the first letter moves on to the next vowel: [Model] becomes [Mudel]
proc ::garble::misspell {name} {
    set next {a e e i i o o u u a A E E I I O O U U A}
    for {set k 1} {$k < [string length $name]} {incr k} {
        set character [string index $name $k]
        if {[dict exists $next $character]} {
            return [string replace $name $k $k [dict get $next $character]]
        }
    }
    error "no vowel in $name"
}

proc ::garble::misspellings {source base document records} {
    variable misspelled
    set lines [dict get $document lines]
    set known [lmap record $records {dict get $record keyword}]
    set copies {}
    foreach wanted $misspelled {
        foreach record $records {
            if {[dict get $record class] ne "keyword" || [dict get $record group] ne $wanted} {
                continue
            }
            set index [dict get $record index]
            set line [lindex $lines $index]
            set close [string first \] $line]
            set name [string range $line 1 [expr {$close - 1}]]
            set wrong [misspell $name]
            if {[keyword_of "\[$wrong\]"] in $known} {
                error "misspelling $wrong of $name is a keyword of $source"
            }
            lappend copies [copy $source $base-misspell-[slug [dict get $record keyword]] misspelling \
                "\[$name\] at line [expr {$index + 1}] is written \[$wrong\]" [expr {$index + 1}] \
                [with_lines $document [lreplace $lines $index $index "\[$wrong\][string range $line [expr {$close + 1}] end]"]]]
            break
        }
    }
    return $copies
}

proc ::garble::end_copies {source base document records} {
    variable after_end_text
    set lines [dict get $document lines]
    set end [dict get [first_record $records end] index]
    set copies {}
    lappend copies [copy $source $base-end-missing end_missing \
        "\[End\] is missing, the file ends at line $end" $end [cut $document $end]]
    set added [expr {$end + 1}]
    lappend copies [copy $source $base-end-text text_after_end \
        "line [expr {$added + 1}] holds plain words after \[End\]" [expr {$added + 1}] \
        [with_lines $document [linsert $lines $added $after_end_text]]]
    return $copies
}

proc ::garble::copies_of {source} {
    set document [read_document $source]
    set records [scan [dict get $document lines]]
    set base [file rootname [file tail $source]]
    set copies {}
    foreach maker {truncations letters limit_copies columns misspellings end_copies} {
        lappend copies {*}[$maker $source $base $document $records]
    }
    return $copies
}

# Writes every copy to OUTDIR/NAME/FILE, replacing that folder, and returns the manifest, a dict
# for each copy with name, path, source, kind, description and line (the line of the damage)
proc ::garble::make {outdir} {
    variable root
    set manifest {}
    foreach source [sources] {
        foreach copy [copies_of $source] {
            set folder [file join $outdir [dict get $copy name]]
            file delete -force $folder
            set path [file join $folder [dict get $copy file]]
            write_document $path [dict get $copy document]
            set relative [string range $source [string length $root/] end]
            lappend manifest [dict create name [dict get $copy name] path $path source $relative \
                kind [dict get $copy kind] description [dict get $copy description] line [dict get $copy line]]
        }
    }
    return $manifest
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tests/garble.tcl OUTDIR"
        exit 2
    }
    set manifest [::garble::make [lindex $::argv 0]]
    set counts [dict create]
    foreach copy $manifest {
        dict incr counts [dict get $copy kind]
    }
    set sources [lsort -unique [lmap copy $manifest {dict get $copy source}]]
    puts "[llength $manifest] copies of [llength $sources] sources in [lindex $::argv 0]:\
        [join [lmap {kind count} $counts {format "%s %d" $kind $count}] {, }]"
}
