# Reduced extraction netlist. Instances that config/pads.tcl lists under reduce in a cell's probe
# settings are left out of the extraction copy, and every net that they drove and kept devices
# still see is tied to the supply at which operating points of the full netlist find it at every
# corner. The reference netlist that signoff simulates stays whole.

namespace eval ::anvil::extract {
    # A boundary net held by an on transistor of static logic sits microvolts from its rail, while
    # the nearest two supply levels of a corner are 1.4 V apart. 10 mV on the gate of an off
    # switch moves its leakage by about a tenth of a decade, far below what the 0.5 mV bound on
    # the tables could see, and a net that only drifts towards a rail through leakage misses it.
    variable tie_tolerance 0.01
}

# Flat view of a cell: every primitive device with the nets of its terminals, and for each
# instance path its subcircuit and the nets its ports reach. A top-level net keeps its own name,
# and a net inside an instance is named by the instance path and its local name, all in lower
# case, as ngspice names it under Xdut.
proc ::anvil::extract::flat_view {index top} {
    set key [string tolower $top]
    if {![dict exists $index $key]} {
        ::anvil::fail "cell $top is not in the netlist"
    }
    set portMap [dict create]
    foreach port [dict get $index $key ports] {
        dict set portMap [string tolower $port] [string tolower $port]
    }
    set flat [dict create devices {} instances {} aliases {}]
    flat_into flat $index $key "" $portMap
    dict set flat ports [lmap port [dict get $index $key ports] {string tolower $port}]
    return $flat
}

proc ::anvil::extract::flat_into {flatName index subckt path portMap} {
    upvar 1 $flatName flat
    dict set flat instances $path [dict create subckt $subckt ports $portMap]
    set prefix [expr {$path eq "" ? "" : "$path."}]
    foreach statement [dict get $index $subckt body] {
        set words [::anvil::netlist::tokens [dict get $statement words]]
        set name [string tolower [lindex $words 0]]
        set letter [string index $name 0]
        if {$letter eq "."} {
            continue
        }
        set local {}
        set conducting {}
        switch -- $letter {
            x {
                set item [::anvil::netlist::instance $statement]
                set nodes [lmap node [dict get $item nodes] {string tolower $node}]
                set reference [string tolower [dict get $item reference]]
                if {[dict exists $index $reference]} {
                    set ports [dict get $index $reference ports]
                    if {[llength $ports] != [llength $nodes]} {
                        ::anvil::fail "line [dict get $statement line]: $name has [llength $nodes] nodes for the [llength $ports] ports of $reference"
                    }
                    set childMap [dict create]
                    foreach port $ports node $nodes {
                        set net [global_net $prefix $portMap $node]
                        dict set childMap [string tolower $port] $net
                        set aliases [expr {[dict exists $flat aliases $net] ? [dict get $flat aliases $net] : {}}]
                        dict set flat aliases $net [linsert $aliases end [list $prefix$name [string tolower $port]]]
                    }
                    flat_into flat $index $reference $prefix$name $childMap
                    continue
                }
                if {[string match *fet* $reference]} {
                    if {[llength $nodes] != 4} {
                        ::anvil::fail "line [dict get $statement line]: $name ($reference) has [llength $nodes] nodes, not drain, gate, source and bulk"
                    }
                    set conducting {1 0 1 0}
                } else {
                    set conducting [lrepeat [llength $nodes] 1]
                }
                set local $nodes
            }
            m {
                set local [lrange $words 1 4]
                set conducting {1 0 1 0}
            }
            r - c - l - d - v - i {
                set local [lrange $words 1 2]
                set conducting {1 1}
            }
            default {
                ::anvil::fail "line [dict get $statement line]: the terminals of $name are not known to the reduction"
            }
        }
        set nets [lmap node $local {global_net $prefix $portMap [string tolower $node]}]
        dict lappend flat devices [dict create name $prefix$name line [dict get $statement line] nets $nets conducting $conducting]
    }
}

proc ::anvil::extract::global_net {prefix portMap node} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $portMap $node]} {
        return [dict get $portMap $node]
    }
    return $prefix$node
}

# Instance paths of a reduce entry in lower case, each a dotted path such as Xamux_q0.XBBM_logic
proc ::anvil::extract::reduce_paths {cell entry} {
    if {[catch {llength $entry} count]} {
        ::anvil::fail "config/pads.tcl: the reduce entry of $cell is not a list"
    }
    if {$count == 0} {
        ::anvil::fail "config/pads.tcl: the reduce entry of $cell names no instance"
    }
    set paths {}
    foreach path $entry {
        if {![regexp {^[A-Za-z][^.\s]*(\.[A-Za-z][^.\s]*)*$} $path]} {
            ::anvil::fail "config/pads.tcl: [list $path] in the reduce entry of $cell is not an instance path such as Xname.Xname"
        }
        set key [string tolower $path]
        foreach other $paths {
            if {$key eq $other || [string first $other. $key] == 0 || [string first $key. $other] == 0} {
                ::anvil::fail "config/pads.tcl: the reduce entry of $cell names $path twice or inside another of its instances"
            }
        }
        lappend paths $key
    }
    return $paths
}

proc ::anvil::extract::parent_path {path} {
    set end [string last . $path]
    return [expr {$end < 0 ? "" : [string range $path 0 $end-1]}]
}

proc ::anvil::extract::leaf_name {path} {
    return [string range $path [string last . $path]+1 end]
}

# What leaving the instances out means: the devices that go, the boundary nets that they drove
# and kept devices still see, and the cell's controls that reach their inputs. A net reached only
# on gates and bulks is an input of the dropped block and stays as the kept logic drives it, and
# the controls feeding it are found by following kept drains and sources back to the cell's ports.
proc ::anvil::extract::reduction_plan {index cell entry pins} {
    set paths [reduce_paths $cell $entry]
    set flat [flat_view $index $cell]
    set instances [dict get $flat instances]
    set ports [dict create]
    foreach port [dict keys $pins] {
        dict set ports [string tolower $port] $port
    }
    foreach port [dict get $flat ports] {
        if {![dict exists $ports $port]} {
            ::anvil::fail "$cell: port $port of the netlist is not in the pins file"
        }
    }
    set role [dict map {key port} $ports {dict get $pins $port role}]

    # each path once in the hierarchy
    set uses [dict create]
    dict for {path instance} $instances {
        dict incr uses [dict get $instance subckt]
    }
    set drops [dict create]
    foreach path $paths original $entry {
        if {![dict exists $instances $path]} {
            ::anvil::fail "config/pads.tcl: $cell has no subcircuit instance $original to reduce"
        }
        set parent [parent_path $path]
        set holder [dict get $instances $parent subckt]
        if {[dict get $uses $holder] != 1} {
            ::anvil::fail "$original sits in $holder, which $cell uses [dict get $uses $holder] times, and leaving it out of the subcircuit would drop every copy"
        }
        set statement ""
        foreach candidate [dict get $index $holder body] {
            if {[string tolower [lindex [dict get $candidate words] 0]] eq [leaf_name $path]} {
                set statement $candidate
            }
        }
        dict set drops $path [dict create name $original subckt [dict get $instances $path subckt] \
            holder $holder line [dict get $statement line] count [llength [dict get $statement lines]]]
    }

    # nets of dropped and of kept devices
    set droppedDevices {}
    set droppedNets [dict create]
    set keptNets [dict create]
    set keptDrivers [dict create]
    foreach device [dict get $flat devices] {
        set name [dict get $device name]
        set owner ""
        foreach path $paths {
            if {[string first $path. $name] == 0} {
                set owner $path
            }
        }
        foreach net [dict get $device nets] conducting [dict get $device conducting] {
            if {$net eq "0" || ([dict exists $role $net] && [dict get $role $net] eq "supply")} {
                continue
            }
            if {$owner ne ""} {
                if {[dict exists $role $net] && [dict get $role $net] eq "pad"} {
                    ::anvil::fail "[dict get $drops $owner name] reaches the pad [dict get $ports $net] through $name, and devices on the pad stay"
                }
                if {![dict exists $droppedNets $net] || $conducting} {
                    dict set droppedNets $net [list $owner $conducting]
                }
            } else {
                dict set keptNets $net 1
                if {$conducting} {
                    dict lappend keptDrivers $net $device
                }
            }
        }
        if {$owner ne ""} {
            lappend droppedDevices $name
        }
    }

    set boundary [dict create]
    set inputs {}
    dict for {net item} $droppedNets {
        lassign $item owner conducting
        set port [dict exists $ports $net]
        if {!$port && ![dict exists $keptNets $net]} {
            continue
        }
        if {!$conducting} {
            lappend inputs $net
            continue
        }
        if {$port} {
            ::anvil::fail "[dict get $drops $owner name] drives [dict get $ports $net], a port of $cell, which the reduction cannot tie"
        }
        set holder [parent_path $net]
        set local [leaf_name $net]
        set names [list $local]
        foreach alias [dict get $flat aliases $net] {
            if {[lindex $alias 0] eq $owner && [lindex $alias 1] ni $names} {
                lappend names [lindex $alias 1]
            }
        }
        set reachable [dict create]
        if {$holder eq ""} {
            foreach port [dict get $flat ports] {
                if {[dict get $role $port] eq "supply"} {
                    dict set reachable [dict get $ports $port] [dict get $ports $port]
                }
            }
        } else {
            dict for {inner outer} [dict get $instances $holder ports] {
                if {[dict exists $role $outer] && [dict get $role $outer] eq "supply"} {
                    dict set reachable [dict get $ports $outer] $inner
                }
            }
        }
        dict set boundary $net [dict create dropped $owner holder $holder subckt [dict get $instances $holder subckt] \
            local $local names $names reachable $reachable]
    }

    # controls that reach the inputs through kept logic
    set feeds {}
    set seen [dict create]
    set queue $inputs
    while {[llength $queue] > 0} {
        set queue [lassign $queue net]
        if {[dict exists $seen $net]} {
            continue
        }
        dict set seen $net 1
        if {[dict exists $ports $net]} {
            switch -- [dict get $role $net] {
                pad {
                    ::anvil::fail "the inputs of the reduced instances of $cell follow the pad through kept devices"
                }
                control - drive_mode {
                    lappend feeds [dict get $ports $net]
                }
            }
            continue
        }
        if {![dict exists $keptDrivers $net]} {
            continue
        }
        foreach device [dict get $keptDrivers $net] {
            foreach other [dict get $device nets] {
                if {$other ne "0" && !([dict exists $role $other] && [dict get $role $other] eq "supply")
                    && ![dict exists $seen $other] && ![dict exists $boundary $other]} {
                    lappend queue $other
                }
            }
        }
    }
    return [dict create cell $cell drops $drops devices $droppedDevices boundary $boundary feeds [lsort $feeds]]
}

# Operating points of the full netlist at one corner under the measurement settings, the input
# swept from low to high in one step, with the boundary nets saved
proc ::anvil::extract::level_job {config corner header netlist pins base nets} {
    set input [dict get $config input]
    set high [control_voltage $config $corner $pins $input 1]
    set deck [::anvil::sim::render reduce_levels.sp [dict create \
        TITLE [deck_title $config $corner "boundary levels"] \
        HEADER $header NETLIST $netlist \
        DUT [dut_lines $config $corner $pins pad [dict create $input 0]] \
        INPUT [net_name $input] V_HIGH $high SAVES [join [lmap net $nets {format v(xdut.%s) $net}]]]]
    set job [::anvil::sim::prepare $base reduce_levels $deck]
    dict set job stop $high
    dict set job meta [dict create corner [dict get $corner column] nets $nets]
    return $job
}

# Supply of each boundary net from the level runs. A net must stay within the tolerance of one
# supply at every corner and input level. The gpiov2 pad holds VDDIO, VDDIO_Q, VDDA and VSWITCH
# at one voltage, so of the supplies that match we take the one that the net's name carries
# (VDDIO_Q for pga_pad_vddioq_h_n), its name in the holding subcircuit first and then its port
# name on the dropped instance, else the first in the order of config/pads.tcl. Only a supply
# that reaches the holding subcircuit can tie the net.
proc ::anvil::extract::tie_supplies {config pins plan done} {
    variable tie_tolerance
    set input [dict get $config input]

    # supplies in the order of config/pads.tcl
    set order {}
    foreach port [dict keys [dict get $config supplies]] {
        if {[dict exists $pins $port] && [dict get $pins $port role] eq "supply"} {
            lappend order $port
        }
    }
    set corners [::anvil::config::corners]
    set ties [dict create]
    dict for {net item} [dict get $plan boundary] {
        set candidates $order
        set readings {}
        foreach job $done {
            set name [dict get $job meta corner]
            set corner [dict get $corners $name]
            foreach level {low high} volts [::anvil::sim::column [dict get $job data] v(xdut.$net)] {
                set matches [lmap port $order {
                    expr {abs($volts - [supply_voltage $config $corner $port]) <= $tie_tolerance ? $port : [continue]}
                }]
                lappend readings "[format %.4f $volts] V at $name with $input $level ([expr {[llength $matches] ? [join $matches {, }] : "no supply"}])"
                set candidates [lmap port $candidates {expr {$port in $matches ? $port : [continue]}}]
            }
        }
        if {[llength $candidates] == 0} {
            ::anvil::fail "boundary net $net of [dict get $plan cell] stays within\
                [format %g [expr {$tie_tolerance * 1e3}]] mV of no one supply: [join $readings {; }]"
        }
        set reachable [lmap port $candidates {expr {[dict exists $item reachable $port] ? $port : [continue]}}]
        if {[llength $reachable] == 0} {
            ::anvil::fail "boundary net $net of [dict get $plan cell] sits at [join $candidates {, }], none of which\
                reaches [dict get $item subckt]"
        }

        # the supply that the net's name carries, the longest name winning
        set chosen [lindex $reachable 0]
        foreach name [dict get $item names] {
            set carried ""
            foreach port $reachable {
                set compact [string tolower [regsub -all {[^A-Za-z0-9]} $port ""]]
                if {[string first $compact [regsub -all {[^a-z0-9]} $name ""]] >= 0
                    && [string length $compact] > [string length $carried]} {
                    set carried $compact
                    set found $port
                }
            }
            if {$carried ne ""} {
                set chosen $found
                break
            }
        }
        dict set ties $net [dict create supply $chosen readings $readings]
    }
    return $ties
}

# Every state of every model of the cell must give each control that feeds the dropped block the
# setting of the level runs, which ran the input at both levels. models: model -> state -> controls
proc ::anvil::extract::check_feeds {config plan models} {
    set input [dict get $config input]
    set names [join [lmap {path drop} [dict get $plan drops] {dict get $drop name}] {, }]
    dict for {model states} $models {
        dict for {state controls} $states {
            foreach port [dict get $plan feeds] {
                if {![dict exists $controls $port]} {
                    ::anvil::fail "model $model leaves $port unset in its $state state, and $port feeds $names,\
                        which the extraction copy of [dict get $config cell] leaves out"
                }
                set value [dict get $controls $port]
                if {$port eq $input} {
                    if {$value ni {0 1}} {
                        ::anvil::fail "model $model sets the input $port to [list $value] in its $state state, not 0 or 1"
                    }
                    continue
                }
                if {![dict exists $config controls $port]} {
                    ::anvil::fail "$port feeds $names, and the probe settings of [dict get $config cell] do not set it"
                }
                if {$value != [dict get $config controls $port]} {
                    ::anvil::fail "model $model sets $port to $value in its $state state, while the level runs of\
                        the reduction had it at [dict get $config controls $port]; $port feeds $names"
                }
            }
        }
    }
}

# The netlist text without the dropped instances, with the ties at the end of each subcircuit
# that holds a boundary net, and without the subcircuits that nothing uses any more
proc ::anvil::extract::reduced_text {text index plan ties} {
    set cell [dict get $plan cell]
    set lines [split $text \n]

    # lines of the dropped instances
    set removed [dict create]
    set dropped [dict create]
    foreach {path drop} [dict get $plan drops] {
        set first [expr {[dict get $drop line] - 1}]
        if {![string equal -nocase [lindex [regexp -inline {\S+} [lindex $lines $first]] 0] [leaf_name $path]]} {
            ::anvil::fail "line [dict get $drop line] of the netlist does not hold [dict get $drop name]"
        }
        dict set removed $first "* [dict get $drop name] ([dict get $drop subckt]) left out of the extraction copy"
        set left [expr {[dict get $drop count] - 1}]
        for {set at [expr {$first + 1}]} {$left > 0} {incr at} {
            set line [string trim [lindex $lines $at]]
            if {[string index $line 0] eq "+"} {
                dict set removed $at ""
                incr left -1
            } elseif {$line ne "" && [string index $line 0] ne "*"} {
                ::anvil::fail "line [dict get $drop line] of the netlist: [dict get $drop name] ends before its continuation lines"
            }
        }
        dict set dropped [dict get $drop holder] [dict get $drop line] 1
    }

    # subcircuits still in use
    set used [list [string tolower $cell]]
    set queue $used
    while {[llength $queue] > 0} {
        set queue [lassign $queue name]
        foreach statement [dict get $index $name body] {
            if {[dict exists $dropped $name [dict get $statement line]] || ![string match -nocase x* [dict get $statement words]]} {
                continue
            }
            set child [string tolower [dict get [::anvil::netlist::instance $statement] reference]]
            if {[dict exists $index $child] && $child ni $used} {
                lappend used $child
                lappend queue $child
            }
        }
    }

    # tie lines of each holding subcircuit
    set tieLines [dict create]
    foreach net [lsort [dict keys $ties]] {
        set item [dict get $plan boundary $net]
        set supply [dict get $ties $net supply]
        set subckt [dict get $item subckt]
        set local [dict get $item local]
        if {![dict exists $tieLines $subckt]} {
            dict set tieLines $subckt [list "* nets that the left-out instances drove, tied to the supply of their level"]
        }
        dict lappend tieLines $subckt "Vtie_[regsub -all {[^A-Za-z0-9_]} $local _] $local [dict get $item reachable $supply] 0"
    }

    set names [join [lmap {path drop} [dict get $plan drops] {dict get $drop name}] {, }]
    set note "* extraction copy: $names left out ([llength [dict get $plan devices]] devices), [dict size $ties] nets tied"
    set result {}
    if {[string index [lindex $lines 0] 0] ne "*"} {
        lappend result $note
    }
    set current ""
    set skipping 0
    set skipped 0
    set index -1
    foreach line $lines {
        incr index
        if {$index == 1 && [string index [lindex $lines 0] 0] eq "*"} {
            lappend result $note
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            set skipping [expr {$current ni $used}]
        }

        # an unused subcircuit goes with the blank line after it
        if {$skipping} {
            if {[regexp -nocase {^\.ends\M} $line]} {
                set skipping 0
                set skipped 1
            }
            continue
        }
        if {$skipped} {
            set skipped 0
            if {[string trim $line] eq ""} {
                continue
            }
        }
        if {[regexp -nocase {^\.ends\M} $line] && [dict exists $tieLines $current]} {
            lappend result {*}[dict get $tieLines $current]
            dict unset tieLines $current
        }
        if {[dict exists $removed $index]} {
            if {[dict get $removed $index] ne ""} {
                lappend result [dict get $removed $index]
            }
            continue
        }
        lappend result $line
    }
    if {[dict size $tieLines] > 0} {
        ::anvil::fail "the netlist has no .ENDS for [join [dict keys $tieLines] {, }]"
    }
    return [join $result \n]
}

# The reduced netlist of a cell: its plan, the models' check, the level runs at every corner and
# the text. config holds the measurement settings; headers maps a corner to its deck header, the
# kit's corner section unless given.
proc ::anvil::extract::reduce_netlist {config source pins models base {headers {}}} {
    set source [file normalize $source]
    set index [::anvil::netlist::read_kit $source]
    set plan [reduction_plan $index [dict get $config cell] [dict get $config reduce] $pins]
    check_feeds $config $plan $models
    set nets [dict keys [dict get $plan boundary]]
    set ties [dict create]
    if {[llength $nets] > 0} {
        set jobs {}
        dict for {name corner} [::anvil::config::corners] {
            set header [expr {[dict exists $headers $name] ? [dict get $headers $name] : [::anvil::sim::corner_header $corner]}]
            lappend jobs {*}[at_corner [list [level_job $config $corner $header $source $pins $base $nets]] $name]
        }
        set ties [tie_supplies $config $pins $plan [::anvil::sim::run_all $jobs]]
    }
    return [dict create text [reduced_text [::anvil::read_text $source] $index $plan $ties] plan $plan ties $ties]
}

# Text of the extraction copy of a cell: the reference netlist, reduced when the cell's probe
# settings in config/pads.tcl carry a reduce entry, or by the entry given. The level runs take the
# probe settings, with the strong drive-mode code of CELL.modes on a drive-mode bus. folder holds
# CELL.pins and CELL.modes, build/netlist unless given.
proc ::anvil::extract::extraction_text {cell source {folder ""} {base ""} {entry ""}} {
    set pads [::anvil::config::load pads.tcl]
    if {$entry eq ""} {
        if {![dict exists $pads cells $cell reduce]} {
            return [::anvil::read_text $source]
        }
        set entry [dict get $pads cells $cell reduce]
    }
    if {$folder eq ""} {
        set folder [file join $::anvil::root build netlist]
    }
    if {$base eq ""} {
        set base [runs_base]
    }

    # measurement settings
    set config [dict replace [cell_config $cell] reduce $entry]
    set pinsPath [file join $folder $cell.pins]
    if {![file exists $pinsPath]} {
        ::anvil::fail "[relative $pinsPath] is missing; run anvil netlist $cell first"
    }
    set pins [::anvil::netlist::read_pins $pinsPath]
    if {[llength [lmap {port role} $pins {expr {[dict get $role role] eq "drive_mode" ? $port : [continue]}}]] > 0} {
        set modesPath [file join $folder $cell.modes]
        set modes [read_modes $modesPath]
        if {![dict exists $modes strong_code]} {
            ::anvil::fail "[relative $modesPath] is garbled: no strong_code"
        }
        set code [code_settings [bus_ports $pins] [dict get $modes strong_code]]
        dict set config controls [dict merge [dict get $config controls] $code]
    }

    # every state of every model of the cell
    set models [dict create]
    foreach model [dict keys [dict get $pads models]] {
        if {[dict get [model_entry [dict get $pads models] $model] cell] ne $cell} {
            continue
        }
        set modelConfig [model_config $model $folder]
        if {[dict get $modelConfig model_type] eq "Input"} {
            dict set models $model input [dict get $modelConfig controls]
        } else {
            foreach state {high low disabled} {
                dict set models $model $state [dict get [state_config $modelConfig $state] controls]
            }
        }
    }
    return [dict get [reduce_netlist $config $source $pins $models $base] text]
}
