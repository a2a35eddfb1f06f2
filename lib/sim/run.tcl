# The run pool: one ngspice process with one thread per run, each in its own folder.
# A run whose folder already holds a complete result for the same key is not simulated again.
# A failed run, a missing output or a run that stopped short of its end raises an error naming
# the folder, and no table is ever made from it.

namespace eval ::anvil::sim {
    variable complete_marker "anvil: run complete"
    variable simulated 0
    variable simulated_cpu 0.0
    variable error_patterns {
        {(?i)^\s*error\b}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)could not find a valid modelname}
        {(?i)singular matrix}
        {(?i)gmin stepping failed}
        {(?i)no convergence}
        {(?i)unknown subckt}
    }
}

# Jobs allowed at once: ANVIL_JOBS, else the cores this process may use, a third of them under
# signoff, which runs its three corners side by side
proc ::anvil::sim::job_limit {} {
    if {[info exists ::env(ANVIL_JOBS)] && $::env(ANVIL_JOBS) ne ""} {
        if {![string is integer -strict $::env(ANVIL_JOBS)] || $::env(ANVIL_JOBS) < 1} {
            ::anvil::fail "ANVIL_JOBS must be a whole number of at least 1"
        }
        return $::env(ANVIL_JOBS)
    }
    set cores [cores]
    if {[info exists ::env(SIGNOFF_CORNER)] && $::env(SIGNOFF_CORNER) ne ""} {
        return [expr {max(1, $cores / 3)}]
    }
    return $cores
}

# Cores in the affinity mask. GNU nproc also honours OMP_NUM_THREADS and OMP_THREAD_LIMIT,
# which signoff sets to 1 for its commands, so both are taken out of its environment.
proc ::anvil::sim::cores {} {
    set cores [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    if {![string is integer -strict $cores] || $cores < 1} {
        ::anvil::fail "nproc gave $cores, not a count of cores"
    }
    return $cores
}

# Folder of a run: BASE/NAME-KEY
proc ::anvil::sim::prepare {base name deck} {
    set key [run_key $deck]
    set folder [file join $base $name-$key]
    return [dict create name $name folder $folder deck $deck key $key]
}

proc ::anvil::sim::spiceinit {} {
    return "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n"
}

# Runs every job not already complete; returns the jobs with their data parsed
proc ::anvil::sim::run_all {jobs} {
    variable running 0
    variable failures {}
    set limit [job_limit]
    set queue {}
    set queued [dict create]
    foreach job $jobs {
        # two models whose decks agree share a folder, which is run once
        if {[dict exists $queued [dict get $job folder]]} {
            continue
        }
        dict set queued [dict get $job folder] 1
        if {![is_complete $job]} {
            file delete -force [dict get $job folder]
            file mkdir [dict get $job folder]
            ::anvil::write_text [file join [dict get $job folder] deck.sp] [dict get $job deck]
            ::anvil::write_text [file join [dict get $job folder] .spiceinit] [spiceinit]
            lappend queue $job
        }
    }
    foreach job $queue {
        while {$running >= $limit} {
            vwait ::anvil::sim::running
        }
        launch $job
    }
    while {$running > 0} {
        vwait ::anvil::sim::running
    }
    if {[llength $failures] > 0} {
        ::anvil::fail [join $failures \n]
    }
    set result {}
    foreach job $jobs {
        dict set job data [read_data [file join [dict get $job folder] data.txt]]
        lappend result $job
    }
    return $result
}

proc ::anvil::sim::is_complete {job} {
    set marker [file join [dict get $job folder] complete]
    if {![file exists $marker]} {
        return 0
    }
    return [expr {[string trim [::anvil::read_text $marker]] eq [dict get $job key]}]
}

# The shell stays between the pipe and ngspice, so that the pipe ends when the run ends. With the
# shell replaced by ngspice, whose output goes to run.log, every pipe ended at once and the pool
# waited for its runs in the order they started, not in the order they finished. The shell's
# times builtin gives the CPU time of ngspice, its one child.
proc ::anvil::sim::launch {job} {
    variable running
    variable started
    set folder [dict get $job folder]
    set script "cd '$folder' || exit 1; ngspice -b deck.sp > run.log 2>&1; status=\$?; times > times.txt; exit \$status"
    set channel [open |[list sh -c $script] r]
    set started($folder) [clock milliseconds]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::anvil::sim::finished $channel $job]
    incr running
}

proc ::anvil::sim::finished {channel job} {
    variable running
    variable failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set problem [check_run $job $status]
    if {$problem eq ""} {
        set problem [record_cost $job]
    }
    if {$problem ne ""} {
        lappend failures "run failed in [dict get $job folder]: $problem"
    } else {
        ::anvil::write_text [file join [dict get $job folder] complete] [dict get $job key]\n
    }
    incr running -1
}

# CPU seconds of the shell's children from the times builtin's two lines, the shell's own first
proc ::anvil::sim::children_cpu {text} {
    set lines [split [string trim $text] \n]
    set pattern {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [string trim [lindex $lines 1]] -> userMinutes userSeconds systemMinutes systemSeconds]} {
        ::anvil::fail "the times builtin gave [list $text], not two lines of user and system time"
    }
    return [expr {60 * $userMinutes + $userSeconds + 60 * $systemMinutes + $systemSeconds}]
}

# Each run keeps its CPU and wall seconds in cost.txt, and every run of the build is listed in
# build/cost/runs.txt with the command that ran it, which the CI budget sums by stage
proc ::anvil::sim::record_cost {job} {
    variable started
    variable simulated
    variable simulated_cpu
    set folder [dict get $job folder]
    if {[catch {children_cpu [::anvil::read_text [file join $folder times.txt]]} cpu]} {
        return $cpu
    }
    set wall [expr {([clock milliseconds] - $started($folder)) / 1000.0}]
    incr simulated
    set simulated_cpu [expr {$simulated_cpu + $cpu}]
    set cost [format "cpu %.2f wall %.2f" $cpu $wall]
    ::anvil::write_text [file join $folder cost.txt] $cost\n
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
    set line [list [clock seconds] [format %.2f $cpu] [format %.2f $wall] $corner $folder [list [file tail $::argv0] {*}$::argv]]
    set log [file join $::anvil::root build cost runs.txt]
    file mkdir [file dirname $log]
    set channel [open $log a]
    puts $channel $line
    close $channel
    return ""
}

# "" for a good run, else what went wrong
proc ::anvil::sim::check_run {job status} {
    variable complete_marker
    variable error_patterns
    set folder [dict get $job folder]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        return "no log"
    }
    set text [::anvil::read_text $log]
    foreach pattern $error_patterns {
        if {[regexp -line -- $pattern $text line]} {
            return "ngspice said: [string trim $line]"
        }
    }
    if {$status != 0} {
        return "ngspice exited with an error"
    }
    if {[string first $complete_marker $text] < 0} {
        return "the deck did not reach its end"
    }
    if {[catch {read_data [file join $folder data.txt]} data]} {
        return $data
    }
    if {[dict exists $job stop]} {
        set scale [lindex [dict get $data columns] 0]
        set last [lindex [column $data $scale] end]
        set stop [dict get $job stop]
        if {abs($last - $stop) > 1e-6 * abs($stop) + 1e-15} {
            return "the run stopped at $scale = $last, short of $stop"
        }
    }
    return ""
}

# wrdata output with a single scale and a header line: {columns {...} values {name list ...}}.
# It must hold least rows or more; the operating point of an .ac run writes one.
proc ::anvil::sim::read_data {path {least 2}} {
    if {![file exists $path]} {
        ::anvil::fail "$path is missing"
    }
    set lines [split [string trim [::anvil::read_text $path]] \n]
    if {[llength $lines] < $least + 1} {
        ::anvil::fail "$path holds no data"
    }
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $columns]
    if {$count < 2} {
        ::anvil::fail "$path: header has fewer than two columns"
    }
    set values [dict create]
    foreach column $columns {
        dict set values $column {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            ::anvil::fail "$path line $number: [llength $fields] fields where the header has $count"
        }
        foreach column $columns field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                ::anvil::fail "$path line $number: $field is not a number"
            }
            dict lappend values $column [expr {double($field)}]
        }
    }
    return [dict create columns $columns values $values]
}

proc ::anvil::sim::column {data name} {
    if {![dict exists $data values $name]} {
        ::anvil::fail "raw data has no column $name (it has [dict get $data columns])"
    }
    return [dict get $data values $name]
}

# CPU seconds of this process and of the children it has waited for, from /proc/self/stat
proc ::anvil::sim::process_cpu {} {
    set text [::anvil::read_text /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    lassign [lrange $fields 11 14] user system childUser childSystem
    set ticks [exec getconf CLK_TCK]
    return [expr {double($user + $system + $childUser + $childSystem) / $ticks}]
}

# One line of what the process's runs cost, for the logs that the CI budget reads
proc ::anvil::sim::cost_line {command} {
    variable simulated
    variable simulated_cpu
    return [format "anvil %s: %d ngspice runs, %.1f CPU s in ngspice, %.1f CPU s in all" \
        $command $simulated $simulated_cpu [process_cpu]]
}
