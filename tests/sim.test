# Deck rendering, run keys, the run pool and the raw data reader.
source [file join [file dirname [info script]] common.tcl]

set simCases [file join $::cases sim]

proc case_job {name {stop ""}} {
    set deck [::anvil::read_text [file join $::simCases $name.sp]]
    set job [::anvil::sim::prepare [scratch_dir sim-$name] $name $deck]
    if {$stop ne ""} {
        dict set job stop $stop
    }
    return $job
}

# run pool
test sim-good-run {a completed run gives its table} -body {
    set done [::anvil::sim::run_all [list [case_job resistor 1e-9]]]
    set data [dict get [lindex $done 0] data]
    list [dict get $data columns] [format %.4g [lindex [dict get $data values i(V1)] end]]
} -result {{time v(a) i(V1)} -0.001}

test sim-unconverged-run {a run that stops with timestep too small is an error naming its folder} -body {
    ::anvil::sim::run_all [list [case_job unconverged 3e-9]]
} -returnCodes error -match regexp -result {run failed in .*unconverged-[0-9a-f]+: ngspice said: .*[Tt]imestep too small}

test sim-failed-run {a deck with an unknown model is an error and leaves no complete marker} -body {
    set job [case_job unknown_model 1e-9]
    catch {::anvil::sim::run_all [list $job]} message
    list [string match "run failed in *" $message] [file exists [file join [dict get $job folder] complete]]
} -result {1 0}

test sim-short-run {a run that ends before its stop time is an error} -body {
    ::anvil::sim::run_all [list [case_job short_stop 3e-9]]
} -returnCodes error -match glob -result {*stopped at time = 1e-9, short of 3e-9*}

# A stand-in ngspice on PATH: a deck that names another run waits until that run has started,
# for at most 400 polls of 50 ms, and fails after that
proc fake_ngspice {folder} {
    set script [file join $folder ngspice]
    ::anvil::write_text $script [join {
        {#!/bin/sh}
        {deck="$2"}
        {name=$(sed -n 's/^\* run //p' "$deck")}
        {touch "../$name.started"}
        {other=$(sed -n 's/^\* waits for //p' "$deck")}
        {if [ -n "$other" ]; then}
        {    polls=0}
        {    while [ ! -e "../$other.started" ]; do}
        {        polls=$((polls + 1))}
        {        if [ $polls -gt 400 ]; then echo "error: $other never started"; exit 1; fi}
        {        sleep 0.05}
        {    done}
        {fi}
        {printf 'time v(a)\n0 0\n1 1\n2 2\n' > data.txt}
        {echo "anvil: run complete"}
    } \n]\n
    file attributes $script -permissions 0755
}

# Two runs start at once and the third waits for a slot; the long run waits until the third has
# started. Which finished pipe the event loop reads first is not fixed, so both orders are run.
proc pool_case {name order} {
    set folder [scratch_dir sim-pool-$name]
    fake_ngspice $folder
    set runs {long last short {} last {}}
    set jobs {}
    foreach run $order {
        set deck "* run $run\n"
        if {[dict get $runs $run] ne ""} {
            append deck "* waits for [dict get $runs $run]\n"
        }
        lappend jobs [::anvil::sim::prepare $folder $run $deck]
    }
    set status [with_environment [list PATH "$folder:$::env(PATH)" ANVIL_JOBS 2] {
        catch {::anvil::sim::run_all $jobs} message
    }]
    return [list $status [llength [glob -nocomplain -directory $folder *.started]]]
}

test sim-pool-frees-first-finished {a slot frees when any run ends, not only the first started, in both orders} -body {
    list [pool_case first {long short last}] [pool_case second {short long last}]
} -result {{0 3} {0 3}}

# A stand-in ngspice that spends about half a second of CPU
proc busy_ngspice {folder} {
    set script [file join $folder ngspice]
    ::anvil::write_text $script [join {
        {#!/bin/sh}
        {i=0}
        {while [ $i -lt 400000 ]; do i=$((i + 1)); done}
        {printf 'time v(a)\n0 0\n1 1\n' > data.txt}
        {echo "anvil: run complete"}
    } \n]\n
    file attributes $script -permissions 0755
}

# second measure: the process's own accounting of its waited children, from /proc/self/stat
test sim-run-cost {a run's CPU from the shell's times builtin agrees with the growth of the process's own CPU} -body {
    set folder [scratch_dir sim-cost]
    busy_ngspice $folder
    with_environment [list PATH "$folder:$::env(PATH)"] {
        set before [::anvil::sim::process_cpu]
        set done [::anvil::sim::run_all [list [::anvil::sim::prepare $folder busy "* busy run\n"]]]
        set grown [expr {[::anvil::sim::process_cpu] - $before}]
    }
    set recorded [::anvil::read_text [file join [dict get [lindex $done 0] folder] cost.txt]]
    regexp {^cpu ([0-9.]+) wall ([0-9.]+)$} [string trim $recorded] -> cpu wall
    # both clocks tick in hundredths of a second
    list [expr {$cpu > 0.2}] [expr {abs($grown - $cpu) < 0.05 + 0.1 * $cpu}] [expr {$wall >= $cpu - 0.02}]
} -result {1 1 1}

# raw data
test sim-read-good {a well-formed data file is read by column} -body {
    set data [::anvil::sim::read_data [file join $simCases good.txt]]
    dict get $data values i(V1)
} -result {0.0 -0.001}

foreach {name file pattern} {
    empty empty.txt {*holds no data*}
    garbled garbled.txt {*1.0x is not a number*}
    short short_row.txt {*2 fields where the header has 3*}
    nan nan.txt {*nan is not a number*}
    missing none.txt {*is missing*}
} {
    test sim-read-$name "a $name data file fails" -body {
        ::anvil::sim::read_data [file join $simCases $file]
    } -returnCodes error -match glob -result $pattern
}

# run keys
test sim-key-follows-include {changing an included netlist changes the run key} -body {
    set folder [scratch_dir sim-key]
    set netlist [file join $folder cell.spice]
    ::anvil::write_text $netlist ".subckt cell a\nR1 a 0 1k\n.ends\n"
    set deck "* key test\n.include $netlist\nX1 a cell\n.end\n"
    set first [::anvil::sim::run_key $deck]
    ::anvil::write_text $netlist ".subckt cell a\nR1 a 0 2k\n.ends\n"
    set second [::anvil::sim::run_key $deck]
    ::anvil::write_text $netlist ".subckt cell a\nR1 a 0 1k\n.ends\n"
    set third [::anvil::sim::run_key $deck]
    list [expr {$first ne $second}] [expr {$first eq $third}]
} -result {1 1}

test sim-key-missing-include {a deck that includes a missing file has no key} -body {
    ::anvil::sim::run_key "* key test\n.include [file join [scratch_dir sim-none] none.spice]\n.end\n"
} -returnCodes error -match glob -result {*is missing*}

# sha256sum marks a name that holds a backslash with a backslash before the digest
test sim-digests-in-order {file digests come back in the order of the paths, for a name with a backslash too} -body {
    set folder [scratch_dir sim-digests]
    ::anvil::write_text [file join $folder one.spice] "one\n"
    ::anvil::write_text [file join $folder two\\.spice] "two\n"
    ::anvil::sim::file_digests [list [file join $folder two\\.spice] [file join $folder one.spice]]
} -result {27dd8ed44a83ff94d557f9fd0412ed5a8cbca69ea04922d88c01184a07300a5a 2c8b08da5ce60398e1f19af0e5dccc744df274b826abe585eaba68c525434806}

test sim-digests-missing {a missing file among others has no digest} -body {
    set folder [scratch_dir sim-digests-missing]
    ::anvil::write_text [file join $folder one.spice] "one\n"
    ::anvil::sim::file_digests [list [file join $folder one.spice] [file join $folder none.spice]]
} -returnCodes error -match glob -result {*none.spice is missing}

# templates
test sim-no-klu {no deck template and no run set-up selects the KLU solver} -body {
    set hits {}
    foreach path [glob [file join $::anvil::root decks *.sp]] {
        if {[regexp -nocase {klu} [::anvil::read_text $path]]} {
            lappend hits [file tail $path]
        }
    }
    if {[regexp -nocase {klu} [::anvil::sim::spiceinit]]} {
        lappend hits spiceinit
    }
    set hits
} -result {}

test sim-render-unfilled {a template field left unfilled is an error} -body {
    ::anvil::sim::render ccomp_ramp.sp {TITLE x}
} -returnCodes error -match glob -result {*was not filled*}

test sim-render-unknown {a field that the template does not have is an error} -body {
    ::anvil::sim::render ccomp_ramp.sp {NOSUCH x}
} -returnCodes error -match glob -result {*has no field @NOSUCH@*}

# Pool size of a fresh tclsh pinned to the first two cores, with the environment changed as given
proc pinned_limit {changes} {
    set script [file join [scratch_dir sim-cores] limit.tcl]
    ::anvil::write_text $script "source [list [file join $::anvil::root lib anvil.tcl]]\nputs \[::anvil::sim::job_limit\]\n"
    set status [catch {exec taskset -c 0,1 env -u ANVIL_JOBS -u SIGNOFF_CORNER {*}$changes [info nameofexecutable] $script 2>@1} output]
    return [list $status [string trim $output]]
}

test sim-cores-ignore-openmp {the pool counts the cores of the affinity mask, which OMP_NUM_THREADS does not cut} -body {
    list [pinned_limit {}] [pinned_limit {OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1}]
} -result {{0 2} {0 2}}

test sim-cores-under-signoff {under signoff's corners the pool takes a third of the cores, at least one, and outside them all} -body {
    list [pinned_limit {OMP_NUM_THREADS=1 SIGNOFF_CORNER=typ}] [pinned_limit {OMP_NUM_THREADS=1}]
} -result {{0 1} {0 2}}

test sim-cores-anvil-jobs {ANVIL_JOBS sets the pool size past the affinity mask and signoff's share} -body {
    list [pinned_limit {ANVIL_JOBS=3}] [pinned_limit {ANVIL_JOBS=3 SIGNOFF_CORNER=typ}]
} -result {{0 3} {0 3}}

test sim-cores-anvil-jobs-garbled {a garbled ANVIL_JOBS fails} -body {
    pinned_limit {ANVIL_JOBS=3x}
} -match glob -result {1 *ANVIL_JOBS must be a whole number of at least 1*}

test sim-job-limit {ANVIL_JOBS sets the pool size and a bad value is refused} -body {
    set two [with_environment {ANVIL_JOBS 2} {::anvil::sim::job_limit}]
    set refused [with_environment {ANVIL_JOBS 0} {catch {::anvil::sim::job_limit}}]
    list $two $refused
} -result {2 1}

cleanupTests
