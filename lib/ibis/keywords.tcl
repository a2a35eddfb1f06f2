# Keywords and subparameters of IBIS 1.1 to 4.2, with the version that added each, where each
# may stand, and the form of its body. The reader and the writer both work from these tables.
#
# The versions are read from IBIS Evolution (IBIS, Package, Electrical Board Description), July
# 2006, whose slide text runs its four columns (1.1, 2.1, 3.2, 4.2) together. Each row of a table
# was placed by its count of entries and by the runs of each column, so that a keyword and its
# end keyword share a column. Where that still left a choice, the earlier column was taken, so
# that no file legal under its own version is refused. Those entries are C_comp_pullup,
# C_comp_pulldown, C_comp_power_clamp, C_comp_gnd_clamp, Rref_diff and Cref_diff of [Model]
# (3.2), Si_location and Timing_location of [Component] (2.1), [Number Of Sections] and the
# section subparameters of [Pin Numbers] (3.2), and the board description keywords (2.1).

namespace eval ::anvil::ibis {
    variable columns {1.1 2.1 3.2 4.2}

    # name, version, sections where it may stand, form and options
    #
    # Sections are header, component, model, submodel, selector, package (inside [Define Package
    # Model]), model_data (inside [Model Data]), board, test_data, test_load, circuit and switch
    # (inside [On] or [Off]). A keyword whose form is open starts a section of its own.
    variable keyword_table {
        {IBIS Ver}                    1.1 {header}            version
        {Comment Char}                1.1 {*}                 comment
        {File Name}                   1.1 {header}            line
        {File Rev}                    1.1 {header}            line
        {Date}                        1.1 {header}            line
        {Source}                      1.1 {header}            text
        {Notes}                       1.1 {header}            text
        {Disclaimer}                  1.1 {header}            text
        {Copyright}                   2.1 {header}            text

        {Component}                   1.1 {*}                 {open kind component name component_name files ibs}
        {Model}                       1.1 {*}                 {open kind model name model_name files ibs}
        {Submodel}                    3.2 {*}                 {open kind submodel name submodel_name files ibs}
        {Model Selector}              3.2 {*}                 {open kind selector name model_name files ibs}
        {Define Package Model}        2.1 {*}                 {open kind package files {ibs pkg}}
        {Test Data}                   4.2 {*}                 {open kind test_data files ibs}
        {Test Load}                   4.2 {*}                 {open kind test_load files ibs}
        {External Circuit}            4.2 {*}                 {open kind circuit files ibs}
        {Begin Board Description}     2.1 {*}                 {open kind board files ebd}
        {End Package Model}           2.1 {package}           {close kind package}
        {End Board Description}       2.1 {board}             {close kind board}
        {End External Circuit}        4.2 {circuit}           {close kind circuit}
        {End}                         1.1 {*}                 end

        {Manufacturer}                1.1 {component package board} line
        {Package}                     1.1 {component}         package
        {Pin}                         1.1 {component}         pin
        {Package Model}               2.1 {component}         line
        {Pin Mapping}                 2.1 {component}         {rows table pin_mapping}
        {Diff Pin}                    2.1 {component}         {rows table diff_pin}
        {Series Pin Mapping}          3.2 {component}         {rows table series_pin_mapping}
        {Series Switch Groups}        3.2 {component}         words
        {Alternate Package Models}    4.2 {component}         {words end end_alternate_package_models}
        {End Alternate Package Models} 4.2 {component}        {ends block alternate_package_models}
        {Node Declarations}           4.2 {component}         {words end end_node_declarations}
        {End Node Declarations}       4.2 {component}         {ends block node_declarations}
        {Circuit Call}                4.2 {component}         {words end end_circuit_call repeat 1 argument 1 params circuit_call}
        {End Circuit Call}            4.2 {component}         {ends block circuit_call}

        {Temperature Range}           2.1 {model}             {corners unit C}
        {Voltage Range}               1.1 {model}             {corners unit V}
        {Pullup Reference}            2.1 {model}             {corners unit V}
        {Pulldown Reference}          2.1 {model}             {corners unit V}
        {POWER Clamp Reference}       2.1 {model}             {corners unit V}
        {GND Clamp Reference}         2.1 {model}             {corners unit V}
        {External Reference}          4.2 {model}             {corners unit V}
        {TTgnd}                       3.2 {model}             {corners unit s}
        {TTpower}                     3.2 {model}             {corners unit s}
        {Rgnd}                        2.1 {model}             {corners unit ohm}
        {Rpower}                      2.1 {model}             {corners unit ohm}
        {Rac}                         2.1 {model}             {corners unit ohm}
        {Cac}                         2.1 {model}             {corners unit F}
        {R Series}                    3.2 {model switch}      {corners unit ohm}
        {L Series}                    3.2 {model switch}      {corners unit H}
        {Rl Series}                   3.2 {model switch}      {corners unit ohm}
        {C Series}                    3.2 {model switch}      {corners unit F}
        {Lc Series}                   3.2 {model switch}      {corners unit H}
        {Rc Series}                   3.2 {model switch}      {corners unit ohm}
        {Model Spec}                  3.2 {model}             {params table model_spec}
        {Receiver Thresholds}         4.2 {model}             {params table receiver_thresholds}
        {Add Submodel}                3.2 {model}             {rows table add_submodel}
        {Driver Schedule}             3.2 {model}             {rows table driver_schedule}
        {Series Current}              3.2 {model switch}      {curve x V y A limit iv_rows}
        {Series MOSFET}               3.2 {model switch}      {curve x V y A limit iv_rows repeat 1 params series_mosfet}
        {On}                          3.2 {model}             {switch group on}
        {Off}                         3.2 {model}             {switch group off}
        {Pulldown}                    1.1 {model submodel}    iv
        {Pullup}                      1.1 {model submodel}    iv
        {GND Clamp}                   1.1 {model submodel}    iv
        {POWER Clamp}                 1.1 {model submodel}    iv
        {Ramp}                        1.1 {model submodel}    ramp
        {Rising Waveform}             2.1 {model submodel}    waveform
        {Falling Waveform}            2.1 {model submodel}    waveform
        {External Model}              4.2 {model}             {words end end_external_model params external}
        {End External Model}          4.2 {model}             {ends block external_model}

        {Submodel Spec}               3.2 {submodel}          {params table submodel_spec}
        {GND Pulse Table}             3.2 {submodel}          {curve x s y V}
        {POWER Pulse Table}           3.2 {submodel}          {curve x s y V}

        {Rising Waveform Near}        4.2 {test_data}         {curve x s y V limit vt_rows}
        {Falling Waveform Near}       4.2 {test_data}         {curve x s y V limit vt_rows}
        {Rising Waveform Far}         4.2 {test_data}         {curve x s y V limit vt_rows}
        {Falling Waveform Far}        4.2 {test_data}         {curve x s y V limit vt_rows}
        {Diff Rising Waveform Near}   4.2 {test_data}         {curve x s y V limit vt_rows}
        {Diff Falling Waveform Near}  4.2 {test_data}         {curve x s y V limit vt_rows}
        {Diff Rising Waveform Far}    4.2 {test_data}         {curve x s y V limit vt_rows}
        {Diff Falling Waveform Far}   4.2 {test_data}         {curve x s y V limit vt_rows}

        {OEM}                         2.1 {package}           line
        {Description}                 2.1 {package}           line
        {Number Of Sections}          3.2 {package}           {line integer 1}
        {Number Of Pins}              2.1 {package board}     {line integer 1}
        {Pin Numbers}                 2.1 {package}           words
        {Model Data}                  2.1 {package}           {group end end_model_data}
        {End Model Data}              2.1 {model_data}        {ends block model_data}
        {Resistance Matrix}           2.1 {model_data}        {matrix unit ohm}
        {Inductance Matrix}           2.1 {model_data}        {matrix unit H}
        {Capacitance Matrix}          2.1 {model_data}        {matrix unit F}
        {Bandwidth}                   2.1 {model_data}        {matrix_line integer 1}
        {Row}                         2.1 {model_data}        matrix_row

        {Pin List}                    2.1 {board}             {rows table pin_list}
        {Path Description}            2.1 {board}             {words repeat 1 argument 1}
        {Reference Designator Map}    2.1 {board}             {rows table reference_designator_map}
    }

    # Subparameters on the lines of a section or keyword: version, form and unit. The forms are
    # value (one number, with or without =), corners (typ, min and max), values (one value or
    # three), choice (one of the listed words, each with its version) and word (a name).
    variable subparameter_tables {
        model {
            Model_type          {1.1 choice {
                                    Input 1.1 Output 1.1 3-state 1.1 Open_drain 1.1 I/O 1.1
                                    Open_sink 2.1 Open_source 2.1 I/O_open_drain 2.1
                                    I/O_open_sink 2.1 I/O_open_source 2.1 Input_ECL 2.1
                                    Output_ECL 2.1 I/O_ECL 2.1 Terminator 2.1
                                    3-state_ECL 3.2 Series 3.2 Series_switch 3.2
                                    Input_diff 4.2 Output_diff 4.2 3-state_diff 4.2 I/O_diff 4.2}}
            Polarity            {1.1 choice {Non-Inverting 1.1 Inverting 1.1}}
            Enable              {1.1 choice {Active-High 1.1 Active-Low 1.1}}
            Vinl                {1.1 value V}
            Vinh                {1.1 value V}
            Vmeas               {2.1 value V}
            Vref                {2.1 value V}
            Cref                {2.1 value F}
            Rref                {2.1 value ohm}
            Cref_diff           {3.2 value F}
            Rref_diff           {3.2 value ohm}
            C_comp              {1.1 corners F}
            C_comp_pullup       {3.2 corners F}
            C_comp_pulldown     {3.2 corners F}
            C_comp_power_clamp  {3.2 corners F}
            C_comp_gnd_clamp    {3.2 corners F}
        }
        component {
            Si_location         {2.1 choice {Pin 2.1 Die 2.1}}
            Timing_location     {2.1 choice {Pin 2.1 Die 2.1}}
        }
        submodel {
            Submodel_type       {3.2 choice {Dynamic_clamp 3.2 Bus_hold 3.2 Fall_back 4.2}}
        }
        model_spec {
            Vinh                {3.2 corners V}
            Vinl                {3.2 corners V}
            Vinh+               {3.2 corners V}
            Vinh-               {3.2 corners V}
            Vinl+               {3.2 corners V}
            Vinl-               {3.2 corners V}
            S_overshoot_high    {3.2 corners V}
            S_overshoot_low     {3.2 corners V}
            D_overshoot_high    {3.2 corners V}
            D_overshoot_low     {3.2 corners V}
            D_overshoot_time    {3.2 corners s}
            Pulse_high          {3.2 corners V}
            Pulse_low           {3.2 corners V}
            Pulse_time          {3.2 corners s}
            Vmeas               {3.2 corners V}
            Cref                {4.2 corners F}
            Rref                {4.2 corners ohm}
            Cref_rising         {4.2 corners F}
            Cref_falling        {4.2 corners F}
            Rref_rising         {4.2 corners ohm}
            Rref_falling        {4.2 corners ohm}
            Vref_rising         {4.2 corners V}
            Vref_falling        {4.2 corners V}
            Vmeas_rising        {4.2 corners V}
            Vmeas_falling       {4.2 corners V}
            Rref_diff           {4.2 corners ohm}
            Cref_diff           {4.2 corners F}
        }
        submodel_spec {
            V_trigger_r         {3.2 corners V}
            V_trigger_f         {3.2 corners V}
            Off_delay           {3.2 corners s}
        }
        receiver_thresholds {
            Vth                 {4.2 value V}
            Vth_min             {4.2 value V}
            Vth_max             {4.2 value V}
            Vinh_ac             {4.2 value V}
            Vinh_dc             {4.2 value V}
            Vinl_ac             {4.2 value V}
            Vinl_dc             {4.2 value V}
            Threshold_sensitivity {4.2 value {}}
            Reference_supply    {4.2 choice {Power_clamp_ref 4.2 Gnd_clamp_ref 4.2 Pullup_ref 4.2
                                             Pulldown_ref 4.2 Ext_ref 4.2}}
            Vcross_low          {4.2 value V}
            Vcross_high         {4.2 value V}
            Vdiff_ac            {4.2 value V}
            Tslew_ac            {4.2 value s}
            Tdiffslew_ac        {4.2 value s}
        }
        waveform {
            R_fixture           {2.1 value ohm}
            V_fixture           {2.1 value V}
            V_fixture_min       {2.1 value V}
            V_fixture_max       {2.1 value V}
            C_fixture           {2.1 value F}
            L_fixture           {2.1 value H}
            R_dut               {2.1 value ohm}
            L_dut               {2.1 value H}
            C_dut               {2.1 value F}
        }
        ramp {
            dV/dt_r             {1.1 ratio {V s}}
            dV/dt_f             {1.1 ratio {V s}}
            R_load              {2.1 value ohm}
        }
        package {
            R_pkg               {1.1 corners ohm}
            L_pkg               {1.1 corners H}
            C_pkg               {1.1 corners F}
        }
        series_mosfet {
            Vds                 {3.2 value V}
        }
        test_data {
            Test_data_type      {4.2 choice {Single_ended 4.2 Differential 4.2}}
            Driver_model        {4.2 word}
            Driver_model_inv    {4.2 word}
            Test_load           {4.2 word}
        }
        test_load {
            Test_load_type      {4.2 choice {Single_ended 4.2 Differential 4.2}}
            C1_near             {4.2 value F}
            Rs_near             {4.2 value ohm}
            Ls_near             {4.2 value H}
            C2_near             {4.2 value F}
            Rp1_near            {4.2 value ohm}
            Rp2_near            {4.2 value ohm}
            Td                  {4.2 value s}
            Zo                  {4.2 value ohm}
            Rp1_far             {4.2 value ohm}
            Rp2_far             {4.2 value ohm}
            C1_far              {4.2 value F}
            Ls_far              {4.2 value H}
            Rs_far              {4.2 value ohm}
            V_term1             {4.2 values V}
            V_term2             {4.2 values V}
            Receiver_model      {4.2 word}
            Receiver_model_inv  {4.2 word}
            R_diff_near         {4.2 value ohm}
            R_diff_far          {4.2 value ohm}
        }
        external {
            Language            {4.2 words}
            Corner              {4.2 words}
            Parameters          {4.2 words}
            Ports               {4.2 words}
            D_to_A              {4.2 words}
            A_to_D              {4.2 words}
        }
        circuit_call {
            Signal_pin          {4.2 words}
            Diff_signal_pins    {4.2 words}
            Series_pins         {4.2 words}
            Port_map            {4.2 words}
        }
    }

    # Column headers on the keyword line and the columns of each row. A row holds at least
    # `least` columns; a column is a name, a choice or a number with its unit (NA allowed).
    variable row_tables {
        pin {
            header {signal_name 1.1 model_name 1.1 R_pin 1.1 L_pin 1.1 C_pin 1.1}
            columns {name name name {value ohm} {value H} {value F}} least 3
        }
        pin_mapping {
            header {pulldown_ref 2.1 pullup_ref 2.1 gnd_clamp_ref 2.1 power_clamp_ref 2.1 ext_ref 4.2}
            columns {name name name name name name} least 3
        }
        diff_pin {
            header {inv_pin 2.1 vdiff 2.1 tdelay_typ 2.1 tdelay_min 2.1 tdelay_max 2.1}
            columns {name name {value V} {value s} {value s} {value s}} least 6
        }
        series_pin_mapping {
            header {pin_2 3.2 model_name 3.2 function_table_group 3.2}
            columns {name name name name} least 3
        }
        add_submodel {
            header {}
            columns {name {choice {Driving Non-Driving All}}} least 2
        }
        driver_schedule {
            header {}
            columns {name {value s} {value s} {value s} {value s}} least 5
        }
        selector {
            header {}
            columns {name text} least 2
        }
        pin_list {
            header {signal_name 2.1}
            columns {name name} least 2
        }
        reference_designator_map {
            header {}
            columns {name name name} least 3
        }
    }

    # Reserved words as model names in [Pin], by version
    variable reserved_words {POWER 1.1 GND 1.1 NC 1.1 CIRCUITCALL 4.2}

    variable keyword_index
    array set keyword_index {}
    foreach {name since sections form} $keyword_table {
        set keyword_index([string map {" " _} [string tolower $name]]) \
            [dict create name $name since $since sections $sections form [lindex $form 0] options [lrange $form 1 end]]
    }
    unset -nocomplain name since sections form
}

# Lower case, with blanks and underscores made one
proc ::anvil::ibis::keyword_id {name} {
    string map {" " _} [regsub -all {[ _]+} [string tolower [string trim $name]] " "]
}

proc ::anvil::ibis::keyword_spec {id} {
    variable keyword_index
    if {![info exists keyword_index($id)]} {
        return ""
    }
    return $keyword_index($id)
}

proc ::anvil::ibis::keyword_name {id} {
    dict get [keyword_spec $id] name
}

# The column of the keyword table that a declared version reads by: the first column at or
# after it, so that 3.0 reads as 3.2 and 4.1 as 4.2
proc ::anvil::ibis::version_column {version} {
    variable columns
    foreach column $columns {
        if {$version <= $column} {
            return $column
        }
    }
    return [lindex $columns end]
}

proc ::anvil::ibis::defined_in {since version} {
    expr {$since <= [version_column $version]}
}

# Subparameter spec by its name, case-insensitive, or an empty string
proc ::anvil::ibis::subparameter {table name} {
    variable subparameter_tables
    set wanted [string tolower $name]
    dict for {key spec} [dict get $subparameter_tables $table] {
        if {[string tolower $key] eq $wanted} {
            return [linsert $spec 0 $key]
        }
    }
    return ""
}

proc ::anvil::ibis::subparameter_names {table} {
    variable subparameter_tables
    dict keys [dict get $subparameter_tables $table]
}
