source [file join [file dirname [info script]] common.tcl]
source [file join $::cases ibis case_text.tcl]

set scratch [scratch_dir writer]

# Data of a small file of the version, read from its text
proc case_data {version args} {
    set path [file join $::scratch $version case.ibs]
    ::anvil::write_text $path [case_text $version {*}$args]
    ::anvil::ibis::read $path
}

proc set_model {data key value} {
    set models [dict get $data models]
    lset models 0 [dict replace [lindex $models 0] $key $value]
    dict replace $data models $models
}

proc refusal {data} {
    if {[catch {::anvil::ibis::render $data} message]} {
        return $message
    }
    return written
}

# limits of each version, at the limit and one past it

test writer-model-name {model name at and past the limit of each version} -body {
    set results {}
    foreach {version length} {1.1 20 2.1 20 3.2 20 4.2 40} {
        set data [case_data $version]
        foreach name [list [string repeat m $length] [string repeat m [expr {$length + 1}]]] {
            set component [lindex [dict get $data components] 0]
            dict set component pins [list [list 1 OUT $name]]
            lappend results [refusal [set_model [dict replace $data components [list $component]] name $name]]
        }
    }
    set results
} -result [list written "model name [string repeat m 21] has 21 characters, IBIS 1.1 allows 20" \
    written "model name [string repeat m 21] has 21 characters, IBIS 2.1 allows 20" \
    written "model name [string repeat m 21] has 21 characters, IBIS 3.2 allows 20" \
    written "model name [string repeat m 41] has 41 characters, IBIS 4.2 allows 40"]

test writer-iv-rows {I-V rows at and past 100 in each version} -body {
    set results {}
    foreach version {1.1 2.1 3.2 4.2} {
        set data [case_data $version iv_rows 100]
        lappend results [refusal $data]
        set table [lindex [dict get [lindex [dict get $data models] 0] iv] 0]
        set rows [dict get $table rows]
        dict set table rows [linsert $rows end [list 3.3 0.1 NA NA]]
        lappend results [refusal [set_model $data iv [list $table]]]
    }
    set results
} -result {written {[Pulldown] of model case_model has 101 rows, IBIS 1.1 allows 100} written {[Pulldown] of model case_model has 101 rows, IBIS 2.1 allows 100} written {[Pulldown] of model case_model has 101 rows, IBIS 3.2 allows 100} written {[Pulldown] of model case_model has 101 rows, IBIS 4.2 allows 100}}

test writer-vt-rows {V-t rows at and past the limit of 2.1, 3.2 and 4.2} -body {
    set results {}
    foreach {version rows} {2.1 100 3.2 100 4.2 1000} {
        set data [case_data $version vt_rows $rows]
        lappend results [refusal $data]
        set waveforms [dict get [lindex [dict get $data models] 0] waveforms]
        set first [lindex $waveforms 0]
        dict set first rows [linsert [dict get $first rows] end [list 1e-7 1.0 NA NA]]
        lappend results [refusal [set_model $data waveforms [lreplace $waveforms 0 0 $first]]]
    }
    set results
} -result {written {[Rising Waveform] of model case_model has 101 rows, IBIS 2.1 allows 100} written {[Rising Waveform] of model case_model has 101 rows, IBIS 3.2 allows 100} written {[Rising Waveform] of model case_model has 1001 rows, IBIS 4.2 allows 1000}}

test writer-line-width {a text line at and past the width of each version} -body {
    set results {}
    foreach {version width} {1.1 80 2.1 80 3.2 80 4.2 120} {
        set data [case_data $version]
        foreach length [list $width [expr {$width + 1}]] {
            dict set data header notes [list [string repeat n $length]]
            lappend results [string range [refusal $data] 0 22]
        }
    }
    set results
} -result {written {[Notes] text "nnnnnnnnn} written {[Notes] text "nnnnnnnnn} written {[Notes] text "nnnnnnnnn} written {[Notes] text "nnnnnnnnn}}

test writer-file-name {file base name at and past the limit of each version} -body {
    set results {}
    foreach {version length} {1.1 8 2.1 8 3.2 20 4.2 40} {
        set data [case_data $version]
        foreach size [list $length [expr {$length + 1}]] {
            dict set data header file_name [string repeat f $size].ibs
            lappend results [refusal $data]
        }
    }
    lmap result $results {regsub {f{9,}} $result F}
} -result {written {file name F.ibs has a base name of 9 characters, IBIS 1.1 allows 8} written {file name F.ibs has a base name of 9 characters, IBIS 2.1 allows 8} written {file name F.ibs has a base name of 21 characters, IBIS 3.2 allows 20} written {file name F.ibs has a base name of 41 characters, IBIS 4.2 allows 40}}

test writer-keyword-version {a keyword that the written version does not define is refused} -body {
    set data [case_data 1.1]
    dict set data selectors [list [dict create name case_select rows {{case_model {the only model}}}]]
    set first [refusal $data]
    dict set data header ibis_ver 3.2
    list $first [refusal $data]
} -result {{[Model Selector] is not defined in IBIS 1.1} written}

test writer-later-version {the writer writes no version after 4.2} -body {
    set data [case_data 4.2]
    dict set data header ibis_ver 5.0
    refusal $data
} -result {the writer writes IBIS 1.1 to 4.2, the data asks for 5.0}

# numbers of each version

test writer-multipliers-of-version {1.1 has no femto, so 0.235 pF is written in pico} -body {
    list [::anvil::ibis::format_number 2.35e-13 F 1.1] [::anvil::ibis::format_number 2.35e-13 F 4.2] \
        [::anvil::ibis::format_number 3.6e7 ohm 1.1] [::anvil::ibis::format_number 3.6e13 ohm 4.2]
} -result {0.2350000pF 235.0000fF 36.00000Mohm 36.00000Tohm}

# columns, the widest entry in either row order

test writer-table-widths {columns too wide for the line take the widest entry, whichever row holds it} -body {
    set ::anvil::ibis::out(width) 80
    set long [string repeat s 60]
    set first [::anvil::ibis::table [list [list a $long b c] [list aa s bb cc]]]
    set second [::anvil::ibis::table [list [list aa s bb cc] [list a $long b c]]]
    set expected [format "%-3s%-61s%-3s%s" aa s bb cc]
    list [expr {[lindex $first 1] eq $expected}] [expr {[lindex $second 0] eq $expected}] [string length [lindex $first 0]]
} -result {1 1 68}

test writer-canonical-fixed-point {a file with units, comments and odd spacing reads and writes to a text that writes back the same} -body {
    set path [file join $::scratch odd odd.ibs]
    ::anvil::write_text $path [string map {"R_pkg 0.1 NA NA" "r_PKG   100mOhm  NA\tNA | a comment"} [case_text 3.2 file_name odd.ibs]]
    set first [::anvil::ibis::render [::anvil::ibis::read $path]]
    set copy [file join $::scratch odd2 odd.ibs]
    ::anvil::write_text $copy $first
    list [expr {[::anvil::ibis::render [::anvil::ibis::read $copy]] eq $first}] [regexp -line {^R_pkg +100.0000mohm +NA +NA$} $first]
} -result {1 1}

file delete -force $scratch
cleanupTests
