[IBIS Ver]           3.2
[File Name]          absurd.ibs
[File Rev]           1
[Notes]              Cases of the absurd_clamp rule, in the Typ column.
|
[Model]              inside
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[GND Clamp]
-3.6V                -99.9A          -1A             -1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
[POWER Clamp]
-3.6V                99.9A           1A              1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              past
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[GND Clamp]
-3.6V                -100.1A         -1A             -1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
[POWER Clamp]
-3.6V                100.1A          1A              1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              largest_last
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[GND Clamp]
-3.6V                -150A           -1A             -1A
-3.3V                -200A           -1A             -1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              largest_first
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[GND Clamp]
-3.6V                -200A           -1A             -1A
-3.3V                -150A           -1A             -1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
[End]
