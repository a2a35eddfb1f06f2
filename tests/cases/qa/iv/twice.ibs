[IBIS Ver]           3.2
[File Name]          twice.ibs
[File Rev]           1
[Notes]              Cases of the clamp_counted_twice rule, in the Typ column.
                     The [Pulldown] cases are read at -3.3V between two rows.
|
[Model]              between_past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-4V                  -50mA           -1mA            -1mA
-3V                  -20mA           -1mA            -1mA
0V                   0A              0A              0A
7.2V                 0.1A            0.1A            0.1A
[GND Clamp]
-4V                  -0.1A           -0.1A           -0.1A
-3V                  -20mA           -20mA           -20mA
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              between_inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-4V                  -40mA           -1mA            -1mA
-3V                  -10mA           -1mA            -1mA
0V                   0A              0A              0A
7.2V                 0.1A            0.1A            0.1A
[GND Clamp]
-4V                  -0.1A           -0.1A           -0.1A
-3V                  -20mA           -20mA           -20mA
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              row_past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pullup]
-3.6V                51mA            1mA             1mA
-3.3V                51mA            1mA             1mA
0V                   0A              0A              0A
7.2V                 -0.1A           -0.1A           -0.1A
[POWER Clamp]
-3.6V                0.1A            0.1A            0.1A
-3.3V                0.1A            0.1A            0.1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
|
[Model]              row_inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pullup]
-3.6V                49mA            1mA             1mA
-3.3V                49mA            1mA             1mA
0V                   0A              0A              0A
7.2V                 -0.1A           -0.1A           -0.1A
[POWER Clamp]
-3.6V                0.1A            0.1A            0.1A
-3.3V                0.1A            0.1A            0.1A
0V                   0A              0A              0A
3.6V                 0A              0A              0A
[End]
