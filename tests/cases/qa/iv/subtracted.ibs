[IBIS Ver]           3.2
[File Name]          subtracted.ibs
[File Rev]           1
[Notes]              Cases of the clamp_subtracted_wrongly rule, in the Typ
                     column. The supply is 3.3V in every column.
|
[Model]              right
Model_type           I/O
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  -0.1A           -0.1A           -0.1A
-1V                  -0.05A          -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[Pullup]
-2V                  0.1A            0.1A            0.1A
-1V                  0.05A           0.05A           0.05A
0V                   0A              0A              0A
6.6V                 -0.1A           -0.1A           -0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.5A           -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[POWER Clamp]
-2V                  1A              1A              1A
-1V                  0.5A            0.5A            0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
|
[Model]              wrong_sign
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  -0.1A           -0.1A           -0.1A
-1V                  10mA            -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.5A           -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
|
[Model]              size_past
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  -0.1A           -0.1A           -0.1A
-1V                  -0.05A          -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.5A           -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[POWER Clamp]
-3.3V                1A              1A              1A
0V                   0A              0A              0A
4.3V                 0.599A          0A              0A
|
[Model]              size_inside
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  -0.1A           -0.1A           -0.1A
-1V                  -0.05A          -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.5A           -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[POWER Clamp]
-3.3V                1A              1A              1A
0V                   0A              0A              0A
4.3V                 0.601A          0A              0A
|
[Model]              floor_past
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  -0.1A           -0.1A           -0.1A
-1V                  10mA            -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -1.1uA          -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
|
[Model]              floor_inside
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  -0.1A           -0.1A           -0.1A
-1V                  10mA            -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.9uA          -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
|
[Model]              small_first
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  10mA            -0.1A           -0.1A
-1V                  20mA            -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.5A           -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
|
[Model]              large_first
Model_type           Open_drain
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pulldown]
-2V                  20mA            -0.1A           -0.1A
-1V                  10mA            -0.05A          -0.05A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
[GND Clamp]
-2V                  -1A             -1A             -1A
-1V                  -0.5A           -0.5A           -0.5A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
|
[Model]              pullup_sign
Model_type           Open_source
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[Pullup]
-2V                  0.1A            0.1A            0.1A
-1V                  -10mA           0.05A           0.05A
0V                   0A              0A              0A
6.6V                 -0.1A           -0.1A           -0.1A
[POWER Clamp]
-2V                  1A              1A              1A
-1V                  0.3A            0.3A            0.3A
0V                   0A              0A              0A
3.3V                 0A              0A              0A
[End]
