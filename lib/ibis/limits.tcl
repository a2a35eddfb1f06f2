# Limits of each IBIS version, the only place they are written down.

namespace eval ::anvil::ibis {
    # Line width, file name length, model and submodel name lengths, [Rising Waveform] and
    # [Falling Waveform] rows, comment characters and multipliers per version are from IBIS
    # Evolution (IBIS, Package, Electrical Board Description), July 2006, "Other notable changes".
    # The slide text runs the columns together, so each row was placed by its count of entries.
    # The width changes once (80, then 120 in 4.x), the file name twice (8, 20 from 3.x, 40 in
    # 4.2), the model name once (20, then 40 in 4.x) and the submodel name once (20 in 3.2, when
    # [Submodel] appears, then 40 in 4.x). The waveform rows change once (100 from 2.1, when the
    # keyword appears, then 1000 in 4.x), and a 1.1 file that uses the keyword against its
    # version is held to 100 as well. T, G and f join the multipliers in 2.1. The removal of + and
    # - as comment characters has no column of its own there, so it is taken at the latest, 4.2,
    # which refuses no file that an earlier version allowed.
    #
    # Three limits are not in that table. They rest on the I/O Buffer Information Specification,
    # which is not among the project's reference documents and was not read here. The 100 rows of
    # an I-V table rest on its Section 6, usage rules of [Pulldown], [Pullup], [GND Clamp] and
    # [POWER Clamp], and hold in every version. The 40 characters of a component name rest on its
    # Section 5, [Component] usage rules. A file name's extension of at most three characters
    # rests on its Section 3, General Syntax Rules and Guidelines, where the length above counts
    # the base name alone.
    variable limits {
        1.1 {line_width 80 file_name 8 component_name 40 model_name 20 submodel_name 20
             iv_rows 100 vt_rows 100 multipliers {M k m u n p}
             comment_characters {! \" # $ % & ' ( ) * + , - : ; < > ? @ \\ ^ ` \{ | \} ~}}
        2.1 {line_width 80 file_name 8 component_name 40 model_name 20 submodel_name 20
             iv_rows 100 vt_rows 100 multipliers {T G M k m u n p f}
             comment_characters {! \" # $ % & ' ( ) * + , - : ; < > ? @ \\ ^ ` \{ | \} ~}}
        3.2 {line_width 80 file_name 20 component_name 40 model_name 20 submodel_name 20
             iv_rows 100 vt_rows 100 multipliers {T G M k m u n p f}
             comment_characters {! \" # $ % & ' ( ) * + , - : ; < > ? @ \\ ^ ` \{ | \} ~}}
        4.2 {line_width 120 file_name 40 component_name 40 model_name 40 submodel_name 40
             iv_rows 100 vt_rows 1000 multipliers {T G M k m u n p f}
             comment_characters {! \" # $ % & ' ( ) * , : ; < > ? @ \\ ^ ` \{ | \} ~}}
    }

    variable extension_length 3
}

# Limits that apply to a declared version. A version between two columns of the table takes the
# later column, so that a file legal under its own version is never refused; a version after 4.2
# takes the 4.2 column and the caller is told that its own limits were not checked.
proc ::anvil::ibis::limits_for {version} {
    variable limits
    if {![valid_version $version]} {
        ::anvil::fail "IBIS version \"$version\" is not a version number of 1.1 or later"
    }
    dict get $limits [version_column $version]
}

proc ::anvil::ibis::valid_version {version} {
    expr {[regexp {^[0-9]+\.[0-9]+$} $version] && $version >= 1.1}
}

proc ::anvil::ibis::version_checked {version} {
    expr {$version <= 4.2}
}

proc ::anvil::ibis::limit {version name} {
    dict get [limits_for $version] $name
}

# Checks a file name against the version's rules. Returns an empty list, or the measured value,
# the limit and a sentence for the first rule it breaks.
proc ::anvil::ibis::file_name_fault {name version} {
    variable extension_length
    set base [file rootname $name]
    set extension [string range [file extension $name] 1 end]
    set longest [limit $version file_name]
    if {$name ne [string tolower $name]} {
        return [list $name "lower case" "file name $name is not lower case"]
    }
    if {[string length $base] > $longest} {
        return [list [string length $base] $longest \
            "file name $name has a base name of [string length $base] characters, IBIS $version allows $longest"]
    }
    if {[string length $extension] > $extension_length} {
        return [list [string length $extension] $extension_length \
            "file name $name has an extension of [string length $extension] characters, IBIS allows $extension_length"]
    }
    return {}
}

proc ::anvil::ibis::name_fault {kind name version} {
    set longest [limit $version ${kind}_name]
    if {[string length $name] > $longest} {
        return "$kind name $name has [string length $name] characters, IBIS $version allows $longest"
    }
    return ""
}
