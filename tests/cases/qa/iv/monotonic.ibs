[IBIS Ver]           3.2
[File Name]          monotonic.ibs
[File Rev]           1
[Notes]              Cases of the monotonic rule. The Output models have a
                     pulldown alone, so I_dn is the [Pulldown] table, and only
                     its Typ column falls.
|
[Model]              first_row
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                0A              -0.1A           -0.1A
-1V                  -10uA           -0.03A          -0.03A
0V                   0A              0A              0A
6.6V                 0.1A            0.1A            0.1A
|
[Model]              last_row
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.1A           -0.1A           -0.1A
0V                   0A              0A              0A
3.3V                 0.1A            0.1A            0.1A
6.6V                 0.09999A        0.1A            0.1A
|
[Model]              inside
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.1A           -0.1A           -0.1A
0V                   0A              0A              0A
1V                   0.05A           0.05A           0.05A
2V                   0.04A           0.06A           0.06A
6.6V                 0.1A            0.1A            0.1A
|
[Model]              at_limit
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.1A           -0.1A           -0.1A
0V                   2uA             0A              0A
1V                   1uA             0.05A           0.05A
6.6V                 0.1A            0.1A            0.1A
|
[Model]              past_limit
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.1A           -0.1A           -0.1A
0V                   2uA             0A              0A
1V                   0.99uA          0.05A           0.05A
6.6V                 0.1A            0.1A            0.1A
|
[Model]              small_first
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.1A           -0.1A           -0.1A
1V                   0.05A           0.05A           0.05A
2V                   0.049A          0.055A          0.055A
3V                   0.06A           0.06A           0.06A
4V                   0.04A           0.07A           0.07A
6.6V                 0.1A            0.1A            0.1A
|
[Model]              large_first
Model_type           Output
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.0V            3.6V
[Pulldown]
-3.3V                -0.1A           -0.1A           -0.1A
1V                   0.05A           0.05A           0.05A
2V                   0.03A           0.055A          0.055A
3V                   0.06A           0.06A           0.06A
4V                   0.059A          0.07A           0.07A
6.6V                 0.1A            0.1A            0.1A
|
[Model]              summed
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[GND Clamp]
-3.3V                -1A             -1A             -1A
-0.6V                -10mA           -10mA           -10mA
0V                   0A              0A              0A
6.6V                 0A              0A              0A
[POWER Clamp]
-3.3V                1A              1A              1A
-0.6V                10mA            10mA            10mA
0V                   0A              0A              0A
6.6V                 -100uA          -100uA          -100uA
|
[Model]              summed_fall
Model_type           Input
C_comp               1pF             1pF             1pF
[Voltage Range]      3.3V            3.3V            3.3V
[GND Clamp]
-3.3V                -1A             -1A             -1A
0V                   0A              0A              0A
6.6V                 0A              0A              0A
[POWER Clamp]
-3.3V                1A              1A              1A
-1V                  0.2A            0.3A            0.3A
-0.6V                0.25A           0.25A           0.25A
0V                   0A              0A              0A
6.6V                 0A              0A              0A
[End]
