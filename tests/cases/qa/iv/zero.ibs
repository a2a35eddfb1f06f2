[IBIS Ver]           3.2
[File Name]          zero.ibs
[File Rev]           1
[Notes]              Cases of the zero_at_reference rule, in the Typ column.
|
[Model]              inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.5A           -0.5A           -0.5A
0V                   0.49mA          0A              0A
6.6V                 0.2A            0.2A            0.2A
[Pullup]
-3.3V                0.2A            0.2A            0.2A
0V                   -0.49mA         0A              0A
6.6V                 -0.5A           -0.5A           -0.5A
|
[Model]              past
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.5A           -0.5A           -0.5A
0V                   0.51mA          0A              0A
6.6V                 0.2A            0.2A            0.2A
[Pullup]
-3.3V                0.2A            0.2A            0.2A
0V                   -0.51mA         0A              0A
6.6V                 -0.5A           -0.5A           -0.5A
|
[Model]              floor
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -100uA          -100uA          -100uA
0V                   1.1uA           0A              0A
6.6V                 100uA           100uA           100uA
[Pullup]
-3.3V                100uA           100uA           100uA
0V                   -0.9uA          0A              0A
6.6V                 -100uA          -100uA          -100uA
|
[Model]              between
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.5A           -0.5A           -0.5A
-0.1V                -2mA            -2mA            -2mA
0.3V                 10mA            6mA             6mA
6.6V                 0.5A            0.5A            0.5A
[Pullup]
0.5V                 -10mA           -10mA           -10mA
6.6V                 -0.5A           -0.5A           -0.5A
[End]
