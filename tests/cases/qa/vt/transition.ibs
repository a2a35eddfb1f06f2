[IBIS Ver]           4.2
[File Name]          transition.ibs
[File Rev]           1
[Component]          transition
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    inside          inside
2                    past            past
|
| Ten rows lie strictly between 0.2 V and 0.8 V in every column
[Model]              inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                0.25V           0.25V           0.25V
2.0ns                0.3V            0.3V            0.3V
3.0ns                0.35V           0.35V           0.35V
4.0ns                0.4V            0.4V            0.4V
5.0ns                0.45V           0.45V           0.45V
6.0ns                0.5V            0.5V            0.5V
7.0ns                0.55V           0.55V           0.55V
8.0ns                0.6V            0.6V            0.6V
9.0ns                0.65V           0.65V           0.65V
10.0ns               0.7V            0.7V            0.7V
20.0ns               1.0V            1.0V            1.0V
|
| The Typ column has nine, its 0.19 V at 10 ns lies just below 20 percent
[Model]              past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                1.0V            1.0V            1.0V
1.0ns                0.75V           0.75V           0.75V
2.0ns                0.7V            0.7V            0.7V
3.0ns                0.65V           0.65V           0.65V
4.0ns                0.6V            0.6V            0.6V
5.0ns                0.55V           0.55V           0.55V
6.0ns                0.5V            0.5V            0.5V
7.0ns                0.45V           0.45V           0.45V
8.0ns                0.4V            0.4V            0.4V
9.0ns                0.35V           0.35V           0.35V
10.0ns               0.19V           0.3V            0.3V
20.0ns               0.0V            0.0V            0.0V
|
[End]
