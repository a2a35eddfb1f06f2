# Small helpers shared by every stage.

namespace eval ::anvil {
    namespace export fail

    # Raises an ANVIL error whose message reaches the user unchanged
    proc fail {message} {
        return -code error -errorcode {ANVIL} $message
    }

    proc read_text {path} {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
        set channel [open $path r]
        fconfigure $channel -translation auto
        set text [read $channel]
        close $channel
        return $text
    }

    # Writes through a temporary name so that a crash never leaves half a file. The name holds
    # the process id, because test suites that run side by side write the same netlist.
    proc write_text {path text} {
        file mkdir [file dirname $path]
        set temporary $path.[pid].part
        set channel [open $temporary w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    }

    proc kit_root {} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set"
        }
        set pdk sky130A
        if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
            set pdk $::env(PDK)
        }
        set path [file join $::env(PDK_ROOT) $pdk]
        if {![file isdirectory $path]} {
            fail "kit not found at $path"
        }
        return $path
    }

    proc kit_spice {} {
        return [file join [kit_root] libs.ref sky130_fd_io spice sky130_fd_io.spice]
    }

    proc kit_models {} {
        return [file join [kit_root] libs.tech combined]
    }

    proc git_commit {} {
        if {[catch {exec git -C $::anvil::root rev-parse --short=12 HEAD 2>/dev/null} commit]} {
            return "uncommitted"
        }
        return $commit
    }
}
