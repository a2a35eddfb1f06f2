# anvil check: every finding of the reader and of the QA rules on any IBIS file.

namespace eval ::anvil::qa {}

proc ::anvil::qa::check_file {path {display ""}} {
    return [file_findings $path $display 1]
}

# The reader's findings alone, as the syntax pass gives them
proc ::anvil::qa::syntax_findings {path {display ""}} {
    return [file_findings $path $display 0]
}

proc ::anvil::qa::file_findings {path display rules} {
    if {$display eq ""} {
        set display $path
    }
    set result [::anvil::ibis::parse $path $display]
    set findings [dict get $result findings]
    set refused [dict get $result refused]
    if {$refused eq "" && $rules} {
        lappend findings {*}[model_findings [dict get $result data] $display]
    }
    set findings [lsort -command ::anvil::qa::by_line $findings]
    if {$refused ne ""} {
        lappend findings $refused
    }
    dict create refused [expr {$refused ne ""}] findings $findings
}

proc ::anvil::qa::by_line {a b} {
    set line_a [dict get $a line]
    set line_b [dict get $b line]
    if {$line_a != $line_b} {
        return [expr {$line_a < $line_b ? -1 : 1}]
    }
    return 0
}

# Findings of every file, and the exit code: 2 when a file could not be read at all, 1 when
# any ERROR was found, 0 otherwise
proc ::anvil::qa::check_files {paths displays} {
    set findings {}
    set refused 0
    foreach path $paths display $displays {
        set result [check_file $path $display]
        lappend findings {*}[dict get $result findings]
        if {[dict get $result refused]} {
            set refused 1
        }
    }
    list [exit_code $refused $findings] $findings
}

proc ::anvil::qa::exit_code {refused findings} {
    if {$refused} {
        return 2
    }
    return [expr {[lsearch -exact [lmap finding $findings {dict get $finding severity}] ERROR] >= 0}]
}
