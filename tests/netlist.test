# Netlist stage: kit reader, closure, model-bin substitution and pin roles.
source [file join [file dirname [info script]] common.tcl]

set netlistCases [file join $::cases netlist]
set bins [::anvil::netlist::read_bins [file join $netlistCases models.spice]]
set twoBins [dict get $bins test_nfet]

# bins
test netlist-bins-read {bins are read per wrapped device, in metres} -body {
    list [llength $twoBins] [lindex $twoBins 0]
} -result {2 {5e-7 1e-6 1e-6 5e-6}}

test netlist-bin-lower-edge {a device on the lower edges of a bin is untouched} -body {
    ::anvil::netlist::substitute $twoBins 0.5 1.0 1
} -result {}

test netlist-bin-just-inside {a device just below the upper width edge is untouched} -body {
    ::anvil::netlist::substitute $twoBins 0.999 4.999 1
} -result {}

test netlist-bin-just-below {a width just below a bin moves 5 nm inside it with w times m kept} -body {
    lassign [::anvil::netlist::substitute $twoBins 0.5 0.999 2] w m
    list $w [near [expr {$w * $m}] [expr {0.999 * 2}]]
} -result {1.005 1}

test netlist-bin-upper-edge {a width on the excluded upper edge moves to the nearer bin} -body {
    lassign [::anvil::netlist::substitute $twoBins 0.5 5.0 1] w m
    list $w [near [expr {$w * $m}] 5.0]
} -result {4.995 1}

test netlist-bin-nearest-lower {between two bins the nearer edge is taken, lower bin nearer} -body {
    lindex [::anvil::netlist::substitute $twoBins 0.5 6.0 1] 0
} -result 4.995

test netlist-bin-nearest-upper {between two bins the nearer edge is taken, upper bin nearer} -body {
    lindex [::anvil::netlist::substitute $twoBins 0.5 7.5 1] 0
} -result 8.005

test netlist-bin-length-above {a length on the excluded upper edge of every bin is an error} -body {
    ::anvil::netlist::substitute $twoBins 1.0 2.0 1
} -returnCodes error -result {length 1.0 um lies outside every bin}

test netlist-bin-length-below {a length just below every bin is an error} -body {
    ::anvil::netlist::substitute $twoBins 0.499 2.0 1
} -returnCodes error -result {length 0.499 um lies outside every bin}

test netlist-bin-floating-point {0.42 um is inside a bin whose wmin is 4.2e-7 m} -body {
    ::anvil::netlist::in_bin {5e-7 1e-6 4.2e-7 7.5e-7} 0.5 0.42
} -result 1

test netlist-models-missing {a missing model file is an error} -body {
    ::anvil::netlist::read_bins [file join $netlistCases none.spice]
} -returnCodes error -match glob -result {model file * is missing}

# closure
set index [::anvil::netlist::read_kit [file join $netlistCases kit.spice]]

test netlist-closure {the closure holds the top cell and every subcircuit under it once} -body {
    ::anvil::netlist::closure $index TEST_PAD
} -result {test_pad test_driver test_inverter}

test netlist-closure-substitution {the out-of-bin inverter device is rewritten and the rest kept as written} -body {
    lassign [::anvil::netlist::closure_text $index test_pad $bins] text changes
    list [llength $changes] [dict get [lindex $changes 0] device] \
        [regexp {XN1 OUT IN VSS VSS test_nfet m=0.895522388 w=1.005 l=0.5} $text] \
        [regexp {XN1 PAD VSS VSS VSS test_nfet m=4 w=10.0 l=0.5\n\+ mult=1} $text]
} -result {1 XN1 1 1}

test netlist-closure-unknown {a subcircuit that neither the kit nor the models define is an error} -body {
    set unknown [::anvil::netlist::read_kit [file join $netlistCases unknown.spice]]
    ::anvil::netlist::closure_text $unknown test_unknown $bins
} -returnCodes error -match glob -result {*nokit_device*}

test netlist-missing-cell {a cell that is not in the kit netlist is an error} -body {
    ::anvil::netlist::closure $index nokit_pad
} -returnCodes error -result {cell nokit_pad is not in the kit netlist}

# pin roles
set roles [dict get [::anvil::netlist::pin_roles $index test_pad] roles]

test netlist-pins-supplies {supplies are the ports on MOS bulks, power where a PMOS bulk is} -body {
    list [dict get $roles VDD] [dict get $roles VSS]
} -result {{role supply kind power} {role supply kind ground}}

test netlist-pins-pad {the pad is the signal port with the most channel width} -body {
    dict get $roles PAD
} -result {role pad width_um 100.00}

test netlist-pins-control {a control input takes the supply of the first PMOS it reaches} -body {
    dict get $roles EN
} -result {role control level VDD}

test netlist-pins-output-and-open {an output port and an unconnected port are told apart} -body {
    list [dict get $roles OUT role] [dict get $roles SPARE role]
} -result {output other}

# kit
test netlist-kit-xres4v2 {the xres4v2 closure substitutes only the w=5.4 esd_nfet, at 17.5 um} -body {
    set kit [::anvil::netlist::read_kit [::anvil::kit_spice]]
    set kitBins [::anvil::netlist::read_bins [::anvil::netlist::bins_file]]
    lassign [::anvil::netlist::closure_text $kit sky130_fd_io__top_xres4v2 $kitBins] text changes
    set change [lindex $changes 0]
    list [llength $changes] [dict get $change model] [dict get $change new_w] [format %.6f [dict get $change new_m]]
} -result {1 sky130_fd_pr__esd_nfet_g5v0d10v5 17.5 0.308571}

test netlist-extraction-copy {xres4v2, which has no reduce entry, gets an extraction copy equal to the reference netlist} -body {
    ::anvil::netlist::build sky130_fd_io__top_xres4v2 [file join $::anvil::root build netlist] [scratch_dir netlist-report]
    set copy [::anvil::extract::netlist_copy sky130_fd_io__top_xres4v2]
    string equal [::anvil::read_text $copy] \
        [::anvil::read_text [file join $::anvil::root build netlist sky130_fd_io__top_xres4v2.spice]]
} -result 1

cleanupTests
