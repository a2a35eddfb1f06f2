[IBIS Ver]           4.2
[File Name]          small.ibs
[File Rev]           0.1
[Notes]              Plot exporter case: an Output model with NA in the Min and Max
                     columns, and an Input model with clamps only.
|
[Component]          small_pad
[Manufacturer]       ANVIL test case
[Package]
R_pkg                0ohm            NA              NA
L_pkg                0H              NA              NA
C_pkg                0F              NA              NA
[Pin]                signal_name     model_name
1                    OUT             small_output
2                    IN              small_input
|
[Model]              small_output
Model_type           Output
C_comp               0.5pF           0.4pF           0.6pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.05A          NA              -0.06A
0.0V                 0A              0A              0A
3.3V                 0.04A           0.03A           NA
[Pullup]
-3.3V                0.05A           0.04A           0.06A
0.0V                 0A              0A              0A
3.3V                 -0.04A          -0.03A          -0.05A
[GND Clamp]
-3.3V                -1.5A           -1.2A           -1.8A
0.0V                 0A              0A              0A
[POWER Clamp]
-3.3V                1.5A            1.2A            1.8A
0.0V                 0A              0A              0A
[Ramp]
dV/dt_r              1.6/0.4n        1.5/0.5n        1.8/0.3n
dV/dt_f              1.6/0.4n        1.5/0.5n        1.8/0.3n
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0.0
0.0s                 0.0V            0.0V            0.0V
1.0ns                1.2V            1.0V            1.4V
2.0ns                1.6V            1.5V            1.8V
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
0.0s                 3.3V            3.0V            3.6V
1.0ns                1.4V            NA              1.5V
2.0ns                0.9V            0.8V            1.0V
|
[Model]              small_input
Model_type           Input
Vinl = 0.8V
Vinh = 2.0V
C_comp               0.25pF          0.2pF           0.3pF
[Voltage Range]      3.3V            3.0V            3.6V
[GND Clamp]
-3.3V                -1.0A           -0.8A           -1.2A
0.0V                 0A              0A              0A
[End]
