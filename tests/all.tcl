# Runs every suite in its own tclsh and ends with one "N passed, N failed" line.
# tcltest's own summary does not set the exit code, so the totals are parsed here.
# Suites run side by side, as many at once as the run pool's job limit, and the output of each
# is printed whole, in the order of the list. Each suite keeps to scratch folders of its own name, and
# the netlists that several suites build are written whole by ::anvil::write_text.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib anvil.tcl]

set passed 0
set failed 0
set broken {}

set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}

set limit [::anvil::sim::job_limit]
set running 0
set next 0
set printed 0

proc launch {index} {
    set path [lindex $::files $index]
    set ::output($index) ""
    if {[catch {open |[list [info nameofexecutable] $path 2>@1] r} channel]} {
        # the error stands in for the output, which then has no summary line
        set ::output($index) $channel
        set ::status($index) 1
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $index $channel]
    incr ::running
}

proc collect {index channel} {
    append ::output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    # close in blocking mode, so that it reports the exit status
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {[string index $::output($index) end] eq "\n"} {
        set ::output($index) [string range $::output($index) 0 end-1]
    }
    if {$status != 0} {
        append ::output($index) \n$message
    }
    set ::status($index) $status
    incr ::running -1
}

proc tally {name output status} {
    puts $output
    if {![regexp -line {^.*Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # no summary: the suite crashed or stopped early
        incr ::failed
        lappend ::broken "$name (no summary line)"
        return
    }
    incr ::passed $pass
    incr ::failed [expr {$fail + $skip}]
    if {$fail + $skip > 0} {
        lappend ::broken "$name ($fail failed, $skip skipped)"
    } elseif {$status != 0 && $total == 0} {
        incr ::failed
        lappend ::broken "$name (exit status)"
    }
}

# output in name order, each suite as soon as those before it are printed
while {$printed < [llength $files]} {
    while {$running < $limit && $next < [llength $files]} {
        launch $next
        incr next
    }
    if {$running > 0} {
        vwait running
    }
    while {[info exists status($printed)]} {
        tally [file tail [lindex $files $printed]] $output($printed) $status($printed)
        incr printed
    }
}

foreach line $broken {
    puts "FAILED SUITE $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
