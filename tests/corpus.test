# The garbled corpus: anvil check is to report every copy that tests/garble.tcl damages at the
# damaged line, or the copy stands in signoff/pending as a listed miss.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] garble.tcl]

cd $::anvil::root
set outdir build/corpus
file delete -force $outdir
set manifest [::garble::make $outdir]

set scratch [scratch_dir corpus]

# Characters of paths in one call of anvil check, well under the system's argument limit
set batch_characters 100000

# Runs anvil check over the paths in as few calls as the argument limit allows; returns the exit
# codes, stdout and stderr
proc run_check {paths} {
    set codes {}
    set output ""
    set errors ""
    set batches {}
    set batch {}
    set size 0
    foreach path $paths {
        if {$size + [string length $path] + 1 > $::batch_characters && [llength $batch] > 0} {
            lappend batches $batch
            set batch {}
            set size 0
        }
        lappend batch $path
        incr size [expr {[string length $path] + 1}]
    }
    lappend batches $batch
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    foreach batch $batches {
        set code 0
        if {[catch {exec [info nameofexecutable] bin/anvil check {*}$batch > $out 2> $err} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                set code [lindex $status 2]
            } else {
                set code "not run: $message"
            }
        }
        lappend codes $code
        append output [::anvil::read_text $out]
        append errors [::anvil::read_text $err]
    }
    dict create codes $codes output $output errors $errors
}

set finding_pattern {^(.+?):([0-9]+)(?::[0-9]+)?: (ERROR|WARNING|NOTE) ([a-z][a-z_]*) (.+) measured="(?:[^"\\]|\\.)*" limit="(?:[^"\\]|\\.)*" fix="(?:[^"\\]|\\.)*"$}

# Findings as {path line severity rule}, and the lines that are not findings
proc parse_findings {output} {
    set findings {}
    set unparsed {}
    foreach line [split $output \n] {
        if {$line eq ""} {
            continue
        }
        if {[regexp $::finding_pattern $line -> path number severity rule]} {
            lappend findings [list $path $number $severity $rule]
        } else {
            lappend unparsed $line
        }
    }
    list $findings $unparsed
}

proc has_trace {text} {
    expr {[string first "while executing" $text] >= 0 || [string first "invoked from within" $text] >= 0}
}

set run [run_check [lmap copy $manifest {dict get $copy path}]]
lassign [parse_findings [dict get $run output]] findings unparsed
set found [dict create]
foreach finding $findings {
    lassign $finding path number
    dict set found $path $number 1
}

proc caught {copy} {
    dict exists $::found [dict get $copy path] [dict get $copy line]
}

# Listed misses: copy name -> reason
set listed [dict create]
foreach row [::anvil::pending::read] {
    lassign $row key reason
    if {[regexp {^corpus:(.+)$} $key -> name]} {
        dict set listed $name $reason
    }
}

set source_documents [dict create]

# The damage of one copy, held against its source; an empty string when it is where the manifest says
proc damage_problem {copy} {
    set name [dict get $copy name]
    set path [dict get $copy path]
    if {![file exists $path]} {
        return "$name: no file $path"
    }
    set from [dict get $copy source]
    if {![dict exists $::source_documents $from]} {
        dict set ::source_documents $from [::garble::read_document $from]
    }
    set source [dict get $::source_documents $from]
    set document [::garble::read_document $path]
    set before [dict get $source lines]
    set after [dict get $document lines]
    set line [dict get $copy line]
    set index [expr {$line - 1}]
    if {[dict get $document eol] ne [dict get $source eol]} {
        return "$name: line ends differ from the source's"
    }
    if {$line < 1 || $line > [llength $after]} {
        return "$name: line $line is outside the copy's [llength $after] lines"
    }
    set text [lindex $after $index]
    set changed {}
    if {[llength $after] == [llength $before]} {
        for {set k 0} {$k < [llength $after]} {incr k} {
            if {[lindex $after $k] ne [lindex $before $k]} {
                lappend changed [expr {$k + 1}]
            }
        }
    }
    set kind [dict get $copy kind]
    switch -- $kind {
        truncation {
            set ok [expr {$after eq [lrange $before 0 $index] && [::garble::keyword_of $text] ne ""}]
        }
        end_missing {
            set ok [expr {$after eq [lrange $before 0 $index] && [::garble::keyword_of [lindex $before $line]] eq "end"}]
        }
        text_after_end {
            set ok [expr {[lreplace $after $index $index] eq $before && [::garble::keyword_of [lindex $after $index-1]] eq "end"}]
        }
        letter {
            set ok [expr {$changed eq $line && [string length $text] == [string length [lindex $before $index]] + 1}]
        }
        column {
            set ok [expr {$changed eq $line && [llength [::garble::data_words $text]] + 1 == [llength [::garble::data_words [lindex $before $index]]]}]
        }
        misspelling {
            set wrong [::garble::keyword_of $text]
            set ok [expr {$changed eq $line && $wrong ne "" && $wrong ne [::garble::keyword_of [lindex $before $index]]}]
        }
        limit {
            regexp -- {-limit-(.+)$} $name -> limit
            switch -- $limit {
                line_width {
                    set ok [expr {$changed eq $line && [string length $text] in {81 121}}]
                }
                file_name - extension {
                    set words [::garble::data_words [string range $text [string first \] $text]+1 end]]
                    set ok [expr {$changed eq $line && [lindex $words 0] eq [file tail $path]}]
                }
                component_name - model_name - submodel_name {
                    set keyword [lindex [split $limit _] 0]
                    set ok [expr {$line in $changed && [::garble::keyword_of $text] eq $keyword}]
                }
                iv_rows - vt_rows {
                    set ok [expr {[llength $after] > [llength $before] && [::garble::is_number [lindex [::garble::data_words $text] 0]]}]
                }
                default {
                    set ok 0
                }
            }
        }
        default {
            set ok 0
        }
    }
    if {!$ok} {
        return "$name: no $kind damage at line $line"
    }
    return ""
}

# At most 100 lines of a list, then a count of the rest
proc shortened {lines} {
    if {[llength $lines] > 100} {
        set lines [concat [lrange $lines 0 99] [list "and [expr {[llength $lines] - 100}] more"]]
    }
    join $lines \n
}

# the corpus

test corpus-size {at least 200 copies with distinct names, and every kind of damage} -body {
    set names [lmap copy $manifest {dict get $copy name}]
    list [expr {[llength $manifest] >= 200}] [expr {[llength [lsort -unique $names]] == [llength $names]}] \
        [lsort -unique [lmap copy $manifest {dict get $copy kind}]]
} -result {1 1 {column end_missing letter limit misspelling text_after_end truncation}}

test corpus-sources {every source gives copies} -body {
    set sources [lsort -unique [lmap copy $manifest {dict get $copy source}]]
    list [llength $sources] [expr {"ibis/sky130_fd_io.ibs" in $sources}]
} -result {13 1}

test corpus-damage {each copy holds its damage at the line the manifest gives, with its source's line ends} -body {
    set problems {}
    foreach copy $manifest {
        set problem [damage_problem $copy]
        if {$problem ne ""} {
            lappend problems $problem
        }
    }
    join $problems \n
} -result {}

# the checker over the corpus

test corpus-check-ran {anvil check ran over the corpus and exited with 0, 1 or 2} -body {
    lsort -unique [lmap code [dict get $run codes] {expr {$code in {0 1 2} ? "ran" : $code}}]
} -result ran

test corpus-no-trace {anvil check leaves stderr empty and prints no Tcl error trace} -body {
    set text [dict get $run output][dict get $run errors]
    list [has_trace $text] [string range [dict get $run errors] 0 2000]
} -result {0 {}}

test corpus-output-parsed {every line anvil check prints is a finding line} -body {
    join [lrange $unparsed 0 19] \n
} -result {}

test corpus-caught-or-listed {every copy is reported at its damaged line, or listed in signoff/pending} -body {
    set missed {}
    foreach copy $manifest {
        set name [dict get $copy name]
        if {![caught $copy] && ![dict exists $listed $name]} {
            lappend missed "corpus:$name  not caught: [dict get $copy description]"
        }
    }
    shortened $missed
} -result {}

test corpus-listed-caught {no listed copy is caught now} -body {
    set now {}
    foreach copy $manifest {
        if {[caught $copy] && [dict exists $listed [dict get $copy name]]} {
            lappend now "corpus:[dict get $copy name] caught now, remove its row"
        }
    }
    join $now \n
} -result {}

test corpus-listed-made {every listed copy is still made by tests/garble.tcl} -body {
    set names [lmap copy $manifest {dict get $copy name}]
    set gone {}
    foreach name [dict keys $listed] {
        if {$name ni $names} {
            lappend gone "corpus:$name is no longer made, remove its row"
        }
    }
    join $gone \n
} -result {}

# refusals

# Exit code and the rules of the findings on path
proc refusal {path} {
    set run [run_check [list $path]]
    lassign [parse_findings [dict get $run output]] findings unparsed
    set rules [lmap finding $findings {
        if {[lindex $finding 0] ne $path} continue
        lindex $finding 3
    }]
    list [dict get $run codes] $rules [llength $unparsed] [has_trace [dict get $run errors]]
}

test corpus-refused-missing {a copy whose file is missing is refused} -body {
    set path [file join [string range $scratch [string length $::anvil::root/] end] missing bug74.ibs]
    refusal $path
} -result {2 unreadable 0 0}

test corpus-refused-garbled {a copy whose text is broken by NUL bytes is refused} -body {
    set document [::garble::read_document tests/fixtures/ibis/bug74.ibs]
    set lines [dict get $document lines]
    lset lines 4 [string repeat \0 24]
    set path [file join [string range $scratch [string length $::anvil::root/] end] garbled bug74.ibs]
    ::garble::write_document $path [dict set document lines $lines]
    refusal $path
} -result {2 unreadable 0 0}

set caught_count 0
foreach copy $manifest {
    incr caught_count [caught $copy]
}
puts "corpus: [llength $manifest] copies, $caught_count caught, [dict size $listed] listed as misses"

cleanupTests
