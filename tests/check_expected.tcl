# Writes the expected output of anvil check for each third-party fixture into tests/cases/check/.
source [file join [file dirname [file normalize [info script]]] .. lib anvil.tcl]

proc ::expected_text {name} {
    set path [file join $::anvil::root tests fixtures ibis $name]
    set result [::anvil::qa::check_file $path tests/fixtures/ibis/$name]
    set lines [list "# Written by tests/check_expected.tcl: the findings of anvil check on tests/fixtures/ibis/$name"]
    foreach finding [dict get $result findings] {
        lappend lines [::anvil::qa::finding_line $finding]
    }
    return "[join $lines \n]\n"
}

if {[info script] eq $::argv0} {
    foreach path [lsort [glob -directory [file join $::anvil::root tests fixtures ibis] *.ibs]] {
        set name [file tail $path]
        ::anvil::write_text [file join $::anvil::root tests cases check [file rootname $name].txt] [expected_text $name]
    }
}
