source [file join [file dirname [info script]] common.tcl]

source [file join $::cases ibis case_text.tcl]

set scratch [scratch_dir reader]

# Writes a case under its own file name in a folder of its own
proc write_case {case text} {
    set name case.ibs
    regexp -line {^\[File Name\]\s+(\S+)} $text -> name
    set path [file join $::scratch $case $name]
    ::anvil::write_text $path $text
    return $path
}

# The reader's findings; the QA rules have suites of their own
proc findings_of {path {rules {}}} {
    set result [::anvil::qa::syntax_findings $path [file tail $path]]
    set found {}
    foreach finding [dict get $result findings] {
        if {[llength $rules] == 0 || [dict get $finding rule] in $rules} {
            lappend found [dict get $finding rule] [dict get $finding line] [dict get $finding measured] [dict get $finding limit]
        }
    }
    return $found
}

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

# Nth row of the first table under a keyword
proc row_line {text keyword row} {
    expr {[line_of $text $keyword] + $row}
}

# Data with no findings, or the findings as a failure
proc clean_data {path} {
    set result [::anvil::ibis::parse $path]
    if {[llength [dict get $result findings]] > 0 || [dict get $result refused] ne ""} {
        error [join [lmap finding [dict get $result findings] {::anvil::qa::finding_line $finding}] \n]
    }
    dict get $result data
}

# every keyword

test reader-every-keyword {every keyword of 1.1 to 4.2 in an .ibs file is read without a finding} -body {
    set data [clean_data [file join $::cases ibis every_keyword.ibs]]
    set component [lindex [dict get $data components] 0]
    set models [dict get $data models]
    set output [lindex $models 0]
    list [llength $models] [dict get $component si_location] [llength [dict get $component pin_mapping rows]] \
        [dict get $component diff_pin rows] [dict get $output model_spec vinh+] \
        [dict get $output receiver_thresholds reference_supply] [lindex [dict get $output external_model rows] 0] \
        [dict get [lindex $models 2] on r_series] [dict get [lindex $models 2] off r_series] \
        [dict get [lindex [dict get $data submodels] 0] submodel_spec off_delay] \
        [dict get [lindex [dict get $data selectors] 0] rows] \
        [llength [dict get [lindex [dict get $data test_data] 0] diff_falling_waveform_far rows]] \
        [dict get [lindex [dict get $data test_loads] 0] td] \
        [lmap matrix [dict get [lindex [dict get $data packages] 0] model_data matrices] {dict get $matrix type}]
} -result {4 Pin 3 {{5 6 0.2 0.0 NA NA}} {2.1 2.1 2.1} Pullup_ref {Language VHDL-AMS} {5.0 4.0 6.0} {1000000.0 NA NA} {1e-9 1e-9 1e-9} {{in_model {The input model}}} 2 1e-9 {Banded_matrix Full_matrix Sparse_matrix}}

test reader-every-keyword-written {every keyword read is written back, and the text reads back the same} -body {
    set source [file join $::cases ibis every_keyword.ibs]
    set first [::anvil::ibis::render [clean_data $source]]
    set path [write_case every $first]
    set second [::anvil::ibis::render [clean_data $path]]
    set keywords {}
    foreach line [split [::anvil::read_text $source] \n] {
        if {[regexp {^\[([^\]]+)\]} $line -> name] && $name ne "Comment Char"} {
            lappend keywords $name
        }
    }
    set missing {}
    foreach name $keywords {
        if {[string first "\n\[$name\]" "\n$first"] < 0} {
            lappend missing $name
        }
    }
    set board {begin_board_description end_board_description pin_list path_description reference_designator_map}
    set absent {}
    foreach id [array names ::anvil::ibis::keyword_index] {
        if {$id ni $board && $id ne "comment_char" && [::anvil::ibis::keyword_name $id] ni $keywords} {
            lappend absent $id
        }
    }
    list [expr {$first eq $second}] $absent $missing
} -result {1 {} {}}

test reader-every-keyword-lines {each keyword keeps the line it came from} -body {
    set path [file join $::cases ibis every_keyword.ibs]
    set text [::anvil::read_text $path]
    set data [clean_data $path]
    set model [lindex [dict get $data models] 0]
    set component [lindex [dict get $data components] 0]
    list [expr {[dict get $model model_spec line] == [line_of $text {[Model Spec]}]}] \
        [expr {[dict get $model lines voltage_range] == [line_of $text {[Voltage Range]}]}] \
        [expr {[dict get $component diff_pin line] == [line_of $text {[Diff Pin]}]}] \
        [expr {[dict get $model receiver_thresholds lines vth] == [line_of $text {Vth =}]}] \
        [expr {[dict get [lindex [dict get $data selectors] 0] line] == [line_of $text {[Model Selector]}]}]
} -result {1 1 1 1 1}

test reader-board-and-package {an .ebd file and a .pkg file are read and written back} -body {
    set results {}
    foreach name {board.ebd package.pkg} {
        set data [clean_data [file join $::cases ibis $name]]
        set first [::anvil::ibis::render $data]
        set second [::anvil::ibis::render [clean_data [write_case [file rootname $name] $first]]]
        lappend results [expr {$first eq $second}]
    }
    set board [lindex [dict get [clean_data [file join $::cases ibis board.ebd]] boards] 0]
    lappend results [dict get $board pin_list rows] [lindex [dict get [lindex [dict get $board path_description] 0] rows] 1]
} -result {1 1 {{A1 DATA1} {A2 GND}} {Len = 0.5 L=8.35n C=3.34p R=0.01 /}}

test reader-file-kind {a board description in an .ibs file and a component in an .ebd file stand in the wrong file} -body {
    set first [findings_of [write_case kind [case_text 3.2 extra {{[Begin Board Description] x} {[End Board Description]}}]] keyword_place]
    set text [string map {"\[End\]" "\[Component\] x\n\[End\]"} [::anvil::read_text [file join $::cases ibis board.ebd]]]
    list $first [findings_of [write_case kind2 $text] keyword_place]
} -result {{keyword_place 38 {.ibs file} {a .ebd file} keyword_place 39 {in a model section} {in a board section}} {keyword_place 18 {.ebd file} {a .ibs file}}}

# versions

test reader-keyword-newer-than-version {[Model Selector] in a 1.1 file is an error} -body {
    set text [case_text 1.1 extra {{[Model Selector] case_select} {case_model The only model}}]
    set path [write_case selector11 $text]
    list [findings_of $path keyword_version] [line_of $text {[Model Selector]}]
} -result {{keyword_version 24 {IBIS 1.1} {IBIS 3.2 or later}} 24}

test reader-keyword-of-its-version {[Model Selector] in a 3.2 file and [External Model] in a 4.1 file are read} -body {
    set text [case_text 3.2 extra {{[Model Selector] case_select} {case_model The only model}}]
    set first [findings_of [write_case selector32 $text]]
    set text [case_text 4.1 extra {{[Model] extra_model} {Model_type Terminator} {C_comp 1p NA NA}
        {[Voltage Range] 3.3 NA NA} {[External Model]} {Language SPICE} {Corner Typ x.sp x} {Ports A_signal}
        {[End External Model]}}]
    list $first [findings_of [write_case external41 $text]]
} -result {{} {}}

test reader-later-keyword-note {a 5.0 keyword in a 5.0 file is a note, and its block is passed over} -body {
    set text [case_text 5.0 extra {{[Algorithmic Model]} {Executable Linux_gcc_64 lib.so params.ami} {[End Algorithmic Model]}}]
    set path [write_case later50 $text]
    set found [findings_of $path]
    set number [line_of $text {[Algorithmic Model]}]
    list [lindex $found 0] [lrange $found 4 end] $number
} -result {later_version {later_keyword 38 {[Algorithmic Model]} {a keyword of IBIS 1.1 to 4.2} later_keyword 40 {[End Algorithmic Model]} {a keyword of IBIS 1.1 to 4.2}} 38}

test reader-later-version-exit {a 5.0 file with only notes checks with exit 0} -body {
    set path [write_case later50 [case_text 5.0 extra {{[Algorithmic Model]} {Executable a b c} {[End Algorithmic Model]}}]]
    set findings [dict get [::anvil::qa::syntax_findings $path later50] findings]
    list [::anvil::qa::exit_code 0 $findings] [lsort -unique [lmap finding $findings {dict get $finding severity}]]
} -result {0 NOTE}

test reader-unknown-keyword {an unknown keyword in a 4.2 file is an error and its rows are passed over} -body {
    set text [case_text 4.2 extra {{[Pulldwn]} {0 0 0 0} {1 1 1 1}}]
    list [findings_of [write_case unknown $text]] [line_of $text {[Pulldwn]}]
} -result {{unknown_keyword 38 {[Pulldwn]} {a keyword of IBIS 4.2}} 38}

test reader-version-between-columns {4.0 reads 4.2 keywords and 3.0 refuses them} -body {
    set extra {{[Model] extra_model} {Model_type Input} {Vinl = 0.8} {Vinh = 2.0} {C_comp 1p NA NA}
        {[Voltage Range] 3.3 NA NA} {[Receiver Thresholds]} {Vth = 1.5}}
    list [findings_of [write_case v40 [case_text 4.0 extra $extra]] keyword_version] \
        [findings_of [write_case v30 [case_text 3.0 extra $extra]] keyword_version]
} -result {{} {keyword_version 44 {IBIS 3.0} {IBIS 4.2 or later} keyword_version 45 {IBIS 3.0} {IBIS 4.2 or later}}}

test reader-subparameter-choice-version {a Model_type of a later version is an error} -body {
    set text [string map {"Model_type Output" "Model_type Output_diff"} [case_text 3.2]]
    findings_of [write_case diff32 $text] keyword_version
} -result {keyword_version 13 {Output_diff in IBIS 3.2} {IBIS 4.2 or later}}

test reader-version-garbled {a garbled [IBIS Ver] is refused at its line} -body {
    set path [write_case badver [string map {"[IBIS Ver] 4.2" "[IBIS Ver] four"} [case_text 4.2]]]
    findings_of $path
} -result {unreadable 1 {[IBIS Ver] four} {a version of 1.1 or later}}

# names

test reader-keyword-spelling {keywords are case-insensitive and a blank equals an underscore} -body {
    set text [string map {{[Voltage Range]} {[voltage__RANGE]} {[Pulldown]} {[PULLDOWN]} {[File Rev]} {[file rev]}} [case_text 4.2]]
    set found [findings_of [write_case spelling $text]]
    set text [string map {{[Pulldown]} {[Pull Down]}} [case_text 4.2]]
    list $found [findings_of [write_case spelling2 $text]] [line_of $text {[Pull Down]}]
} -result {{} {unknown_keyword 16 {[Pull Down]} {a keyword of IBIS 4.2}} 16}

test reader-ibis-ver-first {[IBIS Ver] after another keyword is an error at that keyword} -body {
    set text [case_text 4.2]
    set lines [split $text \n]
    set text [join [linsert [lreplace $lines 0 0] 1 [lindex $lines 0]] \n]
    findings_of [write_case order $text] ibis_ver_first
} -result {ibis_ver_first 1 {[File Name] on line 1 before [IBIS Ver] on line 2} {[IBIS Ver] first}}

test reader-comment-char {[Comment Char] is honoured, and a character outside the set is an error} -body {
    set text [string map {"[Component]" "[Comment Char] #_char\n| not a comment now # but this is\n[Component]"} [case_text 4.2]]
    set first [findings_of [write_case comment $text]]
    set text [string map {"[Component]" "[Comment Char] a_char\n[Component]"} [case_text 4.2]]
    list $first [findings_of [write_case comment2 $text]]
} -result {{unknown_subparameter 5 | {a keyword}} {comment_char 4 a_char {one of !"#$%&'()*,:;<>?@\^`{|}~ followed by _char}}}

# numbers

test reader-mega-and-milli {1M is mega and 1m milli, and M on a voltage is a warning} -body {
    set text [string map {"R_pkg 0.1 NA NA" "R_pkg 1M 1m NA" "[Voltage Range] 3.3 3.0 3.6" "[Voltage Range] 3.3 3.0M 3.6"} [case_text 4.2]]
    set path [write_case mega $text]
    set package [dict get [lindex [dict get [dict get [::anvil::ibis::parse $path] data] components] 0] package r_pkg]
    list $package [findings_of $path]
} -result {{1000000.0 0.001 NA} {mega 15 3.0M {no mega multiplier on a voltage or current}}}

test reader-unit-text {unit text that is not the column's own is a warning, and the value reads without it} -body {
    set text [case_text 4.2]
    set number [row_line $text {[Pulldown]} 2]
    set lines [split $text \n]
    lset lines [expr {$number - 1}] "-3.29 -48.93xA NA NA"
    set path [write_case unit [join $lines \n]]
    set model [lindex [dict get [dict get [::anvil::ibis::parse $path] data] models] 0]
    set row [lindex [dict get [lindex [dict get $model iv] 0] rows] 1]
    list $row [findings_of $path] $number
} -result {{-3.29 -48.93 NA NA} {unit 18 -48.93xA {A or no unit}} 18}

test reader-own-units {the column's own units, in any case, raise nothing} -body {
    set text [string map {"R_pkg 0.1 NA NA" "R_pkg 100mOhm 90mohms NA" "L_pkg 1.0e-9 NA NA" "L_pkg 1nH 1.1nh NA"
        "C_pkg 1.0e-12 NA NA" "C_pkg 1pF 2pf 1.5F" "[Voltage Range] 3.3 3.0 3.6" "[Voltage Range] 3.3V 3.0v 3.6volts"} [case_text 4.2]]
    findings_of [write_case units $text]
} -result {}

test reader-not-a-number {a value that is not a number is an error at its line and column, and reading goes on} -body {
    set text [case_text 4.2]
    set first [row_line $text {[Pulldown]} 1]
    set second [row_line $text {[Pulldown]} 3]
    set lines [split $text \n]
    lset lines [expr {$first - 1}] "-3.3 -0.1 1.q5 NA"
    lset lines [expr {$second - 1}] "-3.2x8 -0.1 NA NA"
    set path [write_case number [join $lines \n]]
    set result [::anvil::qa::syntax_findings $path]
    set model [lindex [dict get [dict get [::anvil::ibis::parse $path] data] models] 0]
    list [lmap finding [dict get $result findings] {list [dict get $finding rule] [dict get $finding line] [dict get $finding column]}] \
        [llength [dict get [lindex [dict get $model iv] 0] rows]] $first $second
} -result {{{number 17 11} {number 19 1}} 2 17 19}

test reader-multiplier-version {f is not a multiplier of 1.1, and is one of 2.1} -body {
    set text [string map {"C_pkg 1.0e-12 NA NA" "C_pkg 100fF NA NA"} [case_text 1.1]]
    set first [findings_of [write_case femto11 $text]]
    set text [string map {"C_pkg 1.0e-12 NA NA" "C_pkg 100fF NA NA"} [case_text 2.1]]
    list $first [findings_of [write_case femto21 $text]]
} -result {{multiplier_version 9 100fF {the multipliers of IBIS 1.1: M, k, m, u, n, p}} {}}

# value_of has a quick path for the common forms; it must agree with parse_number, which every
# other form goes through
test reader-quick-path {the quick path and the full parser read the same values} -body {
    set path [write_case quick [case_text 4.2]]
    ::anvil::ibis::parse $path
    set differing {}
    foreach {text unit} {-3.201398A A 951.5858mA A 1.5e-3 A 010 V .5V V 5. V -0 V 2.2nH H 100mohm ohm
            1.5pF F 235.0000fF F 12ns s 3.3volts V 1e5 ohm 1Tohm ohm 4.7k ohm 25 C 1E-3 A} {
        set quick [::anvil::ibis::value_of $text @0 $unit test]
        set full [::anvil::ibis::parse_number $text 4.2]
        if {$quick ne $full} {
            lappend differing "$text: $quick and $full"
        }
    }
    list $differing [llength $::anvil::ibis::r(findings)]
} -result {{} 0}

test reader-octal-lookalike {a leading zero is decimal} -body {
    ::anvil::ibis::parse_number 010
} -result 10.0

# columns

test reader-min-max-order {Min and Max keep their columns in both orders} -body {
    set results {}
    foreach range {{3.3 3.0 3.6} {3.3 3.6 3.0}} {
        set text [string map [list "\[Voltage Range\] 3.3 3.0 3.6" "\[Voltage Range\] $range"] [case_text 4.2]]
        set model [lindex [dict get [clean_data [write_case order[lindex $range 1] $text]] models] 0]
        lappend results [dict get $model voltage_range]
    }
    set results
} -result {{3.3 3.0 3.6} {3.3 3.6 3.0}}

test reader-na-corners {NA in Min or Max is read, NA in Typ is an error} -body {
    set results {}
    foreach range {{NA 3.0 3.6} {3.3 NA 3.6} {3.3 3.0 NA}} {
        set text [string map [list "\[Voltage Range\] 3.3 3.0 3.6" "\[Voltage Range\] $range"] [case_text 4.2]]
        set path [write_case na[lsearch $range NA] $text]
        set result [::anvil::ibis::parse $path]
        lappend results [lmap finding [dict get $result findings] {dict get $finding rule}] \
            [::anvil::ibis::get [lindex [dict get [dict get $result data] models] 0] voltage_range]
    }
    set results
} -result {{na missing_keyword} {} {} {3.3 NA 3.6} {} {3.3 3.0 NA}}

test reader-na-rows {NA in an I-V row: never in the first column, in Typ only between the first and last rows} -body {
    set results {}
    foreach {row replacement} {1 {NA -0.1 NA NA} 1 {-3.3 NA NA NA} 2 {-3.29 NA -0.1 NA} 4 {-3.27 NA NA NA} 2 {-3.29 -0.1 NA -0.1}} {
        set text [case_text 4.2]
        set number [row_line $text {[Pulldown]} $row]
        set lines [split $text \n]
        lset lines [expr {$number - 1}] $replacement
        lappend results [lmap {rule line measured limit} [findings_of [write_case narow [join $lines \n]]] {list $rule $limit}]
    }
    set results
} -result {{{na {a number in the first column}}} {{na {a typ value in the first row}}} {} {{na {a typ value in the last row}}} {}}

test reader-missing-column {a row with a missing column is an error at its line} -body {
    set text [case_text 4.2]
    set number [row_line $text {[Pulldown]} 2]
    set lines [split $text \n]
    lset lines [expr {$number - 1}] "-3.29 -0.1 NA"
    list [findings_of [write_case column [join $lines \n]]] $number
} -result {{columns 18 {3 columns} {4 columns}} 18}

# limits of each version, at the limit and one past it

proc limit_findings {version rule args} {
    set text [case_text $version {*}$args]
    set path [write_case limit[incr ::limit_case] $text]
    findings_of $path $rule
}
set limit_case 0

test reader-limit-line-width {line width at and past the limit of each version} -body {
    set results {}
    foreach {version width} {1.1 80 2.1 80 3.2 80 4.2 120} {
        lappend results $version [limit_findings $version line_width comment $width] \
            [limit_findings $version line_width comment [expr {$width + 1}]]
    }
    set results
} -result {1.1 {} {line_width 4 81 80} 2.1 {} {line_width 4 81 80} 3.2 {} {line_width 4 81 80} 4.2 {} {line_width 4 121 120}}

test reader-limit-file-name {file base name at and past the limit of each version} -body {
    set results {}
    foreach {version length} {1.1 8 2.1 8 3.2 20 4.2 40} {
        lappend results $version [limit_findings $version file_name file_name [string repeat a $length].ibs] \
            [limit_findings $version file_name file_name [string repeat a [expr {$length + 1}]].ibs]
    }
    set results
} -result [list 1.1 {} {file_name 2 9 8} 2.1 {} {file_name 2 9 8} 3.2 {} {file_name 2 21 20} 4.2 {} {file_name 2 41 40}]

test reader-limit-extension {extension of three characters in each version, and four} -body {
    set results {}
    foreach version {1.1 2.1 3.2 4.2} {
        lappend results $version [limit_findings $version file_name file_name case.ibs] \
            [limit_findings $version file_name file_name case.ibsx]
    }
    set results
} -result {1.1 {} {file_name 2 4 3} 2.1 {} {file_name 2 4 3} 3.2 {} {file_name 2 4 3} 4.2 {} {file_name 2 4 3}}

test reader-limit-component-name {component name at and past 40 characters in each version} -body {
    set results {}
    foreach version {1.1 2.1 3.2 4.2} {
        lappend results $version [limit_findings $version name_length component [string repeat c 40]] \
            [limit_findings $version name_length component [string repeat c 41]]
    }
    set results
} -result {1.1 {} {name_length 4 41 40} 2.1 {} {name_length 4 41 40} 3.2 {} {name_length 4 41 40} 4.2 {} {name_length 4 41 40}}

test reader-limit-model-name {model name at and past the limit of each version} -body {
    set results {}
    foreach {version length} {1.1 20 2.1 20 3.2 20 4.2 40} {
        lappend results $version [limit_findings $version name_length model [string repeat m $length]] \
            [limit_findings $version name_length model [string repeat m [expr {$length + 1}]]]
    }
    set results
} -result [list 1.1 {} {name_length 12 21 20} 2.1 {} {name_length 12 21 20} 3.2 {} {name_length 12 21 20} 4.2 {} {name_length 12 41 40}]

# [Submodel] begins in 3.2, so 1.1 and 2.1 have no submodel name to limit
test reader-limit-submodel-name {submodel name at and past the limit of 3.2 and 4.2} -body {
    set results {}
    foreach {version length} {3.2 20 4.2 40} {
        lappend results $version [limit_findings $version name_length submodel [string repeat s $length]] \
            [limit_findings $version name_length submodel [string repeat s [expr {$length + 1}]]]
    }
    set results
} -result {3.2 {} {name_length 40 21 20} 4.2 {} {name_length 40 41 40}}

test reader-limit-iv-rows {I-V rows at and past 100 in each version, named at the 101st row} -body {
    set results {}
    foreach version {1.1 2.1 3.2 4.2} {
        lappend results $version [limit_findings $version iv_rows iv_rows 100] \
            [limit_findings $version iv_rows iv_rows 101]
    }
    set results
} -result {1.1 {} {iv_rows 117 101 100} 2.1 {} {iv_rows 117 101 100} 3.2 {} {iv_rows 117 101 100} 4.2 {} {iv_rows 117 101 100}}

# [Rising Waveform] begins in 2.1
test reader-limit-vt-rows {V-t rows at and past the limit of 2.1, 3.2 and 4.2} -body {
    set results {}
    foreach {version rows} {2.1 100 3.2 100 4.2 1000} {
        set text [case_text $version vt_rows [expr {$rows + 1}]]
        set expected [expr {[line_of $text {[Rising Waveform]}] + 3 + $rows}]
        lappend results $version [limit_findings $version vt_rows vt_rows $rows] \
            [string equal [limit_findings $version vt_rows vt_rows [expr {$rows + 1}]] \
                [list vt_rows $expected [expr {$rows + 1}] $rows vt_rows [expr {$expected + $rows + 4}] [expr {$rows + 1}] $rows]]
    }
    set results
} -result {2.1 {} 1 3.2 {} 1 4.2 {} 1}

# ends and refusals

test reader-end-missing {a file without [End] is an error at its last line} -body {
    set text [case_text 4.2 extra {{[Model] tail_model} {Model_type Terminator} {C_comp 1p NA NA} {[Voltage Range] 3.3 NA NA}}]
    set text [string map {"\[End\]\n" ""} $text]
    set path [write_case noend $text]
    list [findings_of $path] [llength [split [string trimright $text \n] \n]]
} -result {{end 41 {no [End]} {[End] as the last keyword}} 41}

test reader-text-after-end {text after [End] is an error at its line} -body {
    set text "[case_text 4.2]| a comment\nstray words\n"
    set path [write_case after $text]
    list [findings_of $path] [line_of $text {stray words}]
} -result {{end 40 {stray words} {nothing after [End]}} 40}

test reader-cut-inside-table {a file that ends inside a table is refused at its last line} -body {
    set text [case_text 4.2]
    set lines [lrange [split $text \n] 0 [expr {[row_line $text {[Pulldown]} 2] - 1}]]
    set path [write_case cut [join $lines \n]]
    lassign [::anvil::qa::check_files [list $path] cut] code findings
    list $code [lindex [findings_of $path] end-3]
} -result {2 unreadable}

test reader-not-text {a file holding a NUL byte is refused} -body {
    set path [file join $::scratch binary.ibs]
    set channel [open $path wb]
    puts -nonewline $channel "\[IBIS Ver\] 4.2\n\x00\x01\x02"
    close $channel
    findings_of $path
} -result {unreadable 2 {a NUL byte} text}

test reader-no-ibis-ver {a file without [IBIS Ver] is refused} -body {
    findings_of [write_case nover "| nothing but a comment\n"]
} -result {unreadable 1 {no [IBIS Ver]} {[IBIS Ver] as the first keyword}}

test reader-non-ascii {a character outside ASCII is an error at its column} -body {
    set text [string map {"ANVIL test case" "ANVIL t\u00e9st case"} [case_text 4.2]]
    set path [file join $::scratch ascii case.ibs]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto utf-8 $text]
    close $channel
    set result [::anvil::qa::syntax_findings $path]
    lmap finding [dict get $result findings] {list [dict get $finding rule] [dict get $finding line] [dict get $finding column]}
} -result {{ascii 5 23}}

test reader-reference {a pin whose model the file does not define is an error at the pin} -body {
    set text [string map {"1 OUT case_model" "1 OUT other_model"} [case_text 4.2]]
    findings_of [write_case reference $text] reference
} -result {reference 11 other_model {a [Model] or [Model Selector] of the file}}

test reader-strict-read {the strict reader stops at the first ERROR with the file and line} -body {
    set text [string map {"[Voltage Range] 3.3 3.0 3.6" "[Voltage Range] 3.3 3.0"} [case_text 4.2]]
    catch {::anvil::ibis::read [write_case strict $text]} message
    regexp -inline {case.ibs:[0-9]+: ERROR [a-z_]+} $message
} -result {{case.ibs:15: ERROR columns}}

file delete -force $scratch
cleanupTests
