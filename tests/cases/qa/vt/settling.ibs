[IBIS Ver]           4.2
[File Name]          settling.ibs
[File Rev]           1
[Component]          settling
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    inside          inside
2                    past            past
3                    ring_back       ring_back
4                    zero_end        zero_end
|
| The value enters 1 percent of the swing at 8.98 ns and stays, 1.02 ns before the end
[Model]              inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
8.96ns               0.98V           0.98V           0.98V
9.0ns                1.0V            1.0V            1.0V
10.0ns               1.0V            1.0V            1.0V
|
| The value enters the band at 9.02 ns, 0.98 ns before the end
[Model]              past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
9.0ns                0.98V           0.98V           0.98V
9.04ns               1.0V            1.0V            1.0V
10.0ns               1.0V            1.0V            1.0V
|
| Settled at 2 ns, the value rings back to 1.02 V at 9.5 ns and enters the band again at 9.75 ns
[Model]              ring_back
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
2.0ns                1.0V            1.0V            1.0V
9.5ns                1.02V           1.02V           1.02V
10.0ns               1.0V            1.0V            1.0V
|
| A fall to 30 nV, settled within 0.033 V from 0.993 ns. A band of 1 percent of the
| final value would be 0.3 nV, which the row at 2 ns is outside.
[Model]              zero_end
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                0.01V           0.01V           0.01V
2.0ns                0.0001V         0.0001V         0.0001V
10.0ns               3e-8V           3e-8V           3e-8V
[End]
