source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] check_expected.tcl]

set scratch [scratch_dir check]
set anvil [file join $::anvil::root bin anvil]

proc write_file {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs bin/anvil check in its own process: exit code, stdout and stderr
proc run_check {args} {
    set status [catch {exec [info nameofexecutable] $::anvil check {*}$args 2>@1} output options]
    set code 0
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code $output
}

set clean "\[IBIS Ver\] 4.2\n\[File Name\] clean.ibs\n\[File Rev\] 1\n\[End\]\n"

# fixtures

test check-fixtures {each third-party fixture gives its committed findings} -body {
    set differing {}
    foreach path [lsort [glob -directory [file join $::fixtures ibis] *.ibs]] {
        set name [file tail $path]
        set expected [::anvil::read_text [file join $::cases check [file rootname $name].txt]]
        if {[expected_text $name] ne $expected} {
            lappend differing $name
        }
    }
    list [llength [glob -directory [file join $::fixtures ibis] *.ibs]] $differing
} -result {12 {}}

test check-fixture-round-trip {each fixture's canonical text round-trips byte for byte} -body {
    set results {}
    foreach path [lsort [glob -directory [file join $::fixtures ibis] *.ibs]] {
        set name [file tail $path]
        set first [::anvil::ibis::render [::anvil::ibis::read $path]]
        set copy [write_file round/$name $first]
        set second [::anvil::ibis::render [::anvil::ibis::read $copy]]
        lappend results $name [expr {$first eq $second && [::anvil::read_text $copy] eq $first}]
    }
    set results
} -result {bird57ex.ibs 1 bug74.ibs 1 bug81.ibs 1 bug82.ibs 1 bug86.ibs 1 bug87.ibs 1 bushold.ibs 1 dclamptr.ibs 1 diff_pecl_term.ibs 1 ideal_driver.ibs 1 sample1.ibs 1 sterm.ibs 1}

test check-own-file {our release file reads with no finding and writes back its own bytes} -body {
    set path [file join $::anvil::root ibis sky130_fd_io.ibs]
    list [dict get [::anvil::qa::check_file $path] findings] \
        [string equal [::anvil::ibis::render [::anvil::ibis::read $path]] [::anvil::read_text $path]]
} -result {{} 1}

# the command

test check-exit-codes {exit 0 when clean, 1 on an ERROR, 2 when a file cannot be read} -body {
    set good [write_file clean.ibs $clean]
    set bad [write_file bad.ibs [string map {"\[End\]" "\[Endd\]\n\[End\]"} $clean]]
    set none [file join $::scratch none.ibs]
    list [lindex [run_check $good] 0] [lindex [run_check $bad] 0] [lindex [run_check $none] 0] \
        [lindex [run_check $good $none] 0] [lindex [run_check $none $good] 0] \
        [lindex [run_check $bad $good] 0] [lindex [run_check $good $bad] 0]
} -result {0 1 2 2 2 1 1}

test check-line-format {one finding a line, with the path as given, line, column, severity, rule and fields} -body {
    set path [write_file format/clean.ibs [string map {"\[File Rev\] 1" "\[File Rev\] 1\n\[Component\] x\n\[Manufacturer\] m\n\[Package\]\nR_pkg 1q5 NA NA"} $clean]]
    set here [pwd]
    cd $::scratch
    lassign [run_check format/clean.ibs] code output
    cd $here
    lsearch -inline [split $output \n] *:7:7:*
} -result {format/clean.ibs:7:7: ERROR number R_pkg measured="1q5" limit="a number" fix="write the value as a number with an optional multiplier and unit"}

test check-json {--json writes the same findings through tcllib's json} -body {
    package require json
    set path [write_file json/clean.ibs [string map {"\[End\]" "\[Endd\]\n\[End\]"} $clean]]
    lassign [run_check $path] text_code text
    lassign [run_check --json $path] json_code json
    set parsed [::json::json2dict $json]
    set first [lindex $parsed 0]
    list $text_code $json_code [llength [split $text \n]] [llength $parsed] \
        [dict get $first line] [dict get $first column] [dict get $first rule] [dict get $first keyword]
} -result {1 1 1 1 4 null unknown_keyword {[Endd]}}

test check-usage {no file is a usage error} -body {
    lindex [run_check] 0
} -result 2

# a hand count: the line below has 81 characters in a 3.2 file
test check-width-by-hand {the measured width is the count of characters, and the limit is the version's} -body {
    set line "|[string repeat 0123456789 8]"
    set path [write_file width/clean.ibs [string map [list "\[IBIS Ver\] 4.2" "\[IBIS Ver\] 3.2" "\[End\]" "$line\n\[End\]"] $clean]]
    set finding [lindex [dict get [::anvil::qa::check_file $path] findings] 0]
    list [string length $line] [dict get $finding measured] [dict get $finding limit] [dict get $finding line]
} -result {81 81 80 4}

# garbled input never ends in a Tcl error trace
test check-garbled {garbled input gives findings or a refusal, never an error trace} -body {
    set cases [list \
        empty.ibs "" \
        bracket.ibs "\[" \
        braces.ibs "\[IBIS Ver\] 4.2\n\[File Name\] braces.ibs\n\[Model\] LBa\n\[Pulldown\]\nLB1 \"2 3RB 4\n\[End\]\n" \
        quote.ibs "\[IBIS Ver\] \"4.2\n\[File Name\] \\\n\[End\]\n" \
        exponent.ibs "\[IBIS Ver\] 4.2\n\[File Name\] exponent.ibs\n\[File Rev\] 1\n\[Component\] c\n\[Package\]\nR_pkg 1e999999 NA NA\nL_pkg 1e400 NA NA\nC_pkg -0x10 NA NA\n\[End\]\n" \
        nested.ibs "\[IBIS Ver\] 4.2\n\[Model Data\]\n\[Row\] 1\n\[End Model Data\]\n\[End Package Model\]\n\[On\]\n\[End\]\n" \
        order.ibs "\[End\]\n\[IBIS Ver\] 2.1\n\[Rising Waveform\]\nR_fixture = x\n" \
        bytes.ibs "\[IBIS Ver\] 4.2\n\xff\xfe\x80\x7f\x01\n\[End\]\n" \
        version.ibs "\[IBIS Ver\] 9999999999999999999999.5\n\[End\]\n" \
        comment.ibs "\[IBIS Ver\] 4.2\n\[Comment Char\]\n\[Comment Char\] \[_char\n\[End\]\n"]
    set paths {}
    foreach {name text} $cases {
        lappend paths [write_file garbled/$name [string map {LB \{ RB \}} $text]]
    }
    lassign [run_check {*}$paths] code output
    set silent {}
    foreach path $paths {
        if {[string first "$path:" $output] < 0} {
            lappend silent [file tail $path]
        }
    }
    list $code [regexp {while executing|invoked from within} $output] $silent
} -result {2 0 {}}

file delete -force $scratch
cleanupTests
