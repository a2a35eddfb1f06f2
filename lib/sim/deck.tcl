# Deck rendering: the corner header, the templates in decks/, and the run key.
# A run is keyed by its rendered deck and the content of every file the deck includes,
# so that a changed netlist or model file is never answered from an old run.

namespace eval ::anvil::sim {
    # Edge window of the V-t and driver playback runs: breakpoints a 25th of the edge scale
    # apart from the input edge to 4 edge scales past the 80 percent point. ngspice cuts its
    # step to a tenth of the breakpoint spacing after every breakpoint, so each costs about
    # four steps, and the window is kept to the edge.
    variable edge_divisions 25
    variable window_edges 4
}

# Model section of sky130.lib.spice for the corner's process, with its res and cap files
proc ::anvil::sim::corner_header {corner} {
    set library [file join [::anvil::kit_models] sky130.lib.spice]
    set process [dict get $corner process]
    set text [::anvil::read_text $library]
    if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process" $text -> section]} {
        ::anvil::fail "$library has no section $process"
    }
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set map [list parameters_res_nom.spice parameters_res_$res.spice \
        parameters_cap_nom.spice parameters_cap_$cap.spice \
        res_typical__cap_typical $rescap]
    set lines [list "* corner [dict get $corner column]: $process, res $res, cap $cap"]
    foreach line [split $section \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set line ".include [file join [::anvil::kit_models] [string map $map $path]]"
        }
        lappend lines $line
    }
    lappend lines ".option seed=1"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd] vddio=[dict get $corner vddio]"
    return [join $lines \n]
}

# Fills @NAME@ fields of a template in decks/; an unfilled or unknown field is an error
proc ::anvil::sim::render {template fields} {
    set path [file join $::anvil::root decks $template]
    set text [::anvil::read_text $path]
    set map {}
    dict for {key value} $fields {
        if {[string first @$key@ $text] < 0} {
            ::anvil::fail "decks/$template has no field @$key@"
        }
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        ::anvil::fail "decks/$template: field $field was not filled"
    }
    return $text
}

# Digests of files in the order given. One sha256sum call takes them all, because a deck
# includes about 120 kit files and a call per file cost 0.2 s of every run key.
proc ::anvil::sim::file_digests {paths} {
    foreach path $paths {
        if {![file readable $path]} {
            ::anvil::fail "included file $path is missing"
        }
    }
    if {[llength $paths] == 0} {
        return {}
    }
    set digests {}
    foreach line [split [string trim [exec sha256sum -- {*}$paths]] \n] {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> digest]} {
            ::anvil::fail "sha256sum gave an unexpected line: $line"
        }
        lappend digests $digest
    }
    if {[llength $digests] != [llength $paths]} {
        ::anvil::fail "sha256sum gave [llength $digests] digests for [llength $paths] files"
    }
    return $digests
}

# Files a deck includes, followed through nested includes
proc ::anvil::sim::included_files {text {directory .}} {
    set result {}
    set queue [list [include_paths $text $directory]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue paths]
        foreach path $paths {
            if {$path in $result} {
                continue
            }
            lappend result $path
            if {![file readable $path]} {
                ::anvil::fail "included file $path is missing"
            }
            lappend queue [file_includes $path]
        }
    }
    return $result
}

proc ::anvil::sim::include_paths {text directory} {
    set paths {}
    foreach {-> path} [regexp -all -inline -line -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $text] {
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $directory $path]
        }
        lappend paths [file normalize $path]
    }
    return $paths
}

# Includes of one file, kept while its size and time stay the same: the kit's model files hold
# 2.9 MB, which every run key would otherwise read and search again
proc ::anvil::sim::file_includes {path} {
    variable include_cache
    set stamp [list [file size $path] [file mtime $path]]
    if {![info exists include_cache($path)] || [lindex $include_cache($path) 0] ne $stamp} {
        set include_cache($path) [list $stamp [include_paths [::anvil::read_text $path] [file dirname $path]]]
    }
    return [lindex $include_cache($path) 1]
}

# Key of a run: digest of the deck and of every included file's content
proc ::anvil::sim::run_key {deck} {
    set parts [list $deck {*}[file_digests [included_files $deck]]]
    set channel [file tempfile temporary]
    puts -nonewline $channel [join $parts \n]
    close $channel
    set digest [lindex [exec sha256sum $temporary] 0]
    file delete $temporary
    return [string range $digest 0 15]
}

# Corners of a breakpoint source that holds the time step short through an edge: from the input
# edge at start to fineEnd a step apart, then coarseStep apart to coarseEnd (none when
# coarseStep is 0). The step divides the input ramp evenly, so that no corner falls
# femtoseconds from the input's own corners, which stops ngspice with "timestep too small".
proc ::anvil::sim::window_points {start ramp step fineEnd coarseStep coarseEnd stop} {
    set divisions [expr {max(1, int(ceil($ramp / $step - 1e-9)))}]
    set fine [expr {$ramp / $divisions}]
    set times {}
    set count [expr {int(ceil(($fineEnd - $start) / $fine - 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$start + $k * $fine}]
    }
    set time [lindex $times end]
    while {$coarseStep > 0 && $time + $coarseStep <= $coarseEnd + 1e-15} {
        set time [expr {$time + $coarseStep}]
        lappend times $time
    }
    set points {0 0}
    set level 0
    foreach time $times {
        if {$time >= $stop} {
            break
        }
        set level [expr {1 - $level}]
        lappend points [format %.9g $time] $level
    }
    return [join $points]
}
