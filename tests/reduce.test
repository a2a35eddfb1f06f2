# Reduced extraction netlist: what a reduce entry leaves out, the level runs that tie its boundary
# nets, the checks that refuse a reduction, and the extraction copies of the kit's two cells.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set reduceCases [file join $::cases reduce]
set smallNetlist [file join $reduceCases reduce_cell.spice]
set smallPins [::anvil::netlist::read_pins [file join $reduceCases reduce_cell.pins]]
set smallConfig [dict create cell reduce_cell vcc VDDIO input OUT controls {EN 0} \
    supplies {VDDIO vddio VDDIO_Q vddio VCCD vdd VSSIO 0}]
set smallModels {small_output {high {EN 0 OUT 1} low {EN 0 OUT 0} disabled {EN 0 OUT 0}}}
set runBase [scratch_dir reduce-runs]

# the small cell's level-1 models are its own, so its decks take no kit header
proc small_reduce {entry {models ""}} {
    if {$models eq ""} {
        set models $::smallModels
    }
    set config $::smallConfig
    dict set config reduce $entry
    return [::anvil::extract::reduce_netlist $config $::smallNetlist $::smallPins $models $::runBase \
        {typ {} min {} max {}}]
}

proc tie_supplies {result} {
    set ties [dict get $result ties]
    return [lmap net [lsort [dict keys $ties]] {list $net [dict get $ties $net supply]}]
}

# ties, known by construction
test reduce-small-ties {the logic's gate nets are tied to the supply that their level and name give} -body {
    tie_supplies [small_reduce Xlogic]
} -result {{ng_pad VSSIO} {pg_hold VDDIO} {pg_pad_vddioq_n VDDIO_Q}}

test reduce-small-text {the copy has ties in place of the logic and no longer defines it} -body {
    set text [dict get [small_reduce Xlogic] text]
    list [regexp -line {^Vtie_pg_pad_vddioq_n pg_pad_vddioq_n VDDIO_Q 0$} $text] \
        [regexp -line {^Vtie_ng_pad ng_pad VSSIO 0$} $text] \
        [regexp -line {^Vtie_pg_hold pg_hold VDDIO 0$} $text] \
        [regexp -nocase {\.subckt reduce_logic} $text] [regexp -line {^Xlogic } $text] \
        [regexp -line {^M_pullup PAD pg_pad_vddioq_n VDDIO_Q VDDIO_Q } $text]
} -result {1 1 1 0 0 1}

test reduce-small-feeds {EN and the input are the controls that feed the logic} -body {
    set index [::anvil::netlist::read_kit $smallNetlist]
    dict get [::anvil::extract::reduction_plan $index reduce_cell Xlogic $smallPins] feeds
} -result {EN}

# refusals
test reduce-between-supplies {a boundary net at half of VDDIO fails, named} -body {
    small_reduce Xdivider
} -returnCodes error -match glob -result {boundary net bias of reduce_cell stays within 10 mV of no one supply: 1.6500 V at typ with OUT low (no supply)*}

test reduce-follows-input {a boundary net that follows the input matches no one supply at both levels} -body {
    small_reduce Xfollow
} -returnCodes error -match glob -result {boundary net ng_follow of reduce_cell stays within 10 mV of no one supply: 0.0000 V at typ with OUT low (VSSIO); 1.8000 V at typ with OUT high (VCCD)*}

test reduce-model-setting {a model that sets a feeding control to another value than the level runs fails} -body {
    small_reduce Xlogic {small_output {high {EN 0 OUT 1} low {EN 0 OUT 0} disabled {EN 1 OUT 0}}}
} -returnCodes error -result {model small_output sets EN to 1 in its disabled state, while the level runs of the reduction had it at 0; EN feeds Xlogic}

test reduce-model-unset {a model that leaves a feeding control unset fails} -body {
    small_reduce Xlogic {small_input {input {OUT 0}}}
} -returnCodes error -result {model small_input leaves EN unset in its input state, and EN feeds Xlogic, which the extraction copy of reduce_cell leaves out}

test reduce-pad {an instance with a device on the pad is refused} -body {
    small_reduce Xclamp
} -returnCodes error -result {Xclamp reaches the pad PAD through xclamp.r_leak, and devices on the pad stay}

test reduce-entry-missing {an entry that names no subcircuit instance of the cell fails} -body {
    list [catch {small_reduce Xnothing} one] $one [catch {small_reduce M_bias} two] $two
} -result {1 {config/pads.tcl: reduce_cell has no subcircuit instance Xnothing to reduce} 1 {config/pads.tcl: reduce_cell has no subcircuit instance M_bias to reduce}}

test reduce-entry-garbled {a reduce entry that is no list, empty, no path or repeated fails} -body {
    lmap entry [list "\{Xlogic" {} {Xlogic..Xinner} {Xlogic xlogic} {Xlogic Xlogic.MP1}] {
        catch {small_reduce $entry} message
        set message
    }
} -result {{config/pads.tcl: the reduce entry of reduce_cell is not a list} {config/pads.tcl: the reduce entry of reduce_cell names no instance} {config/pads.tcl: Xlogic..Xinner in the reduce entry of reduce_cell is not an instance path such as Xname.Xname} {config/pads.tcl: the reduce entry of reduce_cell names xlogic twice or inside another of its instances} {config/pads.tcl: the reduce entry of reduce_cell names Xlogic.MP1 twice or inside another of its instances}}

# the kit's cells
test reduce-xres4v2-unchanged {a cell without a reduce entry gets the reference netlist unchanged} -body {
    set folder [scratch_dir reduce-xres4v2]
    ::anvil::netlist::build sky130_fd_io__top_xres4v2 $folder $folder
    set source [file join $folder sky130_fd_io__top_xres4v2.spice]
    string equal [::anvil::extract::extraction_text sky130_fd_io__top_xres4v2 $source $folder] [::anvil::read_text $source]
} -result 1

# The gpiov2 copy takes the pins and modes of tests/cases/runkeys, and its level runs stay in a
# scratch folder that is not cleared, so that a second test run finds them complete
set gpioFolder [scratch_dir reduce-gpiov2]
::anvil::netlist::build sky130_fd_io__top_gpiov2 $gpioFolder $gpioFolder
set gpioSource [file join $gpioFolder sky130_fd_io__top_gpiov2.spice]
set gpioRuns [file join $::scratch reduce-gpiov2-runs]
file mkdir $gpioRuns

# the reduction that studies/reduced_netlist measures, which config/pads.tcl does not take
set gpioEntry {Xamux_q0.XBBM_logic.Xamux_lv_decoder_q0 Xamux_q0.XBBM_logic.Xamux_ls_q0}

test reduce-gpiov2-unreduced {the gpiov2 extraction copy stays the reference netlist, since config/pads.tcl names no reduce entry} -body {
    string equal [::anvil::extract::extraction_text sky130_fd_io__top_gpiov2 $gpioSource [file join $::cases runkeys] $gpioRuns] \
        [::anvil::read_text $gpioSource]
} -result 1

test reduce-gpiov2-feeds {the controls that reach the analog mux's decoder and enable level shifters} -body {
    set index [::anvil::netlist::read_kit $gpioSource]
    set pins [::anvil::netlist::read_pins [file join $::cases runkeys sky130_fd_io__top_gpiov2.pins]]
    dict get [::anvil::extract::reduction_plan $index sky130_fd_io__top_gpiov2 $gpioEntry $pins] feeds
} -result {ANALOG_EN ANALOG_POL ANALOG_SEL ENABLE_H ENABLE_VDDA_H ENABLE_VSWITCH_H HLD_H_N OUT}

set gpioText [::anvil::extract::extraction_text sky130_fd_io__top_gpiov2 $gpioSource [file join $::cases runkeys] $gpioRuns $gpioEntry]
set gpioReduced [file join $gpioFolder reduced.spice]
::anvil::write_text $gpioReduced $gpioText

proc flat_devices {path} {
    set flat [::anvil::extract::flat_view [::anvil::netlist::read_kit $path] sky130_fd_io__top_gpiov2]
    set devices [dict create]
    foreach device [dict get $flat devices] {
        dict set devices [dict get $device name] [dict get $device nets]
    }
    return $devices
}

test reduce-gpiov2-copy {the gpiov2 copy holds no device of the dropped instances and every device on PAD} -body {
    set full [flat_devices $gpioSource]
    set reduced [flat_devices $gpioReduced]
    set left {}
    foreach path $gpioEntry {
        set prefix [string tolower $path].
        lappend left [llength [lmap name [dict keys $reduced] {expr {[string first $prefix $name] == 0 ? $name : [continue]}}]]
    }
    set onPad 0
    set missing {}
    dict for {name nets} $full {
        if {"pad" in $nets} {
            incr onPad
            if {![dict exists $reduced $name] || [dict get $reduced $name] ne $nets} {
                lappend missing $name
            }
        }
    }
    list [dict size $full] [dict size $reduced] $left [expr {$onPad > 0}] $missing \
        [regexp -nocase {\.subckt sky130_fd_io__gpiov2_amux_decoder\M} $gpioText] \
        [regexp -nocase {\.subckt sky130_fd_io__gpiov2_amux_drvr\M} $gpioText]
} -result {1258 1101 {0 0} 1 {} 0 1}

test reduce-gpiov2-ties {each gpiov2 boundary net is tied to the supply of its level at every corner} -body {
    lsort [lmap {-> net supply} [regexp -all -inline -line {^Vtie_\S+ (\S+) (\S+) 0$} $gpioText] {list $net $supply}]
} -result {{amux_en_vdda_h vssd} {amux_en_vdda_h_n vdda} {amux_en_vddio_h vssd} {amux_en_vddio_h_n vddio_q} {amux_en_vswitch_h vssd} {amux_en_vswitch_h_n vswitch} {amuxbusa_on vssd} {amuxbusa_on_n vccd} {amuxbusb_on vssd} {amuxbusb_on_n vccd} {net0127 vdda} {nmida_on_n vssd} {nmidb_on_n vssd} {pd_on vssd} {pd_on_n vccd} {pu_on vssd} {pu_on_n vccd}}

cleanupTests
