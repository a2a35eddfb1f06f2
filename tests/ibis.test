source [file join [file dirname [info script]] common.tcl]
source [file join $::cases ibis sample.tcl]

set scratch [scratch_dir ibis]

# Writes a case into a folder of its own, under the name that its [File Name] gives
proc write_case {name text} {
    set file $name
    regexp -line {^\[File Name\]\s+(\S+)} $text -> file
    set path [file join $::scratch [file rootname $name] $file]
    ::anvil::write_text $path $text
    return $path
}

# Line of the first line that starts with prefix
proc line_of {text prefix} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string equal -length [string length $prefix] $prefix $line]} {
            return $number
        }
    }
    error "no line starts with $prefix"
}

# Line of the first table row under keyword
proc first_row {text keyword} {
    set number [line_of $text $keyword]
    foreach line [lrange [split $text \n] $number end] {
        incr number
        if {[regexp {^[-0-9]} $line]} {
            return $number
        }
    }
    error "no rows under $keyword"
}

# Repeats the first row of the table under keyword, so that the table gains one row
proc add_row {text keyword} {
    set lines [split $text \n]
    set index [expr {[first_row $text $keyword] - 1}]
    join [linsert $lines $index [lindex $lines $index]] \n
}

# Line named by a refusal, or the message itself when it names none
proc refused_line {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {[regexp {\.ibs:([0-9]+)(?::[0-9]+)?: } $message -> line]} {
        return $line
    }
    return $message
}

proc version_32 {text} {
    regsub {^\[IBIS Ver\] +4\.2} $text {[IBIS Ver]           3.2}
}

# round trip

test ibis-1.1 {write, read, write gives the same bytes} -body {
    set first [::anvil::ibis::render [sample_data]]
    set path [write_case sample.ibs $first]
    set second [::anvil::ibis::render [::anvil::ibis::read $path]]
    list [expr {$first eq $second}] [expr {[::anvil::read_text $path] eq $first}]
} -result {1 1}

test ibis-1.2 {the sample holds both models and the tables at their 4.2 row limits} -body {
    set data [::anvil::ibis::read [write_case sample.ibs [::anvil::ibis::render [sample_data]]]]
    lassign [dict get $data models] input output
    list [lmap table [dict get $input iv] {dict get $table keyword}] \
        [dict get $input vinl] [dict get $input vinh] [dict get $input c_comp] \
        [lmap table [dict get $output iv] {llength [dict get $table rows]}] \
        [lmap waveform [dict get $output waveforms] {llength [dict get $waveform rows]}] \
        [dict get $output ramp dv_r] [dict get $output ramp r_load] \
        [dict get [lindex [dict get $output waveforms] 1] v_fixture_max]
} -result {{{GND Clamp} {POWER Clamp}} 0.9 2.31 {2.35e-13 2.41e-13 2.29e-13} {100 50 40 40} {1000 100 100 100} {0.96 0.85 NA} 50.0 3.6}

test ibis-1.3 {every element read carries the line of its keyword} -body {
    set text [::anvil::ibis::render [sample_data]]
    set data [::anvil::ibis::read [write_case sample.ibs $text]]
    set output [lindex [dict get $data models] 1]
    list [expr {[dict get $output line] == [line_of $text {[Model]              gpio_output}]}] \
        [expr {[dict get $output ramp line] == [line_of $text {[Ramp]}]}] \
        [expr {[dict get [lindex [dict get $output iv] 0] line] == [line_of $text {[Pulldown]}]}] \
        [expr {[dict get [lindex [dict get $data components] 0] line] == [line_of $text {[Component]}]}]
} -result {1 1 1 1}

# numbers

test ibis-2.1 {each multiplier, with and without a trailing unit} -body {
    set wrong {}
    foreach {text expected} {
        1.5T 1.5e12  1.5G 1.5e9  1.5M 1.5e6  1.5k 1.5e3  1.5 1.5  1.5m 1.5e-3  1.5u 1.5e-6
        1.5n 1.5e-9  1.5p 1.5e-12  1.5f 1.5e-15  1.5mA 1.5e-3  2.2nH 2.2e-9  100mohm 0.1
        3.3V 3.3  -4e-2A -0.04  .5pF 0.5e-12  1.5MOhm 1.5e6  7.0F 7.0  12ns 12e-9
    } {
        set value [::anvil::ibis::parse_number $text]
        if {![near $value $expected 1e-15]} {
            lappend wrong "$text gave $value"
        }
    }
    return $wrong
} -result {}

test ibis-2.2 {T, G and f are not multipliers of IBIS 1.1} -body {
    catch {::anvil::ibis::parse_number 100fF 1.1} message
    set message
} -result {multiplier f in "100fF" is not defined in IBIS 1.1}

test ibis-2.3 {garbled numbers are refused} -body {
    lmap text {1.2.3 abc 1.5e 3..3 1x5 {} 2-3} {catch {::anvil::ibis::parse_number $text}}
} -result {1 1 1 1 1 1 1}

test ibis-2.4 {written numbers read back to the same text} -body {
    set wrong {}
    foreach value {0.0 -0.0 1.0 -3.29 0.0015 999.99996e-3 2.35e-13 7.2 -4.2 1e-19 3.6e7 1.519 -77.0e-3} {
        set text [::anvil::ibis::format_number $value A]
        set again [::anvil::ibis::format_number [::anvil::ibis::parse_number $text] A]
        if {$text ne $again} {
            lappend wrong "$value: $text then $again"
        }
    }
    list $wrong [::anvil::ibis::format_number -77.0e-3 A] [::anvil::ibis::format_number 2.35e-13 F]
} -result {{} -77.00000mA 235.0000fF}

# reader features

test ibis-3.1 {comment character, keyword spelling, units and NA} -body {
    set data [::anvil::ibis::read [file join $::cases ibis features.ibs]]
    set model [lindex [dict get $data models] 0]
    list [dict get $data header notes] [dict get [lindex [dict get $data components] 0] package r_pkg] \
        [dict get $model model_type] [dict get $model c_comp] [dict get [lindex [dict get $model iv] 0] rows]
} -result {{{A | is not a comment once}} {0.1 NA NA} Input {1.5e-12 1.2e-12 NA} {{-3.3 -1.5 -1.2 NA} {-1.0 -0.02 NA -0.025} {0.0 0.0 0.0 0.0} {3.3 1e-9 NA NA}}}

# refusals with the line named

test ibis-4.1 {missing [IBIS Ver]} -body {
    refused_line {::anvil::ibis::read [file join $::cases ibis missing_ver.ibs]}
} -result 2

test ibis-4.2 {garbled number} -body {
    refused_line {::anvil::ibis::read [file join $::cases ibis garbled_number.ibs]}
} -result 19

test ibis-4.3 {truncated file without [End]} -body {
    refused_line {::anvil::ibis::read [file join $::cases ibis truncated.ibs]}
} -result 18

test ibis-4.4 {missing file} -body {
    catch {::anvil::ibis::read [file join $::scratch none.ibs]} message
    set message
} -match glob -result {*none.ibs:0: ERROR unreadable - measured="cannot read *none.ibs"*}

test ibis-4.5 {unknown keyword inside a model} -body {
    set text [::anvil::ibis::render [sample_data 20 100]]
    set text [string map {"\[Voltage Range\]" "\[Rgnda\]             50 NA NA\n\[Voltage Range\]"} $text]
    expr {[refused_line {::anvil::ibis::read [write_case unknown.ibs $text]}] == [line_of $text {[Rgnda]}]}
} -result 1

test ibis-4.6 {row with the wrong number of columns} -body {
    set text [::anvil::ibis::render [sample_data 20 100]]
    set row [expr {[line_of $text {[Pulldown]}] + 2}]
    set lines [split $text \n]
    lset lines [expr {$row - 1}] "[lindex $lines [expr {$row - 1}]] 1.0"
    expr {[refused_line {::anvil::ibis::read [write_case columns.ibs [join $lines \n]]}] == $row}
} -result 1

# limits, just past each one

test ibis-5.1 {writer refuses 101 I-V rows} -body {
    catch {::anvil::ibis::render [sample_data 101 100]} message
    set message
} -result {[Pulldown] of model gpio_output has 101 rows, IBIS 4.2 allows 100}

test ibis-5.2 {writer refuses 1001 V-t rows} -body {
    catch {::anvil::ibis::render [sample_data 20 1001]} message
    set message
} -result {[Rising Waveform] of model gpio_output has 1001 rows, IBIS 4.2 allows 1000}

test ibis-5.3 {writer keeps 120 characters and refuses 121} -body {
    set data [sample_data 20 100]
    set results {}
    foreach length {99 100 120 121} {
        dict set data header notes [list [string repeat x $length]]
        if {[catch {::anvil::ibis::render $data} text]} {
            lappend results refused
        } else {
            lappend results [tcl::mathfunc::max {*}[lmap line [split $text \n] {string length $line}]]
        }
    }
    set results
} -result {120 120 120 refused}

test ibis-5.4 {writer refuses a 41-character model name} -body {
    set data [sample_data 20 100]
    set name [string repeat m 41]
    dict set data models [list [dict replace [lindex [dict get $data models] 0] name $name]]
    dict set data components [list [dict replace [lindex [dict get $data components] 0] pins [list [list 1 IN $name]]]]
    catch {::anvil::ibis::render $data} message
    set message
} -result "model name [string repeat m 41] has 41 characters, IBIS 4.2 allows 40"

test ibis-5.5 {reader refuses 101 I-V rows at the 101st row} -body {
    set text [add_row [::anvil::ibis::render [sample_data 100 100]] {[Pulldown]}]
    expr {[refused_line {::anvil::ibis::read [write_case iv101.ibs $text]}] == [first_row $text {[Pulldown]}] + 100}
} -result 1

test ibis-5.6 {reader refuses 1001 V-t rows in 4.2} -body {
    set text [add_row [::anvil::ibis::render [sample_data 20 1000]] {[Rising Waveform]}]
    expr {[refused_line {::anvil::ibis::read [write_case vt1001.ibs $text]}] == [first_row $text {[Rising Waveform]}] + 1000}
} -result 1

test ibis-5.7 {reader takes 100 V-t rows in 3.2 and refuses 101} -body {
    set text [version_32 [::anvil::ibis::render [sample_data 20 100]]]
    set accepted [refused_line {::anvil::ibis::read [write_case vt100.ibs $text]}]
    set text [add_row $text {[Rising Waveform]}]
    list $accepted [expr {[refused_line {::anvil::ibis::read [write_case vt101.ibs $text]}] == [first_row $text {[Rising Waveform]}] + 100}]
} -result {accepted 1}

test ibis-5.8 {reader refuses a line past the width of its version} -body {
    set results {}
    foreach {version width} {4.2 120 3.2 80} {
        set text [::anvil::ibis::render [sample_data 20 100]]
        if {$version eq "3.2"} {
            set text [version_32 $text]
        }
        foreach length [list $width [expr {$width + 1}]] {
            set case [string map [list "\[End\]" "|[string repeat - [expr {$length - 1}]]\n\[End\]"] $text]
            set result [refused_line {::anvil::ibis::read [write_case width.ibs $case]}]
            lappend results [expr {$result eq "accepted" ? "accepted" : $result == [line_of $case {|---}]}]
        }
    }
    set results
} -result {accepted 1 accepted 1}

file delete -force $scratch
cleanupTests
