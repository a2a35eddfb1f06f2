| Reader case: every keyword and subparameter of IBIS 1.1 to 4.2 that an .ibs file can hold,
| once each, with made-up values that mean nothing electrically.
[IBIS Ver]      4.2
[Comment Char]  |_char
[File Name]     every_keyword.ibs
[File Rev]      1.0
[Date]          December 20, 2026
[Source]        ANVIL reader case
[Notes]         Two lines of notes,
                the second of them.
[Disclaimer]    Not a model of any part.
[Copyright]     None.
|
[Component]     every_pad
Si_location     Pin
Timing_location Die
[Manufacturer]  ANVIL test case
[Package]
R_pkg           100m     80m      120m
L_pkg           2.0nH    NA       NA
C_pkg           0.5pF    NA       NA
[Pin]   signal_name  model_name   R_pin   L_pin   C_pin
1       OUT          out_model    50m     1.5nH   0.4pF
2       IN           in_select    NA      NA      NA
3       SW_A         switch_model
4       SW_B         switch_model
5       IN_P         diff_in
6       IN_N         diff_in
7       VDD          POWER
8       VSS          GND
9       CC           CIRCUITCALL
10      SPARE        NC
[Package Model] every_package
[Alternate Package Models]
every_package
[End Alternate Package Models]
[Pin Mapping]   pulldown_ref pullup_ref gnd_clamp_ref power_clamp_ref ext_ref
1               GNDBUS       PWRBUS     GNDBUS        PWRBUS          NC
7               NC           PWRBUS
8               GNDBUS       NC
[Diff Pin]      inv_pin vdiff tdelay_typ tdelay_min tdelay_max
5               6       0.2V  0ns        NA         NA
[Series Pin Mapping] pin_2 model_name   function_table_group
3               4       switch_model    group_one
[Series Switch Groups]
On group_one /
Off group_one /
[Node Declarations]
pad_node
[End Node Declarations]
[Circuit Call]  every_circuit
Signal_pin 9
Port_map A pad_node
[End Circuit Call]
|
[Model Selector] in_select
in_model        The input model
|
[Model]         out_model
Model_type      Output
Polarity        Non-Inverting
Enable          Active-High
Vmeas = 1.65V
Vref = 0V
Cref = 1pF
Rref = 50
Cref_diff = 1pF
Rref_diff = 100
C_comp          1.0pF    0.9pF    1.1pF
C_comp_pullup   0.4pF    0.3pF    0.5pF
C_comp_pulldown 0.4pF    0.3pF    0.5pF
C_comp_power_clamp 0.1pF 0.1pF    0.1pF
C_comp_gnd_clamp 0.1pF   0.1pF    0.1pF
[Model Spec]
| variable      typ      min      max
Vinh            2.0      2.0      2.0
Vinl            0.8      0.8      0.8
Vinh+           2.1      2.1      2.1
Vinh-           1.9      1.9      1.9
Vinl+           0.9      0.9      0.9
Vinl-           0.7      0.7      0.7
S_overshoot_high 4.0     4.0      4.0
S_overshoot_low -0.7     -0.7     -0.7
D_overshoot_high 4.5     4.5      4.5
D_overshoot_low -1.0     -1.0     -1.0
D_overshoot_time 1n      1n       1n
Pulse_high      4.0      4.0      4.0
Pulse_low       -0.5     -0.5     -0.5
Pulse_time      2n       2n       2n
Vmeas           1.65     1.5      1.8
Cref            1p       1p       1p
Rref            50       50       50
Cref_rising     1p       1p       1p
Cref_falling    1p       1p       1p
Rref_rising     50       50       50
Rref_falling    50       50       50
Vref_rising     0        0        0
Vref_falling    3.3      3.0      3.6
Vmeas_rising    1.65     1.5      1.8
Vmeas_falling   1.65     1.5      1.8
Rref_diff       100      100      100
Cref_diff       1p       1p       1p
[Receiver Thresholds]
Vth = 1.65
Vth_min = 1.6
Vth_max = 1.7
Vinh_ac = 2.1
Vinh_dc = 2.0
Vinl_ac = 0.7
Vinl_dc = 0.8
Threshold_sensitivity = 0.5
Reference_supply Pullup_ref
Vcross_low = 1.5
Vcross_high = 1.8
Vdiff_ac = 0.4
Tslew_ac = 1n
Tdiffslew_ac = 1n
[Add Submodel]
every_submodel  Non-Driving
[Driver Schedule]
| model_name    rise_on_dly rise_off_dly fall_on_dly fall_off_dly
in_model        1n          NA           1n          NA
[Temperature Range] 25       125      -40
[Voltage Range]     3.3V     3.0V     3.6V
[Pullup Reference]  3.3V     3.0V     3.6V
[Pulldown Reference] 0V      0V       0V
[POWER Clamp Reference] 3.3V 3.0V     3.6V
[GND Clamp Reference] 0V     0V       0V
[External Reference] 1.2V    1.1V     1.3V
[TTgnd]             1n       1n       1n
[TTpower]           1n       1n       1n
[Rgnd]              100k     NA       NA
[Rpower]            100k     NA       NA
[Rac]               50       NA       NA
[Cac]               10p      NA       NA
[Pulldown]
-3.3     -0.1     -0.08    -0.12
 0        0        0        0
 6.6      0.1      0.08     0.12
[Pullup]
-3.3      0.1      0.08     0.12
 0        0        0        0
 6.6     -0.1     -0.08    -0.12
[GND Clamp]
-3.3     -1.0     -0.8     -1.2
 0        0        0        0
[POWER Clamp]
-3.3      1.0      0.8      1.2
 0        0        0        0
[Ramp]
dV/dt_r         1.0/0.5n   0.8/0.7n   1.2/0.4n
dV/dt_f         1.0/0.5n   0.8/0.7n   1.2/0.4n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
C_fixture = 0.5p
L_fixture = 1n
R_dut = 0.1
L_dut = 0.2n
C_dut = 0.1p
0        0        0        0
1n       1.0      0.8      1.2
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
0        1.0      0.8      1.2
1n       0        0        0
[External Model]
Language VHDL-AMS
Corner Typ every.vhd typ_arch
Corner Min every.vhd min_arch
Corner Max every.vhd max_arch
Parameters speed
Ports A_signal A_puref A_pdref D_drive
D_to_A D_drive A_signal A_pdref A_puref 0.0 3.3 1n 1n
A_to_D A_signal D_receive A_pdref 0.8 2.0
[End External Model]
|
[Model]         in_model
Model_type      Input
Vinl = 0.8V
Vinh = 2.0V
C_comp          1.0pF    0.9pF    1.1pF
[Voltage Range] 3.3V     3.0V     3.6V
[GND Clamp]
-3.3     -1.0     -0.8     -1.2
 0        0        0        0
|
[Model]         switch_model
Model_type      Series_switch
C_comp          0.1pF    NA       NA
[Voltage Range] 3.3V     3.0V     3.6V
[On]
[R Series]      5        4        6
[L Series]      1n       NA       NA
[Rl Series]     1        NA       NA
[C Series]      1p       NA       NA
[Lc Series]     1n       NA       NA
[Rc Series]     1        NA       NA
[Series Current]
-1.0     -0.2     -0.15    -0.25
 1.0      0.2      0.15     0.25
[Series MOSFET]
Vds = 1.0
 0        0        0        0
 3.3      0.1      0.08     0.12
[Off]
[R Series]      1M       NA       NA
|
[Model]         diff_in
Model_type      Input_diff
C_comp          1.0pF    NA       NA
[Voltage Range] 3.3V     3.0V     3.6V
|
[Submodel]      every_submodel
Submodel_type   Dynamic_clamp
[Submodel Spec]
V_trigger_r     3.0      2.8      3.2
V_trigger_f     0.3      0.2      0.4
Off_delay       1n       1n       1n
[GND Pulse Table]
0        0        0        0
1n      -0.5     -0.4     -0.6
[POWER Pulse Table]
0        0        0        0
1n       0.5      0.4      0.6
[GND Clamp]
-3.3     -1.0     -0.8     -1.2
 0        0        0        0
|
[Test Data]     every_test
Test_data_type  Single_ended
Driver_model    out_model
Test_load       every_load
[Rising Waveform Near]
0        0        0        0
1n       1.0      0.8      1.2
[Falling Waveform Near]
0        1.0      0.8      1.2
1n       0        0        0
[Rising Waveform Far]
0        0        0        0
1n       1.0      0.8      1.2
[Falling Waveform Far]
0        1.0      0.8      1.2
1n       0        0        0
[Diff Rising Waveform Near]
0        0        0        0
1n       1.0      0.8      1.2
[Diff Falling Waveform Near]
0        1.0      0.8      1.2
1n       0        0        0
[Diff Rising Waveform Far]
0        0        0        0
1n       1.0      0.8      1.2
[Diff Falling Waveform Far]
0        1.0      0.8      1.2
1n       0        0        0
|
[Test Load]     every_load
Test_load_type  Single_ended
C1_near = 1p
Rs_near = 10
Ls_near = 1n
C2_near = 1p
Rp1_near = 100
Rp2_near = 100
Td = 1n
Zo = 50
Rp1_far = 100
Rp2_far = 100
C1_far = 1p
Ls_far = 1n
Rs_far = 10
V_term1 = 3.3
V_term2 = 0
Receiver_model  in_model
R_diff_near = 100
R_diff_far = 100
|
[External Circuit] every_circuit
Language VHDL-AMS
Corner Typ every.vhd typ_arch
Corner Min every.vhd min_arch
Corner Max every.vhd max_arch
Ports A_pad
[End External Circuit]
|
[Define Package Model] every_package
[Manufacturer]  ANVIL test case
[OEM]           ANVIL test case
[Description]   Two pins
[Number Of Sections] 1
[Number Of Pins] 2
[Pin Numbers]
1
2
[Model Data]
[Resistance Matrix] Banded_matrix
[Bandwidth]     0
[Row]           1
0.1
[Row]           2
0.1
[Inductance Matrix] Full_matrix
[Row]           1
2n 0.5n
[Row]           2
2n
[Capacitance Matrix] Sparse_matrix
[Row]           1
1 0.5p
[Row]           2
2 0.5p
[End Model Data]
[End Package Model]
|
[End]
