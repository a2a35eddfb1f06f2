[IBIS Ver]           4.2
[File Name]          flat_end.ibs
[File Rev]           1
[Component]          flat_end
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    inside          inside
2                    past            past
3                    between_inside  between_inside
4                    between_past    between_past
5                    falling_past    falling_past
|
| Over the last 10 percent, 9 ns to 10 ns, the value changes by 0.49 percent of the swing
[Model]              inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                0.9V            0.9V            0.9V
9.0ns                0.9951V         0.9951V         0.9951V
10.0ns               1.0V            1.0V            1.0V
|
| 0.51 percent
[Model]              past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                0.9V            0.9V            0.9V
9.0ns                0.9949V         0.9949V         0.9949V
10.0ns               1.0V            1.0V            1.0V
|
| 0.996 V at 9 ns lies between the rows, 0.4 percent; the row at 8 ns would give 0.8
[Model]              between_inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                0.9V            0.9V            0.9V
8.0ns                0.992V          0.992V          0.992V
10.0ns               1.0V            1.0V            1.0V
|
| 0.994 V at 9 ns lies between the rows, 0.6 percent
[Model]              between_past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                0.9V            0.9V            0.9V
8.0ns                0.988V          0.988V          0.988V
10.0ns               1.0V            1.0V            1.0V
|
| A fall of 0.51 percent in the Typ column alone
[Model]              falling_past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                1.0V            1.0V            1.0V
1.0ns                0.1V            0.1V            0.1V
9.0ns                0.0051V         0.0049V         0.0V
10.0ns               0.0V            0.0V            0.0V
[End]
