[IBIS Ver]           4.2
[File Name]          hand.ibs
[File Rev]           1
[Component]          hand
[Manufacturer]       corner order case
[Package]
| variable           typ             min             max
R_pkg                0               NA              NA
L_pkg                0               NA              NA
C_pkg                0               NA              NA
[Pin]                signal_name     model_name
1                    out             hand
[Model]              hand
Model_type           Output
| variable           typ             min             max
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
|
| Vcc/2 lies between the rows 1.6 V and 1.7 V for Typ, 1.0 V and 1.6 V for Min,
| 1.7 V and 2.0 V for Max
[Pulldown]
| voltage            I(typ)          I(min)          I(max)
0.0V                 0.0mA           0.0mA           0.0mA
1.0V                 20.0mA          20.0mA          22.0mA
1.6V                 30.0mA          30.2mA          31.0mA
1.7V                 31.0mA          31.5mA          33.0mA
2.0V                 33.0mA          33.0mA          34.0mA
3.3V                 40.0mA          38.0mA          42.0mA
|
[Pullup]
| voltage            I(typ)          I(min)          I(max)
0.0V                 0.0mA           0.0mA           0.0mA
1.0V                 -20.0mA         -15.0mA         -18.0mA
1.6V                 -30.0mA         -20.0mA         -26.0mA
1.7V                 -31.0mA         -21.0mA         -27.0mA
2.0V                 -34.0mA         -24.0mA         -29.5mA
3.3V                 -40.0mA         -28.0mA         -36.0mA
|
[Ramp]
| variable           typ             min             max
dV/dt_r              0.6/1.5n        0.54/2.3333n    0.66/1.3333n
dV/dt_f              0.6/1.5n        0.54/2.3333n    0.66/1.3333n
R_load = 50
|
| The Typ column rings back below 80 percent at 5 ns
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
| time               V(typ)          V(min)          V(max)
0.0ns                0.2V            0.1V            0.3V
1.0ns                0.3V            0.15V           0.9V
2.0ns                0.7V            0.3V            1.3V
3.0ns                1.1V            0.6V            1.35V
4.0ns                1.3V            0.8V            1.4V
5.0ns                0.9V            0.9V            1.4V
6.0ns                1.2V            0.95V           1.4V
10.0ns               1.2V            1.0V            1.4V
|
[End]
