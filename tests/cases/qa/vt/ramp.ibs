[IBIS Ver]           4.2
[File Name]          ramp.ibs
[File Rev]           1
[Component]          ramp
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    inside          inside
2                    past            past
3                    default         default
4                    r_load          r_load
5                    choose          choose
6                    garbled         garbled
7                    na              na
8                    no_ramp         no_ramp
|
| Both tables slew at 1 V/ns in every column, 0.6 V from 0.2 ns to 0.8 ns. [Ramp] is
| 0.9099 V/ns rising and 1.1099 V/ns falling, each 9.9 percent from the tables.
[Model]              inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/0.6594n     0.6/0.6594n     0.6/0.6594n
dV/dt_f              0.6/0.5406n     0.6/0.5406n     0.6/0.5406n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| The Typ column of [Ramp] is 0.9083 V/ns rising and 1.1123 V/ns falling, 10.1 percent
[Model]              past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/0.6606n     0.6/0.6594n     0.6/0.6594n
dV/dt_f              0.6/0.5394n     0.6/0.5406n     0.6/0.5406n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| No R_load, so 50 ohm
[Model]              default
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/0.6n        0.6/0.6n        0.6/0.6n
dV/dt_f              0.6/0.6n        0.6/0.6n        0.6/0.6n
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| R_load of 100 ohm, and no table into it
[Model]              r_load
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/0.6n        0.6/0.6n        0.6/0.6n
dV/dt_f              0.6/0.6n        0.6/0.6n        0.6/0.6n
R_load = 100
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| Tables into 50 ohm to the other rail and into 100 ohm come first and slew at 0.5 V/ns
[Model]              choose
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/0.6n        0.6/0.6n        0.6/0.6n
dV/dt_f              0.6/0.6n        0.6/0.6n        0.6/0.6n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
2.0ns                1.0V            1.0V            1.0V
3.0ns                1.0V            1.0V            1.0V
[Rising Waveform]
R_fixture = 100
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
2.0ns                1.0V            1.0V            1.0V
3.0ns                1.0V            1.0V            1.0V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
2.0ns                2.3V            2.0V            2.6V
3.0ns                2.3V            2.0V            2.6V
[Falling Waveform]
R_fixture = 100
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
2.0ns                2.3V            2.0V            2.6V
3.0ns                2.3V            2.0V            2.6V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| dV/dt_r cannot be read
[Model]              garbled
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6x0.6n        0.6/0.6n        0.6/0.6n
dV/dt_f              0.6/0.6n        0.6/0.6n        0.6/0.6n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| NA in the Min column of dV/dt_r
[Model]              na
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/0.6n        NA              0.6/0.6n
dV/dt_f              0.6/0.6n        0.6/0.6n        0.6/0.6n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
|
| V-t tables without [Ramp]
[Model]              no_ramp
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.3V            2.0V            2.6V
2.0ns                2.3V            2.0V            2.6V
[End]
