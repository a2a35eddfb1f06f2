[IBIS Ver]           4.2
[File Name]          direction.ibs
[File Rev]           1
[Component]          direction
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    right           right
2                    swapped         swapped
3                    no_swing        no_swing
|
| Each table under its own edge
[Model]              right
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
0.0ns                1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
|
| A falling table written as rising, and a rising one as falling
[Model]              swapped
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                1.0V            1.0V            1.0V
1.0ns                0.0V            0.0V            0.0V
2.0ns                0.0V            0.0V            0.0V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.0V            1.0V            1.0V
2.0ns                1.0V            1.0V            1.0V
|
| The Min column ends where it starts
[Model]              no_swing
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.5V            0.0V
1.0ns                1.0V            0.9V            1.0V
2.0ns                1.0V            0.5V            1.0V
[End]
