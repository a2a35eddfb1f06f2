[IBIS Ver]           4.2
[File Name]          unreadable.ibs
[File Rev]           1
[Component]          unreadable
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    one_row         one_row
2                    na_last         na_last
3                    na_between      na_between
|
| A table of one row
[Model]              one_row
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
|
| NA in the last row of the Min column
[Model]              na_last
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            NA              1.0V
|
| NA between numbers is passed over
[Model]              na_between
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            NA              1.0V
2.0ns                1.0V            1.0V            1.0V
[End]
