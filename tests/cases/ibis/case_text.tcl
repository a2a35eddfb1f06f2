# Small IBIS files of any version for the reader and writer tests, made-up values only.

# One component, one model and, from 2.1, two V-t tables
proc case_text {version args} {
    set options [dict merge {file_name case.ibs component case_pad model case_model iv_rows 4 vt_rows 4
        submodel "" comment 0 extra ""} $args]
    dict with options {}
    set lines [list "\[IBIS Ver\] $version" "\[File Name\] $file_name" "\[File Rev\] 1.0"]
    if {$comment > 0} {
        lappend lines "|[string repeat - [expr {$comment - 1}]]"
    }
    lappend lines "\[Component\] $component" "\[Manufacturer\] ANVIL test case" "\[Package\]" \
        "R_pkg 0.1 NA NA" "L_pkg 1.0e-9 NA NA" "C_pkg 1.0e-12 NA NA" \
        "\[Pin\] signal_name model_name" "1 OUT $model" "\[Model\] $model" "Model_type Output" \
        "C_comp 1.0e-12 NA NA" "\[Voltage Range\] 3.3 3.0 3.6" "\[Pulldown\]"
    for {set index 0} {$index < $iv_rows} {incr index} {
        lappend lines "[expr {-3.3 + 0.01 * $index}] [expr {-0.1 + 0.001 * $index}] NA NA"
    }
    lappend lines "\[Ramp\]" "dV/dt_r 1.0/1.0e-9 NA NA" "dV/dt_f 1.0/1.0e-9 NA NA"
    if {$version > 1.1} {
        foreach edge {Rising Falling} {
            lappend lines "\[$edge Waveform\]" "R_fixture = 50" "V_fixture = 0"
            for {set index 0} {$index < $vt_rows} {incr index} {
                lappend lines "[expr {1.0e-11 * $index}] [expr {$edge eq "Rising" ? 0.001 * $index : 1.0 - 0.001 * $index}] NA NA"
            }
        }
    }
    if {$submodel ne ""} {
        lappend lines "\[Add Submodel\]" "$submodel All" "\[Submodel\] $submodel" "Submodel_type Bus_hold" \
            "\[Submodel Spec\]" "V_trigger_r 1.0 NA NA" "V_trigger_f 2.0 NA NA" \
            "\[Pulldown\]" "0 0 NA NA" "1 0.001 NA NA"
    }
    lappend lines {*}$extra "\[End\]"
    return "[join $lines \n]\n"
}

