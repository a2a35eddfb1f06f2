# Forced-gate study: the netlist copy, the deck edits, the force grid and the figures.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tests common.tcl]
source [file join [file dirname [file normalize [info script]]] forced_gate.tcl]

# a pad whose driver sits two levels down, its gates on internal nets of the middle cell
set netlist {* small pad
.SUBCKT pad IN PAD VSS
Xmid IN PAD VSS mid
.ENDS pad
.SUBCKT mid IN PAD VSS
R_pre IN pd_h<0> 1k
R_hold VSS pu_h_n<1> 1k
R_i2c VSS pd_h<4> 1k
Xdrv PAD pd_h<0> pd_h<4>
+ pu_h_n<1> VSS drv
.ENDS mid
.SUBCKT drv PAD PD_H[0] PD_H_I2C PU_H_N[1] VSS
R_gate PD_H[0] PAD 1k
R_pad PAD VSS 1k
C_i2c PD_H_I2C VSS 1f
C_pu PU_H_N[1] VSS 1f
.ENDS drv
}

# netlist copy
test forced-gate-copy-stages {the driver's gate ports give the stages in port order} -body {
    lindex [::forced_gate::gate_copy $netlist pad drv] 1
} -result {{{PD_H[0]} gate_pd_h_0} {{PD_H[4]} gate_pd_h_4} {{PU_H_N[1]} gate_pu_h_n_1}}

test forced-gate-copy-cells {each cell down to the driver is copied with the gates as ports} -body {
    set text [lindex [::forced_gate::gate_copy $netlist pad drv] 0]
    list [string first $netlist $text] \
        [regexp -line {^\.SUBCKT mid_gates IN PAD VSS pd_h<0> pd_h<4> pu_h_n<1>$} $text] \
        [regexp -line {^Xdrv PAD pd_h<0> pd_h<4> pu_h_n<1> VSS drv$} $text] \
        [regexp -line {^\.SUBCKT pad_gates IN PAD VSS gate_pd_h_0 gate_pd_h_4 gate_pu_h_n_1$} $text] \
        [regexp -line {^Xmid IN PAD VSS gate_pd_h_0 gate_pd_h_4 gate_pu_h_n_1 mid_gates$} $text]
} -result {0 1 1 1 1}

test forced-gate-copy-no-driver {a top cell without the driver is refused} -body {
    ::forced_gate::gate_copy [string map {{VSS drv} {VSS other}} $netlist] pad drv
} -returnCodes error -result {pad holds 0 instances of drv, where the study needs one}

test forced-gate-copy-two-drivers {a second driver instance is refused} -body {
    ::forced_gate::gate_copy [string map {"Xmid IN PAD VSS mid\n" "Xmid IN PAD VSS mid\nXmid2 IN PAD VSS mid\n"} $netlist] pad drv
} -returnCodes error -result {pad holds 2 instances of drv, where the study needs one}

test forced-gate-copy-gate-port {a gate net that is already a port of its cell is refused} -body {
    ::forced_gate::gate_copy [string map {{.SUBCKT mid IN PAD VSS} {.SUBCKT mid IN PAD VSS pd_h<4>}} $netlist] pad drv
} -returnCodes error -result {gate net pd_h<4> is already a port of mid}

test forced-gate-copy-node-count {a driver instance with a node missing is refused} -body {
    ::forced_gate::gate_copy [string map {{pu_h_n<1> VSS drv} {VSS drv}} $netlist] pad drv
} -returnCodes error -result {the drv instance in mid has 4 nodes for 5 ports}

test forced-gate-copy-no-ends {a cell without .ENDS is refused} -body {
    ::forced_gate::gate_copy [string map {{.ENDS mid} {}} $netlist] pad drv
} -returnCodes error -result {subcircuit mid has no .ENDS before the next .SUBCKT}

test forced-gate-copy-missing-top {a top cell that the netlist lacks is refused} -body {
    ::forced_gate::gate_copy $netlist nopad drv
} -returnCodes error -result {the netlist has no subcircuit nopad}

# deck edits
set deck {* test deck
.include /somewhere/pad.spice
V_in in 0 1
Xdut in pad 0 pad
.save v(pad)
.tran 1e-11 2e-10 0 1e-11
.control
run
wrdata data.txt v(pad)
echo "anvil: run complete"
.endc
.end}

test forced-gate-use-copy {the deck includes the copy and the instance takes the gate nets} -body {
    set text [::forced_gate::use_copy $deck pad /study/pad_gates.spice {gate_a gate_b}]
    list [regexp -line {^\.include /study/pad_gates\.spice$} $text] [regexp -line {^Xdut in pad 0 gate_a gate_b pad_gates$} $text] \
        [string match *somewhere* $text]
} -result {1 1 0}

test forced-gate-use-copy-two-includes {a deck that includes the netlist twice is refused} -body {
    ::forced_gate::use_copy [string map {"V_in" ".include /else/pad.spice\nV_in"} $deck] pad /study/pad_gates.spice {gate_a}
} -returnCodes error -result {the deck includes the pad netlist 2 times, where the study needs one}

test forced-gate-use-copy-no-instance {a deck without the Xdut instance is refused} -body {
    ::forced_gate::use_copy [string map {Xdut Xother} $deck] pad /study/pad_gates.spice {gate_a}
} -returnCodes error -result {the deck has 0 instances of pad named Xdut, where the study needs one}

test forced-gate-save-gates {the gate nets join the .save and wrdata lines} -body {
    set text [::forced_gate::save_gates $deck {gate_a gate_b}]
    list [regexp -line {^\.save v\(pad\) v\(gate_a\) v\(gate_b\)$} $text] [regexp -line {^wrdata data\.txt v\(pad\) v\(gate_a\) v\(gate_b\)$} $text]
} -result {1 1}

test forced-gate-save-gates-no-wrdata {a deck without its wrdata line is refused} -body {
    ::forced_gate::save_gates [string map {wrdata print} $deck] {gate_a}
} -returnCodes error -result {the deck has 0 lines that match {^wrdata\s}, where the study needs one}

test forced-gate-tran-stop {the stop time comes from the .tran line} -body {
    ::forced_gate::tran_stop $deck
} -result 2e-10

test forced-gate-tran-stop-missing {a deck without .tran is refused} -body {
    ::forced_gate::tran_stop [string map {.tran .op} $deck]
} -returnCodes error -result {the deck has no .tran line with a stop time}

test forced-gate-set-stop {the .tran line ends at the new stop, its other fields kept} -body {
    regexp -line -inline {^\.tran.*$} [::forced_gate::set_stop $deck 2.1e-10]
} -result {{.tran 1e-11 2.1e-10 0 1e-11}}

test forced-gate-set-stop-missing {a deck without .tran is refused} -body {
    ::forced_gate::set_stop [string map {.tran .op} $deck] 2.1e-10
} -returnCodes error -result {the deck has no .tran line with a stop time}

test forced-gate-add-forces-no-copy {forces need the copy's instance} -body {
    ::forced_gate::add_forces $deck pad {{V_force_gate_a gate_a 0 0}}
} -returnCodes error -result {the deck has 0 instances of pad_gates, where the study needs one}

# force grid
test forced-gate-grid {a waveform on uneven points becomes values every step} -body {
    lassign [::forced_gate::grid_values {0 1.3e-11 2.9e-11 4e-11} {0.0 1.3 1.3 0.2} 1e-11 4e-11] grid values
    list [lmap t $grid {format %.3g $t}] [lmap v $values {format %.4g $v}]
} -result {{0 1e-11 2e-11 3e-11 4e-11} {0 1 1.3 1.2 0.2}}

test forced-gate-grid-uneven-end {an end that is no whole number of steps is refused} -body {
    ::forced_gate::grid_values {0 1e-10} {0 1} 1e-11 4.5e-11
} -returnCodes error -result {the end 4.5e-11 s is not a whole number of 1e-11 s steps}

test forced-gate-grid-short {a waveform that ends just before the end is refused} -body {
    ::forced_gate::grid_values {0 3.99e-11} {0 1} 1e-11 4e-11
} -returnCodes error -result {the waveform spans 0 to 3.99e-11 s, short of 0 to 4e-11 s}

test forced-gate-grid-late-start {a waveform that starts after 0 is refused} -body {
    ::forced_gate::grid_values {1e-15 4e-11} {0 1} 1e-11 4e-11
} -returnCodes error -result {the waveform spans 1e-15 to 4e-11 s, short of 0 to 4e-11 s}

test forced-gate-force-line {eight corners a line, each time on the grid} -body {
    set grid {}
    set values {}
    for {set k 0} {$k <= 9} {incr k} {
        lappend grid [expr {$k * 1e-11}]
        lappend values [expr {0.1 * $k}]
    }
    split [::forced_gate::force_line gate_a $grid $values] \n
} -result {{V_force_gate_a gate_a 0 pwl(} {+ 0 0 1e-11 0.1 2e-11 0.2 3e-11 0.3 4e-11 0.4 5e-11 0.5 6e-11 0.6 7e-11 0.7} {+ 8e-11 0.8 9e-11 0.9} {+ )}}

test forced-gate-force-line-points {only the given grid points become corners} -body {
    ::forced_gate::force_line gate_a {0 1e-11 2e-11 3e-11} {0 0.5 1 1} {0 2 3}
} -result "V_force_gate_a gate_a 0 pwl(\n+ 0 0 2e-11 1 3e-11 1\n+ )"

test forced-gate-needed-limit {a point at the tolerance is dropped, one just past it kept} -body {
    list [::forced_gate::needed_points {0 1 2} {0.0 0.001 0.0} 0.001] [::forced_gate::needed_points {0 1 2} {0.0 0.0011 0.0} 0.001] \
        [::forced_gate::needed_points {0 1 2} {0.0 -0.0011 0.0} 0.001]
} -result {{0 2} {0 1 2} {0 1 2}}

test forced-gate-needed-kink {a ramp and a flat end keep the corner between them} -body {
    ::forced_gate::needed_points {0 1 2 3 4 5} {0.0 1.0 2.0 2.0 2.0 2.0} 0.01
} -result {0 2 5}

test forced-gate-needed-mismatch {a grid and values of different lengths are refused} -body {
    ::forced_gate::needed_points {0 1 2} {0.0 1.0} 0.01
} -returnCodes error -result {a grid of 3 points for 2 values}

# moving stages
proc swing {size} {
    list {0 1e-9 2e-9 3e-9} [list 0.0 9.0 [expr {$size}] 0.0]
}

test forced-gate-moving-limit {a swing at the limit moves, one just below it does not, falling or rising} -body {
    set rising [list {0 1e-9 2e-9 3e-9} {9.0 0.0 0.0 1.65}]
    ::forced_gate::moving_stages [dict create a [swing 1.65] b [swing 1.649] c [swing 3.3] d $rising] 1.5e-9 3e-9 1.65
} -result {a c d}

test forced-gate-moving-window {a swing outside the window does not count} -body {
    ::forced_gate::moving_stages [dict create a [swing 0.0]] 1.5e-9 3e-9 1.0
} -result {}

test forced-gate-moving-no-sample {a gate with no sample in the window is refused} -body {
    ::forced_gate::moving_stages [dict create a [swing 1.0]] 1.1e-9 1.9e-9 1.0
} -returnCodes error -result {the gate of a has no sample between 1.1e-09 and 1.9e-09 s}

# figures
test forced-gate-share {the share is what forcing removes, negative when forcing adds error} -body {
    list [::forced_gate::share 100.0 40.0] [::forced_gate::share 40.0 100.0]
} -result {0.6 -1.5}

test forced-gate-share-zero {no share is taken of a zero error} -body {
    ::forced_gate::share 0.0 0.0
} -returnCodes error -result {the unforced error is 0.0 mV, so no share can be taken of it}

test forced-gate-markdown {one table per edge, each forced error with its share} -body {
    set row [dict create edge falling load line point far error_mv {unforced 100.0 A 40.0 all 20.0} share {A 0.6 all 0.8}]
    ::forced_gate::markdown_text [dict create corner typ moving {falling A} rows [list $row]]
} -result {### typ, falling edge

| load | point | unforced | A forced | all forced |
|---|---|---|---|---|
| line | far | 100.0 | 40.0 (0.60) | 20.0 (0.80) |

}

test forced-gate-markdown-order {the columns follow the runs' order, groups before all} -body {
    set row [dict create edge rising load r33 point pad error_mv {unforced 50.0 B 60.0 pullups 25.0 all 75.0} \
        share {B -0.2 pullups 0.5 all -0.5}]
    lindex [split [::forced_gate::markdown_text [dict create corner min moving {rising B} rows [list $row]]] \n] 2
} -result {| load | point | unforced | B forced | pullups forced | all forced |}

test forced-gate-markdown-no-rows {an edge without figures is refused} -body {
    ::forced_gate::markdown_text [dict create corner typ moving {falling A} rows {}]
} -returnCodes error -result {no figures of the falling edge}

test forced-gate-checks {one row of checks per edge} -body {
    ::forced_gate::checks_text [dict create moving {rising {A B}} copy_check {rising {kind vt_rising_gnd error_mv 0.0}} \
        self_check {rising {error_mv 0.61}}]
} -result {| edge | fixture | moving stages | copy against extraction, mV | all forced in the fixture, mV |
|---|---|---|---|---|
| rising | vt_rising_gnd | A, B | 0.0 | 0.6 |
}

# second simulation: the copy in ngspice follows its input unforced and the PWL forced
test forced-gate-forced-run {the forced gate follows its grid, the unforced one its predriver} -body {
    set folder [scratch_dir study-forced-gate]
    lassign [::forced_gate::gate_copy $netlist pad drv] text stages
    set copy [file join $folder pad_gates.spice]
    ::anvil::write_text $copy $text
    set nets [lmap stage $stages {lindex $stage 1}]
    set base [string map [list /somewhere/pad.spice $folder/pad.spice] $deck]
    ::anvil::write_text $folder/pad.spice $netlist
    set unforced [::forced_gate::save_gates [::forced_gate::use_copy $base pad $copy $nets] $nets]
    lassign [::forced_gate::grid_values {0 2e-10} {0.0 2.0} 1e-11 2e-10] grid values
    set forced [::forced_gate::add_forces $unforced pad [list [::forced_gate::force_line gate_pd_h_0 $grid $values]]]
    set jobs {}
    foreach {name text} [list unforced $unforced forced $forced] {
        set job [::anvil::sim::prepare $folder $name "$text\n"]
        dict set job stop 2e-10
        lappend jobs $job
    }
    set result {}
    foreach job [::anvil::sim::run_all $jobs] {
        set data [dict get $job data]
        set times [::anvil::sim::column $data time]
        # by hand: unforced, 1 V divides over three 1k resistors to 2/3 V at the gate and 1/3 V
        # at the pad; forced, the gate is at 1.5 V at 1.5e-10 s and the pad at half of it
        lappend result [lmap name {v(gate_pd_h_0) v(pad)} {
            format %.4f [::anvil::tables::interpolate $times [::anvil::sim::column $data $name] 1.5e-10]
        }]
    }
    set result
} -result {{0.6667 0.3333} {1.5000 0.7500}}

cleanupTests
