# The finding format of anvil check, and the syntax and limit rules that the reader raises.

namespace eval ::anvil::qa {
    # rule, severity and the usual fix; a finding may give a fix of its own
    variable rules {
        unreadable          {ERROR   "give a text file that begins with [IBIS Ver] and ends with [End]"}
        ascii               {ERROR   "replace the character with plain ASCII text"}
        line_width          {ERROR   "break the line or shorten its comment"}
        ibis_ver_first      {ERROR   "move [IBIS Ver] above every other keyword"}
        later_version       {NOTE    "check the file with a checker of its own version as well"}
        later_keyword       {NOTE    "check this keyword with a checker of the file's own version"}
        unknown_keyword     {ERROR   "correct the keyword's spelling or remove it"}
        keyword_version     {ERROR   "declare a version that defines it, or remove it"}
        keyword_place       {ERROR   "move the keyword into the section that it belongs to"}
        duplicate_keyword   {ERROR   "keep one of the two"}
        missing_keyword     {ERROR   "add the keyword"}
        unknown_subparameter {ERROR  "correct the subparameter's spelling or remove it"}
        missing_subparameter {ERROR  "add the subparameter"}
        comment_char        {ERROR   "give one allowed character followed by _char, as in |_char"}
        number              {ERROR   "write the value as a number with an optional multiplier and unit"}
        multiplier_version  {ERROR   "write the value without this multiplier, or declare a version that has it"}
        unit                {WARNING "check the multiplier, then write the column's own unit or none"}
        mega                {WARNING "M is mega in IBIS; write m if milli was meant"}
        columns             {ERROR   "give every column of the row"}
        na                  {ERROR   "give a number in this column"}
        value               {ERROR   "use one of the values that the version allows"}
        rows                {ERROR   "give at least two rows"}
        iv_rows             {ERROR   "reduce the table to the rows that the version allows"}
        vt_rows             {ERROR   "reduce the table to the rows that the version allows"}
        file_name           {ERROR   "rename the file and its [File Name] within the version's rules"}
        name_length         {ERROR   "shorten the name and every use of it"}
        reference           {ERROR   "define the name in the file or correct the reference"}
        reserved_word       {ERROR   "rename it, the word is reserved"}
        end                 {ERROR   "end the file with [End] and nothing after it"}
        vcc_unknown         {ERROR   "give [Voltage Range] or the reference keywords a number in every column"}
        coverage            {WARNING "sweep the table over the whole range"}
        zero_at_reference   {ERROR   "write the table on the voltage from its own reference, Vcc less the pad voltage for a pullup"}
        monotonic           {WARNING "remove the fall, or check how the clamps were subtracted"}
        absurd_clamp        {ERROR   "check the unit and multiplier of the clamp currents"}
        clamp_counted_twice {ERROR   "subtract the clamp currents from the driver table"}
        clamp_subtracted_wrongly {ERROR "subtract each clamp current once, with its own sign"}
        corner_order        {ERROR   "put the weakest and slowest data in Min and the strongest and fastest in Max"}
        transition_points   {WARNING "add rows between 20 and 80 percent of the swing"}
        load_line_end_point {ERROR   "check the I-V tables, the fixture and the V-t table against each other"}
        flat_end_slope      {WARNING "extend the table until the waveform has settled"}
        direction           {ERROR   "put the rising table under [Rising Waveform] and the falling one under [Falling Waveform]"}
        vmeas_crossing      {ERROR   "check the table for ring-back or a wrong edge through Vmeas"}
        settling            {WARNING "extend the table so that it ends well after the waveform has settled"}
        common_start        {ERROR   "start every V-t table of the model at the same time"}
        ramp_consistency    {ERROR   "measure [Ramp] on the same waveform as the V-t table into R_load"}
    }
}

proc ::anvil::qa::finding {file line column rule keyword measured limit {fix ""}} {
    variable rules
    if {![dict exists $rules $rule]} {
        error "no rule named $rule"
    }
    lassign [dict get $rules $rule] severity usual
    if {$fix eq ""} {
        set fix $usual
    }
    if {$keyword eq ""} {
        set keyword -
    }
    dict create file $file line $line column $column severity $severity rule $rule \
        keyword $keyword measured $measured limit $limit fix $fix
}

proc ::anvil::qa::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n { } \t { }} $text]\""
}

# FILE:LINE[:COLUMN]: SEVERITY RULE KEYWORD measured="..." limit="..." fix="..."
proc ::anvil::qa::finding_line {finding} {
    dict with finding {
        set place $file:$line
        if {$column ne ""} {
            append place :$column
        }
        return "$place: $severity $rule $keyword measured=[quote $measured] limit=[quote $limit] fix=[quote $fix]"
    }
}

proc ::anvil::qa::findings_json {findings} {
    package require json::write
    json::write indented true
    set objects {}
    foreach finding $findings {
        set fields {}
        foreach key {file line column severity rule keyword measured limit fix} {
            set value [dict get $finding $key]
            if {$key in {line column}} {
                lappend fields $key [expr {$value eq "" ? "null" : $value}]
            } else {
                lappend fields $key [json::write string $value]
            }
        }
        lappend objects [json::write object {*}$fields]
    }
    json::write array {*}$objects
}
