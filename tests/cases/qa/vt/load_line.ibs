[IBIS Ver]           4.2
[File Name]          load_line.ibs
[File Rev]           1
[Component]          load_line
[Manufacturer]       V-t rule case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    hand            hand
2                    wrong_rail      wrong_rail
3                    limits          limits
4                    clamps          clamps
5                    r_dut           r_dut
6                    open_drain      open_drain
|
| Pulldown and pullup of 20, 25 and 15 ohm into 50 ohm. The falling table ends at
| Vcc * R / (R + 50) = 0.9428571, 1.0 and 0.8307692 V, the rising one at Vcc * 50 / (R + 50) =
| 2.357143, 2.0 and 2.769231 V.
[Model]              hand
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.18A          -0.144A         -0.24A
0.0V                 0A              0A              0A
7.2V                 0.36A           0.288A          0.48A
[Pullup]
| voltage            I(typ)          I(min)          I(max)
-3.6V                0.18A           0.144A          0.24A
0.0V                 0A              0A              0A
7.2V                 -0.36A          -0.288A         -0.48A
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.121429V       2V              2.215385V
2.0ns                0.9428571V      1V              0.8307692V
10.0ns               0.9428571V      1V              0.8307692V
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.178571V       1V              1.384615V
2.0ns                2.357143V       2V              2.769231V
10.0ns               2.357143V       2V              2.769231V
|
| The Typ column ends at 3.3 * 50 / 70 V, the point with the fixture read to the wrong rail
[Model]              wrong_rail
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.18A          -0.144A         -0.24A
0.0V                 0A              0A              0A
7.2V                 0.36A           0.288A          0.48A
[Pullup]
| voltage            I(typ)          I(min)          I(max)
-3.6V                0.18A           0.144A          0.24A
0.0V                 0A              0A              0A
7.2V                 -0.36A          -0.288A         -0.48A
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.828571V       2V              2.215385V
2.0ns                2.357143V       1V              0.8307692V
10.0ns               2.357143V       1V              0.8307692V
|
| Typ columns 1.9967, 2.0187, 9.9927 and 10.044 percent of their swing from 0.9428571 V
[Model]              limits
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.18A          -0.144A         -0.24A
0.0V                 0A              0A              0A
7.2V                 0.36A           0.288A          0.48A
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.1445V         2V              2.215385V
2.0ns                0.989V          1V              0.8307692V
10.0ns               0.989V          1V              0.8307692V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.14475V        2V              2.215385V
2.0ns                0.9895V         1V              0.8307692V
10.0ns               0.9895V         1V              0.8307692V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.2285V         2V              2.215385V
2.0ns                1.157V          1V              0.8307692V
10.0ns               1.157V          1V              0.8307692V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.229V          2V              2.215385V
2.0ns                1.158V          1V              0.8307692V
10.0ns               1.158V          1V              0.8307692V
|
| Clamps of 100 ohm on both rails add to the pulldown. The state meets the load line at
| 1.1, 1.125 and 1.0125 V.
[Model]              clamps
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.18A          -0.144A         -0.24A
0.0V                 0A              0A              0A
7.2V                 0.36A           0.288A          0.48A
[GND Clamp]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.036A         -0.036A         -0.036A
0.0V                 0A              0A              0A
7.2V                 0.072A          0.072A          0.072A
[POWER Clamp]
| voltage            I(typ)          I(min)          I(max)
-3.6V                0.036A          0.036A          0.036A
0.0V                 0A              0A              0A
7.2V                 -0.072A         -0.072A         -0.072A
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.2V            2.0625V         2.30625V
2.0ns                1.1V            1.125V          1.0125V
10.0ns               1.1V            1.125V          1.0125V
|
| R_dut in series moves the DC point
[Model]              r_dut
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.18A          -0.144A         -0.24A
0.0V                 0A              0A              0A
7.2V                 0.36A           0.288A          0.48A
[Pullup]
| voltage            I(typ)          I(min)          I(max)
-3.6V                0.18A           0.144A          0.24A
0.0V                 0A              0A              0A
7.2V                 -0.36A          -0.288A         -0.48A
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
R_dut = 5
| time               V(typ)          V(min)          V(max)
0.0ns                3.3V            3.0V            3.6V
1.0ns                2.121429V       2V              2.215385V
2.0ns                0.9428571V      1V              0.8307692V
10.0ns               0.9428571V      1V              0.8307692V
|
| An open drain has no pullup for the high state
[Model]              open_drain
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
-3.6V                -0.18A          -0.144A         -0.24A
0.0V                 0A              0A              0A
7.2V                 0.36A           0.288A          0.48A
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
| time               V(typ)          V(min)          V(max)
0.0ns                0.0V            0.0V            0.0V
1.0ns                1.178571V       1V              1.384615V
2.0ns                2.357143V       2V              2.769231V
10.0ns               2.357143V       2V              2.769231V
[End]
