# The cost table of a build, from make's stage records, the pool's run records and the cost lines
# of the anvil commands in signoff's logs.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set budgetCases [file join $::cases budget]

# A build folder of the made-up records, with signoff's report giving its spec and fault checks
# the seconds given
proc budget_build {name {spec 200} {faults 75}} {
    set build [scratch_dir budget-$name]
    foreach file {stages.txt runs.txt} {
        file mkdir [file join $build cost]
        file copy [file join $::budgetCases $file] [file join $build cost $file]
    }
    foreach {source target} {
        bench.txt spec/bench/typ/command.log
        bench_min.txt spec/bench/min/command.log
        fault_clean.txt faults/clean-1.log
        fault_build.txt faults/finger/build.log
        fault_command.txt faults/finger/command.log
    } {
        set path [file join $build signoff anvil $target]
        file mkdir [file dirname $path]
        file copy [file join $::budgetCases $source] $path
    }
    ::anvil::write_text [file join $build signoff anvil report.json] \
        "{\"verdict\": \"PASS\", \"checks\": {\"spec\": {\"seconds\": $spec}, \"faults\": {\"seconds\": $faults}}}\n"
    return $build
}

# By hand: test has the run that ended at 1020; extract those at 1100 and 1160; the spec check
# the two runs with a corner, 44 + 55 CPU s in all, 200 s by signoff's report; the fault check
# 5 + 2 + 2 runs, 200 + 20 + 18 CPU s in ngspice and 210 + 25 + 22 in all, 75 s; the rest of
# signoff 500 - 99 - 257 = 144 CPU s and 300 - 200 - 75 = 25 s
test budget-stage-rows {the stage rows of a made-up build, the netlists and plots merged} -body {
    ::anvil::cost::stage_rows [budget_build rows]
} -result {{test 1 30.0 90.0 50.0} {netlist 0 0.0 2.0 2.0} {extract 2 130.0 180.0 100.0} {{signoff spec check} 2 90.0 99.0 200} {{signoff fault check} 9 238.0 257.0 75} {{signoff, other checks} 0 0.0 144.0 25.0} {plots 0 0.0 8.0 10.0}}

test budget-table-total {the table gives minutes and a total of every column} -body {
    lindex [split [::anvil::cost::table [::anvil::cost::stage_rows [budget_build total]]] \n] end
} -result {| total | 14 | 8.1 | 13.0 | 7.7 |}

test budget-report-garbled {a check time in signoff's report that is not a number fails} -body {
    ::anvil::cost::stage_rows [budget_build badtime {"1x"}]
} -returnCodes error -result {signoff's report gives its spec check 1x s}

test budget-report-negative {a negative check time in signoff's report fails} -body {
    ::anvil::cost::stage_rows [budget_build negative 200 -1]
} -returnCodes error -result {signoff's report gives its faults check -1 s}

test budget-stage-garbled {a stage line with a field that is not a number fails} -body {
    set build [budget_build garbled]
    set path [file join $build cost stages.txt]
    ::anvil::write_text $path [string map {"extract 1070 100.0" "extract 1070 1OO.0"} [::anvil::read_text $path]]
    ::anvil::cost::stage_rows $build
} -returnCodes error -match glob -result {*stages.txt line 4: 1OO.0 is not a number of seconds}

test budget-stage-short {a stage line with a field missing fails} -body {
    set build [budget_build short]
    set path [file join $build cost stages.txt]
    ::anvil::write_text $path [string map {"plots 1512 8.0 6.0 0" "plots 1512 8.0 6.0"} [::anvil::read_text $path]]
    ::anvil::cost::stage_rows $build
} -returnCodes error -match glob -result {*stages.txt line 7: 4 fields*}

test budget-runs-missing {a build without run records fails} -body {
    set build [budget_build missing]
    file delete [file join $build cost runs.txt]
    ::anvil::cost::stage_rows $build
} -returnCodes error -match glob -result {cannot read *runs.txt}

test budget-log-without-cost {a fault log without the cost line of an anvil command fails} -body {
    set build [budget_build uncounted]
    ::anvil::write_text [file join $build signoff anvil faults finger command.log] "model misses at typ\n"
    ::anvil::cost::stage_rows $build
} -returnCodes error -match glob -result {*command.log has no cost line of an anvil command}

test budget-no-fault-logs {a signoff stage whose fault check left no logs fails} -body {
    set build [budget_build nofault]
    file delete -force [file join $build signoff anvil faults]
    ::anvil::cost::stage_rows $build
} -returnCodes error -result {signoff's fault check left no logs}

# the times builtin of the run pool's shell: the shell's own line, then its children's
test budget-children-cpu {the CPU of the shell's children is the second line of times, minutes and seconds added} -body {
    list [::anvil::sim::children_cpu "0m0.001s 0m0.002s\n1m2.500s 0m0.250s\n"] \
        [catch {::anvil::sim::children_cpu "0m0.001s 0m0.002s\n"}] [catch {::anvil::sim::children_cpu "0m0.001s 0m0.002s\n1m2.5x 0m0s\n"}]
} -result {62.75 1 1}

cleanupTests
