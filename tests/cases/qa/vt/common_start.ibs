[IBIS Ver]           4.2
[File Name]          common_start.ibs
[File Rev]           1
[Component]          common_start
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    first_shifted   first_shifted
2                    last_shifted    last_shifted
3                    two_tables      two_tables
4                    within          within
5                    past            past
|
| The first of three tables starts at 0.1 ns, the others at 0
[Model]              first_shifted
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.1ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
|
| The last of three tables starts at 0.1 ns
[Model]              last_shifted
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
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.1ns                1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
|
| Two tables apart, and the second is named
[Model]              two_tables
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.1ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
|
| 0.5 fs apart
[Model]              within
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
| time               V(typ)          V(min)          V(max)
0.0005ps             1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
|
| 2 fs apart
[Model]              past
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
| time               V(typ)          V(min)          V(max)
0.002ps              1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
[End]
