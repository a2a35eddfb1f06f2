# Findings on the working file's listed models against signoff/pending. The row ibis:MODEL/CORNER
# names each finding of that model and column as "RULE on KEYWORD" in its reason, so that what the
# rules find on a listed model stands in the list with its measured value.

# {listed unlisted stale}: findings that a row names, findings that none names, and the names in
# rows that no finding raises
proc ::anvil::qa::listed_split {findings rows} {
    variable model_rules
    set names [dict create]
    foreach row $rows {
        lassign $row key reason
        if {![regexp {^ibis:([^/]+)/(\S+)$} $key -> model corner]} {
            continue
        }
        foreach {whole rule keyword} [regexp -all -inline {(\w+) on (\[[^\]]+\]|[^\s,;]+)} $reason] {
            if {$rule in $model_rules} {
                dict set names [list $model $corner $rule $keyword] $key
            }
        }
    }

    set listed {}
    set unlisted {}
    set raised [dict create]
    foreach finding $findings {
        set model [expr {[dict exists $finding model] ? [dict get $finding model] : ""}]
        set corner [expr {[dict exists $finding corner] ? [dict get $finding corner] : ""}]
        set name [list $model $corner [dict get $finding rule] [dict get $finding keyword]]
        if {$model ne "" && $corner ne "" && [dict exists $names $name]} {
            lappend listed $finding
            dict set raised $name 1
        } else {
            lappend unlisted $finding
        }
    }

    set stale {}
    dict for {name key} $names {
        if {![dict exists $raised $name]} {
            lassign $name model corner rule keyword
            lappend stale "$key names $rule on $keyword, which the rule no longer raises on $model at $corner"
        }
    }
    list $listed $unlisted $stale
}
