# Output enable, input disable and input-buffer modes of a pad cell, measured at typ under the
# cell's probe settings. A source holds the pad and ramps it slowly up and back with each control
# flipped in turn, the input low on the way up and high on the way down. The source current shows
# whether the driver still switches, and the outputs show which flips stop the receiver and which
# move its trip points. Every mode is then ramped at two VDDIO values with the driver disabled, and
# the slope of its trip points against VDDIO classes it.

namespace eval ::anvil::extract {
    # ramps of 10 us each way: each nanosecond of receiver delay lags the pad by 0.36 mV at most
    variable pad_ramp_seconds 10e-6
    variable ramp_wait 20e-9
    variable roles_step_volts 0.1
    variable trip_step_volts 0.005
    variable trip_vddio {3.0 3.6}

    # The roles cases go over four runs beside the four slew runs, as slew_runs explains. The modes
    # at each VDDIO go over four runs as well, one mode a run on gpiov2, so that phase three also
    # hands the pool eight runs. In the single trip runs of gpiov2, of 164 and 205 CPU s, a mode
    # took 32 to 56 s.
    variable roles_runs 4
    variable trip_runs 4

    # A working gpiov2 receiver swings 1.8 V, 55 percent of Vcc at typ, and a disabled one less
    # than 1 mV. At the middle of each ramp the enabled gpiov2 driver carries 70 mA on the way up
    # and 30 mA on the way down, and a released one less than 0.4 uA, about 1e-5 of those.
    variable receiver_swing_at_least 0.25
    variable released_below 0.001

    # A switching gpiov2 receiver output can cross its middle back and forth within 10 ns before
    # it settles
    variable glitch_seconds 100e-9

    # Flips that are no mode control moved the gpiov2 trip points by at most 0.09 V at typ with
    # the roles step of 0.1 V, and the mode controls by 0.57 V or more
    variable mode_moves_above 0.25

    # Slopes of trip point against VDDIO, in V/V. With 5 mV steps the gpiov2 mode that follows
    # VDDIO gave 0.43 rising and 0.28 falling, the mode with VTRIP_SEL at 1 0.21 and 0.20, and
    # the two VCCHIB modes 0.005 or less. follows_above lies between 0.21 and 0.28, and
    # fixed_below at half the slope of the VTRIP_SEL mode. A 5 mV step bounds the error of a slope
    # over the 0.6 V between the two VDDIO values to 0.017, and 20 mV steps to 0.067, more than
    # the margins, which is why the trip runs take 5 mV.
    variable follows_above 0.25
    variable fixed_below 0.1
}

# The receiver output that the probe settings name, an output of the pins file
proc ::anvil::extract::receiver_port {config pins} {
    set cell [dict get $config cell]
    if {![dict exists $config receiver]} {
        ::anvil::fail "config/pads.tcl: the probe settings of $cell name no receiver"
    }
    set receiver [dict get $config receiver]
    if {![dict exists $pins $receiver] || [dict get $pins $receiver role] ne "output"} {
        ::anvil::fail "receiver $receiver of $cell is not an output in its pins file"
    }
    return $receiver
}

# Probe setting and flipped value of every control that the slew and roles runs flip
proc ::anvil::extract::flip_settings {config pins} {
    set cell [dict get $config cell]
    set flips {}
    foreach port [slew_candidates $config $pins] {
        if {![dict exists $config controls $port]} {
            ::anvil::fail "config/pads.tcl: the probe settings of $cell do not set $port, so its flip is not known"
        }
        set setting [dict get $config controls $port]
        dict set flips $port [list $setting [expr {$setting ? 0 : 1}]]
    }
    return $flips
}

# Start, top and end of the pad ramp
proc ::anvil::extract::ramp_times {} {
    variable pad_ramp_seconds
    variable ramp_wait
    variable slew_flip_at
    set start [expr {$slew_flip_at + $ramp_wait}]
    set top [expr {$start + $pad_ramp_seconds}]
    return [list $start $top [expr {$top + $pad_ramp_seconds}]]
}

# One run of the pad ramped by a source, a transient per case. A case is {file before after}, the
# alter commands before and after its transient, and the first case writes data.txt.
proc ::anvil::extract::ramp_job {name title config corner header netlist pins base sources cases stepVolts} {
    variable pad_ramp_seconds
    set vcc [vcc $config $corner]
    set outputs {}
    dict for {port role} $pins {
        if {[dict get $role role] eq "output"} {
            dict set outputs $port v(out_[net_name $port])
        }
    }
    lassign [ramp_times] start top end
    set step [time_text [expr {$stepVolts * $pad_ramp_seconds / $vcc}]]
    set saves [list v(pad) {*}[dict values $outputs] i(v_pad)]

    set runs {}
    foreach item $cases {
        lassign $item file before after
        lappend runs {*}$before "tran $step [time_text $end] 0 $step" "wrdata $file [join $saves]" \
            "destroy all" {*}$after
    }
    set deck [::anvil::sim::render modes_input.sp [dict create \
        TITLE $title HEADER $header NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad $sources] \
        PAD_PWL [join [list 0 0 [time_text $start] 0 [time_text $top] $vcc [time_text $end] 0]] \
        SAVES [join $saves] RUNS [join $runs \n]]]
    set job [::anvil::sim::prepare $base $name $deck]
    dict set job stop [expr {double([time_text $end])}]
    dict set job meta [dict create start $start top $top end $end vcc $vcc \
        receiver [receiver_port $config $pins] outputs $outputs ramp_seconds $pad_ramp_seconds step_volts $stepVolts]
    return $job
}

# The roles runs: the probe settings, then each control flipped in turn after 1 ns, with the bus
# at the strong code, the cases shared out over roles_runs runs. The input is low on the way up
# and high on the way down. As in the slew runs, every run sets up the same sources and each case
# puts back the control that it flipped.
proc ::anvil::extract::roles_jobs {config corner header netlist pins base strongCode} {
    variable roles_runs
    variable roles_step_volts
    variable slew_flip_at
    set cell [dict get $config cell]
    set bus [bus_ports $pins]
    check_probe_settings $config $pins $bus
    set flips [flip_settings $config $pins]

    set probe $config
    dict set probe controls [dict merge [dict get $config controls] [code_settings $bus $strongCode]]
    set input [dict get $config input]
    lassign [ramp_times] start top end
    set high [control_voltage $config $corner $pins $input 1]
    set sources [dict create $input "pwl([step_points 0 $high $top])"]
    set cases [dict create probe [dict create file data.txt before {} after {}]]
    dict for {port values} $flips {
        lassign $values setting flipped
        set from [control_voltage $config $corner $pins $port $setting]
        set to [control_voltage $config $corner $pins $port $flipped]
        set source v_[net_name $port]
        dict set sources $port "pwl(0 $from)"
        dict set cases $port [dict create file roles_[net_name $port].txt \
            before [list "alter @$source\[pwl\] = \[ [step_points $from $to $slew_flip_at] \]"] \
            after [list "alter @$source\[pwl\] = \[ 0 $from \]"] probe $setting flipped $flipped]
    }

    set jobs {}
    foreach names [share_out [dict keys $cases] $roles_runs] {
        set steps {}
        set files {}
        foreach name $names {
            set item [dict get $cases $name]
            if {[llength $steps] == 0} {
                dict set item file data.txt
            }
            lappend steps [list [dict get $item file] [dict get $item before] [dict get $item after]]
            dict set files $name [dict remove $item before after]
        }
        set job [ramp_job roles-[llength $jobs] "$cell [dict get $corner column] receiver and driver with each control flipped" \
            $probe $corner $header $netlist $pins $base $sources $steps $roles_step_volts]
        dict set job meta cases $files
        dict set job meta flip_at $slew_flip_at
        lappend jobs $job
    }
    return $jobs
}

# Samples of one case of a ramp run from the start of the ramp on, checked to hold every column
# and to reach the end. Samples before the ramp are left out, as they hold a flip's glitch.
proc ::anvil::extract::ramp_samples {folder file meta} {
    set path [file join $folder $file]
    set data [::anvil::sim::read_data $path]
    foreach column [list time v(pad) {*}[dict values [dict get $meta outputs]] i(v_pad)] {
        if {$column ni [dict get $data columns]} {
            ::anvil::fail "$path has no column $column"
        }
    }
    set end [dict get $meta end]
    set start [dict get $meta start]
    set first [lsearch -sorted -real -bisect [::anvil::sim::column $data time] $start]
    if {[lindex [::anvil::sim::column $data time] $first] < $start} {
        incr first
    }
    set samples {}
    foreach column [dict get $data columns] {
        dict set samples $column [lrange [::anvil::sim::column $data $column] $first end]
    }
    set times [dict get $samples time]
    if {[llength $times] < 2 || abs([lindex $times end] - $end) > 1e-6 * $end} {
        ::anvil::fail "$path stops short of $end s"
    }
    return $samples
}

# Crossings of a level, where crossings closer together than the glitch time form a burst. A burst
# of an odd count is its last crossing, and one of an even count, which ends where it began, none.
proc ::anvil::extract::lasting_crossings {times values level} {
    variable glitch_seconds
    set lasting {}
    set burst {}
    foreach crossing [::anvil::tables::crossings $times $values $level] {
        if {[llength $burst] > 0 && [lindex $crossing 0] - [lindex $burst end 0] >= $glitch_seconds} {
            if {[llength $burst] % 2 == 1} {
                lappend lasting [lindex $burst end]
            }
            set burst {}
        }
        lappend burst $crossing
    }
    if {[llength $burst] % 2 == 1} {
        lappend lasting [lindex $burst end]
    }
    return $lasting
}

# Whether an output follows the pad, and its trip points: the pad voltages where it crosses the
# middle of its swing once on the way up and once, the other way, on the way down
proc ::anvil::extract::output_figures {samples meta port} {
    variable receiver_swing_at_least
    set column [dict get $meta outputs $port]
    set times [dict get $samples time]
    set pad [dict get $samples v(pad)]
    set output [dict get $samples $column]
    set low [::tcl::mathfunc::min {*}$output]
    set high [::tcl::mathfunc::max {*}$output]
    set swing [expr {$high - $low}]
    set figures [dict create follows 0 swing $swing rising none falling none]
    if {$swing < $receiver_swing_at_least * [dict get $meta vcc]} {
        dict set figures reason "$port swings [format %.4f $swing] V"
        return $figures
    }
    set up {}
    set down {}
    foreach crossing [lasting_crossings $times $output [expr {($low + $high) / 2.0}]] {
        if {[lindex $crossing 0] <= [dict get $meta top]} {
            lappend up $crossing
        } else {
            lappend down $crossing
        }
    }
    if {[llength $up] != 1 || [llength $down] != 1 || [lindex $up 0 1] eq [lindex $down 0 1]} {
        dict set figures reason "$port crosses the middle of its swing [llength $up] times on the way up\
            and [llength $down] times on the way down"
        return $figures
    }
    dict set figures follows 1
    dict set figures rising [::anvil::tables::interpolate $times $pad [lindex $up 0 0]]
    dict set figures falling [::anvil::tables::interpolate $times $pad [lindex $down 0 0]]
    return $figures
}

# Figures of one case: the receiver's swing and trip points, which outputs follow the pad, and
# the source current at the middle of each ramp, where the input is low (up) and high (down)
proc ::anvil::extract::case_figures {folder file meta} {
    set samples [ramp_samples $folder $file $meta]
    set receiver [dict get $meta receiver]
    set figures [output_figures $samples $meta $receiver]
    set outputs {}
    dict for {port column} [dict get $meta outputs] {
        dict set outputs $port [dict get [output_figures $samples $meta $port] follows]
    }
    dict set figures outputs $outputs
    set half [expr {([dict get $meta top] - [dict get $meta start]) / 2.0}]
    foreach key {up down} at [list [expr {[dict get $meta start] + $half}] [expr {[dict get $meta top] + $half}]] {
        dict set figures $key [::anvil::tables::interpolate [dict get $samples time] [dict get $samples i(v_pad)] $at]
    }
    return $figures
}

# What a flip does to the driver: it switches when the source current at the middle of each ramp
# keeps the sign of the probe's and at least half its size, is released when both currents fall
# below the released fraction of the probe's, and is held otherwise
proc ::anvil::extract::driver_state {probe figures} {
    variable released_below
    set released 1
    set switches 1
    foreach key {up down} {
        set reference [dict get $probe $key]
        set value [dict get $figures $key]
        if {abs($value) > $released_below * abs($reference)} {
            set released 0
        }
        if {$value * $reference <= 0 || abs($value) < 0.5 * abs($reference)} {
            set switches 0
        }
    }
    return [expr {$released ? "released" : ($switches ? "switches" : "held")}]
}

# The role that one flip shows, or none. The input disable stops every output that follows the
# pad under the probe settings, not the receiver alone: on gpiov2 ENABLE_VDDIO at 0 stops IN
# but leaves IN_H following.
proc ::anvil::extract::role_finding {figures followers} {
    variable mode_moves_above
    set follows [dict get $figures follows]
    set driver [dict get $figures driver]
    set moved [expr {$follows && [dict get $figures moved] > $mode_moves_above}]
    set stopped 1
    foreach port $followers {
        if {[dict get $figures outputs $port]} {
            set stopped 0
        }
    }
    if {$driver eq "released" && $follows && !$moved} {
        return "output enable"
    }
    if {$driver eq "switches" && $stopped} {
        return "input disable"
    }
    if {$driver eq "switches" && $moved} {
        return "input-buffer mode"
    }
    return none
}

proc ::anvil::extract::volts_text {value} {
    if {$value eq "none"} {
        return none
    }
    return [format "%.4f V" $value]
}

proc ::anvil::extract::role_line {setting figures followers} {
    set parts [list "driver [dict get $figures driver]"]
    foreach port $followers {
        lappend parts "$port [expr {[dict get $figures outputs $port] ? "follows" : "does not follow"}]"
    }
    lappend parts "rising [volts_text [dict get $figures rising]]" "falling [volts_text [dict get $figures falling]]"
    return [format "  %-18s %s: %s" $setting [join $parts {, }] [dict get $figures finding]]
}

proc ::anvil::extract::role_lines {flips followers} {
    set lines {}
    dict for {port figures} $flips {
        lappend lines [role_line "$port [dict get $figures flipped]" $figures $followers]
    }
    return $lines
}

# The one port whose flip shows a role, with its probe and flipped values
proc ::anvil::extract::only_port {folders role flips followers} {
    set found {}
    dict for {port figures} $flips {
        if {[dict get $figures finding] eq $role} {
            lappend found $port
        }
    }
    if {[llength $found] != 1} {
        set lines [list "$folders: [llength $found] controls qualify as the\
            $role[expr {[llength $found] ? " ([join $found {, }])" : ""}], exactly one must"]
        ::anvil::fail [join [concat $lines [role_lines $flips $followers]] \n]
    }
    set port [lindex $found 0]
    return [list $port [dict get $flips $port probe] [dict get $flips $port flipped]]
}

# Roles from the roles runs, each case read from the run that holds it
proc ::anvil::extract::find_roles {jobs} {
    set meta [dict get [lindex $jobs 0] meta]
    set cases [run_cases $jobs]
    set item [dict get $cases probe]
    set folder [dict get $item folder]
    set probe [case_figures $folder [dict get $item file] $meta]
    if {![dict get $probe follows]} {
        ::anvil::fail "$folder: the receiver does not follow the pad under the probe settings\
            ([dict get $probe reason]), so config/pads.tcl must turn its input buffer on"
    }
    if {[dict get $probe up] * [dict get $probe down] >= 0} {
        ::anvil::fail "$folder: the driver does not switch under the probe settings, the source carries\
            [format %.4g [dict get $probe up]] A with the input low and [format %.4g [dict get $probe down]] A\
            with it high"
    }
    set followers {}
    dict for {port follows} [dict get $probe outputs] {
        if {$follows} {
            lappend followers $port
        }
    }

    set flips {}
    dict for {port item} [dict remove $cases probe] {
        set figures [case_figures [dict get $item folder] [dict get $item file] $meta]
        dict set figures probe [dict get $item probe]
        dict set figures flipped [dict get $item flipped]
        dict set figures driver [driver_state $probe $figures]
        dict set figures moved [expr {[dict get $figures follows]
            ? max(abs([dict get $figures rising] - [dict get $probe rising]),
                  abs([dict get $figures falling] - [dict get $probe falling])) : "none"}]
        dict set figures finding [role_finding $figures $followers]
        dict set flips $port $figures
    }

    set folders [folders_text $jobs]
    lassign [only_port $folders "output enable" $flips $followers] enablePort enabled disabled
    lassign [only_port $folders "input disable" $flips $followers] disablePort on off
    set controls {}
    dict for {port figures} $flips {
        if {[dict get $figures finding] eq "input-buffer mode"} {
            lappend controls $port
        }
    }
    if {[llength $controls] == 0} {
        set lines [list "$folders: no control moves the trip points of the receiver, so its modes are not known"]
        ::anvil::fail [join [concat $lines [role_lines $flips $followers]] \n]
    }
    return [dict create \
        output_enable [dict create port $enablePort enabled $enabled disabled $disabled] \
        input_disable [dict create port $disablePort on $on off $off] \
        controls $controls followers $followers \
        flip_at [dict get $meta flip_at] start [dict get $meta start] \
        ramp_seconds [dict get $meta ramp_seconds] step_volts [dict get $meta step_volts] \
        probe $probe flips $flips]
}

# The corner header with another VDDIO, for the trip runs away from the corner's own
proc ::anvil::extract::vddio_header {header vddio} {
    return [regsub -line {^(\.param vdd=\S+ vddio=)\S+$} $header "\\1$vddio"]
}

# The trip runs at each VDDIO value, a transient per mode, the modes shared out over trip_runs
# runs, with the driver disabled by the output enable and the receiver on. Every supply that
# config/pads.tcl ties to vddio moves with VDDIO. Each case sets every mode control before its
# transient, so that a mode gives the same transient in whichever run it is.
proc ::anvil::extract::trip_jobs {config corner header netlist pins base strongCode roles} {
    variable trip_runs
    variable trip_vddio
    variable trip_step_volts
    set cell [dict get $config cell]
    set bus [bus_ports $pins]
    set controls [dict get $roles controls]
    set probe $config
    dict set probe controls [dict merge [dict get $config controls] [code_settings $bus $strongCode] \
        [dict create [dict get $roles output_enable port] [dict get $roles output_enable disabled] \
            [dict get $roles input_disable port] [dict get $roles input_disable on]]]

    set jobs {}
    foreach value $trip_vddio {
        set at [dict replace $corner vddio $value]
        set part 0
        foreach codes [share_out [bus_codes $controls] $trip_runs] {
            set sources [dict create [dict get $config input] 0.0]
            set cases {}
            set files {}
            foreach code $codes {
                set before {}
                dict for {port bit} [code_settings $controls $code] {
                    set level [control_voltage $config $at $pins $port $bit]
                    if {$code eq [lindex $codes 0]} {
                        dict set sources $port "pwl(0 $level)"
                    }
                    lappend before "alter @v_[net_name $port]\[pwl\] = \[ 0 $level \]"
                }
                set file [expr {$code eq [lindex $codes 0] ? "data.txt" : "mode_$code.txt"}]
                lappend cases [list $file $before {}]
                dict set files $code $file
            }
            set job [ramp_job trips-$value-$part "$cell [dict get $corner column] receiver modes at VDDIO $value V" \
                $probe $at [vddio_header $header $value] $netlist $pins $base $sources $cases $trip_step_volts]
            dict set job meta files $files
            dict set job meta vddio $value
            lappend jobs $job
            incr part
        }
    }
    return $jobs
}

# Class of a mode from the slopes of its two trip points against VDDIO
proc ::anvil::extract::mode_class {risingSlope fallingSlope} {
    variable follows_above
    variable fixed_below
    if {$risingSlope >= $follows_above && $fallingSlope >= $follows_above} {
        return follows_vddio
    }
    if {abs($risingSlope) <= $fixed_below && abs($fallingSlope) <= $fixed_below} {
        return fixed
    }
    return neither
}

proc ::anvil::extract::mode_line {code mode} {
    set parts {}
    foreach key {rising falling} {
        lappend parts "$key [join [lmap value [dict get $mode $key] {format "%.4f V" $value}] { to }],\
            slope [format %.3f [dict get $mode ${key}_slope]]"
    }
    return [format "  %-6s %s: %s" $code [join $parts {, }] [dict get $mode class]]
}

# Trip points, slopes and class of every mode from the trip runs, each mode at each VDDIO read
# from the run that holds it, one mode following VDDIO
proc ::anvil::extract::classify_modes {runs controls} {
    set vddio {}
    set holders {}
    foreach job $runs {
        set value [dict get $job meta vddio]
        if {$value ni $vddio} {
            lappend vddio $value
        }
        foreach code [dict keys [dict get $job meta files]] {
            dict set holders $value $code $job
        }
    }
    set span [expr {[lindex $vddio end] - [lindex $vddio 0]}]
    set modes {}
    set follows {}
    foreach code [bus_codes $controls] {
        set rising {}
        set falling {}
        foreach value $vddio {
            if {![dict exists $holders $value $code]} {
                ::anvil::fail "no trip run holds mode $code at VDDIO $value V"
            }
            set job [dict get $holders $value $code]
            set folder [dict get $job folder]
            set meta [dict get $job meta]
            set samples [ramp_samples $folder [dict get $meta files $code] $meta]
            set figures [output_figures $samples $meta [dict get $meta receiver]]
            if {![dict get $figures follows]} {
                ::anvil::fail "$folder: in mode $code at VDDIO [dict get $meta vddio] V [dict get $figures reason]"
            }
            lappend rising [dict get $figures rising]
            lappend falling [dict get $figures falling]
        }
        set mode [dict create settings [code_settings $controls $code] rising $rising falling $falling]
        foreach key {rising falling} {
            set values [dict get $mode $key]
            dict set mode ${key}_slope [expr {([lindex $values end] - [lindex $values 0]) / $span}]
        }
        dict set mode class [mode_class [dict get $mode rising_slope] [dict get $mode falling_slope]]
        if {[dict get $mode class] eq "follows_vddio"} {
            lappend follows $code
        }
        dict set modes $code $mode
    }
    if {[llength $follows] != 1} {
        set lines [list "[llength $follows] modes of [join $controls {, }] follow\
            VDDIO[expr {[llength $follows] ? " ([join $follows {, }])" : ""}], exactly one must"]
        dict for {code mode} $modes {
            lappend lines [mode_line $code $mode]
        }
        ::anvil::fail [join $lines \n]
    }
    return [dict create controls $controls vddio $vddio modes $modes follows_vddio [lindex $follows 0]]
}

proc ::anvil::extract::input_bounds {} {
    variable receiver_swing_at_least
    variable released_below
    variable mode_moves_above
    variable follows_above
    variable fixed_below
    return [dict create receiver_swing_at_least $receiver_swing_at_least released_below $released_below \
        mode_moves_above $mode_moves_above follows_above $follows_above fixed_below $fixed_below]
}

proc ::anvil::extract::vddio_supplies {config pins} {
    set result {}
    dict for {port quantity} [dict get $config supplies] {
        if {$quantity eq "vddio" && [dict exists $pins $port]} {
            lappend result $port
        }
    }
    return $result
}

proc ::anvil::extract::figures_text {figures} {
    dict for {key value} $figures {
        switch -- $key {
            swing - rising - falling {dict set figures $key [number_text $value %.6f]}
            moved - up - down {dict set figures $key [number_text $value %.4g]}
        }
    }
    return $figures
}

# Lines of the modes file for the input side
proc ::anvil::extract::input_lines {modes} {
    set lines {}
    foreach key {receiver output_enable input_disable} {
        lappend lines [list $key [dict get $modes $key]]
    }
    set roles [dict get $modes roles]
    lappend lines "roles \{"
    foreach key {followers flip_at start ramp_seconds step_volts} {
        lappend lines "    [list $key [dict get $roles $key]]"
    }
    lappend lines "    [list probe [figures_text [dict get $roles probe]]]" "    flips \{"
    dict for {port figures} [dict get $roles flips] {
        lappend lines "        [list $port [figures_text $figures]]"
    }
    lappend lines "    \}" "\}"

    set input [dict get $modes input_modes]
    lappend lines "input_modes \{"
    foreach key {controls vddio supplies process temp ramp_seconds step_volts bounds follows_vddio} {
        lappend lines "    [list $key [dict get $input $key]]"
    }
    lappend lines "    modes \{"
    dict for {code mode} [dict get $input modes] {
        set entry [list settings [dict get $mode settings] \
            rising [lmap value [dict get $mode rising] {format %.6f $value}] \
            falling [lmap value [dict get $mode falling] {format %.6f $value}] \
            rising_slope [unsigned_zero [dict get $mode rising_slope] %.4f] \
            falling_slope [unsigned_zero [dict get $mode falling_slope] %.4f] class [dict get $mode class]]
        lappend lines "        [list $code $entry]"
    }
    lappend lines "    \}" "\}"
    return $lines
}

# The input-side entries of a modes file, refused where resolution could misread them
proc ::anvil::extract::check_input_entries {name modes} {
    foreach key {receiver output_enable input_disable input_modes} {
        if {![dict exists $modes $key]} {
            ::anvil::fail "$name is garbled: no $key"
        }
    }
    foreach {key values} {output_enable {enabled disabled} input_disable {on off}} {
        set entry [dict get $modes $key]
        if {[catch {dict size $entry}] || ![dict exists $entry port]} {
            ::anvil::fail "$name is garbled: the $key entry has no port"
        }
        foreach value $values {
            if {![dict exists $entry $value] || [dict get $entry $value] ni {0 1}} {
                ::anvil::fail "$name is garbled: the $key port has no $value value of 0 or 1"
            }
        }
        if {[dict get $entry [lindex $values 0]] == [dict get $entry [lindex $values 1]]} {
            ::anvil::fail "$name is garbled: the $key port has the same value for [join $values { and }]"
        }
    }

    set input [dict get $modes input_modes]
    if {[catch {dict size $input}] || ![dict exists $input controls] || [llength [dict get $input controls]] == 0} {
        ::anvil::fail "$name is garbled: the input_modes entry names no controls"
    }
    set controls [dict get $input controls]
    if {![dict exists $input modes] || [catch {dict size [dict get $input modes]}]
        || [lsort [dict keys [dict get $input modes]]] ne [bus_codes $controls]} {
        ::anvil::fail "$name is garbled: the input modes are not those of $controls"
    }
    set follows {}
    dict for {code mode} [dict get $input modes] {
        if {[catch {dict get $mode settings} settings] || $settings ne [code_settings $controls $code]} {
            ::anvil::fail "$name is garbled: input mode $code does not hold its settings"
        }
        if {[catch {dict get $mode class} class] || $class ni {follows_vddio fixed neither}} {
            ::anvil::fail "$name is garbled: input mode $code has no class of follows_vddio, fixed or neither"
        }
        if {$class eq "follows_vddio"} {
            lappend follows $code
        }
    }
    if {[llength $follows] != 1 || ![dict exists $input follows_vddio]
        || [dict get $input follows_vddio] ne [lindex $follows 0]} {
        ::anvil::fail "$name is garbled: not exactly one input mode follows VDDIO"
    }
}

# Pin settings of a model's output enable and input buffer. A model with a drive gets the output
# enable at its enabled value and a disabled state of it at its disabled value. input_buffer off
# also sets the mode controls, to the mode that follows VDDIO, so that no control is left open.
proc ::anvil::extract::input_settings {config modes name} {
    set model [dict get $config name]
    set controls [dict get $config controls]
    set enable [dict get $modes output_enable]
    set disable [dict get $modes input_disable]
    set input [dict get $modes input_modes]
    set found [dict create [dict get $enable port] "the output enable" [dict get $disable port] "the input disable"]
    foreach port [dict get $input controls] {
        dict set found $port "an input-buffer mode control"
    }
    dict for {port what} $found {
        if {[dict exists $controls $port]} {
            ::anvil::fail "model $model sets $port itself, and $name names it as $what"
        }
    }
    if {[dict exists $config disabled]} {
        ::anvil::fail "model $model sets its disabled pins itself, and $name names the output enable"
    }

    set settings {}
    set disabled {}
    if {[dict exists $config drive]} {
        if {![dict exists $config input_buffer]} {
            ::anvil::fail "model $model: a model with a drive must set input_buffer to off or follows_vddio"
        }
        dict set settings [dict get $enable port] [dict get $enable enabled]
        set disabled [dict create [dict get $enable port] [dict get $enable disabled]]
    }
    if {[dict exists $config input_buffer]} {
        set buffer [dict get $config input_buffer]
        if {$buffer ni {off follows_vddio}} {
            ::anvil::fail "model $model: input_buffer must be off or follows_vddio, not [list $buffer]"
        }
        dict set settings [dict get $disable port] [dict get $disable [expr {$buffer eq "off" ? "off" : "on"}]]
        set settings [dict merge $settings [dict get $input modes [dict get $input follows_vddio] settings]]
    }
    return [list $settings $disabled]
}

proc ::anvil::extract::trip_text {value} {
    return [number_text $value %.4f]
}

proc ::anvil::extract::follows_cells {figures followers} {
    set cells [lmap port $followers {expr {[dict get $figures outputs $port] ? "follows" : "does not follow"}}]
    return [join $cells " | "]
}


# The report section of the output enable, the input disable and the input-buffer modes
proc ::anvil::extract::input_section {modes} {
    set enable [dict get $modes output_enable]
    set disable [dict get $modes input_disable]
    set roles [dict get $modes roles]
    set input [dict get $modes input_modes]
    set bounds [dict get $input bounds]
    set receiver [dict get $modes receiver]
    set followers [dict get $roles followers]
    set controls [dict get $input controls]
    set label [bus_label [dict get $modes bus]]
    set inputPort [dict get $modes input]
    set followsCode [dict get $input follows_vddio]
    set ramp [dict get $input ramp_seconds]
    set microseconds [format %g [expr {$ramp * 1e6}]]
    set moves [format %g [dict get $bounds mode_moves_above]]
    set trips [dict get $modes runs modes_trips]
    set vddio [dict get $input vddio]

    set text "## Output enable and input buffer\n\n"
    set settings [lmap {port value} [dict get $input modes $followsCode settings] {list $port at $value}]
    append text [paragraph "The output enable is [dict get $enable port], which enables the driver at\
        [dict get $enable enabled] and disables it at [dict get $enable disabled]. The input disable is\
        [dict get $disable port], which turns the input buffer on at [dict get $disable on] and off at\
        [dict get $disable off]. [word_list $controls] select the input-buffer mode, and the mode that\
        follows VDDIO has [word_list [lmap item $settings {join $item}]]. A model with\
        `input_buffer follows_vddio` gets that mode."]

    append text [paragraph "Each control other than $inputPort and $label was flipped in turn from its\
        probe setting [format %g [expr {[dict get $roles flip_at] * 1e9}]] ns into a transient, with $label at\
        [dict get $modes strong_code], while a source held the pad at 0 V and from\
        [format %g [expr {[dict get $roles start] * 1e9}]] ns on ramped it to Vcc and back in $microseconds us\
        each way, with time steps of at most [format %g [expr {[dict get $roles step_volts] * 1e3}]] mV of pad\
        voltage. $inputPort is low\
        on the way up and high on the way down. The settings are shared out over\
        [llength [dict get $modes runs modes_roles]] runs of deck kind `modes_input`, in\
        [folder_words [dict get $modes runs modes_roles]]."]

    append text [paragraph "The source current at the middle of each ramp shows the driver. It switches\
        when both currents keep the sign of those under the probe settings and at least half their size, is\
        released when both fall below [format %g [expr {100 * [dict get $bounds released_below]}]] percent of\
        them, and is held otherwise. An output follows the pad when it swings by at least\
        [format %g [expr {100 * [dict get $bounds receiver_swing_at_least]}]] percent of Vcc and crosses the\
        middle of its swing once on the way up and once, the other way, on the way down, and the trip points\
        are the pad voltages of the two crossings of $receiver. Under the probe settings\
        [word_list $followers] follow the pad."]

    append text [paragraph "The output enable is the one flip that releases the driver while $receiver\
        follows with both trip points within $moves V of those under the probe settings. The input disable is\
        the one flip under which the driver switches and none of [word_list $followers] follows. A mode control\
        is a flip under which the driver switches and $receiver follows with a trip point moved by more than\
        $moves V."]

    append text "| setting | driver | [join $followers { | }] | rising (V) | falling (V) | finding |\n"
    append text "|[string repeat ---| [expr {[llength $followers] + 5}]]\n"
    set probe [dict get $roles probe]
    append text "| probe settings | switches | [follows_cells $probe $followers] |\
        [trip_text [dict get $probe rising]] | [trip_text [dict get $probe falling]] | |\n"
    dict for {port figures} [dict get $roles flips] {
        append text "| $port [dict get $figures flipped] | [dict get $figures driver] |\
            [follows_cells $figures $followers] | [trip_text [dict get $figures rising]] |\
            [trip_text [dict get $figures falling]] | [dict get $figures finding] |\n"
    }

    set rates [join [lmap value $vddio {format "%.2f V/us at %.1f V" [expr {$value / $ramp * 1e-6}] $value}] " and "]
    append text \n [paragraph "Every mode was then ramped with [dict get $enable port] at\
        [dict get $enable disabled],\
        [dict get $disable port] at [dict get $disable on] and $label at [dict get $modes strong_code], at\
        [dict get $input process] and [dict get $input temp] C with [word_list [dict get $input supplies]] at\
        [join [lmap value $vddio {format "%.1f V" $value}] { and at }]. The pad ramps from 0 to VDDIO and back in\
        $microseconds us each way, $rates, and each time step moves it by at most\
        [format %g [expr {[dict get $input step_volts] * 1e3}]] mV, which bounds the resolution of a trip point.\
        The modes are shared out over [llength [lindex $trips 1]] runs of deck kind `modes_input` at each VDDIO, in\
        [join [lmap {value folders} $trips {format "%s at %.1f V" [folder_words $folders] $value}] { and in }]."]
    append text [paragraph "The slope of a trip point is its change over the change of VDDIO. A mode follows\
        VDDIO when both of its slopes are at least [format %g [dict get $bounds follows_above]], is fixed when\
        both lie within [format %g [dict get $bounds fixed_below]] of zero, and is in neither class otherwise."]

    set header "|"
    foreach port $controls {
        append header " $port |"
    }
    foreach key {rising falling} {
        foreach value $vddio {
            append header " $key at [format %.1f $value] V (V) |"
        }
        append header " $key slope (V/V) |"
    }
    append text "$header class |\n|[string repeat ---| [expr {[llength $controls] + 2 * [llength $vddio] + 3}]]\n"
    dict for {code mode} [dict get $input modes] {
        set row "|"
        foreach bit [split $code ""] {
            append row " $bit |"
        }
        foreach key {rising falling} {
            foreach value [dict get $mode $key] {
                append row " [format %.4f $value] |"
            }
            append row " [unsigned_zero [dict get $mode ${key}_slope] %.3f] |"
        }
        append text "$row [class_text [dict get $mode class]] |\n"
    }
    return $text
}

# The pins with the function that anvil modes found for each port, older functions dropped
proc ::anvil::extract::pins_with_functions {pins modes} {
    set functions [dict create [dict get $modes output_enable port] output_enable \
        [dict get $modes input_disable port] input_disable]
    foreach port [dict get $modes input_modes controls] {
        dict set functions $port input_mode
    }
    dict for {port role} $pins {
        set role [dict remove $role function]
        if {[dict exists $functions $port]} {
            dict set role function [dict get $functions $port]
        }
        dict set pins $port $role
    }
    return $pins
}

# Words joined by commas and a last "and"
proc ::anvil::extract::word_list {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc ::anvil::extract::class_text {class} {
    return [string map {follows_vddio "follows VDDIO"} $class]
}

# A number in the given format, a rounded zero without its sign
proc ::anvil::extract::unsigned_zero {value format} {
    set text [format $format $value]
    if {[regexp {^-0\.0*$} $text]} {
        return [string range $text 1 end]
    }
    return $text
}
