# IBIS numbers, their multipliers and units, and the fixed format we write them in.

namespace eval ::anvil::ibis {
    # M is mega in IBIS, unlike SPICE, where it is milli
    variable multipliers {T 12 G 9 M 6 k 3 m -3 u -6 n -9 p -12 f -15}

    # spellings of each column's unit, compared without case
    variable unit_spellings {
        V {v volt volts}
        A {a amp amps ampere amperes}
        s {s sec second seconds}
        F {f farad farads}
        H {h henry henrys henries}
        ohm {ohm ohms}
        C {c degc}
        {} {}
    }
}

# Splits an IBIS number such as 1.5mA, 2.2n or -3e-2 into its value, multiplier and unit text.
# The first letter after the digits is a multiplier when it is one of the IBIS multipliers, and
# the letters after it are unit text. Returns an empty string for text that is not a number.
# The digits are converted by scan, which reads 010 as ten where expr would read octal.
proc ::anvil::ibis::scan_number {text} {
    variable multipliers
    set stem [string trimright $text abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ]
    set suffix [string range $text [string length $stem] end]
    if {$stem eq "" || [string trim $stem 0123456789.+-eE] ne "" || ![string is double -strict $stem]
            || [string match {[eE]*} $suffix]} {
        return ""
    }

    # exponent, kept apart so that the multiplier adds to it before the one rounding
    set mantissa $stem
    set exponent 0
    set position [string first e [string tolower $stem]]
    if {$position >= 0} {
        set mantissa [string range $stem 0 [expr {$position - 1}]]
        set digits [string range $stem [expr {$position + 1}] end]
        if {[string length [string trimleft $digits +-]] > 6 || [scan $digits %d exponent] != 1} {
            return ""
        }
    }

    # multiplier
    set letter [string index $suffix 0]
    set multiplier ""
    set unit $suffix
    if {$letter ne "" && [dict exists $multipliers $letter]} {
        set multiplier $letter
        set unit [string range $suffix 1 end]
        incr exponent [dict get $multipliers $letter]
    }

    # the stem alone where nothing shifts it, as the reader's quick path reads it (scan gives
    # 0.0 for -0 but -0.0 for -0e0)
    set text "${mantissa}e$exponent"
    if {$exponent == 0 && $position < 0} {
        set text $stem
    }
    if {[scan $text %g value] != 1 || $value != $value || abs($value) > 1e300} {
        return ""
    }
    list $value $multiplier $unit
}

# Value of an IBIS number; a multiplier the version does not define is refused
proc ::anvil::ibis::parse_number {text {version 4.2}} {
    set number [scan_number $text]
    if {$number eq ""} {
        ::anvil::fail "\"$text\" is not a number"
    }
    lassign $number value multiplier
    if {$multiplier ne "" && $multiplier ni [limit $version multipliers]} {
        ::anvil::fail "multiplier $multiplier in \"$text\" is not defined in IBIS $version"
    }
    return $value
}

# the same two tables as arrays, for the reader's quick path
namespace eval ::anvil::ibis {
    variable powers
    variable unit_words
    array set powers $multipliers
    dict for {unit spellings} $unit_spellings {
        foreach spelling $spellings {
            set unit_words($unit,$spelling) 1
        }
    }
    unset -nocomplain unit spellings spelling
}

proc ::anvil::ibis::unit_matches {text unit} {
    variable unit_spellings
    if {$text eq ""} {
        return 1
    }
    expr {[string tolower $text] in [dict get $unit_spellings $unit]}
}

# Seven significant digits in engineering notation with an IBIS multiplier and a unit, so that
# 1.234567e-3 with unit A is written 1.234567mA. The digits are taken from %.6e, which makes
# reading the text back and writing it again give the same text. Only the multipliers of the
# written version are used, so 1.1 writes 0.2350000pF where 4.2 writes 235.0000fF.
proc ::anvil::ibis::format_number {value {unit ""} {version 4.2}} {
    variable multipliers
    if {$value eq "NA"} {
        return NA
    }
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        ::anvil::fail "cannot write \"$value\" as an IBIS number"
    }
    regexp {^(-?)([0-9])\.([0-9]{6})e([+-][0-9]+)$} [format %.6e $value] -> sign first rest exponent
    set digits $first$rest
    if {$digits eq "0000000"} {
        return "0.000000$unit"
    }
    set exponent [scan $exponent %d]

    # engineering exponent, kept within the version's multipliers
    set powers [lmap letter [limit $version multipliers] {dict get $multipliers $letter}]
    lappend powers 0
    set lowest [tcl::mathfunc::min {*}$powers]
    set highest [tcl::mathfunc::max {*}$powers]
    set engineering [expr {3 * int(floor($exponent / 3.0))}]
    set engineering [expr {max($lowest, min($highest, $engineering))}]
    set shift [expr {$exponent - $engineering}]
    if {$shift < 0} {
        set digits [string repeat 0 [expr {-$shift}]]$digits
        set shift 0
    } elseif {$shift > 6} {
        append digits [string repeat 0 [expr {$shift - 6}]]
    }
    set whole [string range $digits 0 $shift]
    set fraction [string range $digits [expr {$shift + 1}] end]

    set letter ""
    dict for {name power} $multipliers {
        if {$power == $engineering} {
            set letter $name
        }
    }
    set text $sign$whole
    if {$fraction ne ""} {
        append text .$fraction
    }
    return $text$letter$unit
}
