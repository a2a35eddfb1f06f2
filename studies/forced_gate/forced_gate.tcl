# The forced-gate study of a driver model. The gate inputs of the pad's output driver are
# brought out to ports of a copied top cell, so that a deck can save them in a fixture run and
# force each one to that trajectory on a playback load. How far forcing a gate brings the pad
# towards the behavioral model measures how much of the model's error that gate's feedback explains.

namespace eval ::forced_gate {
    # suffix of every copied cell
    variable suffix _gates

    # driver ports that take a pullup or pulldown gate
    variable gate_pattern {^P[UD]_H}
}

# Netlist lines with their continuations joined
proc ::forced_gate::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                ::anvil::fail "the netlist begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits by name: {ports {...} body {lines}}
proc ::forced_gate::subcircuits {text} {
    set cells [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                ::anvil::fail "subcircuit $name has no .ENDS before the next .SUBCKT"
            }
            set name [lindex $words 1]
            if {[dict exists $cells $name]} {
                ::anvil::fail "the netlist defines $name twice"
            }
            set ports [lrange $words 2 end]
            set body {}
        } elseif {$keyword eq ".ends"} {
            if {$name eq ""} {
                ::anvil::fail ".ENDS without a .SUBCKT"
            }
            dict set cells $name [dict create ports $ports body $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} {
        ::anvil::fail "subcircuit $name has no .ENDS"
    }
    return $cells
}

# Instances of a subcircuit body as {index nodes cell}
proc ::forced_gate::instances {body} {
    set result {}
    set index 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            lappend result [list $index [lrange $words 1 end-1] [lindex $words end]]
        }
        incr index
    }
    return $result
}

# Instance path from a cell down to the driver, as a list of {cell index}
proc ::forced_gate::driver_paths {cells cell driver} {
    set paths {}
    foreach instance [instances [dict get $cells $cell body]] {
        lassign $instance index nodes child
        if {$child eq $driver} {
            lappend paths [list [list $cell $index]]
        } elseif {[dict exists $cells $child]} {
            foreach path [driver_paths $cells $child $driver] {
                lappend paths [linsert $path 0 [list $cell $index]]
            }
        }
    }
    return $paths
}

# Stage of a gate net, pd_h<3> as PD_H[3], and its deck net gate_pd_h_3
proc ::forced_gate::stage_name {net} {
    return [string toupper [string map {< [ > ]} $net]]
}

proc ::forced_gate::gate_net {net} {
    return gate_[string trim [regsub -all {[^a-z0-9]+} [string tolower $net] _] _]
}

proc ::forced_gate::cell_text {name ports body} {
    return ".SUBCKT $name [join $ports]\n[join $body \n]\n.ENDS $name\n"
}

# The netlist with copies of every cell from the top down to the driver, each with the driver's
# gate inputs as extra ports. Returns {text stages}, stages as {stage net} in the driver's port order.
proc ::forced_gate::gate_copy {text top driver} {
    variable suffix
    variable gate_pattern
    set cells [subcircuits $text]
    foreach name [list $top $driver] {
        if {![dict exists $cells $name]} {
            ::anvil::fail "the netlist has no subcircuit $name"
        }
    }
    set paths [driver_paths $cells $top $driver]
    if {[llength $paths] != 1} {
        ::anvil::fail "$top holds [llength $paths] instances of $driver, where the study needs one"
    }
    set path [lindex $paths 0]

    # gate nets at the driver instance
    lassign [lindex $path end] holder index
    set body [dict get $cells $holder body]
    set nodes [lindex [instances [list [lindex $body $index]]] 0 1]
    set driverPorts [dict get $cells $driver ports]
    if {[llength $nodes] != [llength $driverPorts]} {
        ::anvil::fail "the $driver instance in $holder has [llength $nodes] nodes for [llength $driverPorts] ports"
    }
    set stages {}
    set locals {}
    foreach node $nodes port $driverPorts {
        if {[regexp $gate_pattern $port]} {
            if {[lsearch -exact -nocase [dict get $cells $holder ports] $node] >= 0} {
                ::anvil::fail "gate net $node is already a port of $holder"
            }
            lappend locals $node
            lappend stages [list [stage_name $node] [gate_net $node]]
        }
    }
    if {[llength $stages] == 0} {
        ::anvil::fail "$driver has no port that matches $gate_pattern"
    }
    set nets [lmap stage $stages {lindex $stage 1}]

    # copies from the holder up to the top
    set copies ""
    set ports $locals
    for {set level [expr {[llength $path] - 1}]} {$level >= 0} {incr level -1} {
        lassign [lindex $path $level] cell index
        set body [dict get $cells $cell body]
        if {$level < [llength $path] - 1} {
            set words [regexp -all -inline {\S+} [lindex $body $index]]
            set child [lindex $words end]
            lset body $index [join [concat [lrange $words 0 end-1] $nets [list $child$suffix]]]
        }
        append copies [cell_text $cell$suffix [concat [dict get $cells $cell ports] $ports] $body]
        set ports $nets
    }
    return [list "$text\n* copies with the driver's gate inputs as ports, written by the forced-gate study\n$copies" $stages]
}

# A deck of the pad made to use the copy: the netlist include, and the gate nets on the instance
proc ::forced_gate::use_copy {deck top copy nets} {
    variable suffix
    set lines [split $deck \n]
    set includes [lsearch -all -regexp $lines "^\\.include\\s+\\S*/$top\\.spice\\s*$"]
    if {[llength $includes] != 1} {
        ::anvil::fail "the deck includes the $top netlist [llength $includes] times, where the study needs one"
    }
    lset lines [lindex $includes 0] ".include $copy"
    set instances [lsearch -all -regexp $lines "^Xdut\\s.*\\s$top\\s*$"]
    if {[llength $instances] != 1} {
        ::anvil::fail "the deck has [llength $instances] instances of $top named Xdut, where the study needs one"
    }
    set index [lindex $instances 0]
    set words [regexp -all -inline {\S+} [lindex $lines $index]]
    lset lines $index [join [concat [lrange $words 0 end-1] $nets [list $top$suffix]]]
    return [join $lines \n]
}

# The gate nets added to the deck's .save and wrdata lines
proc ::forced_gate::save_gates {deck nets} {
    set probes [join [lmap net $nets {format v(%s) $net}]]
    set lines [split $deck \n]
    foreach pattern {{^\.save\s} {^wrdata\s}} {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            ::anvil::fail "the deck has [llength $found] lines that match [list $pattern], where the study needs one"
        }
        set index [lindex $found 0]
        lset lines $index "[string trimright [lindex $lines $index]] $probes"
    }
    return [join $lines \n]
}

# Stop time of a deck's .tran line
proc ::forced_gate::tran_stop {deck} {
    if {![regexp -line {^\.tran\s+\S+\s+(\S+)} $deck -> stop] || ![string is double -strict $stop]} {
        ::anvil::fail "the deck has no .tran line with a stop time"
    }
    return $stop
}

# The deck with its .tran line ending at stop
proc ::forced_gate::set_stop {deck stop} {
    set count [regsub -line {^(\.tran\s+\S+\s+)\S+} $deck "\\1[format %.12g $stop]" deck]
    if {$count != 1} {
        ::anvil::fail "the deck has no .tran line with a stop time"
    }
    return $deck
}

# Values of a waveform every step from 0 to end. A gate waveform copied from a run's own time
# points puts PWL corners femtoseconds apart, which stops ngspice with "timestep too small".
proc ::forced_gate::grid_values {times volts step end} {
    set count [expr {round($end / $step)}]
    if {$count < 1 || abs($count * $step - $end) > 1e-6 * $step} {
        ::anvil::fail "the end [format %.6g $end] s is not a whole number of [format %.6g $step] s steps"
    }
    if {[lindex $times 0] > 0.0 || [lindex $times end] < $end * (1.0 - 1e-12)} {
        ::anvil::fail "the waveform spans [format %.6g [lindex $times 0]] to [format %.6g [lindex $times end]] s, short of 0 to [format %.6g $end] s"
    }
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$k * $step}]
    }
    return [list $grid [::anvil::tables::resample $times $volts $grid]]
}

# Points of a grid that linear interpolation needs to stay within tolerance of every value.
# Each PWL corner is a breakpoint after which ngspice cuts its step to a tenth of the gap, so
# a corner every 10 ps made a run six times as long as the bench's; the corners kept all lie
# on the grid, so no two are ever femtoseconds apart.
proc ::forced_gate::needed_points {grid values tolerance} {
    if {[llength $grid] != [llength $values] || [llength $grid] < 2} {
        ::anvil::fail "a grid of [llength $grid] points for [llength $values] values"
    }
    set last [expr {[llength $grid] - 1}]
    set kept [list 0]
    set anchor 0
    while {$anchor < $last} {
        set t0 [lindex $grid $anchor]
        set v0 [lindex $values $anchor]
        set low -Inf
        set high Inf
        set reach [expr {$anchor + 1}]
        for {set index [expr {$anchor + 1}]} {$index <= $last} {incr index} {
            set span [expr {[lindex $grid $index] - $t0}]
            set value [lindex $values $index]
            set slope [expr {($value - $v0) / $span}]
            if {$slope < $low || $slope > $high} {
                break
            }
            set reach $index
            set low [expr {max($low, ($value - $tolerance - $v0) / $span)}]
            set high [expr {min($high, ($value + $tolerance - $v0) / $span)}]
        }
        lappend kept $reach
        set anchor $reach
    }
    return $kept
}

# A PWL source holding a net to a waveform at the given grid points, eight corners a line
proc ::forced_gate::force_line {net grid volts {points {}}} {
    if {[llength $points] == 0} {
        set points [lsearch -all $grid *]
    }
    set pairs {}
    foreach index $points {
        lappend pairs "[format %.12g [lindex $grid $index]] [format %.9g [lindex $volts $index]]"
    }
    set lines [list "V_force_$net $net 0 pwl("]
    for {set k 0} {$k < [llength $pairs]} {incr k 8} {
        lappend lines "+ [join [lrange $pairs $k [expr {$k + 7}]]]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

# Force sources placed after the instance line
proc ::forced_gate::add_forces {deck top lines} {
    variable suffix
    set all [split $deck \n]
    set found [lsearch -all -regexp $all "^Xdut\\s.*\\s$top$suffix\\s*$"]
    if {[llength $found] != 1} {
        ::anvil::fail "the deck has [llength $found] instances of $top$suffix, where the study needs one"
    }
    set index [lindex $found 0]
    return [join [linsert $all [expr {$index + 1}] {*}$lines] \n]
}

# Stages whose gate moves by at least least volts between from and to
proc ::forced_gate::moving_stages {trajectories from to least} {
    set moving {}
    dict for {stage wave} $trajectories {
        lassign $wave times volts
        set low Inf
        set high -Inf
        foreach t $times v $volts {
            if {$t >= $from && $t <= $to} {
                set low [expr {min($low, $v)}]
                set high [expr {max($high, $v)}]
            }
        }
        if {$low == Inf} {
            ::anvil::fail "the gate of $stage has no sample between [format %.6g $from] and [format %.6g $to] s"
        }
        if {$high - $low >= $least} {
            lappend moving $stage
        }
    }
    return $moving
}

# Share of the unforced error that forcing removes
proc ::forced_gate::share {unforced forced} {
    if {!($unforced > 0.0)} {
        ::anvil::fail "the unforced error is [list $unforced] mV, so no share can be taken of it"
    }
    return [expr {($unforced - $forced) / $unforced}]
}

proc ::forced_gate::csv_text {result} {
    set lines [list "corner,edge,load,point,variant,error_mv,share,folder"]
    foreach row [dict get $result rows] {
        dict for {variant error} [dict get $row error_mv] {
            set share [expr {$variant eq "unforced" ? "" : [format %.4f [dict get $row share $variant]]}]
            lappend lines [join [list [dict get $result corner] [dict get $row edge] [dict get $row load] \
                [dict get $row point] $variant [format %.3f $error] $share [dict get $row folders $variant]] ,]
        }
    }
    return [join $lines \n]\n
}

# Tables of the report, one per edge: each error in mV with the share it leaves explained
proc ::forced_gate::markdown_text {result} {
    set text ""
    foreach edge [dict keys [dict get $result moving]] {
        set rows {}
        foreach row [dict get $result rows] {
            if {[dict get $row edge] eq $edge} {
                lappend rows $row
            }
        }
        if {[llength $rows] == 0} {
            ::anvil::fail "no figures of the $edge edge"
        }
        set variants [lrange [dict keys [dict get [lindex $rows 0] error_mv]] 1 end]
        append text "### [dict get $result corner], $edge edge\n\n"
        set header [concat load point unforced [lmap variant $variants {string cat $variant " forced"}]]
        append text "| [join $header { | }] |\n"
        append text "|[string repeat ---| [llength $header]]\n"
        foreach row $rows {
            set cells [list [dict get $row load] [dict get $row point] [format %.1f [dict get $row error_mv unforced]]]
            foreach variant $variants {
                lappend cells [format "%.1f (%.2f)" [dict get $row error_mv $variant] [dict get $row share $variant]]
            }
            append text "| [join $cells { | }] |\n"
        }
        append text \n
    }
    return $text
}

# Table of the method's checks, one row per edge
proc ::forced_gate::checks_text {result} {
    set text "| edge | fixture | moving stages | copy against extraction, mV | all forced in the fixture, mV |\n|---|---|---|---|---|\n"
    dict for {edge stages} [dict get $result moving] {
        append text "| $edge | [dict get $result copy_check $edge kind] | [join $stages {, }] |\
            [format %.1f [dict get $result copy_check $edge error_mv]] | [format %.1f [dict get $result self_check $edge error_mv]] |\n"
    }
    return $text
}
