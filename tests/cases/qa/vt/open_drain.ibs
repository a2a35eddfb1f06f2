[IBIS Ver]           4.2
[File Name]          open_drain.ibs
[File Rev]           1
[Component]          open_drain
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    drain           drain
|
| An open drain has no pullup, so both of its tables are taken into 50 ohm to Vcc. Both slew at
| 1 V/ns in every column, 0.6 V from 0.2 ns to 0.8 ns, and [Ramp] gives the same.
[Model]              drain
Model_type           Open_drain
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
0.0ns                2.3V            2.0V            2.6V
1.0ns                3.3V            3.0V            3.6V
2.0ns                3.3V            3.0V            3.6V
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
