# Drive-mode classes and the slew control of a pad cell, measured at typ under the cell's probe
# settings. Two runs step the drive-mode bus through the codes with the input low and high, and
# the settled pad voltage into a resistor to Vcc/2 classes each driver by its equivalent
# resistance. The slew run flips each other control in turn, and the one flip that slows both
# edges without moving the levels names the slew control.

namespace eval ::anvil::extract {
    variable input_ramp_seconds 100e-12

    # drive modes: each state is held long enough for the weak drivers and the level shifters
    variable drive_load_ohms 1000
    variable drive_state_seconds 100e-9
    variable drive_max_step 10e-9
    variable drive_settle_ratio 1.25

    # the codes are split over two runs, so that both cores of a two-core machine work on them
    variable drive_runs 2

    # Class boundaries, each more than a decade from every class that the gpiov2 pad gave at typ:
    # strong 10 to 34 ohm, weak 4.7 to 4.8 kohm, off 320 Mohm or open. An off driver leaves the pad
    # within 0.5 mV of Vcc/2, where leakage and the solver's tolerance set its reading.
    variable strong_below 400.0
    variable off_above 1e6

    # slew: a control flips at 1 ns, the input 20 ns later, and each edge into 50 ohm has 100 ns
    variable slew_load_ohms 50
    variable slew_flip_at 1e-9
    variable slew_flip_wait 20e-9
    variable slew_edge_seconds 100e-9
    variable slew_max_step 5e-9
    variable slew_settle_fraction 0.01
    variable slew_level_tolerance 0.03
    variable slew_slower_at_least 1.5

    # The slew cases are shared out over four runs and the roles cases over four more, so that
    # phase two hands the pool eight runs, four for each core of a two-core machine and one for
    # each core of an eight-core one. On gpiov2 each run holds four cases, about a quarter of the
    # 247 CPU s of the slew cases or of the 194 s of the roles cases, and costs about 3 s more to
    # read the netlist.
    variable slew_runs 4
}

# Probe settings of a cell from config/pads.tcl, with the supply table
proc ::anvil::extract::cell_config {cell} {
    set pads [::anvil::config::load pads.tcl]
    if {![dict exists $pads cells $cell]} {
        ::anvil::fail "cell $cell has no probe settings in config/pads.tcl"
    }
    set config [dict get $pads cells $cell]
    foreach key {vcc input controls} {
        if {![dict exists $config $key]} {
            ::anvil::fail "config/pads.tcl: cell $cell has no $key"
        }
    }
    dict set config cell $cell
    dict set config supplies [dict get $pads supplies]
    return $config
}

# Drive-mode bus of a pins dict, most significant bit first
proc ::anvil::extract::bus_ports {pins} {
    set bits {}
    set names {}
    dict for {port role} $pins {
        if {[dict get $role role] ne "drive_mode"} {
            continue
        }
        if {![regexp {^(.+)[\[<](\d+)[\]>]$} $port -> name bit]} {
            ::anvil::fail "drive-mode port $port has no bit number"
        }
        lappend bits [list $bit $port]
        lappend names $name
    }
    if {[llength $bits] == 0} {
        ::anvil::fail "the pins file has no drive-mode bus"
    }
    if {[llength [lsort -unique $names]] != 1} {
        ::anvil::fail "the drive-mode ports belong to more than one bus: [lsort -unique $names]"
    }
    set bits [lsort -integer -decreasing -index 0 $bits]
    set expected [expr {[llength $bits] - 1}]
    foreach item $bits {
        if {[lindex $item 0] != $expected} {
            ::anvil::fail "drive-mode bus [lindex $names 0] lacks bit $expected"
        }
        incr expected -1
    }
    return [lmap item $bits {lindex $item 1}]
}

# Codes of a bus as bit strings, most significant bit first
proc ::anvil::extract::bus_codes {bus} {
    set width [llength $bus]
    set codes {}
    for {set value 0} {$value < (1 << $width)} {incr value} {
        set code ""
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            append code [expr {($value >> $bit) & 1}]
        }
        lappend codes $code
    }
    return $codes
}

# Settings of the bus ports for one code
proc ::anvil::extract::code_settings {bus code} {
    if {![regexp {^[01]+$} $code] || [string length $code] != [llength $bus]} {
        ::anvil::fail "code [list $code] is not a code of the bus $bus"
    }
    set settings {}
    foreach port $bus bit [split $code ""] {
        dict set settings $port $bit
    }
    return $settings
}

proc ::anvil::extract::time_text {value} {
    return [format %.9g $value]
}

# pwl text of a level that changes at state boundaries, a ramp at each change
proc ::anvil::extract::state_pwl {levels window} {
    variable input_ramp_seconds
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    set state 0
    foreach level $levels {
        if {$level != $previous} {
            set start [expr {$state * $window}]
            lappend points [time_text $start] $previous [time_text [expr {$start + $input_ramp_seconds}]] $level
            set previous $level
        }
        incr state
    }
    return "pwl([join $points])"
}

# The controls of the pins file other than the input and the drive-mode bus
proc ::anvil::extract::slew_candidates {config pins} {
    set input [dict get $config input]
    set candidates {}
    dict for {port role} $pins {
        if {[dict get $role role] eq "control" && $port ne $input} {
            lappend candidates $port
        }
    }
    return $candidates
}

proc ::anvil::extract::check_probe_settings {config pins bus} {
    set cell [dict get $config cell]
    set input [dict get $config input]
    if {![dict exists $pins $input] || [dict get $pins $input role] ne "control"} {
        ::anvil::fail "input $input of $cell is not a control input in its pins file"
    }
    foreach port [list $input {*}$bus] {
        if {[dict exists $config controls $port]} {
            ::anvil::fail "config/pads.tcl: the probe settings of $cell set $port, which anvil modes drives itself"
        }
    }
}

# The drive runs, each over an equal share of the codes
proc ::anvil::extract::drive_jobs {config corner header netlist pins base} {
    variable drive_runs
    set codes [bus_codes [bus_ports $pins]]
    set share [expr {([llength $codes] + $drive_runs - 1) / $drive_runs}]
    set jobs {}
    for {set first 0} {$first < [llength $codes]} {incr first $share} {
        lappend jobs [drive_job $config $corner $header $netlist $pins $base \
            [lrange $codes $first [expr {$first + $share - 1}]] drive-[llength $jobs]]
    }
    return $jobs
}

# The run that steps the given codes with the input low, then high
proc ::anvil::extract::drive_job {config corner header netlist pins base codes name} {
    variable drive_load_ohms
    variable drive_state_seconds
    variable drive_max_step
    variable input_ramp_seconds
    set bus [bus_ports $pins]
    check_probe_settings $config $pins $bus
    set input [dict get $config input]

    set states {}
    foreach code $codes {
        foreach level {0 1} {
            lappend states [list $code $level]
        }
    }
    set sources {}
    foreach port [list {*}$bus $input] {
        set high [control_voltage $config $corner $pins $port 1]
        set levels {}
        foreach state $states {
            lassign $state code level
            set bit [expr {$port eq $input ? $level : [dict get [code_settings $bus $code] $port]}]
            lappend levels [expr {$bit ? $high : 0.0}]
        }
        dict set sources $port [state_pwl $levels $drive_state_seconds]
    }

    set vcc [vcc $config $corner]
    set end [expr {[llength $states] * $drive_state_seconds}]
    set deck [::anvil::sim::render modes_drive.sp [dict create \
        TITLE "[dict get $config cell] [dict get $corner column] drive modes" \
        HEADER $header NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad $sources] \
        LOAD_OHMS $drive_load_ohms V_MID [expr {$vcc / 2.0}] \
        STEP [time_text [expr {$input_ramp_seconds / 10.0}]] T_END [time_text $end] MAX_STEP [time_text $drive_max_step]]]
    set job [::anvil::sim::prepare $base $name $deck]
    dict set job stop [expr {double([time_text $end])}]
    dict set job meta [dict create bus $bus states $states window $drive_state_seconds \
        vcc $vcc load_ohms $drive_load_ohms]
    return $job
}

# Class of an equivalent resistance, open where the driver carries no current its way
proc ::anvil::extract::drive_class {ohms} {
    variable strong_below
    variable off_above
    if {$ohms eq "open"} {
        return off
    }
    if {![string is double -strict $ohms] || $ohms < 0} {
        ::anvil::fail "equivalent resistance [list $ohms] is not a resistance"
    }
    if {$ohms < $strong_below} {
        return strong
    }
    if {$ohms <= $off_above} {
        return weak
    }
    return off
}

# Pulldown (input low) or pullup (input high) of one settled state into the load to Vcc/2
proc ::anvil::extract::driver_figures {side pad vcc load} {
    set middle [expr {$vcc / 2.0}]
    if {$pad < 0.0 || $pad > $vcc} {
        ::anvil::fail "the $side state leaves the pad at [format %.4f $pad] V, outside the rails"
    }
    if {$side eq "pulldown"} {
        set current [expr {($middle - $pad) / $load}]
        set across $pad
    } else {
        set current [expr {($pad - $middle) / $load}]
        set across [expr {$vcc - $pad}]
    }
    set ohms [expr {$current > 0.0 ? $across / $current : "open"}]
    return [dict create class [drive_class $ohms] pad $pad ohms $ohms]
}

# Same class over the last quarter of a state, and a conducting driver within the settle ratio
proc ::anvil::extract::settled {earlier later} {
    variable drive_settle_ratio
    if {[dict get $earlier class] ne [dict get $later class]} {
        return 0
    }
    if {[dict get $later class] eq "off"} {
        return 1
    }
    set ratio [expr {[dict get $later ohms] / [dict get $earlier ohms]}]
    return [expr {$ratio <= $drive_settle_ratio && $ratio >= 1.0 / $drive_settle_ratio}]
}

# One decimal below 10 kohm, then in exponent form
proc ::anvil::extract::resistance_text {ohms} {
    if {$ohms eq "open"} {
        return open
    }
    if {$ohms < 1e4} {
        return [format %.1f $ohms]
    }
    return [format %.2e $ohms]
}

proc ::anvil::extract::resistance_words {ohms} {
    foreach {scale unit} {1e6 Mohm 1e3 kohm 1 ohm} {
        if {$ohms >= $scale} {
            return "[format %g [expr {$ohms / $scale}]] $unit"
        }
    }
    return "[format %g $ohms] ohm"
}

proc ::anvil::extract::ohms_text {ohms} {
    if {$ohms eq "open"} {
        return open
    }
    return "[resistance_text $ohms] ohm"
}

# Classes of every code from the stepped run: code -> {pulldown {...} pullup {...}}
proc ::anvil::extract::classify_drive {job} {
    set folder [dict get $job folder]
    set meta [dict get $job meta]
    set data [::anvil::sim::read_data [file join $folder data.txt]]
    set times [::anvil::sim::column $data time]
    set pad [::anvil::sim::column $data v(pad)]
    set window [dict get $meta window]

    set codes {}
    set state 0
    foreach item [dict get $meta states] {
        lassign $item code level
        incr state
        set end [expr {$state * $window}]
        set side [expr {$level ? "pullup" : "pulldown"}]
        set figures [driver_figures $side [::anvil::tables::interpolate $times $pad $end] \
            [dict get $meta vcc] [dict get $meta load_ohms]]
        set earlier [driver_figures $side [::anvil::tables::interpolate $times $pad [expr {$end - $window / 4.0}]] \
            [dict get $meta vcc] [dict get $meta load_ohms]]
        if {![settled $earlier $figures]} {
            ::anvil::fail "$folder: the $side of code $code has not settled, [ohms_text [dict get $earlier ohms]]\
                ([dict get $earlier class]) a quarter of its [format %g [expr {$window * 1e9}]] ns before its end\
                and [ohms_text [dict get $figures ohms]] ([dict get $figures class]) at its end"
        }
        dict set codes $code $side $figures
    }
    return $codes
}

# The one code whose pullup and pulldown are both of the given classes
proc ::anvil::extract::code_of {codes pullup pulldown} {
    set found {}
    dict for {code figures} $codes {
        if {[dict get $figures pullup class] eq $pullup && [dict get $figures pulldown class] eq $pulldown} {
            lappend found $code
        }
    }
    if {[llength $found] == 0} {
        ::anvil::fail "no drive-mode code has the pullup class $pullup and the pulldown class $pulldown"
    }
    if {[llength $found] > 1} {
        ::anvil::fail "codes [join $found {, }] all have the pullup class $pullup and the pulldown class $pulldown"
    }
    return [lindex $found 0]
}

# The slew runs of the probe settings and of each control flipped, the strong code on the bus,
# the cases shared out over slew_runs runs. Each case is two transients, one from the input low
# and one from the input high. A control flips during the transient, not before its operating
# point, so that a latch such as the hold latch keeps the state that the probe settings gave it.
# Every run sets up the same sources and each case puts them back after its transients, so that
# a case gives the same transients in whichever run it is.
proc ::anvil::extract::slew_jobs {config corner header netlist pins base strongCode} {
    variable slew_runs
    variable slew_load_ohms
    variable slew_flip_at
    variable slew_flip_wait
    variable slew_edge_seconds
    variable slew_max_step
    variable input_ramp_seconds
    set cell [dict get $config cell]
    set bus [bus_ports $pins]
    check_probe_settings $config $pins $bus
    set input [dict get $config input]
    set flips [flip_settings $config $pins]

    set probe $config
    dict set probe controls [dict merge [dict get $config controls] [code_settings $bus $strongCode]]
    set edge [expr {$slew_flip_at + $slew_flip_wait}]
    set end [expr {$edge + $slew_edge_seconds}]
    set high [control_voltage $config $corner $pins $input 1]
    set rising [step_points 0 $high $edge]
    set falling [step_points $high 0 $edge]
    set sources [dict create $input "pwl($rising)"]
    set cases [dict create probe [dict create rise data.txt fall probe_fall.txt]]
    dict for {port values} $flips {
        lassign $values setting flipped
        set from [control_voltage $config $corner $pins $port $setting]
        set to [control_voltage $config $corner $pins $port $flipped]
        dict set sources $port "pwl(0 $from)"
        dict set cases $port [dict create rise rise_[net_name $port].txt fall fall_[net_name $port].txt \
            probe $setting flipped $flipped step [step_points $from $to $slew_flip_at] steady "0 $from"]
    }

    set tran "tran [time_text [expr {$input_ramp_seconds / 10.0}]] [time_text $end] 0 [time_text $slew_max_step]"
    set source v_[net_name $input]
    set vcc [vcc $config $corner]
    set jobs {}
    foreach names [share_out [dict keys $cases] $slew_runs] {
        set part {}
        set runs {}
        foreach name $names {
            set item [dict get $cases $name]
            if {[dict size $part] == 0} {
                dict set item rise data.txt
            }
            set control v_[net_name $name]
            if {$name ne "probe"} {
                lappend runs "alter @$control\[pwl\] = \[ [dict get $item step] \]"
            }
            lappend runs $tran "wrdata [dict get $item rise] v(pad)" "destroy all" \
                "alter @$source\[pwl\] = \[ $falling \]" \
                $tran "wrdata [dict get $item fall] v(pad)" "destroy all" \
                "alter @$source\[pwl\] = \[ $rising \]"
            if {$name ne "probe"} {
                lappend runs "alter @$control\[pwl\] = \[ [dict get $item steady] \]"
            }
            dict set part $name $item
        }
        set deck [::anvil::sim::render modes_slew.sp [dict create \
            TITLE "$cell [dict get $corner column] slew controls" \
            HEADER $header NETLIST $netlist \
            DUT [dut_lines $probe $corner $pins pad $sources] \
            LOAD_OHMS $slew_load_ohms V_MID [expr {$vcc / 2.0}] RUNS [join $runs \n]]]
        set job [::anvil::sim::prepare $base slew-[llength $jobs] $deck]
        dict set job stop [expr {double([time_text $end])}]
        dict set job meta [dict create code $strongCode flip $slew_flip_at edge $edge end $end cases $part]
        lappend jobs $job
    }
    return $jobs
}

# Items shared out in order over as many parts as asked, none empty, their lengths one apart at most
proc ::anvil::extract::share_out {items count} {
    set size [llength $items]
    set count [expr {min($count, $size)}]
    set parts {}
    for {set part 0} {$part < $count} {incr part} {
        lappend parts [lrange $items [expr {$part * $size / $count}] [expr {($part + 1) * $size / $count - 1}]]
    }
    return $parts
}

# The cases of several runs, each with the folder of the run that holds it
proc ::anvil::extract::run_cases {jobs} {
    set cases {}
    foreach job $jobs {
        dict for {name item} [dict get $job meta cases] {
            dict set item folder [dict get $job folder]
            dict set cases $name $item
        }
    }
    return $cases
}

proc ::anvil::extract::folders_text {jobs} {
    return [join [lmap job $jobs {dict get $job folder}] {, }]
}

# pwl points of a level that ramps to another at a time
proc ::anvil::extract::step_points {from to at} {
    variable input_ramp_seconds
    return [join [list 0 $from [time_text $at] $from [time_text [expr {$at + $input_ramp_seconds}]] $to]]
}

# Pad samples of one transient of the slew run, checked to reach its end
proc ::anvil::extract::slew_wave {folder file end} {
    set path [file join $folder $file]
    set data [::anvil::sim::read_data $path]
    set times [::anvil::sim::column $data time]
    if {abs([lindex $times end] - $end) > 1e-6 * $end} {
        ::anvil::fail "$path stops at [lindex $times end] s, short of $end s"
    }
    return [list $times [::anvil::sim::column $data v(pad)]]
}

# 20-80 percent time of one edge between the settled levels, "none" if it does not finish
proc ::anvil::extract::edge_time {times pad low high direction after} {
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        return none
    }
    set levels [list [expr {$low + 0.2 * $swing}] [expr {$low + 0.8 * $swing}]]
    if {$direction eq "falling"} {
        set levels [lreverse $levels]
    }
    if {[catch {
        set first [::anvil::tables::first_crossing $times $pad [lindex $levels 0] $direction $after]
        set second [::anvil::tables::first_crossing $times $pad [lindex $levels 1] $direction $first]
    }]} {
        return none
    }
    return [expr {$second - $first}]
}

# Levels just before the input edge, how far each moved over the last quarter of the wait after
# the flip, and the two edge times
proc ::anvil::extract::edge_figures {item meta} {
    set folder [dict get $item folder]
    set end [dict get $meta end]
    set edge [dict get $meta edge]
    set before [expr {$edge - ($edge - [dict get $meta flip]) / 4.0}]
    lassign [slew_wave $folder [dict get $item rise] $end] riseTimes risePad
    lassign [slew_wave $folder [dict get $item fall] $end] fallTimes fallPad
    set low [::anvil::tables::interpolate $riseTimes $risePad $edge]
    set high [::anvil::tables::interpolate $fallTimes $fallPad $edge]
    return [dict create low $low high $high \
        low_drift [expr {$low - [::anvil::tables::interpolate $riseTimes $risePad $before]}] \
        high_drift [expr {$high - [::anvil::tables::interpolate $fallTimes $fallPad $before]}] \
        rise_time [edge_time $riseTimes $risePad $low $high rising $edge] \
        fall_time [edge_time $fallTimes $fallPad $low $high falling $edge]]
}

# The level that moved more than the settle fraction of the swing before the edge, or ""
proc ::anvil::extract::unsettled {figures swing} {
    variable slew_settle_fraction
    foreach key {low high} {
        if {abs([dict get $figures ${key}_drift]) > $slew_settle_fraction * $swing} {
            return $key
        }
    }
    return ""
}

# Why a flipped case is not the slew control, or "" when it is
proc ::anvil::extract::slew_verdict {probe flipped window} {
    variable slew_level_tolerance
    variable slew_slower_at_least
    set swing [expr {[dict get $probe high] - [dict get $probe low]}]
    if {[dict get $flipped high] - [dict get $flipped low] < 0.5 * $swing} {
        return "the pad does not switch"
    }
    set level [unsettled $flipped $swing]
    if {$level ne ""} {
        return "the $level level has not settled before the edge"
    }
    foreach key {rise_time fall_time} {
        if {[dict get $flipped $key] eq "none"} {
            return "the pad does not follow the input within [format %g [expr {$window * 1e9}]] ns"
        }
    }
    foreach key {low high} {
        set moved [expr {abs([dict get $flipped $key] - [dict get $probe $key]) / $swing}]
        if {$moved > $slew_level_tolerance} {
            return "the $key level moves by [format %.1f [expr {100 * $moved}]] percent of the swing"
        }
    }
    foreach key {rise_time fall_time} name {rising falling} {
        set ratio [expr {[dict get $flipped $key] / [dict get $probe $key]}]
        if {$ratio < $slew_slower_at_least} {
            return "the $name edge takes [format %.2f $ratio] times as long"
        }
    }
    return ""
}

# The slew port from the slew runs, each case read from the run that holds it:
# {port fast slow probe {...} flips {port {...} ...}}
proc ::anvil::extract::find_slew {jobs} {
    set meta [dict get [lindex $jobs 0] meta]
    set cases [run_cases $jobs]
    set probe [edge_figures [dict get $cases probe] $meta]
    set folder [dict get $cases probe folder]
    if {[dict get $probe high] <= [dict get $probe low] || "none" in [list [dict get $probe rise_time] [dict get $probe fall_time]]} {
        ::anvil::fail "$folder: the pad does not switch under the probe settings\n[slew_line probe $probe]"
    }
    set level [unsettled $probe [expr {[dict get $probe high] - [dict get $probe low]}]]
    if {$level ne ""} {
        ::anvil::fail "$folder: the $level level has not settled before the edge under the probe settings\n[slew_line probe $probe]"
    }

    set flips {}
    set found {}
    dict for {port item} [dict remove $cases probe] {
        set figures [edge_figures $item $meta]
        set verdict [slew_verdict $probe $figures [expr {[dict get $meta end] - [dict get $meta edge]}]]
        dict set figures probe [dict get $item probe]
        dict set figures flipped [dict get $item flipped]
        dict set figures verdict [expr {$verdict eq "" ? "slew control" : $verdict}]
        dict set flips $port $figures
        if {$verdict eq ""} {
            lappend found $port
        }
    }
    if {[llength $found] != 1} {
        set lines [list "[folders_text $jobs]: [llength $found] controls qualify as the slew control[expr {[llength $found] ? " ([join $found {, }])" : ""}], exactly one must"]
        lappend lines [slew_line probe $probe]
        dict for {port figures} $flips {
            lappend lines [slew_line "$port [dict get $figures flipped]" $figures]
        }
        ::anvil::fail [join $lines \n]
    }
    set port [lindex $found 0]
    return [dict create port $port fast [dict get $flips $port probe] slow [dict get $flips $port flipped] \
        probe $probe flips $flips]
}

proc ::anvil::extract::relative_folder {folder} {
    set root $::anvil::root/
    if {[string first $root $folder] == 0} {
        return [string range $folder [string length $root] end]
    }
    return $folder
}

proc ::anvil::extract::seconds_text {value} {
    if {$value eq "none"} {
        return none
    }
    return [format "%.3f ns" [expr {$value * 1e9}]]
}

proc ::anvil::extract::slew_line {port figures} {
    set text [format "  %-16s low %.4f V, high %.4f V, rise %s, fall %s" $port \
        [dict get $figures low] [dict get $figures high] \
        [seconds_text [dict get $figures rise_time]] [seconds_text [dict get $figures fall_time]]]
    if {[dict exists $figures verdict]} {
        append text ": [dict get $figures verdict]"
    }
    return $text
}

# Every run for one cell; returns the modes dict. The runs go to the pool in three phases, each
# phase in one call, so that the pool has all of its runs at once.
proc ::anvil::extract::measure_modes {config corner header netlist pins base} {
    variable drive_load_ohms
    variable drive_state_seconds
    variable slew_load_ohms
    variable slew_flip_at
    variable slew_flip_wait
    variable slew_edge_seconds
    variable strong_below
    variable off_above

    # phase one, the drive runs
    set drives [::anvil::sim::run_all [drive_jobs $config $corner $header $netlist $pins $base]]
    set codes [dict merge {*}[lmap job $drives {classify_drive $job}]]
    set strong [code_of $codes strong strong]

    # phase two waits for the strong code of phase one
    set slewJobs [slew_jobs $config $corner $header $netlist $pins $base $strong]
    set rolesJobs [roles_jobs $config $corner $header $netlist $pins $base $strong]
    set runs [::anvil::sim::run_all [concat $slewJobs $rolesJobs]]
    set slewRuns [lrange $runs 0 [llength $slewJobs]-1]
    set rolesRuns [lrange $runs [llength $slewJobs] end]
    set slew [find_slew $slewRuns]
    set roles [find_roles $rolesRuns]

    # phase three waits for the roles of phase two
    set tripRuns [::anvil::sim::run_all [trip_jobs $config $corner $header $netlist $pins $base $strong $roles]]
    set inputModes [classify_modes $tripRuns [dict get $roles controls]]
    dict set inputModes ramp_seconds [dict get [lindex $tripRuns 0] meta ramp_seconds]
    dict set inputModes step_volts [dict get [lindex $tripRuns 0] meta step_volts]
    dict set inputModes bounds [input_bounds]
    dict set inputModes supplies [vddio_supplies $config $pins]
    dict set inputModes process [dict get $corner process]
    dict set inputModes temp [dict get $corner temp]

    set tripFolders {}
    foreach job $tripRuns {
        dict lappend tripFolders [dict get $job meta vddio] [relative_folder [dict get $job folder]]
    }
    dict set slew load_ohms $slew_load_ohms
    dict set slew flip_at $slew_flip_at
    dict set slew flip_wait $slew_flip_wait
    dict set slew edge_seconds $slew_edge_seconds
    return [dict create cell [dict get $config cell] corner [dict get $corner column] \
        input [dict get $config input] bus [bus_ports $pins] \
        load_ohms $drive_load_ohms state_seconds $drive_state_seconds \
        boundaries [dict create strong_below $strong_below off_above $off_above] \
        strong_code $strong codes $codes slew $slew \
        receiver [receiver_port $config $pins] \
        output_enable [dict get $roles output_enable] input_disable [dict get $roles input_disable] \
        roles [dict remove $roles output_enable input_disable controls] input_modes $inputModes \
        runs [dict create modes_drive [run_folders $drives] modes_slew [run_folders $slewRuns] \
            modes_roles [run_folders $rolesRuns] modes_trips $tripFolders]]
}

proc ::anvil::extract::run_folders {jobs} {
    return [lmap job $jobs {relative_folder [dict get $job folder]}]
}

# Folders as a list in backquotes: `a`, `b` and `c`
proc ::anvil::extract::folder_words {folders} {
    return [word_list [lmap folder $folders {format `%s` $folder}]]
}

proc ::anvil::extract::number_text {value format} {
    if {[string is double -strict $value]} {
        return [format $format $value]
    }
    return $value
}

# Text of the modes file, one entry a line
proc ::anvil::extract::modes_text {modes} {
    set lines {}
    foreach key {cell corner input bus load_ohms state_seconds boundaries strong_code} {
        lappend lines [list $key [dict get $modes $key]]
    }
    lappend lines "codes \{"
    dict for {code sides} [dict get $modes codes] {
        set entry {}
        foreach side {pulldown pullup} {
            set figures [dict get $sides $side]
            lappend entry $side [list class [dict get $figures class] \
                pad [number_text [dict get $figures pad] %.6f] ohms [number_text [dict get $figures ohms] %.4g]]
        }
        lappend lines "    [list $code $entry]"
    }
    lappend lines "\}"

    set slew [dict get $modes slew]
    lappend lines "slew \{"
    foreach key {port fast slow load_ohms flip_at flip_wait edge_seconds} {
        lappend lines "    [list $key [dict get $slew $key]]"
    }
    lappend lines "    [list probe [edge_text [dict get $slew probe]]]"
    lappend lines "    flips \{"
    dict for {port figures} [dict get $slew flips] {
        lappend lines "        [list $port [edge_text $figures]]"
    }
    lappend lines "    \}" "\}"
    lappend lines {*}[input_lines $modes]
    lappend lines [list runs [dict get $modes runs]]
    return [join $lines \n]\n
}

proc ::anvil::extract::edge_text {figures} {
    dict for {key value} $figures {
        switch -- $key {
            low - high {dict set figures $key [number_text $value %.6f]}
            low_drift - high_drift - rise_time - fall_time {dict set figures $key [number_text $value %.4g]}
        }
    }
    return $figures
}

# Reads build/netlist/CELL.modes back, refusing anything that resolution could misread
proc ::anvil::extract::read_modes {path} {
    set name [relative_folder $path]
    if {![file exists $path]} {
        ::anvil::fail "$name is missing; run anvil modes on its cell first"
    }
    set modes [::anvil::read_text $path]
    if {[catch {dict size $modes}]} {
        ::anvil::fail "$name is garbled: not a dict"
    }
    foreach key {cell bus codes slew} {
        if {![dict exists $modes $key]} {
            ::anvil::fail "$name is garbled: no $key"
        }
    }
    set bus [dict get $modes bus]
    if {[catch {dict size [dict get $modes codes]}] || [lsort [dict keys [dict get $modes codes]]] ne [bus_codes $bus]} {
        ::anvil::fail "$name is garbled: the codes are not those of the bus $bus"
    }
    dict for {code sides} [dict get $modes codes] {
        foreach side {pullup pulldown} {
            if {[catch {dict get $sides $side class} class]} {
                ::anvil::fail "$name is garbled: code $code has no $side class"
            }
            if {$class ni {strong weak off}} {
                ::anvil::fail "$name is garbled: code $code has the $side class [list $class], not strong, weak or off"
            }
        }
    }
    set slew [dict get $modes slew]
    if {[catch {dict size $slew}] || ![dict exists $slew port]} {
        ::anvil::fail "$name is garbled: the slew entry has no port"
    }
    foreach key {fast slow} {
        if {![dict exists $slew $key] || [dict get $slew $key] ni {0 1}} {
            ::anvil::fail "$name is garbled: the slew port has no $key value of 0 or 1"
        }
    }
    check_input_entries $name $modes
    return $modes
}

# A model's drive classes, slew and input buffer as pin settings, merged into its controls
proc ::anvil::extract::resolve_modes {config path} {
    set model [dict get $config name]
    set modes [read_modes $path]
    set name [relative_folder $path]
    if {[dict get $modes cell] ne [dict get $config cell]} {
        ::anvil::fail "$name holds the modes of [dict get $modes cell], not of [dict get $config cell]"
    }
    set controls [dict get $config controls]
    set settings {}
    if {[dict exists $config drive]} {
        set drive [dict get $config drive]
        foreach side {pullup pulldown} {
            if {[catch {dict get $drive $side} class] || $class ni {strong weak off}} {
                ::anvil::fail "model $model: drive must name a pullup and a pulldown class of strong, weak or off"
            }
        }
        foreach port [dict get $modes bus] {
            if {[dict exists $controls $port]} {
                ::anvil::fail "model $model sets $port itself, and its drive names the drive mode by class"
            }
        }
        if {[catch {code_of [dict get $modes codes] [dict get $drive pullup] [dict get $drive pulldown]} code]} {
            ::anvil::fail "model $model: $code in $name"
        }
        set settings [code_settings [dict get $modes bus] $code]
    }
    if {[dict exists $config slew]} {
        set speed [dict get $config slew]
        if {$speed ni {fast slow}} {
            ::anvil::fail "model $model: slew must be fast or slow, not [list $speed]"
        }
        set port [dict get $modes slew port]
        if {[dict exists $controls $port]} {
            ::anvil::fail "model $model sets $port itself, and its slew names the setting by class"
        }
        dict set settings $port [dict get $modes slew $speed]
    }
    lassign [input_settings $config $modes $name] inputSettings disabled
    dict set config controls [dict merge $controls $settings $inputSettings]
    if {[dict size $disabled] > 0} {
        dict set config disabled $disabled
    }
    return $config
}

proc ::anvil::extract::bus_label {bus} {
    regexp {^(.+)[\[<](\d+)[\]>]$} [lindex $bus 0] -> name high
    return "$name\[$high:0\]"
}

# Paragraph text wrapped at 100 columns
proc ::anvil::extract::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]\n\n
}

proc ::anvil::extract::nanoseconds_text {value} {
    if {$value eq "none"} {
        return none
    }
    return [format %.3f [expr {$value * 1e9}]]
}

# The three report sections
proc ::anvil::extract::modes_sections {modes command} {
    variable slew_level_tolerance
    variable slew_slower_at_least
    set bus [dict get $modes bus]
    set label [bus_label $bus]
    set input [dict get $modes input]
    set boundaries [dict get $modes boundaries]
    set slew [dict get $modes slew]
    set port [dict get $slew port]

    set text "## Drive modes\n\n"
    set drives [dict get $modes runs modes_drive]
    append text [paragraph "Written by `$command` at commit [::anvil::git_commit]. Transients at the\
        [dict get $modes corner] corner hold each code of $label for\
        [format %g [expr {[dict get $modes state_seconds] * 1e9}]] ns with $input low and then for as long\
        with $input high, the pad loaded by [resistance_words [dict get $modes load_ohms]] to Vcc/2, the codes\
        split over [llength $drives] runs of deck kind `modes_drive`, in\
        [join [lmap folder $drives {format `%s` $folder}] { and }]."]
    append text [paragraph "With I the load current at the end of each state, the pulldown has the\
        equivalent resistance Vpad/I and the pullup (Vcc - Vpad)/I. A driver below\
        [resistance_words [dict get $boundaries strong_below]] is strong, one above\
        [resistance_words [dict get $boundaries off_above]] is off, as is one that carries no current its\
        way (open), and one between is weak."]
    append text "| $label | pulldown | pad, $input low (V) | R (ohm) | pullup | pad, $input high (V) | R (ohm) |\n"
    append text "|---|---|---|---|---|---|---|\n"
    dict for {code sides} [dict get $modes codes] {
        set row "| $code |"
        foreach side {pulldown pullup} {
            set figures [dict get $sides $side]
            append row " [dict get $figures class] | [format %.4f [dict get $figures pad]] |\
                [resistance_text [dict get $figures ohms]] |"
        }
        append text $row \n
    }

    set probe [dict get $slew probe]
    set swing [expr {[dict get $probe high] - [dict get $probe low]}]
    append text "\n## Slew control\n\n"
    append text [paragraph "The slew control is $port, fast at [dict get $slew fast], its probe setting, and\
        slow at [dict get $slew slow]. Each control other than $input and $label was flipped in turn from\
        its probe setting, with $label at [dict get $modes strong_code], the code whose pullup and pulldown\
        are strong. Each setting was run once from $input low and once from $input high, the control\
        flipping after [format %g [expr {[dict get $slew flip_at] * 1e9}]] ns and the input\
        [format %g [expr {[dict get $slew flip_wait] * 1e9}]] ns later, and the pad loaded by\
        [format %g [dict get $slew load_ohms]] ohm to Vcc/2.\
        The settings are shared out over [llength [dict get $modes runs modes_slew]] runs of deck kind\
        `modes_slew`, in [folder_words [dict get $modes runs modes_slew]]."]
    append text [paragraph "The levels are the pad voltages just before the input edge, and each edge is\
        timed from 20 to 80 percent between the levels of its own setting. $port is the one control whose flip\
        keeps both levels within [format %g [expr {100 * $slew_level_tolerance}]] percent of the probe swing\
        of [format %.3f $swing] V and makes both edges at least [format %g $slew_slower_at_least] times\
        slower."]
    append text "| setting | low (V) | high (V) | rise (ns) | fall (ns) | finding |\n"
    append text "|---|---|---|---|---|---|\n"
    append text "| probe settings | [edge_cells $probe] | |\n"
    dict for {name figures} [dict get $slew flips] {
        append text "| $name [dict get $figures flipped] | [edge_cells $figures] | [dict get $figures verdict] |\n"
    }
    append text \n [input_section $modes]
    return $text
}

proc ::anvil::extract::edge_cells {figures} {
    return [join [list [format %.4f [dict get $figures low]] [format %.4f [dict get $figures high]] \
        [nanoseconds_text [dict get $figures rise_time]] [nanoseconds_text [dict get $figures fall_time]]] " | "]
}

# Report text with the sections put after what anvil netlist wrote, replacing older copies
proc ::anvil::extract::replace_sections {text sections} {
    set kept {}
    set skipping 0
    foreach line [split [string trimright $text \n] \n] {
        if {[string match "## *" $line]} {
            set skipping [expr {$line in {{## Drive modes} {## Slew control} {## Output enable and input buffer}}}]
        }
        if {!$skipping} {
            lappend kept $line
        }
    }
    return "[string trimright [join $kept \n] \n]\n\n$sections"
}

# anvil modes CELL: every run at typ, build/netlist/CELL.modes, the functions in CELL.pins and the
# report sections
proc ::anvil::extract::modes {cell} {
    set config [cell_config $cell]
    set pins [pins_of $cell]
    set netlist [file join $::anvil::root build netlist $cell.spice]
    if {![file exists $netlist]} {
        ::anvil::fail "build/netlist/$cell.spice is missing; run anvil netlist $cell first"
    }
    set report [file join $::anvil::root reports netlist $cell.md]
    if {![file exists $report]} {
        ::anvil::fail "reports/netlist/$cell.md is missing; run anvil netlist $cell first"
    }
    set corner [::anvil::config::corner typ]
    set modes [measure_modes $config $corner [::anvil::sim::corner_header $corner] $netlist $pins \
        [file join $::anvil::root build modes $cell]]
    ::anvil::write_text [file join $::anvil::root build netlist $cell.modes] [modes_text $modes]
    ::anvil::write_text [file join $::anvil::root build netlist $cell.pins] [::anvil::netlist::pins_text \
        [dict create ports [dict keys $pins] roles [pins_with_functions $pins $modes]]]
    ::anvil::write_text $report [replace_sections [::anvil::read_text $report] [modes_sections $modes "anvil modes $cell"]]
    return $modes
}
