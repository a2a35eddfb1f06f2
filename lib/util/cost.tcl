# What a build cost, per stage, from the records that make, the run pool and the anvil commands
# leave: build/cost/stages.txt (each make stage's wall and CPU seconds), build/cost/runs.txt
# (each ngspice run), and the cost line of every anvil command in signoff's logs, which is how
# the runs of a fault's throw-away copy are counted. The CI budget in reports/ci_budget.md is
# written from this table.

namespace eval ::anvil::cost {
    variable line_pattern {^anvil (\S+)(?: [^:]*)?: (\d+) ngspice runs, ([0-9.]+) CPU s in ngspice, ([0-9.]+) CPU s in all$}
}

# Stages as {name start wall cpu status}, in the order they ran
proc ::anvil::cost::read_stages {path} {
    set stages {}
    set number 0
    foreach line [split [string trim [::anvil::read_text $path]] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            ::anvil::fail "$path line $number: [llength $fields] fields, where a stage has name, start, wall, CPU and status"
        }
        lassign $fields name start wall cpu status
        foreach value [list $start $wall $cpu $status] {
            if {![string is double -strict $value] || $value < 0} {
                ::anvil::fail "$path line $number: $value is not a number of seconds"
            }
        }
        lappend stages [list $name $start $wall $cpu $status]
    }
    if {[llength $stages] == 0} {
        ::anvil::fail "$path holds no stage"
    }
    return $stages
}

# Runs as {end cpu wall corner folder command}
proc ::anvil::cost::read_runs {path} {
    set runs {}
    set number 0
    foreach line [split [string trim [::anvil::read_text $path]] \n] {
        incr number
        if {[catch {llength $line} count] || $count != 6} {
            ::anvil::fail "$path line $number: not a run record of six fields"
        }
        lassign $line end cpu wall
        foreach value [list $end $cpu $wall] {
            if {![string is double -strict $value] || $value < 0} {
                ::anvil::fail "$path line $number: $value is not a number of seconds"
            }
        }
        lappend runs $line
    }
    return $runs
}

# Runs, ngspice CPU and CPU in all that the anvil commands of some logs name; a log without a
# cost line is an error, because its runs would go uncounted
proc ::anvil::cost::log_costs {paths} {
    variable line_pattern
    set runs 0
    set ngspice 0.0
    set all 0.0
    foreach path $paths {
        set found 0
        foreach line [split [::anvil::read_text $path] \n] {
            if {[regexp $line_pattern [string trim $line] -> command count inside total]} {
                incr runs $count
                set ngspice [expr {$ngspice + $inside}]
                set all [expr {$all + $total}]
                set found 1
            }
        }
        if {!$found} {
            ::anvil::fail "$path has no cost line of an anvil command"
        }
    }
    return [list $runs $ngspice $all]
}

# Seconds that signoff's report gives a check
proc ::anvil::cost::check_seconds {report check} {
    if {![dict exists $report checks $check seconds]} {
        ::anvil::fail "signoff's report has no time for its $check check"
    }
    set seconds [dict get $report checks $check seconds]
    if {![string is double -strict $seconds] || $seconds < 0} {
        ::anvil::fail "signoff's report gives its $check check [list $seconds] s"
    }
    return $seconds
}

# Rows {stage runs ngspice_seconds cpu_seconds wall_seconds} of a build folder. Each make stage's
# runs are those that ended while it ran. The signoff stage is split into its spec check (the
# benches' commands), its fault check (the faults' builds and commands, in copies of the
# project), and the rest of signoff's own checks, with the times of report.json.
proc ::anvil::cost::stage_rows {build} {
    set stages [read_stages [file join $build cost stages.txt]]
    set runs [read_runs [file join $build cost runs.txt]]
    set signoff [file join $build signoff anvil]
    set groups {netlist- netlist assemble- assemble plot plots}
    set rows {}
    foreach stage $stages {
        lassign $stage name start wall cpu
        set label $name
        foreach {prefix group} $groups {
            if {[string match $prefix* $name]} {
                set label $group
            }
        }
        set count 0
        set ngspice 0.0
        foreach run $runs {
            lassign $run end runCpu runWall corner
            if {$end >= floor($start) && $end <= ceil($start + $wall) && ($label ne "signoff" || $corner ne "")} {
                incr count
                set ngspice [expr {$ngspice + $runCpu}]
            }
        }
        if {$label ne "signoff"} {
            lappend rows [list $label $count $ngspice $cpu $wall]
            continue
        }

        set report [::anvil::signoff::read_report [file join $signoff report.json]]
        set commands [glob -nocomplain -directory $signoff spec/*/*/command.log]
        if {[llength $commands] == 0} {
            ::anvil::fail "signoff's spec check left no command logs"
        }
        lassign [log_costs $commands] -> -> specAll
        set specWall [check_seconds $report spec]
        set faultLogs [glob -nocomplain -directory $signoff faults/*.log faults/*/build.log faults/*/command.log]
        if {[llength $faultLogs] == 0} {
            ::anvil::fail "signoff's fault check left no logs"
        }
        lassign [log_costs $faultLogs] faultRuns faultNgspice faultAll
        set faultWall [check_seconds $report faults]
        lappend rows [list "signoff spec check" $count $ngspice $specAll $specWall]
        lappend rows [list "signoff fault check" $faultRuns $faultNgspice $faultAll $faultWall]
        lappend rows [list "signoff, other checks" 0 0.0 [expr {max(0.0, $cpu - $specAll - $faultAll)}] \
            [expr {max(0.0, $wall - $specWall - $faultWall)}]]
    }

    # stages of one group, such as the netlists of two cells, make one row
    set merged {}
    set order {}
    foreach row $rows {
        lassign $row label count ngspice cpu wall
        if {[dict exists $merged $label]} {
            lassign [dict get $merged $label] oldCount oldNgspice oldCpu oldWall
            set count [expr {$count + $oldCount}]
            set ngspice [expr {$ngspice + $oldNgspice}]
            set cpu [expr {$cpu + $oldCpu}]
            set wall [expr {$wall + $oldWall}]
        } else {
            lappend order $label
        }
        dict set merged $label [list $count $ngspice $cpu $wall]
    }
    return [lmap label $order {list $label {*}[dict get $merged $label]}]
}

# Markdown table of the rows, in minutes, with a total
proc ::anvil::cost::table {rows} {
    set lines [list "| stage | ngspice runs | CPU min in ngspice | CPU min in all | wall min |" "|---|---|---|---|---|"]
    set totals {0 0.0 0.0 0.0}
    foreach row $rows {
        lassign $row label count ngspice cpu wall
        lappend lines [format "| %s | %d | %.1f | %.1f | %.1f |" $label $count [expr {$ngspice / 60.0}] \
            [expr {$cpu / 60.0}] [expr {$wall / 60.0}]]
        set totals [lmap total $totals value [list $count $ngspice $cpu $wall] {expr {$total + $value}}]
    }
    lassign $totals count ngspice cpu wall
    lappend lines [format "| total | %d | %.1f | %.1f | %.1f |" $count [expr {$ngspice / 60.0}] [expr {$cpu / 60.0}] [expr {$wall / 60.0}]]
    return [join $lines \n]
}

# The host's processor and its cores, from /proc/cpuinfo
proc ::anvil::cost::processor {} {
    set text [::anvil::read_text /proc/cpuinfo]
    if {![regexp -line {^model name\s*:\s*(.+)$} $text -> name]} {
        ::anvil::fail "/proc/cpuinfo names no processor model"
    }
    return [string trim $name]
}
